# Real-number model

model/phacal_analog.sv describes both bootstrapped samplers, both capacitor DACs and the
comparator in real numbers, so that the controller's RTL can run records far too long for the
transistors: the calibration over hundreds of thousands of frames, a sine of 4096 frames for
its SNDR, and slow ramps for linearity. On one core of the present CI host the calibrated run of
seed amber (about 204,000 frames) took 5.6 s, about 36,000 frames a second (commit 5bdd5eb's
model, built with -O3 -CFLAGS -O2, against 8.3 s at Verilator's default -Os, with equal records).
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
| sampler_offset_v, sampler_gain, sampler_k2, sampler_k3 | V, 1, 1/V, 1/V2 | Sampler run: both switches into both DACs with the comparator as load and its tail off, nine DC differential levels from -1.1 to +1.1 V, each held for a frame, read 100 ns after the switches open; least-squares cubic through the nine held differences. Offset and gain are then corrected by the conversion runs (below) |
| (correction of sampler_offset_v and sampler_gain) | V, 1 | Conversion runs: conversion A at -0.9, 0 and +0.9 V on the sampler, both DACs and the comparator with its clock, enable and tail pulsed as the controller drives them, the bits forced to those of the model's nominal steps, and the top-plate difference read just before decision 12. The line through the three differences from the model's own residue is added to the static offset and gain |
| sampler_cm_shift_v | V | The same run: mean shift of the held common mode |
| cmp_points, cmp_cm_v_i | -, V | Common modes of decisions 12, about 6, 3, 2 and 1 (0.02, 0.10, 0.20, 0.35 and 0.59 V at VREF = 1.2 V) |
| cmp_offset_v_i | V | Comparator run: trip point by bisection at each common mode (11 steps from +-30 mV, as the comparator_offset bench does), tail pulsed before the decision, with the corner's nominal devices |
| cmp_noise_v_i | V rms | Comparator run: .noise estimate at each common mode, input-referred, as the comparator_noise bench forms it |

The comparator's noise is an estimate from .noise, because ngspice has no periodic noise
analysis and its devices are silent in transient, so the model's comparator noise is that
estimate drawn as white Gaussian noise at each decision. The trip points come from the
corner's nominal devices, without the comparator's own mismatch, so the model holds only the
capacitors' mismatch. The sampler's polynomial is static, from DC levels, and only its offset
and gain take up what a conversion adds, for instance the charge that the pulsed input pair
moves on the floating top plates. DAC settling and metastability are not modelled.

All the block runs take about 45 s of CPU at one corner. tests/cases/model_params_typical.txt
is one such file from tt_1v80_27C, with its origin in its first line, for benches that run the
model without block runs (logic_bench and the tests).

## Testbench

model/phacal_model_tb.sv wires the model to phacal_controller. The benches build it with
Verilator (`--binary --timing -O3 -CFLAGS -O2`) in their own folder, with the generated reset weights from
build/rtl. It takes these plusargs, besides the model's own:

| Plusarg | Default | Function |
|---|---|---|
| +input=sine, ramp or dc | sine | Differential input, about +vcm=0.6 |
| +amplitude, +cycles | 1.069 V, 587 | Sine of that peak with that many cycles in +frames frames |
| +cal_amplitude | +amplitude | Peak of the sine while calibrating |
| +ramp_from, +ramp_to | -1.2, 1.2 V | Ramp over the recorded frames |
| +dc_list, +frames_per_level | | File of DC levels (V), each for that many frames |
| +cal_frames | 0 | Frames with cal_en high before the record; cal_en then falls |
| +single | 0 | 1 holds SINGLE high from the start, so every frame after the calibration, and every recorded frame, converts once |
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
from benches/spectrum.py, and every seed's SNDR is printed too.

Each of w1 to w9, the weights that the LMS engine learns, is compared with the seed's true
weight scaled by a_hat/a. The engine holds a_hat at its nominal value, so in the mean the
weights should settle at the true weights times a_hat/a. A seed whose largest distance
(weight_error_SEED_lsb) exceeds 0.1 LSB is printed as a miss and counted in weight_misses,
which no row gates. w10 to w12 stay at their nominal values in the engine and are not judged.

A miss there does not mean that the weights have not settled. Beside that distance the bench
prints three figures for each seed, so that a gain difference can be told from a weight that
is still moving:

| Figure | What it is |
|---|---|
| gain_SEED | Least-squares common scale s of w1 to w9 on the true weights, which is the calibrated converter's gain (DOUT per LSB of input) |
| scale_to_target_SEED_pct | s against a_hat/a, in percent |
| scaled_error_SEED_lsb | Largest distance of w1 to w9 from s times the true weights |
| drift_SEED_lsb | Largest change of w1 to w9 along a least-squares line over the last 40000 calibration frames, from the weights that the run records every 2000 frames |
| spread_SEED_lsb | Largest range (max - min) of those samples, which also holds the LMS jitter |

The worst of each over the seeds is printed as scaled_error_lsb, drift_lsb and spread_lsb,
and the gains' range as gain_min, gain_max and gain_error_pct (the largest |s - 1|). The
misses come from the scale. The learnt weights land a few hundredths of a percent below
a_hat/a times the true weights, and on w1 (219 LSB) that alone is 0.1 to 0.16 LSB, while
after the best common scale every seed is within about 0.03 LSB and the weights drift by a
few hundredths of an LSB over the last 40000 frames. A common scale is a gain error of the
converter, which SNDR cannot see, and the datasheet states the resulting gain. The design
review (Review of the fourth landing, case J1) found the scale moved by the comparator noise
and the top plate's nonlinearity, in runs with the noise halved or off and with another Cp,
while the error after the common scale stayed within 0.033 LSB. Those runs were not repeated
here. The bench also prints each seed's start_error, the same distance for the
nominal weights: a seed whose start error is already inside 0.1 LSB cannot show a
calibration that never moved, because the capacitor mismatch of 2 um units is that small
(finding S1). logic_bench, which preloads single weights several percent wrong, is the check
that the engine learns.

Each seed then runs twice more on the same sine, with its own capacitors and noise seed and
no calibration. The first keeps the nominal weights of reset, which gives sndr_nominal_SEED_db
and the worst of them, sndr_nominal_db. The difference from the calibrated figure is what the
calibration is worth on that seed (finding G1). The second preloads the weights that the seed
learnt in its calibrated run through the register port and converts once a frame with SINGLE
high, which gives sndr_single_SEED_db and the worst, sndr_single_db, held to 56 dB by the
project row sndr_single. Both runs record 4096 frames only, so they add about 4% to the bench.

The wrong-start case shows that the engine, and not the closeness of the nominal weights,
meets the calibrated row. Seeds lichen and amber start from the nominal weights with w1 to w9
set off by +2, -1.5, +1, -1, +0.8, -0.6, +0.5, -0.4 and +0.3 LSB, loaded through the register
port. These errors alternate in sign, so they are not a common scale that SNDR cannot see.
Each seed is converted once with that start frozen (sndr_wrong_start_before_SEED_db) and once
after the usual 200000 frames of calibration (sndr_wrong_start_SEED_db, with its weight error).
sndr_wrong_start_db, the worse of the two after calibration, is held to 56 dB by the project
row sndr_wrong_start.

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

The figures below come from the CI run on a clean clone of commit 4dac336, whose calibration
bench ran on the schematic switches and DACs and the extracted comparator at ss_1v62_m40C
(`signoff sim signoff/phacal.toml calibration --corner ss_1v62_m40C` gives the same figures).

### Calibrated SNDR

The worst seed gave 60.06 dB (marble, with garnet within 0.01 dB) against the specification's
56 dB and the 59 dB stretch row. The block runs of that corner gave cp_ff = 61.4 fF,
cp_slope_ff_per_v = -10.8, an injection gain of 0.9957 against VREF Ca/Ctot, and a sampler
gain of 0.99929 after the conversion runs' correction of -6.7e-4. The weights started 0.82 to
1.16 LSB from the seeds' true weights scaled by a_hat/a, mostly because of that injection
gain.

| Seed | Calibrated (dB) | Nominal weights (dB) | Single mode (dB) | Error at a_hat/a (LSB) | Scale against a_hat/a (%) | Error after the scale (LSB) | Drift (LSB) | Start error (LSB) |
|---|---|---|---|---|---|---|---|---|
| amber | 60.17 | 60.06 | 59.62 | 0.097 | -0.036 | 0.026 | 0.023 | 0.93 |
| basalt | 60.19 | 60.02 | 59.70 | 0.102 (miss) | -0.040 | 0.027 | 0.019 | 0.94 |
| cedar | 60.25 | 60.11 | 59.70 | 0.098 | -0.044 | 0.017 | 0.029 | 1.03 |
| dune | 60.20 | 60.04 | 59.48 | 0.151 (miss) | -0.067 | 0.029 | 0.045 | 0.90 |
| ember | 60.19 | 60.11 | 59.51 | 0.100 (miss) | -0.042 | 0.022 | 0.023 | 1.00 |
| fjord | 60.23 | 60.13 | 59.69 | 0.126 (miss) | -0.055 | 0.013 | 0.041 | 0.95 |
| garnet | 60.06 | 60.10 | 59.59 | 0.162 (miss) | -0.070 | 0.030 | 0.021 | 1.07 |
| heath | 60.23 | 60.16 | 59.58 | 0.068 | -0.027 | 0.028 | 0.034 | 1.16 |
| indigo | 60.19 | 60.12 | 59.63 | 0.013 | -0.001 | 0.014 | 0.032 | 1.06 |
| juniper | 60.15 | 60.08 | 59.72 | 0.139 (miss) | -0.061 | 0.015 | 0.037 | 0.85 |
| kestrel | 60.14 | 60.10 | 59.62 | 0.062 | -0.025 | 0.022 | 0.015 | 0.93 |
| lichen | 60.23 | 60.08 | 59.62 | 0.141 (miss) | -0.065 | 0.017 | 0.045 | 0.97 |
| marble | 60.06 | 60.05 | 59.61 | 0.111 (miss) | -0.047 | 0.021 | 0.040 | 0.82 |
| nettle | 60.17 | 60.06 | 59.65 | 0.130 (miss) | -0.057 | 0.030 | 0.026 | 0.96 |
| onyx | 60.19 | 60.11 | 59.51 | 0.164 (miss) | -0.070 | 0.020 | 0.031 | 1.09 |
| pumice | 60.19 | 60.11 | 59.68 | 0.051 | -0.020 | 0.017 | 0.025 | 0.98 |
| quartz | 60.15 | 60.05 | 59.66 | 0.118 (miss) | -0.051 | 0.023 | 0.035 | 0.88 |
| rowan | 60.13 | 60.08 | 59.49 | 0.110 (miss) | -0.041 | 0.029 | 0.029 | 1.06 |
| slate | 60.18 | 60.04 | 59.55 | 0.117 (miss) | -0.050 | 0.029 | 0.022 | 0.92 |
| tamarack | 60.23 | 60.10 | 59.61 | 0.145 (miss) | -0.062 | 0.023 | 0.027 | 1.11 |

14 seeds print as misses of the 0.1 LSB check, all on w1, 0.10 to 0.16 LSB from the target.
None of them is a weight still moving. After the best common scale every seed's w1 to w9 are
within 0.030 LSB of the true weights, and along a fitted line no weight moved more than
0.045 LSB over the last 40000 frames (the samples' range, jitter included, is at most
0.091 LSB). The misses are the scale, which lands 0.001 to 0.070% below a_hat/a and on w1 is
worth up to 0.16 LSB. The learnt scale against the true weights is 1.0014 to 1.0031, the
calibrated converter's gain, which the datasheet states.

With exact weights and no noise (seed amber's capacitors) the model gave 60.24 dB, and the
spectrum module predicted 60.22 dB for the same weights, the two conversions and the rounding
of DOUT (finding R5). The calibrated seeds lie between 0.18 dB below and 0.01 dB above the
exact-weight figure, since each seed has its own noise and capacitors, so the converter is
held by the quantization of DOUT and both conversions, not by the weights or the noise.

### What the calibration is worth (finding G1)

| Figure | Worst (dB) | Seed |
|---|---|---|
| Nominal weights frozen, sndr_nominal_db | 60.02 | basalt |
| Calibrated from nominal, sndr_db | 60.06 | marble |
| Single-conversion mode with the learnt weights, sndr_single_db | 59.49 | dune |
| Wrong start before calibration, sndr_wrong_start_before_db | 42.86 | amber |
| Wrong start after calibration, sndr_wrong_start_db | 60.17 | amber |

On the schematic DAC the calibration gains at most 0.18 dB (basalt), and garnet comes out
0.04 dB lower with its learnt weights, which is the weight residue at mu = 2^-7. The nominal
weights already sit within a few hundredths of an LSB of the true steps, apart from a common
scale that SNDR does not see, so this bench alone cannot show the engine at work. The wrong
start can. From w1 to w9 off by up to 2 LSB, lichen went from 42.91 to 60.20 dB and amber from
42.86 to 60.17 dB, and their learnt weights ended 0.138 and 0.095 LSB from the true weights
scaled by a_hat/a, like the seeds that started from nominal.

The single-conversion mode loses 0.43 to 0.72 dB against the same seed calibrated, and the
worst falls by 0.58 dB, from 60.06 to 59.49 dB. Without conversion B, each conversion's own
quantization and comparator noise reach DOUT at twice the power, but the rounding of DOUT
itself (0.29 LSB rms), the largest term, stays as it was, so the loss is well under the 3 dB
that halving every term would cost.

### Agreement with the transistors

The same CI run gave the figures below (`signoff sim signoff/phacal.toml agreement --corner
tt_1v80_27C,ss_1v62_m40C,ff_1v98_85C` gives the same):

| Corner | max_error_lsb | Limit | Cp (fF) | Cp slope (fF/V) | Gain and offset from the conversion runs | Decoded values that differ |
|---|---|---|---|---|---|---|
| tt_1v80_27C | 0.602 | 1 | 55.5 | 2.4 | -1.2e-4, -0.077 mV | 1 of 12 |
| ss_1v62_m40C | 0.602 | 1 | 61.4 | -10.8 | -6.7e-4, -0.095 mV | 2 of 12 |
| ff_1v98_85C | 0.602 | 1 | 53.7 | 0.8 | +2.3e-4, -0.096 mV | 2 of 12 |

Every difference is in conversion B and has the size of the last decisions' weights
(w11 = 0.60 LSB, w12 = 0.30 LSB). The residue before those decisions is within about 1 mV of
zero, so a model error of a few tenths of a mV decides whether they flip, and a further flip
of decision 12 would read 0.90 LSB, as ff_1v98_85C did with the comparator before the compact
layout (commit f066479). Each corner takes about 5 minutes of wall time, most of it the
transistor converter.

## Redundancy check (finding R4)

`make redundancy-check` runs the model on tests/cases/model_params_typical.txt with no
mismatch and no noise, over 4001 DC inputs from -1.08 to +1.08 V, once with no error and then
with a trip-point error of plus and minus half the redundancy Rk at each decision k up to 10,
in both conversions. Rk is the redundancy of the model's own weights, Rk = (sum of the steps
below k) + s11 - sk, and both conversions are decoded with the true weights. The check fails
if either conversion of any input decodes more than 1 LSB from it. It also shows that an error
well beyond the redundancy (1.5 R5 + 2 LSB at decision 5) is seen.

On commit 8be3a5c every decision held (redundancy_failures = 0). The worst input decoded
0.419 LSB from its value with no error, which is the last window's own quantization with the
sampler's gain and offset, and at most 0.423 LSB with the errors. The contrast of 9.7 LSB at
decision 5 gave 4.89 LSB.

| Decision | Rk (LSB) | Error (LSB) | Worst, +error (LSB) | Worst, -error (LSB) |
|---|---|---|---|---|
| 1 | 55.17 | 27.59 | 0.419 | 0.419 |
| 2 | 30.16 | 15.08 | 0.419 | 0.419 |
| 3 | 17.65 | 8.83 | 0.419 | 0.419 |
| 4 | 9.95 | 4.98 | 0.419 | 0.419 |
| 5 | 5.14 | 2.57 | 0.423 | 0.419 |
| 6 | 3.22 | 1.61 | 0.419 | 0.419 |
| 7 | 1.30 | 0.65 | 0.419 | 0.419 |
| 8 | 0.33 | 0.17 | 0.419 | 0.419 |
| 9 | 0.33 | 0.17 | 0.419 | 0.419 |
| 10 | 0.15 | 0.07 | 0.419 | 0.419 |

These Rk are those of the nominal array with the measured Cp, without the 3 sigma margin that
benches/dac_check.tcl takes (R10 = 0.13 LSB there).

## Calibration on a clipped sine (finding R7)

`make clipping-check` calibrates the model on tests/cases/model_params_typical.txt (seed 101,
noise on) with a 0 dBFS sine for 200000 frames at mu = 2^-7. That sine passes S - a, so one
or both conversions clip in part of every period and the engine's guard must keep those frames
out. The weights are then frozen and a -1 dBFS sine is converted, which fails below 56 dB. On
commit 8be3a5c it gave sndr_db = 60.22 dB, and every learnt weight ended within 0.023 LSB of
its true weight scaled by a_hat/a. An earlier run with the ss_1v62_m40C parameters of commit
dcf28f7 (seed amber, the testbench run by hand) gave 60.29 dB, against 60.24 dB after
calibrating on -1 dBFS.

## Plots

`make plots` (benches/model_plots.tcl and benches/model_plots.py, which need matplotlib) runs
the calibration bench at ss_1v62_m40C, takes its worst seed, and draws its calibrated spectrum,
the convergence of its weights from nominal, and DNL and INL from a ramp of 262144 frames over
the whole range (256 frames a code) with that seed's calibrated weights and its noise.

`make plots` on commit 4dac336 found the worst seed in marble (60.06 dB), as the CI run did.
Its spectrum shows no spur above the noise floor. Its weights start 0.82 LSB (w1) to about
0.1 LSB (w5) below their targets, and at mu = 2^-7 they stop moving within about 120000
frames, w1 last, which is why the bench calibrates for 200000 frames. w1 settles about
0.11 LSB below its true weight times a_hat/a, which is the common scale of section
Calibrated SNDR and not a weight still moving. Over codes -479 to 479 the ramp gave DNL from
-0.44 to +0.47 LSB and INL from -0.49 to +0.25 LSB, with no missing code. Beyond S - a (about
482 codes) one of the two conversions clips and DOUT moves at half the slope, so those codes
are left out.

![Calibrated spectrum](model_spectrum.png)

![Weights converging](model_weights.png)

![DNL and INL](model_linearity.png)

## Planted fault

tests/faults/dac_injection_units.patch types the injection array of xschem/dac.sch as
Ca[111:0] in place of Ca[11:0]. The DAC check still passes, since no redundancy changes, and
`make all` builds, but a grows to about 100 LSB and S - a falls to 0.76 V, so a -1 dBFS sine
clips in both conversions.

`signoff sim signoff/phacal.toml calibration --corner ss_1v62_m40C` on a copy of commit
8be3a5c with the patch applied and `make all` run (which passed) gave sndr_db = 24.55 dB, far
below 56 dB, so the row sndr_calibrated catches it.

The negative redundancy that a wrong step count would give (C8[7:0] in place of C8[3:0], so
R8 = -3.53 LSB at 3 sigma) is not used as the planted fault, because `make all` stops on it:
benches/dac_check.tcl fails the build on a redundancy that is not positive, which is the
design rule that it exists to hold. With the build forced past it on
a copy of commit f46a142 (dac_check writes both weight files before it fails), the model gave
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
decision 1 covers, and the same corner then agreed to 0.000 LSB (commit f46a142).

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

**Agreement at the fast corner.** With the parameters from static runs alone (commit f46a142)
the model agreed exactly at tt_1v80_27C, to 0.60 LSB at ss_1v62_m40C and to 1.20 LSB at
ff_1v98_85C, above the limit of 1 LSB. Neither Cp with the comparator's tail off nor its slope
moved the fast corner when the model was rerun against the same transistor codes, and the
leakage of the floating top plates there (about 0.16 mV/us near ground) amounts to about
0.1 LSB over a conversion. A one-off deck that held 20 mV on the top plates and pulsed the
comparator's clock, enable and tail through 12 decisions with no DAC step saw the difference
shrink by 1.2% at ff_1v98_85C and by 0.4% at the other corners, which none of the static runs
sees. The conversion runs were added to catch such effects in the parameters: with their
correction the fast corner agrees to 0.90 LSB (commit f066479).

**Misses read as slow settling.** At commit 8abb68f nine seeds printed as misses of the 0.1 LSB
check, and these notes put it down to w1 settling slowest. The check compared each weight
with the true weight times a_hat/a, so a common scale of a few hundredths of a percent on
w1's 219 LSB was enough to miss it, while the weights had stopped moving. The bench now prints
each seed's common scale, the error after it and the drift over the last 40000 frames, and
the misses are explained by the scale (section Calibrated SNDR).
