# Real-number model

model/phacal_analog.sv describes both bootstrapped samplers, both capacitor DACs and the
comparator in real numbers, so that the controller's RTL can run records far too long for the
transistors: the calibration over hundreds of thousands of frames, a sine of 4096 frames for
its SNDR, and slow ramps for linearity. Verilator runs about 45000 frames a second on one core.
Every parameter of the model comes from short block runs at the same corner, made inside the
bench that uses them, and the model is held against the transistor converter by the agreement
bench.

## Equations

Each side (p and n) holds the 11 switched steps C1 to C11, the injection capacitor Ca, the
dummy Cd and the top-plate parasitic Cp. A step is the sum of its MIM units, and every unit
draws its own mismatch, as the units of the schematic do:

    Ck = sum over the units of Cu (1 + sigma_u g),  g from the mismatch generator
    Ctot = C1 + ... + C11 + Ca + Cd + Cp

The sampler sets the held voltage of each side when sample falls. Gain, offset and distortion
act on the difference vd = vin_p - vin_n, a shift on the common mode vc, and kT/C noise on
each side:

    vs = g0 + g1 vd + g2 vd^2 + g3 vd^3
    Vheld,p = vc + dvc + vs/2 + sqrt(kT/Ctot,p) n1
    Vheld,n = vc + dvc - vs/2 + sqrt(kT/Ctot,n) n2

After that the top plate is floating, so its charge is kept. Every bottom plate but Cd's was
at VREF while tracking, so with the grounded capacitors of that moment the switched charge is
D = -VREF (sum of Ck with dk high, plus gi Ca if inj is high), where gi is the injection's
gain. Cp grows with the top-plate voltage as Cp(V) = Cp + Cp' (V - VREF/2), and the top plate
moves by x = V - Vheld, the root of

    (Ctot + Cp' (Vheld - VREF/2)) x + Cp'/2 x^2 = D

With Cp' = 0 this is the familiar x = D/Ctot. While sample is high the top plate follows the
input.

On each rising edge of clk with cmp_en high, the comparator decides on the difference of the
top plates less its trip point and a noise draw, both taken at the present common mode
Vcm = (Vtop,p + Vtop,n)/2 by linear interpolation between the measured points (held flat
beyond the ends):

    decision = (Vtop,p - Vtop,n - Vos(Vcm) + sigma_n(Vcm) n3) > 0

cmp_p and cmp_n hold the decision until the next one, as the SR latch does. A decision with
no preamp_en pulse since the last one still decides and is counted in
decisions_without_preamp, so that a bench can see a controller that left the tail off.

The model publishes the weights of its own capacitors for the benches, at mid-scale:

    true_weight[k] = (VREF Ck,p/Ctot,p + VREF Ck,n/Ctot,n) / 2 / LSB,  k = 1 to 11
    true_weight[12] = true_weight[11] / 2
    a_lsb = gi VREF (Ca,p/Ctot,p + Ca,n/Ctot,n) / 2 / LSB

A high decision lowers the p side by its own step and a low one the n side by its own, so the
decoding weight is the mean of the two, and their half difference is an offset common to all
codes.

Both generators are 64-bit xorshift with Box-Muller. +mismatch_seed=N draws the capacitors
(0 gives the nominal array) and +noise_seed=N the kT/C and comparator noise (0 gives none).
+decision_error_step=K and +decision_error_lsb=E add E LSB to the trip point of decision K in
both conversions, for the redundancy check.

## Ports

| Port | Dir | Type | Function |
|---|---|---|---|
| clk | in | logic | Comparator clock; it decides on the rising edge while cmp_en is high |
| sample, preamp_en, cmp_en | in | logic | From the controller |
| dac_p, dac_n | in | logic [10:0] | High puts that capacitor's bottom plate at ground |
| inj_p, inj_n | in | logic | High puts that side's Ca at ground |
| vin_p, vin_n | in | real | Input voltages (V), held when sample falls |
| cmp_p, cmp_n | out | logic | SR latch outputs, holding the last decision |

## Parameters

The parameter file has one `name value` line each, and a line starting with `#` is a comment.
The model stops with $fatal at time 0 if the file given by +model_params is missing, if a
line cannot be read, or if a name is missing or given twice. benches/model_params.tcl writes
the file into the bench's own folder from the runs below, all through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST with one ngspice thread.

| Name | Unit | Source |
|---|---|---|
| vref_v, temp_c | V, C | The corner (SIGNOFF_VREF, SIGNOFF_TEMP) |
| c1_count to c11_count, ca_count, cd_count | units | The dac subcircuit of $SIGNOFF_NETLIST, grouped by the input that drives each bottom plate (the grouping of benches/dac_check.tcl) |
| c1_unit_ff ... cd_unit_ff | fF | Width and length of the unit, grown by the corner's sw_cap_mim_dw, times the corner's sw_cap_mim_ca, both from the capacitor parameter file that the header includes |
| c1_unit_sigma ... cd_unit_sigma | 1 | sw_mm_cmim / sqrt(grown area in um2) of one unit, as the kit's MIM model has it |
| cp_ff, cp_slope_ff_per_v | fF, fF/V | DAC runs: step 1 of each side with the comparator on the top plates and its tail on, once from mid-scale (both sides at 0.6 V) and once from 1.1 V with the other side at 0.1 V, as at decision 1 of a near full-scale input. Each step gives Ctot over the span that it covers, and the two give Cp at mid-scale and its slope |
| injection_gain | 1 | The Ca step of the mid-scale run against VREF Ca/Ctot |
| sampler_offset_v, sampler_gain, sampler_k2, sampler_k3 | V, 1, 1/V, 1/V2 | Sampler run: both switches into both DACs with the comparator as load and its tail off, nine DC differential levels from -1.1 to +1.1 V, each held for a frame, read 100 ns after the switches open; least-squares cubic through the nine held differences |
| sampler_cm_shift_v | V | The same run: mean shift of the held common mode |
| cmp_points, cmp_cm_v_i | -, V | Common modes of decisions 12, about 6, 3, 2 and 1 (0.02, 0.10, 0.20, 0.35 and 0.59 V at VREF = 1.2 V) |
| cmp_offset_v_i | V | Comparator run: trip point by bisection at each common mode (11 steps from +-30 mV, as the comparator_offset bench does), tail pulsed before the decision, with the corner's nominal devices |
| cmp_noise_v_i | V rms | Comparator run: .noise estimate at each common mode, input-referred, as the comparator_noise bench forms it |

The comparator's noise is an estimate from .noise, because ngspice has no periodic noise
analysis and its devices are silent in transient, so the model's comparator noise is that
estimate drawn as white Gaussian noise at each decision. The trip points come from the
corner's nominal devices, without the comparator's own mismatch, so the model holds only the
capacitors' mismatch. The sampler's polynomial is static, from DC levels. DAC settling,
metastability and leakage of the floating top plates are not modelled.

All the block runs take about 30 s of CPU at one corner. tests/cases/model_params_typical.txt
is one such file from tt_1v80_27C, with its origin in its first line, for benches that run the
model without block runs (logic_bench and the tests).

## Testbench

model/phacal_model_tb.sv wires the model to phacal_controller. The benches build it with
Verilator (`--binary --timing`) in their own folder, with the generated reset weights from
build/rtl. It takes these plusargs, besides the model's own:

| Plusarg | Default | Function |
|---|---|---|
| +input=sine, ramp or dc | sine | Differential input, about +vcm=0.6 |
| +amplitude, +cycles | 1.069 V, 587 | Sine of that peak with that many cycles in +frames frames |
| +cal_amplitude | +amplitude | Peak of the sine while calibrating |
| +ramp_from, +ramp_to | -1.2, 1.2 V | Ramp over the recorded frames |
| +dc_list, +frames_per_level | | File of DC levels (V), each for that many frames |
| +cal_frames | 0 | Frames with cal_en high before the record; cal_en then falls |
| +frames | 4096 | Frames recorded after the calibration |
| +mu_shift | 7 | The design's default step, mu = 2^-7 |
| +preload=true or FILE | | Weights written through the register port before the first update: the model's true weights, or w1 to w12 from a file |
| +record | | One line a frame: frame, cal_en, sampled input (V), code_a and code_b in hex, DOUT |
| +weights_record, +weights_every | | All twelve weights every N frames, read through the register port |
| +truth | | The model's true weights and a, a_hat, the final weights and decisions_without_preamp |

## Calibration bench

benches/calibration.tcl runs the block runs at the corner, builds the testbench and converts
a -1 dBFS sine of 587 cycles (a prime) in 4096 frames, near fs/7, for 20 mismatch seeds with
readable names (amber to tamarack), each also its noise seed. Every run starts from the
nominal weights, calibrates for 200000 frames with cal_en high at the design's default mu of
2^-7, and then records 4096 frames with the weights frozen. sndr_db is the worst seed's SNDR
from benches/spectrum.py, and every seed's SNDR is printed too. The whole bench takes about
2 minutes of CPU at one corner.

A seed counts as converged when each of w1 to w9, the weights that the LMS engine learns, lies
within 0.1 LSB of the seed's true weight scaled by a_hat/a. The engine holds a_hat at its
nominal value, so the weights settle at the true weights times a_hat/a. w10 to w12 stay at
their nominal values in the engine and are not judged. A seed that misses is printed as a miss
and counted in unconverged_seeds, which no row gates. The bench also prints each seed's
start_error, the same distance for the nominal weights: a seed whose start error is already
inside 0.1 LSB cannot show a calibration that never moved, because the capacitor mismatch of
2 um units is that small (finding S1). logic_bench, which preloads single weights several
percent wrong, is the check that the engine learns.

For finding R5 the bench converts the same sine once more with the first seed's capacitors, no
noise and the model's true weights preloaded, and prints that SNDR beside the spectrum
module's prediction for the same weights (predicted_sndr_db in benches/spectrum.py). The
prediction converts a sine through an ideal SAR with those weights at 65536 evenly spread
phases, both conversions and the rounding of DOUT, and splits the error into the part in
phase with the sine, DC and the rest, as the spectrum does.

## Agreement bench

benches/agreement.tcl runs benches/converter.sp as signoff runs it (the corner's header and
listed cells in place of the comparator level, $ROOT written out) on its six DC inputs, and
the model with the same corner's parameters, no mismatch and no noise on the same six inputs.
Both raw codes of each frame are decoded with the nominal weights of build/dac_weights.txt,
conversion A plus a and B less a, and max_error_lsb is the largest of the 12 differences.
Each difference is printed as difference_a_i_lsb and difference_b_i_lsb.

## Results

The figures below come from model runs on the schematic switches and DACs with the extracted
comparator, through `signoff sim`, at the commits named.

### Calibrated SNDR

`signoff sim signoff/phacal.toml calibration --corner ss_1v62_m40C` on commit dcf28f7 gave a
worst seed of 60.24 dB (amber) against the specification's 56 dB, and every seed converged.
The weights started 1.10 to 1.44 LSB from the seeds' true weights scaled by a_hat/a, mostly
because the measured injection is 0.56% below VREF Ca/Ctot at that corner (injection_gain
0.9944), and all of them ended within 0.071 LSB.

| Seed | SNDR (dB) | Weight error (LSB) | Start error (LSB) |
|---|---|---|---|
| amber | 60.24 | 0.030 | 1.22 |
| basalt | 60.30 | 0.068 | 1.23 |
| cedar | 60.30 | 0.055 | 1.32 |
| dune | 60.33 | 0.019 | 1.19 |
| ember | 60.43 | 0.022 | 1.29 |
| fjord | 60.37 | 0.038 | 1.23 |
| garnet | 60.33 | 0.015 | 1.36 |
| heath | 60.31 | 0.023 | 1.44 |
| indigo | 60.40 | 0.040 | 1.35 |
| juniper | 60.33 | 0.046 | 1.13 |
| kestrel | 60.48 | 0.045 | 1.21 |
| lichen | 60.33 | 0.071 | 1.26 |
| marble | 60.34 | 0.021 | 1.10 |
| nettle | 60.36 | 0.033 | 1.24 |
| onyx | 60.31 | 0.021 | 1.38 |
| pumice | 60.40 | 0.025 | 1.27 |
| quartz | 60.31 | 0.046 | 1.16 |
| rowan | 60.34 | 0.036 | 1.35 |
| slate | 60.30 | 0.027 | 1.21 |
| tamarack | 60.31 | 0.034 | 1.39 |

With exact weights and no noise (seed amber's capacitors) the model gave 60.28 dB, and the
spectrum module predicted 60.25 dB for the same weights, the two conversions and the rounding
of DOUT (finding R5). The calibrated seeds lie within 0.05 dB below the exact-weight figure
and up to 0.2 dB above it, since each seed has its own noise and capacitors, so the converter
is held by the quantization of DOUT and both conversions, not by the weights or the noise.
The block runs of that corner gave cp_ff = 65.9 fF, cp_slope_ff_per_v = -14.5, sampler gain
0.99994 and a comparator noise estimate of 0.195 to 0.399 mV rms over the common modes
(0.399 mV at decision 1).

### Agreement with the transistors

`signoff sim signoff/phacal.toml agreement --corner tt_1v80_27C,ss_1v62_m40C,ff_1v98_85C -j 2`
on commit f46a142 gave:

| Corner | max_error_lsb | Limit | Cp (fF) | Cp slope (fF/V) |
|---|---|---|---|---|
| tt_1v80_27C | 0.000 | 1 | 59.4 | 1.1 |
| ss_1v62_m40C | 0.602 | 1 | 65.9 | -14.5 |
| ff_1v98_85C | 1.203 (missed) | 1 | 57.6 | -0.4 |

At tt_1v80_27C every decision of both conversions of all six inputs matched. At the other two
corners each difference is one or two flips of decision 11 or 12 (0.60 and 1.20 LSB with the
nominal weights). The miss at ff_1v98_85C is described under Failures. Each corner takes about
4.5 minutes of CPU, most of it the transistor converter.

## Redundancy check (finding R4)

`make redundancy-check` runs the model on tests/cases/model_params_typical.txt with no
mismatch and no noise, over 4001 DC inputs from -1.08 to +1.08 V, once with no error and then
with a trip-point error of plus and minus half the redundancy Rk at each decision k up to 10,
in both conversions. Rk is the redundancy of the model's own weights, Rk = (sum of the steps
below k) + s11 - sk, and both conversions are decoded with the true weights. The check fails
if either conversion of any input decodes more than 1 LSB from it. It also shows that an error
well beyond the redundancy (1.5 R5 + 2 LSB at decision 5) is seen.

On commit dcf28f7 every decision held (redundancy_failures = 0). The worst input decoded
0.347 LSB from its value with and without the errors, which is the last window's own
quantization, and the contrast of 9.7 LSB at decision 5 gave 4.86 LSB.

| Decision | Rk (LSB) | Error (LSB) | Worst, +error (LSB) | Worst, -error (LSB) |
|---|---|---|---|---|
| 1 | 55.17 | 27.59 | 0.347 | 0.347 |
| 2 | 30.16 | 15.08 | 0.347 | 0.347 |
| 3 | 17.65 | 8.83 | 0.347 | 0.347 |
| 4 | 9.95 | 4.98 | 0.347 | 0.347 |
| 5 | 5.14 | 2.57 | 0.347 | 0.347 |
| 6 | 3.22 | 1.61 | 0.347 | 0.347 |
| 7 | 1.30 | 0.65 | 0.347 | 0.347 |
| 8 | 0.33 | 0.17 | 0.347 | 0.347 |
| 9 | 0.33 | 0.17 | 0.347 | 0.347 |
| 10 | 0.15 | 0.07 | 0.347 | 0.347 |

These Rk are those of the nominal array with the measured Cp, without the 3 sigma margin that
benches/dac_check.tcl takes (R10 = 0.13 LSB there).

## Calibration on a clipped sine (finding R7)

`make clipping-check` calibrates the model on tests/cases/model_params_typical.txt (seed 101,
noise on) with a 0 dBFS sine for 200000 frames at mu = 2^-7. That sine passes S - a, so one
or both conversions clip in part of every period and the engine's guard must keep those frames
out. The weights are then frozen and a -1 dBFS sine is converted, which fails below 56 dB. On
commit b6898fd it gave sndr_db = 60.21 dB, and w1
ended 0.104 LSB from its true weight scaled by a_hat/a. The same run with the ss_1v62_m40C
parameters of the calibration bench (seed amber, the testbench run by hand) gave 60.29 dB,
against 60.24 dB after calibrating on -1 dBFS.

## Plots

`make plots` (benches/model_plots.tcl and benches/model_plots.py, which need matplotlib) runs
the calibration bench at ss_1v62_m40C, takes its worst seed, and draws its calibrated spectrum,
the convergence of its weights from nominal, and DNL and INL from a ramp of 262144 frames over
the whole range (256 frames a code) with that seed's calibrated weights and its noise.

`make plots` on commit eea27da found the worst seed again in amber (60.24 dB). Its spectrum
shows no spur above the noise floor. Its weights start 1.2 LSB (w1) to 0.1 LSB (w5) below
their targets and reach them within about 150000 frames at mu = 2^-7, w1 last, which is why
the bench calibrates for 200000 frames. Over codes -480 to 480 the ramp gave DNL from -0.42
to +0.40 LSB and INL from -0.42 to +0.32 LSB, with no missing code. Beyond S - a (about 482
codes) one of the two conversions clips and DOUT moves at half the slope, so those codes are
left out.

![Calibrated spectrum](model_spectrum.png)

![Weights converging](model_weights.png)

![DNL and INL](model_linearity.png)

## Planted fault

tests/faults/dac_injection_units.patch types the injection array of xschem/dac.sch as
Ca[111:0] in place of Ca[11:0]. The DAC check still passes, since no redundancy changes, and
`make all` builds, but a grows to about 100 LSB and S - a falls to 0.76 V, so a -1 dBFS sine
clips in both conversions.

`signoff sim signoff/phacal.toml calibration --corner ss_1v62_m40C` on a copy of commit
f46a142 with the patch applied and `make all` run (which passed) gave sndr_db = 24.53 dB, far
below 56 dB, so the row sndr_calibrated catches it.

The negative redundancy that a wrong step count would give (C8[7:0] in place of C8[3:0], so
R8 = -3.53 LSB at 3 sigma) is not used as the planted fault, because `make all` stops on it:
benches/dac_check.tcl fails the build on a redundancy that is not positive, which is the
design rule that it exists to hold. With the build forced past it on
a copy of the same commit (dac_check writes both weight files before it fails), the model gave
sndr_db = 50.26 dB at ss_1v62_m40C, so the model would catch that slip too. For such a fault
to count, the build would have to go on to simulation while still reporting the failed DAC
check, for instance a separate target that writes the weights without judging them, run only
by the fault's build. The check itself must stay as it is.

## Failures met on the way

**Top-plate parasitic from the whole range.** The first parameter library took Cp from the
range S of the dac_range bench, all 11 steps from 1.2 V down to near ground, and read 67.6 fF
at tt_1v80_27C. The model then decoded 0.13% more gain than the transistors, up to 0.60 LSB
at the ends of the range (agreement bench, tt_1v80_27C, commit c9eb7cd with the engine
merged). The comparator input and the switch junctions hold more charge near ground than a
conversion's top plates ever reach. Cp now comes from step 1 alone, over the span that
decision 1 covers, and the same corner agrees to 0.000 LSB.

**Slope read with both sides high.** A second DAC run from 1.1 V on both sides gave the slope
of Cp. With both gates at 1.1 V the comparator's input pair runs out of headroom, which no
conversion does, and it read 40 fF/V at tt_1v80_27C, so that corner moved to 1.20 LSB (commit
5095b47). The run now samples the other side at 0.1 V, as decision 1 of a near full-scale input
has it, and reads 1.1 fF/V there.

**LSB weights that the engine cannot learn.** The first calibration runs at ss_1v62_m40C, with
every weight learnt, settled w11 near 0.19 LSB and w12 near 0.10 LSB against true values of
0.62 and 0.31, and the worst seed fell to 56.2 dB (commit 3f9233c). A reference LMS in
floating point with exact decisions and no noise drives both to zero, so the quantization of
the last decisions, not noise or the fixed point, pulls them off. The engine now holds w10 to
w12 at their nominal values.

**Preload lost in reset.** The testbench first wrote its preloaded weights on the first
falling edge after RST_N rose, while the controller's reset synchroniser still held the
engine in reset, so w1 kept its nominal value. It now waits three cycles.

**Agreement at the fast corner, open.** At ff_1v98_85C the model decodes up to 1.20 LSB from
the transistors (at -0.19 V, conversion A), above the limit of 1 LSB. The transistors read
0.3 to 1.2 LSB lower than the model from -1.05 to -0.19 V and 0.6 LSB lower at +0.66 V, the
same at +0.23 V and 0.6 LSB higher at +1.04 V, so the model lacks an offset of about -1 mV
and a small gain term at this corner only. Neither Cp with the comparator's tail off
(55.7 fF) nor its slope (up to 4 fF/V) moves the figure when the model is rerun against the
same transistor codes. The floating top plates leak at that corner (about 0.16 mV/us on the
side near ground after step 1 in the mid-scale DAC run, a third of that near 0.6 V), which
amounts to about 0.1 LSB over a conversion. A one-off deck (not in the project) held a
sampled difference of 20 mV on the top plates and pulsed the comparator's clock, enable and
tail through 12 decisions with no DAC step: the difference shrank by 1.2% at ff_1v98_85C and
by 0.4% at the other two corners. The model holds no such charge from the pulsed input
pair, and whether it accounts for the miss has not been worked out. Until then the row
model_agreement is missed at ff_1v98_85C.
