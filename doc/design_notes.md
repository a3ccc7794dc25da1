# Design notes

These notes cover the converter as a whole: the frame, the controller, the top level and the
runs that hold them to the specification. The blocks have their own notes in doc/dac.md,
doc/sampler.md and doc/comparator.md.

## Frame

One frame is 32 cycles of the 8 MHz clock (4 us), so every sample is converted twice at
250 kS/s. The controller moves its frame state on the rising edge of CLK. Decisions are
registered on the falling edge, and the capacitor that a decision selects is switched on that
same edge, so each DAC step settles during the low half of the clock (62.5 ns) and the
comparator evaluates during the high half.

| Cycles | Phase | What the controller drives |
|---|---|---|
| 0 to 2 | track | sample high, every DAC input low (bottom plates at VREF), inj_p and inj_n low, preamplifier tail off |
| 3 | hold | sample falls on the rising edge. inj_p rises and the first tail pulse starts at the falling edge, half a cycle after the switches opened, so neither the injected charge nor the input pair's channel charge reaches the source |
| 4 to 15 | conversion A | cmp_en high from the falling edge of cycle 3. Decision k is registered on the falling edge of cycle 3 + k, and dac_p[k] or dac_n[k] rises with it for k up to 11 |
| 15, falling edge | restore | every DAC input low, inj_p low and inj_n high, so conversion B starts from the sample plus a |
| 16 | idle | comparator disabled, the DAC has 190 ns to settle after the restore |
| 17 to 28 | conversion B | as A |
| 28, falling edge | restore | every DAC input and inj_n low |
| 29 to 31 | update | error, guard and DOUT registered in cycle 29, VALID with DOUT and the raw codes in cycle 30, learnt weights moved at the end of cycle 30 |

The preamplifier tail is pulsed within each decision. preamp_en rises on the falling edge
before a decision and falls on the rising edge that takes it, so the preamplifier follows the
DAC while it settles and the latch samples it at the rising edge, before its outputs collapse.
It is the XOR of one flop on each clock edge, so only one input moves at a time and it cannot
glitch. The tail is thus on for 24 half cycles of a frame in place of 26 whole cycles (finding F5).

The comparator clock is CLK gated by cmp_en in a kit AND gate. cmp_en only changes on a
falling edge, while CLK is low, so the gated clock has CLK's own rising edge and no glitch.

Each raw code holds the 12 decisions of one conversion, decision 1 in bit 11, a one meaning
that top_p was above top_n. With the weights w1 to w12 (w12 = w11/2) and bk = +1 or -1, the
conversions decode as dA = sum(bAk wk) and dB = sum(bBk wk). Conversion A sees the input less
a and B the input plus a, so dA + a and dB - a both estimate the input. The LMS engine
(rtl/phacal_lms.sv) forms both sums as the decisions arrive, learns the weights from the
difference of the two and gives DOUT = (dA + dB)/2. It is described in doc/controller.md. The
converter bench holds CAL_EN low, so its post script decodes the raw codes with the nominal
weights that benches/dac_check.tcl reads off the DAC netlist and checks DOUT against them.

## Controller

rtl/phacal_controller.sv holds the reset synchroniser (asynchronous assert, release on the
second rising edge), the sequencer (rtl/phacal_sequencer.sv), the LMS engine
(rtl/phacal_lms.sv) and VALID, which stays low in the first frame after reset because that
frame may sample before the bias has settled. Its ports, the engine and the d_cosim wrapper
(one input vector and three output vectors, none wider than 32 bits, in the order that the
Makefile checks) are in doc/controller.md.

## Converter

spice/sar_adc.spice places two bootstrapped switches, two DACs, the comparator and a kit
buffer on VDDD for every controller output, plus the CLK buffer and two buffers that stand for
the controller's input flops. benches/converter.sp drives it with CLK through 1 kOhm, both
inputs through 1 kOhm, IBIAS as a 0.25 uA sink, and the controller in d_cosim. After the warm-up
frame come the six DC inputs of the specification and two over-range inputs (+/-1.25 V), each
applied mid-way through the frame before its own, while the switches are open.
benches/converter_post.tcl decodes both conversions of every frame and fits a line through the
12 values. max_error_lsb is the largest distance from that line, or the gain error at full
scale if the gain is off by more than 5%. Since that distance sees neither the offset nor a
small gain error, the line's gain and offset have their own rows (converter_gain, 0.99 to
1.01, and converter_offset, -4 to 4 LSB), and so does DOUT against the codes decoded in the
post script (converter_dout, no frame may differ). The over-range frames must give the end
codes.

The CI run of commit 4dac336 on a clean clone (`signoff run signoff/phacal.toml`, schematic
switches and DACs with the extracted comparator, 2026-12-22) decoded at tt_1v80_27C:

| Input (V) | A (LSB) | B (LSB) | DOUT |
|---|---|---|---|
| -1.05 | -447.31 | -447.49 | -447 |
| -0.62 | -263.99 | -263.99 | -264 |
| -0.19 | -81.20 | -81.20 | -81 |
| +0.23 | +97.92 | +97.92 | 98 |
| +0.66 | +281.12 | +281.12 | 281 |
| +1.04 | +443.34 | +443.34 | 443 |

The largest error is 0.235 LSB against a limit of 2 LSB, the gain is 0.9987 (the weights take
40 fF of comparator input on each top plate, an estimate), the offset is -0.01 LSB and both
over-range inputs gave the end codes (DOUT 494 and -494). The same run gave 0.267 LSB at
ss_1v62_m40C and 0.243 LSB at ff_1v98_85C, also with both end codes and with DOUT equal to the
decoded codes in every frame. VDDA (IBIAS included) and VREF together draw 6.80 uW over the six
frames at typical against a limit of 15 uW. Of that, the comparator takes about 4.2 uW (693 fJ
a decision, 24 decisions a frame) and the divider that sets the switches' inset clock rails
about 0.5 uW (doc/sampler.md). One corner takes about 4 minutes of CPU, so the bench's limit of
12 minutes leaves room on a slower host.

## Preamplifier tail while tracking (finding R3)

If the preamplifier ran while the switches track, its input pair would be fully steered by the
input when the switches open and balanced again at the end of each conversion, and the channel
charge that moves in between would shift the sample by an amount whose sign follows the input.
Both conversions carry that shift, so the calibration cannot see it. The tail is therefore off
while tracking and its first pulse comes half a cycle after the hold edge.

`make tail-tracking` (benches/converter_variants.tcl) runs the converter twice with six inputs
between -0.3 and +0.3 V: once as designed, and once with the tail buffer's input held high by
the bench, so that the tail runs through the whole frame, tracking included. It decodes both
with the nominal weights. The table below is the run of commit 7ad944b at tt_1v80_27C
(2026-12-22, switches and DACs schematic, the comparator from its extracted layout, the tail
pulsed within each decision as designed).

| Input (V) | Tail switched, A and B (LSB) | Tail held on, A and B (LSB) | Shift (LSB) |
|---|---|---|---|
| -0.30 | -127.92, -127.80 | -129.12, -128.70 | -1.05 |
| +0.30 | +127.80, +127.92 | +128.70, +129.12 | +1.05 |
| -0.20 | -85.05, -85.05 | -86.19, -86.19 | -1.14 |
| +0.20 | +85.05, +85.05 | +86.19, +86.19 | +1.14 |
| -0.10 | -42.72, -42.72 | -43.32, -43.32 | -0.60 |
| +0.10 | +42.72, +42.72 | +43.32, +43.32 | +0.60 |

With the tail held on, every input moves outward by 0.6 to 1.1 LSB, with the sign of the input.
That is more than the 0.5 to 0.7 LSB of the first run of this target (2026-12-21, schematic
comparator, tail on from the hold to the end of conversion B), because a tail held on now also
runs through the decisions in which the designed tail is off. With the tail switched, the
decoded values are symmetric about zero and lie on one line.

## Inputs near zero at the slow corner (finding R1)

Decisions 1 and 2 are taken at common modes of 0.59 and 0.34 V, where the slow corner leaves
the preamplifier little headroom, and inputs near zero make those decisions hardest. The
redundancy of the DAC must then correct whatever they get wrong. `make near-zero` runs the
converter at ss_1v62_m40C with inputs of -2 to +2 LSB:

| Input (LSB) | A (LSB) | B (LSB) |
|---|---|---|
| -2.0 | -1.71 | -1.71 |
| -1.0 | -0.93 | -1.11 |
| -0.5 | -0.39 | -0.21 |
| +0.5 | +0.21 | +0.39 |
| +1.0 | +1.11 | +0.93 |
| +2.0 | +1.71 | +1.71 |

Every decoded value lies within 0.3 LSB of its input. The table is the run of commit 7ad944b
(2026-12-22, switches and DACs schematic, the comparator from its extracted layout, the tail
pulsed within each decision), which decoded every input exactly as the first run of this
target had (2026-12-21, schematic comparator, tail on through each conversion).

## CI time (finding R9)

Two whole CI runs (`.ci/run` on a clean clone, CI=true and an empty HOME, 8 cores) are on
record. Commit 4dac336 (2026-12-22) took 18 min 27 s of wall time: 39 s for building the
netlists, the controller library, the weights and the comparator's GDS and running the unit
tests, about 20 s for signoff/comparator.toml, and for signoff/phacal.toml 862 s for its rows
and 189 s for its three planted faults. Commit 96193c8 (2026-12-23) ran on a host whose
threads run at about half that speed, with patience = 2, the flow on 4 threads, the model built
with -O3 and logic_bench's parts side by side (section Failures met on the way), and took
25 min 22 s: 62 s for the build and the tests, about 20 s for the comparator, 1185 s for the
rows and 254 s for the faults, with 152 minutes of CPU. Both read SIGNOFF PASS with the same
figure on every row. Each run's time, from the times of its run folder's files:

| Bench | Runs | 4dac336 | 96193c8 |
|---|---|---|---|
| flow | 1 | 642 s (2 threads) | 827 s (4 threads) |
| agreement | 1 a corner | 290 to 309 s | 784 to 829 s |
| converter | 1 a corner | 228 to 250 s | 684 to 757 s |
| calibration | 1 (ss_1v62_m40C) | 181 s | 322 s |
| converter_single | 1 (tt_1v80_27C) | 178 s | 349 s |
| logic_bench | 1 | 83 s | 119 s |
| sampler | 3 a corner (the corner, -40 and 85 C) | 28 to 37 s | 53 to 82 s |
| comparator_recovery | 1 a corner | 17 to 18 s | 31 to 38 s |
| comparator_delay | 1 a corner | 9 to 10 s | 15 to 16 s |
| comparator_offset | 30 samples a corner | 5 to 7 s | 8 to 16 s |
| dac_range | 1 a corner | 4 s | 12 to 14 s |
| comparator_noise | 3 a corner | about 1 s | 1 to 2 s |
| reset_test | 1 | under 1 s | under 1 s |

In the run of 96193c8 the converter bench at ss_1v62_m40C (757 s) and the agreement bench
(784 to 829 s) ran past their undoubled time-outs of 720 and 600 s, so without patience = 2
they would have failed on this host.

.ci/run stands in for the tool row model_rows_label by requiring the calibrated record
(SEED.record and SEED.dout) of each of the calibration bench's 20 seeds, named in .ci/run
itself. A scratch clone of commit da935f7 whose calibration bench ran only amber, basalt,
cedar, dune, ember, fjord and lichen went through both sign-off runs to SIGNOFF PASS, and
.ci/run then stopped with "the calibration bench left no garnet.record" and exit status 1
(2026-12-22, 17 min 31 s), as case J5 of the design review asked.

The flow and the seven converter runs (three in the converter bench, one in converter_single
and three inside the agreement bench) set the time. The flow runs on 4 threads by default
(NUM_CORES). The runs of 96193c8 add up to about 152 minutes of CPU on the present host, so a
2-core host of its speed would need well over an hour, past the 30 minutes that CI aims at.
That is an estimate from the CPU time, not a run on such a host.

## Crossings

Before the corners count as closed, each block's shortest bench runs once at six crossings of
the specification's ranges that the locked corners leave out. They are slow and cold at high
supply with low resistors and capacitors (ss_1v98_m40C_low), fast and hot at low supply with
high ones (ff_1v62_85C_high), slow and hot at low supply with low ones (ss_1v62_85C_low), fast
and cold at high supply with high ones (ff_1v98_m40C_high), and the two skewed processes with
nominal passives (sf_1v62_m40C and fs_1v98_85C). `make crossings` runs comparator_offset with
30 mismatch samples, comparator_noise, comparator_delay, comparator_recovery, dac_range, the
sampler and the converter at each of them, two corners at a time, and every signoff command
writes to its own folder under build/crossings/. The corners are defined in
benches/crossings.toml, which includes signoff/phacal.toml and so nests a second include, so
CI, which runs every configuration in signoff/, never runs them. benches/crossings_table.tcl
then gathers the rows of every log into build/crossings/table.md, and fails on a log that is
missing or unreadable.

The run below is `make -j6 crossing-runs` followed by benches/crossings_table.tcl, the two
steps of `make crossings` with all six corners at once, on commit 655efa8 (2026-12-22, the
comparator from its extracted layout, the other blocks schematic, 9 min 37 s of wall time on
8 cores). A row held at both ends of the temperature range gives the worse of -40 and 85 C
and names it.

| Row | Limit | ss_1v98_m40C_low | ff_1v62_85C_high | ss_1v62_85C_low | ff_1v98_m40C_high | sf_1v62_m40C | fs_1v98_85C |
|---|---|---|---|---|---|---|---|
| converts_typical | at most 2 LSB | 0.2425 | 0.2669 | 0.2019 | 0.3556 | 0.3221 | 0.3221 |
| converts | at most 2 LSB | 0.2425 | 0.2669 | 0.2019 | 0.3556 | 0.3221 | 0.3221 |
| comparator_noise | at most 0.4 mV rms | 0.212793 | 0.29373 | 0.267072 | 0.231701 | 0.223303 | 0.281052 |
| comparator_decision_time | at most 15 ns | 2.1211 | 2.034 | 3.928 | 1.256 | 5.383 | 1.734 |
| sampled_sfdr | at least 66 dBc | 106.74 | 102.25 | 109.79 | 105.47 | 97.15 | 98.42 |
| power | at most 15 uW | 7.20282 | 6.71511 | 5.73177 | 7.96 | 5.68139 | 8.35061 |
| comparator_energy | at most 300 fJ | 767.809 missed | 629.884 missed | 586.018 missed | 802.789 missed | 531.515 missed | 914.147 missed |
| dac_range_rule | at least 1.1 V | 1.12545 | 1.13051 | 1.12248 | 1.13147 | 1.12794 | 1.12883 |
| dac_settling | at most 31.25 ns | 7.558 | 10.575 | 9.507 | 8.23 | 10.228 | 9.431 |
| switch_gate_source | at most 1.98 V | 1.9452 (-40 C) | 1.7496 (-40 C) | 1.7959 (-40 C) | 1.9339 (-40 C) | 1.6955 (-40 C) | 1.9406 (-40 C) |
| switch_gate_drain | at most 1.98 V | 1.9461 (-40 C) | 1.7497 (-40 C) | 1.7958 (-40 C) | 1.9286 (-40 C) | 1.6954 (-40 C) | 1.9416 (-40 C) |
| switch_drain_source | at most 1.98 V | 1.9452 (-40 C) | 1.8199 (-40 C) | 1.9191 (-40 C) | 1.9339 (-40 C) | 1.8326 (-40 C) | 1.9462 (-40 C) |
| converter_overrange | at most 0 frames | 0 | 0 | 0 | 0 | 0 | 0 |
| converter_gain | at least 0.99, at most 1.01 | 1.00139 | 0.99746 | 1.00227 | 0.99655 | 0.99923 | 0.99923 |
| converter_offset | at least -4, at most 4 LSB | 0.007 | 0.085 | -0.013 | 0.039 | -0.159 | -0.159 |
| converter_dout | at most 0 frames | 0 | 0 | 0 | 0 | 0 | 0 |
| comparator_decision_checks | at most 0 failures | 0 | 0 | 0 | 0 | 0 | 0 |
| comparator_recovery | at most 0 failures | 0 | 0 | 0 | 0 | 0 | 0 |
| comparator_noise_temperature_ends | at most 0.4 mV rms | 0.268872 (85 C) | 0.29373 (85 C) | 0.267072 (85 C) | 0.294697 (85 C) | 0.281279 (85 C) | 0.281052 (85 C) |
| comparator_offset_sigma | at most 5 mV | 2.628018 | 2.934362 | 3.792134 | 2.680346 | 2.865965 | 3.669113 |

Every row except the energy stretch row holds at every crossing, the recovery case of review
case K2 included. The converter's gain stays within 0.9966 to 1.0023 and its offset within
0.16 LSB. The largest switch voltage is 1.9462 V (drain-source at fs_1v98_85C), the longest
DAC settling is 10.6 ns (ff_1v62_85C_high) against 31.25 ns, and the largest offset sigma is
3.79 mV at ss_1v62_85C_low, where the input pair has the least headroom at decision 12. The
power and energy rows bind at typical only, so their figures here are for reference. The two
skewed corners give the same codes for every DC input, so their converter figures agree to
the last digit.

## Failures met on the way

**Sign-dependent error at the fast corner.** With the tail switched on at the rising edge of
cycle 3, together with the hold, the converter at ff_1v98_85C decoded negative inputs about
0.3 LSB low and positive ones about 0.3 LSB high, a step of 0.6 LSB at zero and a largest
error of 0.71 LSB. The tail came on before the bootstrapped switches had fully opened, so the
input pair's channel charge was partly drawn from the source with the input's imbalance, the
same mechanism as finding R3. The tail now turns on at the falling edge of cycle 3, with the
injection, and the same run gave 0.32 LSB.

**Codes wired to the wrong bits.** The first converter runs showed DAC inputs where the raw
codes should be. d_cosim's Verilator shim tests output bits as `value & (1 << i)` with an int,
so every bit above 31 of the single 52-bit output vector read as a copy of a low bit. The
wrapper now has two output vectors of 28 and 24 bits, and the Makefile fails if vlnggen ever
emits them in another order. d_cosim maps each node list onto the vectors most significant bit
first, which a run with a constant comparator input confirmed.

**Power measure evaluated too early.** A `.meas ... param=` line that combined two measured
currents with `{vdd}` was evaluated while the netlist was read, before the currents existed,
and failed. The converter deck now measures the currents in its control block and takes VDD
and VREF through `.csparam`.

**CI red on a slower host.** Every bench's minutes were set near its CPU budget on the host of
the CI run of 4dac336. The present CI host runs a thread at about half that speed, and beside
seven other runs at about a third (the converter bench 660 to 718 s against 228 to 250 s), so
the clean-clone CI of 5dc0103 stopped the calibration, agreement and logic benches at their
time-outs and failed with every measured row met. The time-outs are doubled (patience = 2 in
signoff/phacal.toml), and the work was made shorter without changing a figure: the flow runs
on 4 threads (the same routed DEF), the model is built with -O3 (the same records; the
calibration bench alone took 4 min 8 s), and logic_bench runs its five parts side by side (the
same output; 95 s alone against 141 s). The CI of 96193c8 then read SIGNOFF PASS in 25 min 22 s
(section CI time).
