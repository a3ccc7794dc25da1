# Controller

The controller is one synthesisable SystemVerilog design in rtl/. The sequencer
(`phacal_sequencer`) runs the 32-cycle frame and drives the sampler switches, the DACs and the
comparator enables. The LMS engine (`phacal_lms`) decodes both conversions of every frame as
the decisions arrive, learns the decision weights in the background and forms DOUT. The top
(`phacal_controller`) synchronises the reset, marks the warm-up frame and ties the two
together. The engine is a module of its own because a second channel (Q) will later share the
sequencer and needs its own weights and accumulators.

Once the weights are learnt and frozen, the host can turn the second conversion off with SINGLE
(section Frame mode). The flops that load at most once a frame sit behind three clock gates
(`phacal_clock_gate`, section Clock gating). rtl/phacal_controller.f lists the sources, and the
Makefile, the logic and model benches and the flow script all read that one list
(benches/controller_sources.tcl reads it for the Tcl scripts). The analog side of the frame,
which capacitor switches when, is described in the design notes (section Frame).

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | 8 MHz clock, frame state moves on its rising edge |
| rst_n | in | 1 | Asserted asynchronously, released through two flops on a rising edge |
| cmp_p, cmp_n | in | 1 | SR latch outputs of the comparator. A high decision is cmp_p high and cmp_n low |
| cal_en | in | 1 | High lets the engine learn, and every frame then converts twice. Low freezes the weights. Registered at the end of cycle 31 |
| single | in | 1 | High with cal_en low turns conversion B off. Registered with cal_en |
| mu_shift | in | 4 | Step size, mu = 2^-mu_shift. The default is 7, and values below 5 are taken as 5 |
| weight_select | in | 4 | Register port, 0 to 11 select w1 to w12, 12 to 15 read as 0 |
| weight_write | in | 1 | Loads weight_data into the selected weight on a rising edge of clk |
| weight_data | in | 26 | Signed, in LSB with 16 fraction bits |
| weight_read | out | 26 | The selected weight, same format |
| sample, preamp_en, cmp_en | out | 1 | Sampler switches, preamplifier tail, comparator clock enable |
| dac_p, dac_n | out | 11 | High puts that capacitor's bottom plate at ground |
| inj_p, inj_n | out | 1 | Injection capacitors, high at ground |
| code_a, code_b | out | 12 | Raw decisions of both conversions, decision 1 in bit 11. code_b is 0 in a single-mode frame |
| dout | out | 10 | Result in two's complement (section DOUT) |
| valid | out | 1 | High for one cycle a frame (cycle 30), from the second frame after reset on |

## Frame mode

At the rising edge that ends cycle 31 the sequencer registers cal_en, and single unless cal_en
is high, in two flops (frame_cal and frame_single). That pair is the mode of the frame that
starts at that edge. It drives everything that differs between the modes: the comparator and
tail enables of conversion B, the restore, the load of dB, DOUT and the guard's verdict in
cycle 29. A frame's update comes at the end of its cycle 30, before the next mode is taken, so
no frame converts half in one mode and half in the other, and no update is split (finding H1 of
the design review). The flops reset to double conversion with learning off, so the warm-up
frame after reset always converts twice.

| Registered mode | Conversion B | Weights | DOUT |
|---|---|---|---|
| cal_en high (single ignored) | converted | learn | saturate(round((dA + dB)/2)) |
| cal_en low, single low | converted | frozen | saturate(round((dA + dB)/2)) |
| cal_en low, single high | off | frozen | saturate(round(dA + a_hat)) |

A change of cal_en or single anywhere in frame N (cycles 0 to 31) acts from frame N + 1 on, and
frame N runs whole in its old mode. For example, if cal_en falls in cycle 30 of frame N, frame
N still updates its weights at the end of that cycle, and frame N + 1 is the first frozen one.
A host that lowers cal_en in order to write weights must wait for the end of the first VALID
pulse that starts after the change, since the last update comes at that edge.

In a single-mode frame the sequencer keeps cmp_en and preamp_en low from cycle 16 to 28, so no
decision of B is taken and the tail draws nothing. The restore at the falling edge of cycle 15
still returns every bottom plate to VREF, and they stay there. Both injection capacitors stay
as in conversion A (inj_p high, inj_n low) until the falling edge of cycle 28, where both
return for tracking. Conversion A alone carries input - a, so DOUT adds a_hat back. With the
nominal weights the output range then ends at -482 and 505 in place of +/-494, and a -1 dBFS
sine (456 LSB peak) stays inside it. The whole mode costs the two flops, a few gates on the
enables and the restore, and a mux on the constant that starts dB.

## Decoding as the decisions arrive

The sequencer hands every decision to the engine on the falling edge that registers it, as four
signals held until the next falling edge.

| Signal | Width | Meaning |
|---|---|---|
| decision_strobe | 1 | A decision was registered on the last falling edge |
| decision_in_b | 1 | It belongs to conversion B |
| decision_step | 4 | Its step, 0 for decision 1 up to 11 for decision 12 |
| decision_high | 1 | bk = +1 (high) or -1 (low) |

On the next rising edge the engine adds or subtracts the selected weight once, which gives dA =
sum(bAk wk) in conversion A and dB = sum(bBk wk) in conversion B. Step 0 loads the accumulator
instead of adding, so no clear is needed. During conversion A the engine also sums the weights
themselves, which gives the range end for the guard. With one add or subtract a decision and no
multiply-accumulate over the whole frame, the update cycles only have to finish the frame
(finding R6).

| Cycle | Engine |
|---|---|
| 4 to 15 | dA and the weight sum accumulate, one decision a cycle. In a single-mode frame dB follows dA from 2 a_hat |
| 17 to 28 | dB accumulates, unless the frame is in single mode |
| 29 | frame_done is high. The error step, the guard's verdict and DOUT are registered at the rising edge that ends the cycle |
| 30 | VALID is high with DOUT and the raw codes of the frame. Every learnt weight whose two decisions differed moves at the rising edge that ends the cycle |
| 31 | The new weights hold until the next update. cal_en and single are registered at the rising edge that ends the cycle |

## Fixed-point formats

Every quantity is in LSB (2.4 V/1024 = 2.344 mV, differential) with 16 fraction bits.

| Quantity | Width | Range |
|---|---|---|
| Weights w1 to w12 | 26 bits signed | -512 to 512 LSB, saturating |
| a_hat | 26 bits, constant | Nominal a, 11.5443 LSB for the present DAC |
| dA, dB, weight sum | 30 bits signed | Cannot overflow with 12 weights |
| e = dB - dA - 2 a_hat | 32 bits signed | |
| Update step s = 2 mu e | 34 bits signed | |
| DOUT | 10 bits signed | -512 to 511 |

The reset values of the weights and a_hat come from the DAC netlist. `make all` runs
`benches/dac_check.tcl build/netlist/dac.spice --svh build/rtl/phacal_weights.svh`, which
writes them as one 312-bit vector (w12 down to w1, wk in bits 26(k - 1) and up) and a 26-bit
a_hat, from the same six-decimal values as build/dac_weights.txt. Icarus takes no packed array
parameters, so the include holds a plain vector.

## Update and rounding

In an accepted frame every learnt weight whose decisions differ moves at once:

    wk <- wk - mu e (bBk - bAk)

Since bBk - bAk is +2 or -2, the engine forms one step s = 2 mu e = 2e/2^mu_shift, rounded to
the nearest fraction bit with halves up. It subtracts s where bBk is high and bAk low, and adds
it where bAk is high and bBk low. A weight saturates at the ends of its 26-bit range.

Steps larger than 2^-5 are taken as 2^-5. Near zero about nine learnt decisions differ between
the two conversions, so the loop gain of a frame is about 4 x 9 mu, which passes 2 at 2^-3, and
the weights diverge. Once they are far off, the range guard, which uses the learnt weights,
rejects nearly every frame, and they stay wrong after the step is restored (finding C2).
logic_bench runs a preloaded w1 with mu_shift = 2 and fails unless it converges as at 2^-5.

a_hat is never learnt. Scaling every weight and a_hat together leaves e unchanged, so an
adapted a_hat would let the whole scale drift toward zero (finding R8). Held at its nominal
value it anchors the scale, and an error in the analog a becomes a gain error only. The weights
converge to the true weights times a_hat/a.

Only w1 to w9 learn. w10, w11 and w12 stay at their nominal values because their LMS estimate
is biased. The quantization error of each conversion is correlated with its last decisions, so
the weights that minimise e^2 are not the capacitor weights there (section Failures met on the
way). Their own mismatch is below 0.01 LSB (DAC notes, section Capacitor array), so nothing is
lost by holding them.

Writes through the register port take priority over an update of the same weight in the same
cycle. The port is meant for loading a stored calibration and for test, in frames whose
registered cal_en is low. A write that lands during a conversion leaves that frame decoded
partly with the old weight.

## Guard

A frame makes no update when any of these holds:

- the frame's registered cal_en is low, or it is the warm-up frame after reset
- either conversion ends within 2 a_hat + w12 of either end of the range, which means that
  |dA| or |dB| is at least sum(wk) - 2 a_hat - w12
- the first three decisions of either conversion are all equal

Clipped conversions would otherwise drag the weights (finding R7). The leading-decision rule
looks at three decisions and not two (finding S1). With two, every accepted frame has b2 = -b1
in both conversions, so dA and dB see only w1 - w2 and the loop can never learn w1 + w2. With
the present weights the leading rule rejects every input beyond about w1 + w2 = 341 LSB, so the
range rule only acts on its own when the weights are far from nominal (logic_bench preloads
such weights to exercise it).

## DOUT

DOUT = saturate(round((dA + dB)/2)), rounded to the nearest LSB with halves up and saturated to
-512..511. It is decoded with the weights in force during the frame, before the frame's own
update, and registered at the end of cycle 29, so it appears with VALID in cycle 30 together
with the raw codes of the same frame. With the weights frozen it is the nominal decoding, which
the converter bench checks.

In a single-mode frame DOUT is saturate(round(dA + a_hat)), and the engine forms it without an
adder of its own. While conversion A runs, dB is loaded with 2 a_hat at decision 1 and takes
the same terms as dA, so it ends at dA + 2 a_hat, and the usual (dA + dB)/2 with its rounding
gives round(dA + a_hat). e is then 0, and the guard refuses the frame anyway because frame_cal
is low.

## Clock gating

The weights, the update step, DOUT and the raw codes load at most once a frame, so their flops
are clocked through gates and see only the edges at which they can load. Every other flop (the
rest of the sequencer, dA, dB, the weight sum, update_pending) loads in most cycles and stays
on CLK. The two mode flops load once a frame too, but a gate costs more than it saves on two
flops, so they stay on CLK with an enable.

| Gate | Module | Flops | Enable |
|---|---|---|---|
| weight_gate | `phacal_lms` | w1 to w12 (312) | update_pending, weight_write, or reset |
| frame_gate | `phacal_lms` | Update step and DOUT (44) | frame_done, or reset |
| code_gate | `phacal_sequencer` | code_a and code_b (24) | Cycle 28, or reset |

Each gate is a latch that is open while CLK is low, followed by an AND with CLK. The latch
holds the enable through the high phase, so a gated flop gets the rising edge that ends every
cycle in which its enable was high, and no pulse or runt edge from an enable that moves while
CLK is high. The flops keep their own load conditions behind the gate, so the gate only removes
edges at which they would have held.

Every gate stays open during reset. A reset that is low from time 0 has no falling edge, and
the simulators then apply a flop's asynchronous reset only at a clock edge. A gate closed in
reset would therefore keep its flops from being reset (section Failures met on the way).

The flow maps each gate to the kit's integrated clock gate (sky130_fd_sc_hd__dlclkp_1), which
holds the same latch and AND. flow/phacal_flow.tcl defines PHACAL_KIT_CLOCK_GATE for synthesis,
which selects that cell in rtl/phacal_clock_gate.sv, and every RTL simulation uses the
behavioural form. tests/clock_gate.test runs both forms with an enable from a flop every fourth
cycle and an enable pulse in the high phase. It expects ten gated edges, each loading the count
from before its edge, and it checks that a latch open in the high phase is caught.

Note that a gated flop samples its inputs one simulation step after the flops on CLK. A
testbench that changes an engine input with a blocking assignment at the rising edge changes it
before the gated flops have sampled it, and Verilator runs the nonblocking assignments of an
initial block as blocking ones. logic_bench therefore drives the register port 1 ns after the
edge, as a host flop would. Every other input of the gated flops comes from a flop, except
mu_shift, which logic_bench sets only in reset and the d_cosim wrapper ties off.

## Step size

The default step is mu = 2^-7, chosen between two opposing effects.

A weight moves only in frames where its two decisions differ. For w1 that happens only when the
input is within a of zero, about 1.6% of the frames of a -1 dBFS sine (2a/(pi A) with A = 456
LSB), and the leading-decision guard rejects about half of all frames. A preloaded error of w1
spreads into w2 and w3 at first, and what remains can only be seen from inputs near zero, so it
decays slowly. The sweep below times it to a tenth of its start, which is 2.3 time constants.
That puts the slow time constant at about 7800 frames at mu = 2^-5 and about 28000 frames (0.11
s) at 2^-7, roughly doubling with every halving of mu.

Against that, the step sets the weight noise. We estimate that e carries about 0.28 LSB rms of
noise, from the quantization of both conversions (0.17 LSB each, from the 0.6 LSB last step)
and the comparator noise (0.1 LSB a decision). Each learnt weight then jitters by sqrt(mu/2) x
0.28 LSB, which is 0.018 LSB at mu = 2^-7. The architecture budgets 0.15 mV rms at the output
for the weight residue, within a total of 0.80 mV rms for 59.5 dB.

`make step-size` starts the model (tests/cases/model_params_typical.txt, mismatch seed 1207,
noise seed 7717) from w1 3% high with a -1 dBFS sine. It reports when the error of w1, averaged
over blocks of 2000 frames, first falls below a tenth of its start, and the rms output error
that the weight errors alone cause over the last quarter of the run, (sum of (bAk + bBk)(wk -
true wk))/2. The figures are from commit 69bc894.

| mu | Run (frames) | w1 to a tenth (frames) | Time at 250 kS/s | Weight residue (LSB rms) | Weight residue (mV rms) |
|---|---|---|---|---|---|
| 2^-5 | 100000 | 18000 | 0.07 s | 0.167 | 0.392 |
| 2^-6 | 200000 | 36000 | 0.14 s | 0.092 | 0.217 |
| 2^-7 | 400000 | 64000 | 0.26 s | 0.081 | 0.189 |
| 2^-8 | 800000 | 134000 | 0.54 s | 0.066 | 0.155 |
| 2^-9 | 1600000 | 272000 | 1.09 s | 0.050 | 0.118 |

At 2^-7 the residue is 0.04 mV above its budget item, which takes the budgeted SNDR from 59.55
to 59.46 dB. Only 2^-9 meets the item, at four times the convergence time, and the calibrated
SNDR row is what the residue has to hold, so we keep 2^-7. A host that wants the residue lower
can acquire at 2^-7 and then raise mu_shift (to 10, say) for the last tens of thousands of
frames before it freezes the weights.

The residue falls more slowly than sqrt(mu), so part of it does not depend on the step. It also
depends on how far the analog a sits from w6, since a_hat equals w6 in the nominal weights. The
same sweep at 2^-7 on other model parameters gave the following.

| Commit | Model parameters | Weight residue at 2^-7 |
|---|---|---|
| 2845669 | Typical file, injection gain 0.995339 | 0.080 LSB |
| 2845669 | Same, injection gain of the first parameter file (1.000696) | 0.066 LSB (0.155 mV) |
| 3a5c8fd | First parameter file whole | 0.061 LSB (0.144 mV) |

## d_cosim wrapper

rtl/phacal_cosim.v wraps the controller for ngspice with one input vector and three output
vectors, none wider than 32 bits. mu_shift is tied to 7 inside the wrapper and the register
port is tied off. vlnggen orders the output vectors by their C type, so the deck lists dout_vec
first, and the Makefile checks inputs.h and outputs.h against that order.

| Vector | Bits, most significant first |
|---|---|
| in_vec[5:0] | single, cal_en, cmp_n, cmp_p, rst_n, clk |
| dout_vec[9:0] | DOUT |
| control_vec[27:0] | valid, inj_n, inj_p, dac_n[10:0], dac_p[10:0], cmp_en, preamp_en, sample |
| code_vec[23:0] | code_b, code_a |

The converter bench holds cal_en and single low. The weights then stay at their nominal values,
so its post script can decode the raw codes with build/dac_weights.txt and check DOUT against
its own fixed-point decoding (dout_mismatches). The converter_single bench runs the same frames
with single high, driven through 1 kOhm like cal_en. Both decks include one body
(benches/converter_frames.sp) and differ only in the parameter single. The post script of
converter_single decodes conversion A alone and checks DOUT against saturate(round(dA +
a_hat)).

## Benches

logic_bench (benches/logic_bench.sv, run by benches/logic_bench.tcl) builds the controller and
the real-number model in Verilator inside $SIGNOFF_DIR and runs five parts side by side, each with its own
named mismatch and noise seeds, from the parameters in tests/cases/model_params_typical.txt.
After every frame it reads all twelve weights back through the register port. It prints a count
for each group, the total as failures, and every failing case as a miss. The bench keeps its
own copy of the frame mode, taken from cal_en and single at the end of each cycle 31, and every
check of a frame uses that mode.

| Group | What counts as a failure |
|---|---|
| reference | The RTL weights differ, after any frame, from a reference LMS written in the bench with its own 64-bit fixed point and the same rounding, run from the raw codes (finding R6). It runs a DC input stepped through twenty levels inside +/-a from three preloaded errors, a -1 dBFS sine at the default step, and the same sine with cal_en falling in the update cycle (30) of every third frame and rising in cycle 30 of the next, where that frame still updates and only the next one may not. A run in which no weight moved counts too |
| convergence | After a run from one weight preloaded wrong (w1 +3%, w2 -4%, w3 +5%, w4 -5%, w6 +6%, w8 -8%, w9 +10%) at mu = 2^-5 with a -1 dBFS sine, and once more from w1 +3% with mu_shift = 2, which the engine must take as 2^-5, the mean of any weight over the last 20000 of 60000 frames is more than 0.1 LSB from the model's true weight times a_hat/a (finding S1) |
| clipping | A weight moves in a clipped frame (finding R7). The cases are forced patterns with all or the first three decisions equal in one or both conversions, patterns that end near the range end with w1 to w3 preloaded near 5 LSB so that the leading rule does not apply, DC inputs at +/-1.25 V, and a 0 dBFS sine, where a frame counts as clipped when \|x\| + a exceeds the model's range. A run with no clipped frame counts too |
| drift | At mu = 2^-5 with a -1 dBFS sine, the weight sum is more than 0.5% off the true sum times a_hat/a at any of eight checkpoints 50000 frames apart (finding R8). The sum and a_hat are printed at each checkpoint |
| dout | DOUT differs from the value that the bench computes from the codes for the frame's mode |
| mode | A frame does not run as its mode says (finding H1), from samples 2 ns after every clock edge. A single-mode frame fails if cmp_en or preamp_en is high in cycles 16 to 28, a bottom plate is switched or an injection capacitor differs from inj_p high and inj_n low in cycles 17 to 27, or code_b is not 0. A double frame fails if conversion B shows no enable, no switched plate, or injection capacitors that were not swapped. Checked in every run once the frame phase is known |

The tolerance of 0.1 LSB follows from the weight noise. At mu = 2^-5 each weight jitters by
sqrt(mu/2) x 0.28 LSB = 0.035 LSB rms from frame to frame, so 0.1 LSB is about three of those.
A mean over 20000 frames is far quieter for the fast modes, but the slow mode that w1 shares
with w2 and w3 has a time constant of about 7800 frames, so we expect its mean to keep about
0.03 LSB rms. Every run settles for 40000 frames, five time constants of the slow mode, before
the mean is taken. That mode also carries the scale. With the typical parameters the analog a
is 0.5% below a_hat, so every weight starts 0.5% below its target. Every preloaded error is at
least 0.19 LSB (w9), so a weight that does not learn fails.

The mode part runs a -1 dBFS sine at mu = 2^-5 from three preloaded weight errors. It first
runs 100 frames with single and cal_en both high, which must convert twice and learn, then 100
frames with single held high and cal_en low. The last run changes one input in every frame, in
the order single rises, cal_en rises, cal_en falls, single falls, cal_en rises, cal_en falls,
each change 1 ns after the rising edge that starts cycle p. It steps p through all 32 cycles,
so each input changes in every cycle of a frame in both directions, and cal_en does so with
single both high and low (192 changes). The reference, dout and mode groups check every frame.

reset_test (benches/reset_test.sv, run by benches/reset_test.tcl) simulates the controller in
Icarus with an LFSR in place of the comparator. Reset is asserted before the first clock edge,
in cycle 10 of conversion A, in cycle 22 of conversion B and in update cycles 29 and 30, each
time off the clock edges. cal_en (high three cycles in four) and single follow LFSR bits, so
the frames mix all three modes. Every output bit is checked for X or Z one nanosecond after
every clock edge from the first assertion on, and for four frames after each release.
unknown_outputs counts the edges with any unknown output. tests/reset_test.test runs it on a
copy whose DOUT has no reset, which must count.

The logic fault tests/faults/guard_two_leading_decisions.patch makes the guard test two leading
decisions in place of three. logic_bench is run on a copy with the patch applied and must fail
in its reference and convergence groups.

## Results

The latest full run is the CI run on a clean clone of commit 4dac336
(`signoff run signoff/phacal.toml`). Its controller RTL is that of commit 7169085, and its
converter benches run the schematic switches and DACs with the extracted comparator.

| Bench | Figure | tt_1v80_27C | ss_1v62_m40C | ff_1v98_85C |
|---|---|---|---|---|
| logic_bench | failures (row logic_bench_failures) | 0 | | |
| logic_bench | run time | 83 s | | |
| reset_test | unknown_outputs (row logic_reset_unknowns) | 0 | | |
| converter | max_error_lsb | 0.235 | 0.267 | 0.243 |
| converter | dout_mismatches | 0 | 0 | 0 |
| converter | overrange_failures | 0 | 0 | 0 |
| converter | power_uw | 6.80 | | |
| converter | DOUT for the six inputs | -447, -264, -81, 98, 281, 443 | | |
| converter | DOUT over range | 494, -494 | | |
| converter_single | max_error_lsb | 0.26 | | |
| converter_single | dout_mismatches, overrange_failures | 0, 0 | | |
| converter_single | power_uw | 4.05 | | |

The runs below each took one commit. The first group is on the present RTL. The converter runs
in it came before the comparator's redesign for energy (IBIAS 1 uA in place of 0.25 uA), which
changes the power and the decoded values but not the controller.

| Run | Command | Commit | Figures |
|---|---|---|---|
| Logic bench with the frame mode | `signoff sim signoff/phacal.toml logic_bench` | 7169085 | failures = 0, every group 0 including mode, row logic_bench_failures met, 81 s of wall time |
| Frame mode read live | `tclsh benches/logic_bench.tcl` on a copy whose sequencer assigns frame_cal = cal_en and frame_single = single && !cal_en in place of the two flops | 7169085 | failures = 209, all in the mode part (reference_failures = 27, dout_failures = 88, mode_failures = 94), every other part 0 |
| Reset test with the mode inputs moving | `signoff sim signoff/phacal.toml reset_test` | 7169085 | unknown_outputs = 0, row logic_reset_unknowns met |
| Logic fault | logic_bench on a copy with the regenerated patch applied, build/rtl copied | 400fc97 | reference_failures = 184421, convergence_failures = 16, failures = 184437 |
| Converter on the shared deck body, earlier comparator | `signoff sim signoff/phacal.toml converter --corner tt_1v80_27C` | 6da17e5 | dout_mismatches = 0, max_error_lsb = 0.1833, power_uw = 11.891, overrange_failures = 0 |
| Agreement on the same deck, earlier comparator | `signoff sim signoff/phacal.toml agreement --corner tt_1v80_27C` | 6da17e5 | max_error_lsb = 0.6015, and logic_bench failures = 0 on the same commit |
| Single-conversion converter, earlier comparator | `signoff sim signoff/phacal.toml converter_single --corner tt_1v80_27C` | 7169085 | max_error_lsb = 0.1884, power_uw = 7.541, overrange_failures = 0, dout_mismatches = 0, DOUT -448, -265, -81, 98, 282 and 444 for the six inputs and 505 and -482 over range. Rows converts_single, converter_single_overrange and converter_single_dout met |

On the copy that reads the mode live, a change in conversion B converted half a frame in each
mode (for example DOUT 108 where the frame's codes 9D2 and 000 decode to -200), and a cal_en
that rose mid-frame let frames update that the registered mode keeps frozen. The case of cal_en
falling in cycle 30 no longer tells a live read from a registered one, since both let that
frame update and stop the next, so the mode part is what catches it.

The second group ran on earlier RTL and is kept for the findings that it covers.

| Run | Command | Commit and RTL | Figures |
|---|---|---|---|
| Logic bench | `signoff sim signoff/phacal.toml logic_bench` | 69bc894, before the clock gates and the frame mode | failures = 0, every group 0. Weight sum within +0.020% and -0.044% of the true sum times a_hat/a over 4e5 frames. At 0 dBFS, 1109 of 5000 frames clipped and none moved a weight. Largest error at the end of the convergence runs 0.026 LSB (w1) and 0.016 LSB for every other weight |
| Logic bench run time | `signoff sim signoff/phacal.toml logic_bench` | adc9966 | 57 s of wall time and 68 s of CPU, about 25 s of it the Verilator build |
| Reset test | `signoff sim signoff/phacal.toml reset_test` | 386a6b3, e601fad and 69bc894 | unknown_outputs = 0 |
| Converter, earlier comparator | `signoff sim signoff/phacal.toml converter --corner tt_1v80_27C` | 386a6b3 and e601fad, same figures | dout_mismatches = 0, max_error_lsb = 0.1833, power_uw = 11.891, overrange_failures = 0, DOUT -448, -265, -81, 98, 282 and 444 for the six inputs and 494 and -494 over range |
| Logic fault | logic_bench on a copy with the patch applied and `make all` | adc9966 | reference_failures = 171661, convergence_failures = 14. From w1 3% high, w1 settled at 222.88 and w2 at 125.22 LSB against true weights of 220.35 and 122.71 |
| Logic bench with clock gates | `signoff sim signoff/phacal.toml logic_bench` | 0fb5e4f (engine gates) and cfd9de7 (with the code gate), same figures | failures = 0, every group 0 |
| Reset test with clock gates | `signoff sim signoff/phacal.toml reset_test` | 8f38084 (same RTL as 0fb5e4f) and cfd9de7 | unknown_outputs = 0 |
| Logic fault with clock gates | logic_bench on a copy with the patch applied, build/rtl copied and not remade | 3f70478 and cfd9de7, same figures | reference_failures = 171585, convergence_failures = 14, failures = 171599 |
| Cases added after the review of the amended engine | logic_bench with cal_en falling in the update cycle and with mu_shift = 2 | eb78a30, before the smallest step of 2^-5 and before cal_en was taken at the update edge | reference_failures = 1144, convergence_failures = 8, and 0 on the RTL that has both |
| Step size | `make step-size` | 69bc894 | Table in section Step size. At 2845669, before the top-plate slope entered the model, the figures were within 0.002 LSB of these |

In the logic fault at adc9966, w1 - w2 was right to 0.02 LSB while w1 + w2 was never learnt, as
finding S1 predicts. Timing, area and power of the controller through the OpenROAD flow are
given in the flow notes (section Results).

## Failures met on the way

**Biased smallest weights (finding C1).** With all twelve weights learning, the convergence
runs of logic_bench settled w10 between 1.004 and 1.007, w11 between 0.371 and 0.446 and w12
between 0.115 and 0.182 LSB, against true values of 1.053, 0.600 and 0.300. The weight residue
of `make step-size` at mu = 2^-7 was 0.249 LSB rms (0.58 mV) in place of 0.061 LSB. Both runs
were on a copy of commit 3a5c8fd with Learned in rtl/phacal_lms.sv and LearnedWeights in
benches/logic_bench.sv set to 12. With both seeds 0 (no noise, no mismatch) the bias stayed,
with w11 between 0.233 and 0.303 LSB. The cause is the quantization error of each conversion,
which is correlated with its last decisions. The engine therefore learns w1 to w9 only.

**Clock gates closed in reset.** The first cut of the clock gates closed them during reset, and
every logic_bench run then failed in Verilator with the weights and DOUT at 0
(`signoff sim signoff/phacal.toml logic_bench` on the working copy before commit 0fb5e4f,
failures = 40). The bench holds rst_n low from time 0, so the reset had no falling edge and the
gated flops saw no clock edge during reset either. The gates are now open while reset is
asserted.

**Register writes lost at the clock edge.** In the same runs the register writes of logic_bench
were lost, because the bench changed weight_write at the rising edge, before the gated flops
had sampled it (section Clock gating). The bench now drives the port 1 ns after the edge.

**A DC input that checked little.** With the nominal weights a_hat equals w6 (both are 12
units), so a fixed input repeated the same pair of codes with e = 0 exactly, and no weight
moved in 2000 frames. The DC run now starts from three preloaded errors and steps through
twenty levels inside +/-a, and a comparison run in which no weight moves counts as a failure.
