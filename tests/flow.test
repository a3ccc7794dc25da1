package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases flow]
set root [file dirname $here]
source [file join $root flow phacal_flow.tcl]

# route report and log

test route_clean {an empty report is a clean route} -body {
    phacal_flow::route_violations [file join $cases route_clean.rpt]
} -result 0

test route_three {each entry counts once, not each of its lines} -body {
    phacal_flow::route_violations [file join $cases route_three.rpt]
} -result 3

test route_garbled {a line of no known form fails} -body {
    phacal_flow::route_violations [file join $cases route_garbled.rpt]
} -returnCodes error -match glob -result {cannot read line 'Segmentation fault*}

test route_missing {a missing report fails} -body {
    phacal_flow::route_violations [file join $cases no_such.rpt]
} -returnCodes error -match glob -result {no detailed-route report*}

test log_last_count {the log's last count is the router's result} -body {
    phacal_flow::router_log_violations [file join $cases route_three.log]
} -result 3

test log_unfinished {a log without a finished iteration fails} -body {
    phacal_flow::router_log_violations [file join $cases route_unfinished.log]
} -returnCodes error -match glob -result {no violation count*}

# worst over corners

test worst_negative_second {the smaller slack wins, negative last} -body {
    phacal_flow::worst {0.5 -0.2}
} -result -0.2

test worst_negative_first {the same in the other order} -body {
    phacal_flow::worst {-0.2 0.5}
} -result -0.2

test worst_positive {two positive slacks give the smaller} -body {
    phacal_flow::worst {3.79 2.20}
} -result 2.20

test worst_garbled {an unread slack fails} -body {
    phacal_flow::worst {0.5 INF}
} -returnCodes error -match glob -result {cannot read slack*}

test worst_empty {no corners fail} -body {
    phacal_flow::worst {}
} -returnCodes error -match glob -result {no values*}

# figures file

test figures_good {both figures read back with their signs} -body {
    set figures [phacal_flow::read_figures [file join $cases figures_good.txt] {setup_slack_ns hold_slack_ns}]
    list [dict get $figures setup_slack_ns] [dict get $figures hold_slack_ns]
} -result {2.1960 -0.0500}

test figures_missing_name {a figure that is not there fails} -body {
    phacal_flow::read_figures [file join $cases figures_good.txt] {setup_slack_ns power_uw}
} -returnCodes error -match glob -result {figure power_uw missing*}

test figures_garbled {a line without a value fails} -body {
    phacal_flow::read_figures [file join $cases figures_garbled.txt] {setup_slack_ns}
} -returnCodes error -match glob -result {cannot read line*}

test figures_nan {a value of nan fails} -body {
    phacal_flow::read_figures [file join $cases figures_nan.txt] {hold_slack_ns}
} -returnCodes error -match glob -result {figure setup_slack_ns * is nan}

test figures_twice {a figure given twice fails} -body {
    phacal_flow::read_figures [file join $cases figures_twice.txt] {setup_slack_ns}
} -returnCodes error -match glob -result {figure setup_slack_ns given twice*}

test figures_no_file {a missing file fails} -body {
    phacal_flow::read_figures [file join $cases no_such.txt] {setup_slack_ns}
} -returnCodes error -match glob -result {no figures file*}

# timing.tcl on two registers and an inverter at 100 ns

proc write_vcd {path half_period} {
    set handle [open $path w]
    puts $handle "\$timescale 1ns \$end"
    puts $handle "\$scope module activity_tb \$end\n\$scope module dut \$end"
    puts $handle "\$var wire 1 ! clk \$end\n\$var wire 1 \" d \$end\n\$var wire 1 # q \$end"
    puts $handle "\$upscope \$end\n\$upscope \$end\n\$enddefinitions \$end"
    puts $handle "#0\n\$dumpvars\n0!\n0\"\n0#\n\$end"
    set clock 0
    for {set time $half_period} {$time <= 2000} {incr time $half_period} {
        set clock [expr {!$clock}]
        puts $handle "#$time\n$clock!"
    }
    close $handle
}

# the pair's constraints at another clock period
proc write_sdc {path period} {
    set handle [open [file join [file dirname [info script]] cases flow pair.sdc] r]
    set text [read $handle]
    close $handle
    set handle [open $path w]
    puts -nonewline $handle [string map [list "-period 100" "-period $period"] $text]
    close $handle
}

# the pair's wiring, 1 fF at each pin, written by hand as the SPEF that timing.tcl reads
proc write_spef {path} {
    set handle [open $path w]
    puts -nonewline $handle {*SPEF "IEEE 1481-1998"
*DESIGN "phacal_controller"
*DATE "none"
*VENDOR "phacal"
*PROGRAM "tests/flow.test"
*VERSION "1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET launched 0.002
*CONN
*I first:Q O
*I invert:A I
*CAP
1 first:Q 0.001
2 invert:A 0.001
*END

*D_NET inverted 0.002
*CONN
*I invert:Y O
*I second:D I
*CAP
1 invert:Y 0.001
2 second:D 0.001
*END
}
    close $handle
}

proc run_timing {folder vcd {sdc ""} {gates 0}} {
    global cases root
    set ::env(PHACAL_CLOCK_GATES) $gates
    set ::env(PHACAL_CORNER) test
    set ::env(PHACAL_LIBERTY) $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
    set ::env(PHACAL_NETLIST) [file join $cases pair.v]
    set ::env(PHACAL_SPEF) [file join $folder pair.spef]
    write_spef $::env(PHACAL_SPEF)
    set ::env(PHACAL_SDC) [expr {$sdc eq "" ? [file join $cases pair.sdc] : $sdc}]
    set ::env(PHACAL_VCD) $vcd
    set ::env(PHACAL_FIGURES) [file join $folder figures.txt]
    set log [exec sta -no_init -no_splash -exit [file join $root flow timing.tcl] 2>@1]
    return [list [phacal_flow::read_figures $::env(PHACAL_FIGURES) {}] $log]
}

test timing_pair {setup slack near the period and hold slack near one clock-to-Q, not swapped} -setup {
    set folder [makeDirectory timing_pair]
} -body {
    lassign [run_timing $folder ""] figures
    set setup [dict get $figures setup_slack_ns]
    set hold [dict get $figures hold_slack_ns]
    list [expr {$setup > 98.0 && $setup < 100.0}] [expr {$hold > 0.0 && $hold < 1.5}]
} -cleanup {removeDirectory timing_pair} -result {1 1}

test timing_gates_missing {a netlist without the clock gates that the flow expects fails} -setup {
    set folder [makeDirectory timing_gates]
} -body {
    list [catch {run_timing $folder "" "" 2} message] [string match "*0 clock gates in the netlist, 2 expected*" $message]
} -cleanup {removeDirectory timing_gates} -result {1 1}

test power_total {the power figure is report_power's total in uW} -setup {
    set folder [makeDirectory power_total]
    write_vcd [file join $folder slow.vcd] 50
} -body {
    lassign [run_timing $folder [file join $folder slow.vcd]] figures log
    regexp -line {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)} $log -> watts
    expr {abs([dict get $figures power_uw] - $watts * 1e6) <= 1e-3 * $watts * 1e6}
} -cleanup {removeDirectory power_total} -result 1

test power_doubles {twice the clock rate gives near twice the power} -setup {
    set folder [makeDirectory power_doubles]
    write_vcd [file join $folder slow.vcd] 50
    write_vcd [file join $folder fast.vcd] 25
    write_sdc [file join $folder slow.sdc] 100
    write_sdc [file join $folder fast.sdc] 50
} -body {
    set slow [dict get [lindex [run_timing $folder [file join $folder slow.vcd] [file join $folder slow.sdc]] 0] power_uw]
    set fast [dict get [lindex [run_timing $folder [file join $folder fast.vcd] [file join $folder fast.sdc]] 0] power_uw]
    set ratio [expr {$fast / $slow}]
    expr {$ratio > 1.8 && $ratio < 2.05}
} -cleanup {removeDirectory power_doubles} -result 1

test timing_missing_vcd {a missing VCD fails} -setup {
    set folder [makeDirectory timing_missing]
} -body {
    run_timing $folder [file join $folder no_such.vcd]
} -cleanup {removeDirectory timing_missing} -returnCodes error -match glob -result {*no_such.vcd*}

cleanupTests
