# Sign-off timing and power of the routed controller at one Liberty corner, run by OpenSTA
#
# flow/phacal_flow.tcl sets PHACAL_CORNER, PHACAL_LIBERTY, PHACAL_NETLIST, PHACAL_SPEF,
# PHACAL_SDC, PHACAL_VCD (empty for timing alone), PHACAL_CLOCK_GATES (how many kit clock gates
# the netlist must hold) and PHACAL_FIGURES, the file of "name value" lines that it reads back.
foreach name {PHACAL_CORNER PHACAL_LIBERTY PHACAL_NETLIST PHACAL_SPEF PHACAL_SDC PHACAL_VCD PHACAL_CLOCK_GATES PHACAL_FIGURES} {
    if {![info exists ::env($name)]} { error "timing.tcl: $name is not set" }
}

read_liberty $::env(PHACAL_LIBERTY)
read_verilog $::env(PHACAL_NETLIST)
link_design phacal_controller

# The SPEF is read after the constraints, because a load set later is timed wrongly until
# the parasitics are read again.
set ::clock_tree_built 1
read_sdc $::env(PHACAL_SDC)
read_spef $::env(PHACAL_SPEF)

# unconstrained or unclocked items
with_output_to_variable report {
    check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
}
puts $report
if {[string trim $report] ne ""} { error "timing.tcl: check_setup is not clean at $::env(PHACAL_CORNER)" }

# worst slacks, or power from the workload
if {$::env(PHACAL_VCD) eq ""} {
    report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
    report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
    report_check_types -max_slew -max_capacitance -max_fanout -violators

    # Clock gates. OpenSTA times each enable against the rising edge at the gate's CLK pin
    # with the cell's setup and hold arcs, as a clock-gating check.
    set gates [get_cells -quiet -filter "ref_name =~ sky130_fd_sc_hd__dlclkp*" *]
    if {[llength $gates] != $::env(PHACAL_CLOCK_GATES)} {
        error "timing.tcl: [llength $gates] clock gates in the netlist, $::env(PHACAL_CLOCK_GATES) expected"
    }
    if {[llength $gates]} {
        set enables {}
        foreach gate $gates { lappend enables [get_pins [get_full_name $gate]/GATE] }
        report_checks -to $enables -path_delay max -format full_clock_expanded -digits 3
        report_checks -to $enables -path_delay min -format full_clock_expanded -digits 3
    }
    set setup [worst_slack -max]
    set hold [worst_slack -min]
    if {abs($setup) > 1e6 || abs($hold) > 1e6} { error "timing.tcl: no constrained path at $::env(PHACAL_CORNER)" }
    set lines [list "setup_slack_ns [format %.4f $setup]" "hold_slack_ns [format %.4f $hold]"]
} else {
    read_vcd -scope activity_tb/dut $::env(PHACAL_VCD)
    report_activity_annotation
    report_power -digits 4
    # design_power gives internal, switching, leakage and total, in W
    set total [lindex [sta::design_power [sta::cmd_scene]] 3]
    set lines [list "power_uw [format %.4f [expr {$total * 1e6}]]"]
}

set figures [open $::env(PHACAL_FIGURES) w]
puts $figures [join $lines \n]
close $figures
