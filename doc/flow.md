# Controller layout flow

The controller (`phacal_controller` with `phacal_sequencer`, `phacal_lms` and three
`phacal_clock_gate` instances, without the d_cosim wrapper) is taken from its RTL to a routed
sky130hd layout by the stock OpenROAD-flow-scripts flow. One Tcl script, flow/phacal_flow.tcl,
drives the flow, then times the routed netlist with OpenSTA at the slow and the fast Liberty
corner, one at a time, and reports the power of a simulated workload at typical.

    make all
    make flow                       # by hand, in build/flow
    signoff sim signoff/phacal.toml flow

The script writes the flow's config.mk into its run folder (build/flow by hand, $SIGNOFF_DIR
under signoff), runs `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=...` with NUM_CORES from the
environment (4 when unset) and reads the results. It fails on any failed step, missing report
or unread figure. It prints the figures below.

| Figure | Meaning |
|---|---|
| setup_slack_ns | Worst setup slack over the slow and the fast corner, routed parasitics, 5% derate |
| hold_slack_ns | Worst hold slack over the same two corners |
| route_violations | Violations left by the detailed router (its DRC report, checked against its log) |
| logic_power_uw | OpenSTA's total power at typical for the workload below |
| setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns | The same slacks at each corner |
| flow_seconds | Wall time of the whole script |

## Files

| File | Contents |
|---|---|
| flow/phacal_flow.tcl | The script, which writes config.mk, runs the flow and the workload, times the netlist and prints the figures |
| flow/phacal.sdc | Constraints, read by the flow and by the sign-off timing |
| flow/post_cts.tcl | Timing repair after the clock tree (POST_CTS_TCL) |
| flow/pins.tcl | Pin placement (IO_CONSTRAINTS) |
| flow/fastroute.tcl | Global routing layers and their adjustment (FASTROUTE_TCL) |
| flow/global_route.tcl | Antenna margin of the global-route step (PRE_GLOBAL_ROUTE_TCL) |
| flow/timing.tcl | OpenSTA at one corner, giving the slacks and the clock-gate checks, or power from a VCD |
| flow/activity_tb.v | Workload for the power figure |

## Synthesis and floorplan

Yosys reads the SystemVerilog through its built-in slang frontend, with build/rtl as the
include folder for the generated weights (`make all` writes build/rtl/phacal_weights.svh). The
script defines PHACAL_KIT_CLOCK_GATE for synthesis (VERILOG_DEFINES), which makes
rtl/phacal_clock_gate.sv instantiate the kit's integrated clock gate
(sky130_fd_sc_hd__dlclkp_1) in place of its behavioural latch and AND.

Synthesis runs with `-noabc` in its coarse script (SYNTH_OPERATIONS_ARGS), which also leaves
out the stock Kogge-Stone carry map. The clock is 125 ns, so a slower carry in the 34-bit
update adders costs nothing.

| Design | Commit | Cells after synthesis |
|---|---|---|
| Engine's first cut (twelve learnt weights), SYNTH_ARGS = -noabc with the stock carry map | cf17e4a | 11,955 |
| Same engine, -noabc in the coarse script | cf17e4a | 9,828 |
| Nine learnt weights, no clock gates, 540 flops | 120d2ac | 8,340 |
| Engine's two clock gates | 0fb5e4f | 8,372 |
| Three clock gates, the same 540 flops and three sky130_fd_sc_hd__dlclkp_1 | cfd9de7 | 8,311 |
| Frame mode (SINGLE and the two mode flops), the present design | 7169085 | 8,334 |

The LMS engine dominates the area. Each of the nine learnt weights has its own update and
saturation logic, because the update moves every changed weight at once, and two 12-way
multiplexers (the decision's weight and the read-back port) reach every weight bit. The core is
placed at 35% utilization with a placement density of 0.55. Cells are padded by 2 sites in
global placement and 1 site in detailed placement, and the global router is kept to half of
met1 and two thirds of met2, so that the long weight nets go up to met3 and met4. The core came
out at 460 um by 457 um (210,000 um2) in the run of commit 8201aa5.

The analog controls, the comparator inputs and CLK leave on the top edge, which faces the DAC
and the comparator. The register port, the reset and the results sit on the bottom edge.

## Constraints

CLK is 8 MHz (125 ns) with 0.1 ns of uncertainty and the specification's 1 ns edges. Every
delay counts from CLK at its port, because the comparator's clock gate and the DAC drivers see
that same pin.

| Ports | Delay | Load or driver | Reason |
|---|---|---|---|
| cmp_p, cmp_n | 20 ns max, 1 ns min after the rising edge | nor2_1 | The SR latch settles within the 15 ns decision time plus the clock gate, and is registered on the falling edge |
| cal_en, single, mu_shift, weight_select, weight_write, weight_data | 25 ns max, 0.5 ns min after the rising edge | buf_2 | A host flop on the rising edge, a fifth of the period |
| rst_n | 10 ns max delay, no hold check | buf_2 | Asserted at any time and only reaches the synchroniser's two flops |
| sample, preamp_en, cmp_en, dac_p, dac_n, inj_p, inj_n | out within 5 ns of the edge that launches them | 10 fF | Each drives one kit buffer on VDDD, and the DAC settles in the half cycle after its edge |
| code_a, code_b, dout, valid, weight_read | 25 ns max before the next rising edge | 20 fF | A host flop on the next rising edge |

The 5 ns bound on the analog controls is written as an output delay of half the period less 5
ns against both edges of CLK, because preamp_en is the XOR of one flop on each edge. Every
input and output that the SDC does not name belongs to the host group, so a port that the
register interface gains is constrained without an edit.

## Clock gates

The controller gates the clock of the LMS weights (312 flops), of the update step and DOUT (44
flops) and of the raw codes (24 flops), as described in the controller notes (section Clock
gating). TritonCTS treats the three gates as sinks of the CLK tree (it lists them as macro
sinks), builds a tree of its own behind each of them, and balances the latency of the gated
flops against the flops left on CLK with delay buffers near the root. In the run of commit
0fb5e4f three of those buffers sat ahead of the sequencer's flops, which got the clock 2.34 ns
after the port at the slow corner. The 5 ns bound on the analog controls had 0.7 ns less slack
at commit cfd9de7 than in the run without gates (commit 120d2ac), and we take the extra latency
to be the cause. At cfd9de7, 160 flops stay on CLK, and the frame mode of commit 7169085 added
its two mode flops to them. The gates cut the logic power from 569.8 uW (commit 120d2ac) to
299.2 uW (commit cfd9de7), as section Results shows.

OpenSTA propagates the clock through each gate's CLK-to-GCLK arc, so the gated flops are timed
with the latency of the gate and the tree behind it. It times each enable against the rising
edge at the gate's CLK pin with the cell's setup_rising and hold_rising arcs, and reports it as
a clock-gating check end point. These checks are part of setup_slack_ns and hold_slack_ns, and
flow/timing.tcl also reports the worst of them on their own at each corner. The script fails
unless the routed netlist holds exactly three kit gates (the count is set in
flow/phacal_flow.tcl), so a flow that lost the define cannot pass. No enable is held constant,
so no gated flop goes untimed.

The flow keeps the tree builder's stock arguments. With `-delay_buffer_derate 0` added
(CTS_ARGS, on a copy of commit 3f70478) it still inserted six delay buffers, and that run was
stopped in detailed routing.

## Corners and derate

The flow repairs both corners at once (CORNERS = slow fast) with the kit's
sky130_fd_sc_hd__ss_100C_1v60 and sky130_fd_sc_hd__ff_n40C_1v95 Liberty files. They are the
nearest that the kit has to the ends of the specification's range (1.62 to 1.98 V, -40 to 85
C), and lie just outside it. The flow's repair after the clock tree is skipped
(SKIP_CTS_REPAIR_TIMING = 1) and done in POST_CTS_TCL once the constraints have been read again
with the tree built, with a hold margin of 0.5 ns (section Failures met on the way). The SDC
sets a 5% derate on cells and nets (early 0.95, late 1.05), for the flow and for sign-off
alike.

After the flow, OpenSTA reads the routed netlist, the SDC and the SPEF that OpenRCX extracted
at the end of the flow, with one Liberty corner a session. The platform has one set of
extraction rules, so both corners use the same nominal parasitics. check_setup must come out
clean (no unconstrained endpoint, unclocked register, loop or multiple clock) at each corner,
or the script fails.

## Workload

The power figure comes from a gate-level simulation of the routed netlist (6_final.v) in Icarus
with the kit's functional cell models and unit delays. flow/activity_tb.v runs CLK at 8 MHz for
200 frames (800 us) after a 300 ns reset, with calibration on and mu_shift at the default of 7.
The comparator is a 32-bit LFSR with a fixed seed, which gives a new decision 3 ns after each
rising edge at which cmp_en is high and holds it otherwise, as the SR latch does. The script
fails if the routed netlist drives an unknown output after reset or gives fewer than 197
frames. OpenSTA reads the VCD (read_vcd) with the typical Liberty
(sky130_fd_sc_hd__tt_025C_1v80) and the routed parasitics, and logic_power_uw is its
report_power total. The random decisions keep the datapath busier than a converged engine on a
real input would.

## Results

The latest full run is the CI run on a clean clone of commit 4dac336
(`signoff run signoff/phacal.toml`, other benches running beside it). Its RTL and flow files
are those of commit 7169085, whose own run (`signoff sim signoff/phacal.toml flow` with
NUM_CORES = 2) gave the same three headline figures and also records the per-corner slacks. The
other columns are earlier designs. Every run used 2 cores, and signoff read logic_setup_slack,
logic_hold_slack and logic_route_violations as met each time.

| Figure | CI, 4dac336 | 7169085 | CI, 294d9a5 | cfd9de7 | 0fb5e4f | 120d2ac |
|---|---|---|---|---|---|---|
| Design | present | present | before SINGLE | three gates | engine's two gates | no gates |
| setup_slack_ns (slow, the 5 ns bound on the analog controls) | 0.419 | 0.419 | 0.668 | 0.906 | 0.746 | 1.622 |
| hold_slack_ns (fast) | 0.439 | 0.439 | 0.489 | 0.490 | 0.360 | 0.480 |
| setup and hold slack at slow | | 0.419, 0.627 | 0.668, 0.761 | 0.906, 0.684 | 0.746, 0.591 | 1.622, 0.761 |
| setup and hold slack at fast | | 3.092, 0.439 | 3.202, 0.489 | 3.288, 0.490 | 3.225, 0.360 | 3.547, 0.480 |
| route_violations | 0 | 0 | 0 | 0 | 0 | 0 |
| logic_power_uw | 300.5 | 300.5 | 308.6 | 299.2 | 306.2 | 569.8 |
| flow_seconds | 642 | 637 | 625 | 598 | 803 | 691 |

In the run of 7169085 the worst setup path is tail_on_edge through the XOR to preamp_en against
the 5 ns bound, as in the CI run of 294d9a5, with 0.249 ns less slack although that path did
not change. The worst hold path at fast ends on a weight flop from the register port at 7169085
and at cfd9de7 (weight_data[23] there, the path of the hold miss in section Failures met on the
way). In the run with two gates it was instead the loop of an update-step flop through its own
enable multiplexer, 0.360 ns at fast, met but short of the flow's 0.5 ns margin.

The CI column of 294d9a5 has the engine's smallest step of 2^-5 and cal_en at the update edge,
which came after the review of the amended engine (design review, cases C2 and C4). Its cell
count was not read. At commit cfd9de7 the routed netlist (6_final.v, which lists no fill, tap
or diode cells) holds 9,314 cells, with 601 dlygate4sd3 among them for the 0.5 ns hold margin,
and the flow's last antenna check (drt_antennas.log) is empty. The clock-gate checks that
flow/timing.tcl reports in the same run are below. The worst of them, setup and hold alike, is
the register port's weight_write into the weight gate.

| Corner | Worst enable setup slack (ns), cfd9de7 | Worst enable hold slack (ns), cfd9de7 |
|---|---|---|
| slow | 97.456 | 2.088 |
| fast | 99.094 | 1.047 |

Before the gates, most of the power was the clock. Every one of the 540 flops was clocked on
every cycle, although the weights change at most once a frame. With the gates only the flops
left on CLK and the three gates see every edge. dA, dB and the weight sum stay on CLK because
they load in 24 of the 32 cycles, and the sequencer's decision registers move on most falling
edges. The logic share has not been broken down further.

| Power at typical | 8201aa5, no gates | cfd9de7, three gates |
|---|---|---|
| logic_power_uw | 565.6 | 299.2 (47% less) |
| Clock tree | 41% | 26.9% (80.4 uW) |
| Flops (sequential) | 33% | 21.4% (64.0 uW) |
| Logic | | 51.7% (154.8 uW) |

The run takes about 10 to 14 minutes on 2 cores (598 s to 803 s above), around the 10 minutes
that the verification plan gives the flow, so the bench is given 25. The detailed router takes
most of it, with the first route and one round of antenna repair after it, which routes again
(6.8 minutes together at commit cfd9de7). The present CI host runs a thread at about half
that speed: the clean-clone CI of 5dc0103 took 1233 s for the flow on 2 threads, beside the
other benches. On 4 threads, the default since, commit 5bdd5eb's flow alone took 617 s and gave
a routed DEF equal byte for byte to that run's, so the thread count does not move the layout.
In the clean-clone CI of 96193c8 the flow took 827 s on 4 threads and gave the same figures.

## Failures met on the way

**SDC stopped on a missing port.** The flow stopped right after synthesis, where it first reads
the SDC, on its first run after the engine's register port was added to the SDC. The controller
on the main branch did not have those ports yet, and OpenSTA's get_ports on a missing bus
stopped the read. The host group is now every port that the SDC does not name, so the SDC reads
on both.

**Detailed router too slow.** On the engine's first cut (twelve learnt weights) three runs were
stopped in the router's early iterations, each of which took 2.5 to 3 minutes. All three had no
cell padding and the platform's routing adjustment of 20% on every layer.

| Floorplan | Violations after each iteration |
|---|---|
| 40% utilization, density 0.55 | 2,193 at 40% of the first |
| 50% utilization, density 0.62 | 6,952, then 5,645 at 80% of the second |
| 35% utilization, density 0.45 | 5,747, 3,549, 3,095 |

Of the 5,747 violations of the last one, 3,285 were met1 shorts and 892 met1 spacing, with met1
and met2 carrying 191 mm and 206 mm of wire against 39 mm and 45 mm on met3 and met4. Two
changes fixed it. Placement padding of 2 sites in global and 1 in detailed placement leaves
room to reach the pins on met1, and flow/fastroute.tcl keeps the global router off half of met1
and a third of met2, so that long nets go up to met3 and met4. With those and the engine's nine
learnt weights, the router went from 2,737 violations to 857, 563, 6 and 0 in five iterations.

**Antenna repair that routed twice.** Antenna repair after detailed routing cost two rounds (25
violations, then 2), each of which ran the detailed router again, so the run took 15 minutes
(899 s at commit 8201aa5, 836 s under signoff at commit c04cf12, all other figures equal). The
global-route step repairs antennas on its own estimate of the wires, and flow/global_route.tcl
gives that repair a ratio margin, so that fewer nets break the rule once they are routed. A
margin of 30% left one round of 10 violations (733 s, by hand with that file added to commit
47c4743), and 60% one round of 3 (661 s under signoff at commit 9e8cfe3).

**Hold miss that the flow had not seen.** The run at commit 9e8cfe3 missed hold at the slow
corner by 0.400 ns, on weight_data[23] into a weight flop. The flow had repaired hold to its
0.1 ns margin, so its own view of that path was about 0.5 ns more optimistic than the routed
and extracted one. The earlier runs, with the same margin, had 0.077 and 0.111 ns. The cause of
the difference has not been found. The hold margin is now 0.5 ns, which costs about 530 delay
buffers, and gave 0.480 ns at commit 120d2ac.
