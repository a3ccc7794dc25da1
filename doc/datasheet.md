# Phacal datasheet

Phacal is a 10-bit, 250 kS/s differential SAR ADC in SKY130 at 1.8 V, for the I/Q baseband of
a low-power sub-GHz receiver. Each sample is taken on the top plates of two sub-radix-2
capacitor DACs by bootstrapped switches and converted twice, once with a small charge a
injected on the positive side and once on the negative side. With the right bit weights the
two results differ by exactly 2a, and an LMS engine in the controller learns the weights in the
background from that difference while the converter runs. The analog part draws about 12 uW
from VDDA and VREF at 250 kS/s.

The IP is delivered as transistor-level circuits (xschem leaf cells, the SPICE levels above
them and the comparator's Magic layout script) and one synthesisable SystemVerilog controller.

## Using it

Apply the supplies, the 1.2 V reference and the 1 uA bias sink, run CLK at 8 MHz and hold
RST_N low for at least one CLK cycle. Reset is asserted asynchronously and released on a
rising edge of CLK through two flops. A frame takes 32 CLK cycles, so one result comes every
4 us. The first frame after reset is a warm-up frame, and VALID first rises in the second
frame. VALID is then high for one CLK cycle a frame, and DOUT, CODE_A and CODE_B hold the
results of that frame until the next VALID.

DOUT is two's complement in LSB of 2.4 V/1024 = 2.344 mV and saturates at -512 and 511. The
usable input is +/-(S - a), about +/-1.13 V differential at typical (a -1 dBFS sine is
1.069 V peak); beyond it one of the two conversions clips, and at the DACs' range S (about
1.156 V) both do.

Calibration runs while CAL_EN is high. The weights start from their nominal values after reset
and move only in frames that tell something about them: no update is made in a frame whose
conversions end near either end of the range or whose first three decisions are all equal, so
a clipped or full-scale input cannot drag them. The second rule also skips every frame whose
input lies beyond about +/-0.8 V, so the calibration learns from inputs that spend some of
their time inside that, as any sine or noise-like baseband signal does. With the default step
(MU_SHIFT = 7) and a -1 dBFS sine, the weights come within 0.05 LSB of their final values in
about 150000 frames (0.6 s) from nominal. The output is usable from the first frame, because
the nominal weights already give 0.2 to 0.5 LSB of error on the transistors.

A smaller MU_SHIFT converges faster and leaves more weight noise, and values below 5 are taken
as 5, where the loop is still stable. A host that wants the least weight noise can raise
MU_SHIFT (to 10, say) for the last few tens of thousands of frames before it freezes the
weights. CAL_EN low freezes them, and DOUT is still decoded with them. A frame updates only
if CAL_EN is high at the end of cycles 29 and 30, so CAL_EN may change at any time. Only w1
to w9 learn. w10 to w12 stay at their nominal values, since their own mismatch is below
0.01 LSB and their LMS estimate is biased by the quantization error.

The weights can be read, and written, one at a time through the register port, for instance to
store a calibration and load it after the next power-up. Write them with CAL_EN low: the frame
in which a write lands is decoded partly with the old weight. A write wins over an update of
the same weight in the same cycle, and a reset restores the nominal weights.

## Pins

| Pin | Dir | Level | Function |
|---|---|---|---|
| VINP, VINN | in | 0 to 1.2 V, common mode 0.6 V | Differential input, full scale +/-1.2 V. Every bench drives it through 1 kOhm a side |
| VREF | in | 1.2 V | Reference, supplies the bottom-plate and injection drivers |
| IBIAS | in | 1 uA sunk | Bias of the preamplifier tail, into a diode-connected PMOS on VDDA |
| VDDA, VSSA | supply | 1.62 to 1.98 V | Sampler, comparator and clock gate |
| VDDD, VSSD | supply | same as VDDA | Controller and its output buffers |
| CLK | in | 8 MHz, 50% | Frame clock. The comparator clock is CLK gated by the controller in a kit AND gate |
| RST_N | in | VDDD logic | Asynchronous assert, synchronous release |
| CAL_EN | in | VDDD logic | High: the weights learn. Low: the weights are frozen |
| MU_SHIFT[3:0] | in | VDDD logic | LMS step mu = 2^-MU_SHIFT, 7 by default |
| WEIGHT_SELECT[3:0] | in | VDDD logic | Register port: 0 to 11 select w1 to w12 |
| WEIGHT_WRITE | in | VDDD logic | Loads WEIGHT_DATA into the selected weight on a rising edge of CLK |
| WEIGHT_DATA[25:0] | in | VDDD logic | Signed, in LSB with 16 fraction bits |
| WEIGHT_READ[25:0] | out | VDDD logic | The selected weight, same format |
| DOUT[9:0] | out | VDDD logic | Result, two's complement, saturate(round((dA + dB)/2)) |
| VALID | out | VDDD logic | One CLK cycle a frame, with DOUT |
| CODE_A[11:0], CODE_B[11:0] | out | VDDD logic | Raw decisions of both conversions, decision 1 in bit 11, for test |

## Frame

| Cycles | Phase | What happens |
|---|---|---|
| 0 to 2 | track | Bootstrapped switches on, every bottom plate and both injection capacitors at VREF, preamplifier tail off |
| 3 | hold | Switches off, the positive injection capacitor falls to ground (input - a) |
| 4 to 15 | conversion A | 12 decisions, one a cycle. After decision k the k-th capacitor of the higher side falls to ground, for k up to 11 |
| 16 | restore | Every bottom plate back at VREF, the negative injection capacitor falls (input + a) |
| 17 to 28 | conversion B | 12 decisions |
| 29 to 31 | update | Error, guard and DOUT in cycle 29, VALID in cycle 30, learnt weights moved at the end of cycle 30 |

The comparator decides while CLK is high, the controller registers each decision on the falling
edge and switches the matching capacitor at once, and the DAC settles while CLK is low. The
preamplifier tail runs only in the low half of each cycle that ends in a decision.

## Results

@@RESULTS@@

## Plots

The calibrated spectrum of the worst of the 20 mismatch seeds at the slow corner's parameters
(`make plots`, which runs the calibration bench at ss_1v62_m40C and draws the worst seed with
benches/model_plots.py; model, run of commit 5223b18):

![Calibrated spectrum](model_spectrum.png)

Its learnt weights w1, w2, w3, w5 and w9 against the seed's true weights scaled by a_hat/a,
from the nominal weights at reset, at the default step (same run):

![Weights converging](model_weights.png)

DNL and INL of the same seed after calibration, from a ramp of 262144 frames over the whole
range through the model, with its noise (same run). The ends beyond S - a, where one of the two
conversions clips, are left out:

![DNL and INL](model_linearity.png)

The comparator's layout (layout/comparator.tcl in Magic, drawn by layout/render.py from the GDS
that `make gds` builds), 45.4 um by 119.2 um with the common-centroid input quad near the top:

![Comparator layout](comparator_layout.png)

## Notes on the figures

@@NOTES@@
