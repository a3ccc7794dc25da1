# Phacal datasheet

Phacal is a 10-bit, 250 kS/s differential SAR ADC in SKY130 at 1.8 V, for the I/Q baseband of
a low-power sub-GHz receiver. Each sample is taken on the top plates of two sub-radix-2
capacitor DACs by bootstrapped switches and converted twice, once with a small charge a
injected on the positive side and once on the negative side. With the right bit weights the
two results differ by exactly 2a, and an LMS engine in the controller learns the weights in the
background from that difference while the converter runs. The analog part draws about 6.8 uW
from VDDA and VREF at 250 kS/s, and about 4.1 uW in its single-conversion mode, which a host
can select once the weights are learnt.

The IP is delivered as transistor-level circuits (xschem leaf cells, the SPICE levels above
them and the comparator's Magic layout script) and one synthesisable SystemVerilog controller.

## Using it

Apply the supplies, the 1.2 V reference and the 0.25 uA bias sink, run CLK at 8 MHz and hold
RST_N low for at least one CLK cycle. Reset is asserted asynchronously and released on a
rising edge of CLK through two flops. A frame takes 32 CLK cycles, so one result comes every
4 us. The first frame after reset is a warm-up frame, and VALID first rises in the second
frame. VALID is then high for one CLK cycle a frame (cycle 30). DOUT, CODE_A and CODE_B
change one cycle before VALID rises and then hold that frame's results for a whole frame.

DOUT is two's complement in LSB of 2.4 V/1024 = 2.344 mV and saturates at -512 and 511. The
usable input is +/-(S - a), about +/-1.13 V differential at typical (a -1 dBFS sine is
1.069 V peak); beyond it one of the two conversions clips, and at the DACs' range S (about
1.156 V) both do.

The gain is set by VREF and by the injection capacitor, whose nominal charge a_hat anchors the
scale of the learnt weights. With the nominal weights the converter on transistors reads a
gain of 0.9975 to 1.0014 and an offset within 0.09 LSB over the three corners. After
calibration the learnt weights sit at a common scale of 1.0014 to 1.0031 times the true steps
(20 mismatch seeds, model at the slow corner's parameters), so the calibrated converter has a
gain error of at most 0.31%, most of it the difference between the injected charge a and
its nominal value a_hat, since the learnt weights settle near the true ones times a_hat/a. A host that
needs an absolute gain trims it once against a known input.

Calibration runs while CAL_EN is high. The weights start from their nominal values after reset
and move only in frames that tell something about them: no update is made in a frame whose
conversions end near either end of the range or whose first three decisions are all equal, so
a clipped or full-scale input cannot drag them. The second rule also skips every frame whose
input lies beyond about +/-0.8 V, so the calibration learns from inputs that spend some of
their time inside that, as any sine or noise-like baseband signal does. With the default step
(MU_SHIFT = 7) and a -1 dBFS sine, the weights come within 0.05 LSB of their final values in
about 120000 frames (0.5 s) from nominal. The output is usable from the first frame, because
the nominal weights already give 0.2 to 0.5 LSB of error on the transistors.

A smaller MU_SHIFT converges faster and leaves more weight noise, and values below 5 are taken
as 5, where the loop is still stable. A host that wants the least weight noise can raise
MU_SHIFT (to 10, say) for the last few tens of thousands of frames before it freezes the
weights. CAL_EN low freezes them, and DOUT is still decoded with them. Only w1
to w9 learn. w10 to w12 stay at their nominal values, since their own mismatch is below
0.01 LSB and their LMS estimate is biased by the quantization error.

The weights can be read, and written, one at a time through the register port, for instance to
store a calibration and load it after the next power-up. Write them with CAL_EN low, after the
end of the first VALID pulse that starts once CAL_EN has fallen: the frame in which a write
lands is decoded partly with the old weight. A write wins over an update of
the same weight in the same cycle, and a reset restores the nominal weights.

## Single-conversion mode

The second conversion exists for the calibration. Once the weights are learnt and frozen it
only averages noise, so SINGLE high with CAL_EN low turns it off. In a single-mode frame the
comparator clock and the preamplifier tail stay off from cycle 16 to 28, the bottom plates
return to VREF at the restore and stay there, and the injection capacitors stay as in
conversion A. DOUT is then saturate(round(dA + a)), conversion A with the injected charge added
back, and CODE_B reads 0. The frame keeps its 32 cycles and VALID its place, so a host sees a
lower power and a little more noise. With the nominal weights the output range ends at -482
and 505 in this mode, since conversion A alone carries input - a, and a -1 dBFS sine stays
inside it. SINGLE is ignored while CAL_EN is high, where every frame converts twice.

| Mode | CAL_EN | SINGLE | Conversions | Weights | DOUT |
|---|---|---|---|---|---|
| Calibrating | high | either | A and B | learn | saturate(round((dA + dB)/2)) |
| Frozen | low | low | A and B | held | saturate(round((dA + dB)/2)) |
| Single | low | high | A | held | saturate(round(dA + a)) |

## When CAL_EN and SINGLE take effect

CAL_EN and SINGLE may change at any time. The controller registers both at the rising edge of
CLK that ends cycle 31, and that mode holds for the whole frame that starts there. A change
anywhere in frame N therefore acts from frame N + 1 on, and frame N converts, decodes and
updates whole in its old mode. For example, CAL_EN falling in cycle 30 of frame N still lets
frame N update its weights at the end of that cycle, and frame N + 1 is the first frozen frame.
Setup and hold to that edge are those of the controller's flops, and a change that lands on
the edge itself acts in frame N + 1 or N + 2 but never splits a frame. The warm-up frame after
reset converts twice with learning off.

## Pins

| Pin | Dir | Level | Function |
|---|---|---|---|
| VINP, VINN | in | 0 to 1.2 V, common mode 0.6 V | Differential input, full scale +/-1.2 V. Every bench drives it through 1 kOhm a side |
| VREF | in | 1.2 V | Reference, supplies the bottom-plate and injection drivers |
| IBIAS | in | 0.25 uA sunk | Bias of the preamplifier tail, into a diode-connected PMOS on VDDA. The tail runs at nine times this current |
| VDDA, VSSA | supply | 1.62 to 1.98 V | Sampler, comparator and clock gate |
| VDDD, VSSD | supply | same as VDDA | Controller and its output buffers |
| CLK | in | 8 MHz, 50% | Frame clock. The comparator clock is CLK gated by the controller in a kit AND gate |
| RST_N | in | VDDD logic | Asynchronous assert, synchronous release |
| CAL_EN | in | VDDD logic | High: the weights learn and every frame converts twice. Low: the weights are frozen. Registered at the end of cycle 31 |
| SINGLE | in | VDDD logic | High with CAL_EN low: one conversion a frame. Registered with CAL_EN |
| MU_SHIFT[3:0] | in | VDDD logic | LMS step mu = 2^-MU_SHIFT, 7 by default |
| WEIGHT_SELECT[3:0] | in | VDDD logic | Register port: 0 to 11 select w1 to w12 |
| WEIGHT_WRITE | in | VDDD logic | Loads WEIGHT_DATA into the selected weight on a rising edge of CLK |
| WEIGHT_DATA[25:0] | in | VDDD logic | Signed, in LSB with 16 fraction bits |
| WEIGHT_READ[25:0] | out | VDDD logic | The selected weight, same format |
| DOUT[9:0] | out | VDDD logic | Result, two's complement, saturate(round((dA + dB)/2)), or saturate(round(dA + a)) in single mode |
| VALID | out | VDDD logic | One CLK cycle a frame, with DOUT |
| CODE_A[11:0], CODE_B[11:0] | out | VDDD logic | Raw decisions of both conversions, decision 1 in bit 11, for test. CODE_B is 0 in single mode |

## Frame

| Cycles | Phase | What happens |
|---|---|---|
| 0 to 2 | track | Bootstrapped switches on, every bottom plate and both injection capacitors at VREF, preamplifier tail off |
| 3 | hold | Switches off, the positive injection capacitor falls to ground (input - a) |
| 4 to 15 | conversion A | 12 decisions, one a cycle. After decision k the k-th capacitor of the higher side falls to ground, for k up to 11 |
| 16 | restore | Every bottom plate back at VREF, the negative injection capacitor falls (input + a). In single mode the injection capacitors stay put |
| 17 to 28 | conversion B | 12 decisions, none in single mode |
| 29 to 31 | update | Error, guard and DOUT in cycle 29, VALID in cycle 30, learnt weights moved at the end of cycle 30 |

The comparator decides while CLK is high, the controller registers each decision on the falling
edge and switches the matching capacitor at once, and the DAC settles while CLK is low. The
preamplifier tail runs only in the low half of each cycle that ends in a decision.

## Results

Every figure below comes from one CI run (`.ci/run` with CI=true and an empty HOME) on a clean
clone of commit 4dac336 (2026-12-22), which ran `signoff run` on signoff/comparator.toml and
signoff/phacal.toml. Both read SIGNOFF PASS. The Source column says where each figure comes
from: the extracted layout of the comparator (capacitance only), the schematics of the
switches and DACs with the extracted comparator in place, the real-number model with its
parameters from those circuits' block runs at the same corner, or the controller's RTL and its
routed netlist. signoff labels the comparator's and the model's rows "on the schematic" in its
own table, which is wrong for both and is listed in signoff/pending as a tool row.

| Figure | Limit | Source | tt_1v80_27C | ss_1v62_m40C | ff_1v98_85C |
|---|---|---|---|---|---|
| Calibrated SNDR, -1 dBFS near fs/7, worst of 20 mismatch seeds (dB) | at least 56, stretch 59 | model | | 60.06 | |
| Model against transistors, six DC inputs, both conversions, same weights (LSB) | within 1 | model and schematic | 0.60 | 0.60 | 0.60 |
| Converter error, six DC inputs, both conversions, nominal weights (LSB) | at most 2 | schematic, extracted comparator | 0.23 | 0.27 | 0.24 |
| Converter gain, fitted over the six inputs | 0.99 to 1.01 | schematic, extracted comparator | 0.9987 | 0.9975 | 1.0014 |
| Converter offset, same fit (LSB) | -4 to 4 | schematic, extracted comparator | -0.006 | 0.085 | 0.007 |
| Over-range frames at +/-1.25 V without the end codes | 0 | schematic, extracted comparator | 0 | 0 | 0 |
| DOUT against the raw codes decoded in the bench, frames that differ | 0 | schematic, extracted comparator | 0 | 0 | 0 |
| Analog supply plus reference power, 250 kS/s (uW) | at most 15 | schematic, extracted comparator | 6.80 | 6.11 | 8.08 |
| Comparator offset sigma, 30 mismatch samples, at the common modes of decisions 3 to 12 (0.20 and 0.02 V) (mV) | at most 5 | extracted | 2.63 | 2.83 | 2.97 |
| Comparator input noise, .noise estimate, at the same common modes (mV rms) | at most 0.4 | extracted | 0.257 | 0.213 | 0.295 |
| Same, worse of -40 and 85 C, at the same common modes (mV rms) | at most 0.4 | extracted | 0.281 | 0.267 | 0.295 |
| Comparator decision time, 1 mV (ns) | at most 15 | extracted | 2.06 | 6.56 | 1.40 |
| Wrong decisions at 50 mV and 1 mV after 50 mV, no valid level at 1 mV | 0 | extracted | 0 | 0 | 0 |
| Wrong decisions k = 2 to 4 at R(k) + 1 LSB after a large residue of the other sign | 0 | extracted | 0 | 0 | 0 |
| Comparator energy a decision (fJ) | stretch, at most 300 at typical | extracted | 693 (missed) | 536 | 908 |
| Sampled-value SFDR, 0 dBFS near Nyquist (dBc) | at least 66 | schematic | 106.0 | 101.5 | 99.4 |
| S - a with the comparator on the top plates (V) | at least 1.10 | schematic, extracted comparator | 1.128 | 1.130 | 1.127 |
| DAC settling to 0.25 LSB after step 1 and the restore (ns) | at most 31.25 | schematic, extracted comparator | 8.71 | 12.05 | 12.98 |
| Largest gate-source, gate-drain or drain-source voltage in the switches, worse of -40 and 85 C (V) | at most 1.98 | schematic | 1.882 | 1.938 | 1.938 |

The rows held at the typical corner alone (power, energy) and at the slow corner alone
(calibrated SNDR) are bound there by the specification, and the other corners' figures of
those benches are printed for reference. The comparator alone, in signoff/comparator.toml,
read 2.07, 6.61 and 1.41 ns of decision time on its extraction, DRC and LVS clean, 934 um2.

| Controller figure | Limit | Source | Value |
|---|---|---|---|
| Self-checking bench around the model, failures | 0 | RTL and model (Verilator) | 0 |
| Unknown outputs after reset | 0 | RTL (Icarus) | 0 |
| Setup slack, worse of the slow and fast Liberty, 5% derate (ns) | at least 0 | routed sky130hd netlist | 0.419 (slow) |
| Hold slack, same (ns) | at least 0 | routed sky130hd netlist | 0.439 (fast) |
| Route violations | 0 | routed sky130hd netlist | 0 |
| Logic power on a 200-frame workload, typical Liberty (uW) | reported, not bound | routed netlist, OpenSTA | 300.5 |

The calibration bench printed every seed between 60.06 and 60.25 dB. With exact weights and no
noise the same model gave 60.24 dB, and the spectrum module predicted 60.22 dB for that weight
set, both conversions and the rounding of DOUT, so the converter after calibration is held by
its own quantization. The learnt weights of each seed are a common scale of its true weights
to within 0.030 LSB, and drift by at most 0.045 LSB over the last 40000 frames. The scale is
1.0014 to 1.0031, the calibrated gain above. The bench's own check against the true weights
scaled by a_hat/a prints 14 of the 20 seeds as misses (w1 0.10 to 0.16 LSB away), because the
learnt scale sits up to 0.07% below a_hat/a. Those misses are printed and gate nothing.

### Single-conversion mode and the calibration's worth

These figures come from the same CI run. The single-mode converter bench (converter_single)
runs at tt_1v80_27C with the same six DC inputs and two over-range inputs as the converter
bench and SINGLE high from the first frame after the warm-up. The model figures come from the
calibration bench at the slow corner's block parameters.

| Figure | Limit | Source | Value |
|---|---|---|---|
| Analog supply plus reference power in single mode, 250 kS/s, tt_1v80_27C (uW) | reported, not bound | schematic, extracted comparator | 4.05 (6.80 with double conversion) |
| Converter error in single mode, six DC inputs, conversion A, nominal weights, tt_1v80_27C (LSB) | at most 2 | schematic, extracted comparator | 0.26 |
| Converter gain and offset in single mode, tt_1v80_27C | 0.99 to 1.01, -4 to 4 LSB | schematic, extracted comparator | 0.9986 and 0.009 LSB |
| Over-range frames without the end codes in single mode, and DOUT against the codes | 0 | schematic, extracted comparator | 0 and 0 |
| SNDR in single mode, weights learnt in double conversion, worst of 20 seeds (dB) | at least 56 | model | 59.49 |
| SNDR with the nominal weights frozen, worst of 20 seeds (dB) | | model | 60.02 |
| SNDR from w1 to w9 off by up to 2 LSB, before and after calibration, worse of lichen and amber (dB) | at least 56 after | model | 42.86 and 60.17 |

Single mode saves 2.75 uW at typical, about what the comparator's 12 decisions of conversion
B cost at 693 fJ each (2.1 uW), plus the DAC switching of conversion B, which VREF no longer
supplies. Its worst
SNDR is 0.58 dB below the worst with double conversion. The nominal weights alone give nearly
the calibrated SNDR on the schematic DAC, because the MIM units match to about 0.2%, so the
wrong start is what shows the calibration at work.

## Plots

The calibrated spectrum of the worst of the 20 mismatch seeds at the slow corner's parameters
(`make plots`, which runs the calibration bench at ss_1v62_m40C and draws the worst seed with
benches/model_plots.py; model, run of commit 4dac336, worst seed marble):

![Calibrated spectrum](model_spectrum.png)

Its learnt weights w1, w2, w3, w5 and w9 against the seed's true weights scaled by a_hat/a,
from the nominal weights at reset, at the default step (same run). w1 settles about 0.11 LSB
below that target, because the learnt weights land at a common scale a little below a_hat/a,
which is a gain of the converter and not an error that SNDR sees:

![Weights converging](model_weights.png)

DNL and INL of the same seed after calibration, from a ramp of 262144 frames over the whole
range through the model, with its noise (same run). Over codes -479 to 479 the DNL is -0.44
to +0.47 LSB and the INL -0.49 to +0.25 LSB, with no missing code. The ends beyond S - a,
where one of the two conversions clips, are left out:

![DNL and INL](model_linearity.png)

The comparator's layout (layout/comparator.tcl in Magic, drawn by layout/render.py from the GDS
that `make gds` builds), 20.96 um by 44.58 um with the common-centroid input quad near the top:

![Comparator layout](comparator_layout.png)

## Notes on the figures

The converter's blocks other than the comparator (the bootstrapped switches and the DACs) are
not drawn yet, so their figures come from schematics with junction areas and estimated wire
loads. The model holds the capacitors' mismatch but not the comparator's, and neither DAC
settling nor metastability. Its agreement with the transistors (0.60 LSB at every corner in
this run) is made of flips of decisions 11 and 12, so one more flip would read 0.90 LSB, as it
did at ff_1v98_85C with the previous comparator.

The comparator's offset and noise rows hold at the common modes of decisions 3 to 12 (0.20 and
0.02 V), where comparator_offset and comparator_noise run. Decisions 1 and 2 (0.59 and 0.34 V)
are held only to right decisions at 50 mV (decision 2 also at R2 + 1 LSB after a large residue)
and a valid level at 1 mV (comparator_delay, comparator_recovery), because their redundancy
windows are about 129 and 70 mV at 3 sigma (`make dac-check`). At decision 1 on ss_1v62_m40C
the tail runs out of headroom, the preamplifier's gain falls to about 1.4 (`make preamp-sweep`,
commit 7bccf02, at 0.60 V) and the .noise estimate fails the 0.4 mV rms limit: 0.434 mV rms at
0.59 V in the model's parameter runs of bench agreement at that corner (`signoff sim`, commit
cd928f2).

The comparator energy stretch row is missed, with 693 fJ against 300 fJ. On the extraction at
typical (`make energy-breakdown`, commit d82c95f) the latch, SR latch and clock gate take
287 fJ, the preamplifier tail 348 fJ and the bias branch 56 fJ. The tail is held near 2.25 uA
by the noise row and by decision 3 after a 50 mV decision 2 at ff_1v98_85C, and the latch side
is at minimum devices. The redesigns are recorded in doc/comparator.md, section Energy. The
calibrated SNDR stretch row (59 dB) is met.

The controller's logic power (300.5 uW on its workload) is far above the analog power. Most of
it is the clock tree, the flops and the LMS engine's nine parallel update paths, at 8 MHz in
sky130hd. The weight bank, the update step and DOUT, and the raw codes each sit behind a kit
clock gate that opens only when they load, which brought the figure down from 569.8 uW
(flow notes, section Clock gates). The flow's Liberty corners are the kit's ss at 1.60 V and 100 C and ff at 1.95 V and
-40 C, the nearest that it has to the specification's ends, and both use the platform's one
nominal extraction.

The largest switch voltages are kicks a few tens of ps wide. At the crossings with the least
margin (ss at 1.98 V and -40 C with low resistors and capacitors, and fs at 1.98 V and 85 C,
outside CI) the bench read 1.9461 and 1.9462 V (`make crossings`, commit 655efa8). An earlier
sampler run at a 0.01 ns step read 7 mV more than the bench's own step, and the peak had not
settled with the step (doc/sampler.md, section Voltage rating).

CI took 18 min 27 s of wall time on 8 cores. The clean-clone CI of commit 96193c8
(2026-12-23) read SIGNOFF PASS with the same figure on every row, in 25 min 22 s on a host whose
threads run at about half the speed.
