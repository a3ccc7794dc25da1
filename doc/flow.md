# Controller layout flow

The controller (`phacal_controller` with `phacal_sequencer` and `phacal_lms`, without the d_cosim
wrapper) is taken from its RTL to a routed sky130hd layout by the stock OpenROAD-flow-scripts
flow, which is driven by one Tcl script. The same script then times the routed netlist with
OpenSTA at the slow and the fast Liberty corner, one at a time, and reports the power of a
simulated workload at typical.

    make all
    make flow                       # by hand, in build/flow
    signoff sim signoff/phacal.toml flow

flow/phacal_flow.tcl writes the flow's config.mk into its run folder (build/flow by hand,
$SIGNOFF_DIR under signoff), runs `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=...` with
NUM_CORES from the environment (2 when unset) and reads the results. It fails on any failed
step, missing report or unread figure. The figures it prints are listed below.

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
| flow/phacal_flow.tcl | The script: config.mk, the flow, the workload, timing and power, the figures |
| flow/phacal.sdc | Constraints, read by the flow and by the sign-off timing |
| flow/post_cts.tcl | Timing repair after the clock tree (POST_CTS_TCL) |
| flow/pins.tcl | Pin placement (IO_CONSTRAINTS) |
| flow/fastroute.tcl | Global routing layers and their adjustment (FASTROUTE_TCL) |
| flow/timing.tcl | OpenSTA at one corner: slacks, or power from a VCD |
| flow/activity_tb.v | Workload for the power figure |
| flow/render.tcl | doc/controller_layout.png from the routed database (`make flow-render`) |

## Synthesis and floorplan

Yosys reads the SystemVerilog through its built-in slang frontend, with build/rtl as the
include folder for the generated weights (`make all` writes build/rtl/phacal_weights.svh).
Synthesis runs with `-noabc` in its coarse script (SYNTH_OPERATIONS_ARGS), which also leaves
out the stock Kogge-Stone carry map. The clock is 125 ns, so a ripple carry in the 34-bit
update adders costs nothing, and the engine came out at 9,828 cells in place of 11,955.

The LMS engine dominates the area. Each of the twelve weights has its own update and
saturation logic, because the update moves every changed weight at once, and two 12-way
multiplexers (the decision's weight and the read-back port) reach every weight bit. The core
is placed at 35% utilization with a placement density of 0.45, and the global router is kept
to half of met1 and two thirds of met2, so that the long weight nets go up to met3 and met4.
The analog controls, the comparator inputs and CLK leave on the top edge, which faces the DAC
and the comparator. The register port, the reset and the results sit on the bottom edge.

## Constraints

CLK is 8 MHz (125 ns) with 0.1 ns of uncertainty and the specification's 1 ns edges. Every
delay counts from CLK at its port, because the comparator's clock gate and the DAC drivers see
that same pin.

| Ports | Delay | Load or driver | Reason |
|---|---|---|---|
| cmp_p, cmp_n | 20 ns max, 1 ns min after the rising edge | nor2_1 | The SR latch settles within the 15 ns decision time plus the clock gate, and is registered on the falling edge |
| cal_en, mu_shift, weight_select, weight_write, weight_data | 25 ns max, 0.5 ns min after the rising edge | buf_2 | A host flop on the rising edge, a fifth of the period |
| rst_n | 10 ns max delay, no hold check | buf_2 | Asserted at any time and only reaches the synchroniser's two flops |
| sample, preamp_en, cmp_en, dac_p, dac_n, inj_p, inj_n | out within 5 ns of the edge that launches them | 10 fF | Each drives one kit buffer on VDDD, and the DAC settles in the half cycle after its edge |
| code_a, code_b, dout, valid, weight_read | 25 ns max before the next rising edge | 20 fF | A host flop on the next rising edge |

The 5 ns bound on the analog controls is written as an output delay of half the period less
5 ns against both edges of CLK, because preamp_en is the XOR of one flop on each edge.
Every input and output that the SDC does not name belongs to the host group, so a port that
the register interface gains is constrained without an edit.

## Corners and derate

The flow repairs both corners at once (CORNERS = slow fast) with the kit's
sky130_fd_sc_hd__ss_100C_1v60 and sky130_fd_sc_hd__ff_n40C_1v95 Liberty files. They are the
nearest that the kit has to the ends of the specification's range (1.62 to 1.98 V, -40 to
85 C), and lie just outside it. The flow's repair after the clock tree is skipped
(SKIP_CTS_REPAIR_TIMING = 1) and done in POST_CTS_TCL once the constraints have been read
again with the tree built, with a hold margin of 0.1 ns. The SDC sets a 5% derate on cells
and nets (early 0.95, late 1.05), for the flow and for sign-off alike.

After the flow, OpenSTA reads the routed netlist, the SDC and the SPEF that OpenRCX extracted
at the end of the flow, with one Liberty corner a session. The platform has one set of
extraction rules, so both corners use the same nominal parasitics. check_setup must come
out clean (no unconstrained endpoint, unclocked register, loop or multiple clock) at each
corner, or the script fails.

## Workload

The power figure comes from a gate-level simulation of the routed netlist (6_final.v) in
Icarus with the kit's functional cell models and unit delays. flow/activity_tb.v runs CLK at
8 MHz for 200 frames (800 us) after a 300 ns reset, with calibration on and mu_shift at the
wrapper's default of 7. The comparator is a 32-bit LFSR with a fixed seed, which gives a new
decision 3 ns after each rising edge at which cmp_en is high and holds it otherwise, as the SR
latch does. The script fails if the routed netlist drives an unknown output after reset or
gives fewer than 197 frames. OpenSTA reads the VCD (read_vcd) with the typical Liberty
(sky130_fd_sc_hd__tt_025C_1v80) and the routed parasitics, and logic_power_uw is its
report_power total. Random decisions keep the weights moving every accepted frame, so the
figure is on the high side of what a converged engine on a real input draws.

## Results

## Failures met on the way
