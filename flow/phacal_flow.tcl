#!/usr/bin/env tclsh
# Phacal controller through the stock OpenROAD flow on sky130hd, then sign-off timing and power

source [file join [file dirname [info script]] .. benches controller_sources.tcl]

namespace eval phacal_flow {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable design phacal_controller
    variable include_dirs {build/rtl}
    variable generated {build/rtl/phacal_weights.svh}
    variable corners {slow sky130_fd_sc_hd__ss_100C_1v60.lib fast sky130_fd_sc_hd__ff_n40C_1v95.lib}
    variable typical sky130_fd_sc_hd__tt_025C_1v80.lib
    variable frames 200
    variable clock_gates 3
}

# figures file

# A plain decimal number, never nan or inf
proc phacal_flow::is_number {value} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value
}

# Reads "name value" lines and returns the named figures as a dict. A missing file or name,
# a line of any other form, a value that is not a plain number or a name given twice fails.
proc phacal_flow::read_figures {path names} {
    if {![file exists $path]} { error "no figures file $path" }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    set figures {}
    foreach line $lines {
        if {[string trim $line] eq ""} continue
        if {[llength $line] != 2} { error "cannot read line '$line' of $path" }
        lassign $line name value
        if {![is_number $value]} { error "figure $name of $path is $value" }
        if {[dict exists $figures $name]} { error "figure $name given twice in $path" }
        dict set figures $name $value
    }
    foreach name $names {
        if {![dict exists $figures $name]} { error "figure $name missing from $path" }
    }
    return $figures
}

# worst over corners
proc phacal_flow::worst {values} {
    if {![llength $values]} { error "no values to take the worst of" }
    foreach value $values {
        if {![is_number $value]} { error "cannot read slack '$value'" }
    }
    return [tcl::mathfunc::min {*}$values]
}

# Counts the violations in the detailed router's DRC report. An empty report means a clean
# route. Every entry starts with a "violation type:" line and its details are indented, so
# anything else in the file is taken as garbled.
proc phacal_flow::route_violations {path} {
    if {![file exists $path]} { error "no detailed-route report $path" }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    set count 0
    set inside 0
    foreach line $lines {
        if {[string trim $line] eq ""} continue
        if {[regexp {^violation type:\s*\S} $line]} {
            incr count
            set inside 1
        } elseif {$inside && [regexp {^\s+\S} $line]} {
            continue
        } else {
            error "cannot read line '$line' of $path"
        }
    }
    return $count
}

# The detailed router's last count in its log, which must agree with its report
proc phacal_flow::router_log_violations {path} {
    if {![file exists $path]} { error "no detailed-route log $path" }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?$} $text]
    if {![llength $counts]} { error "no violation count in $path" }
    return [lindex $counts end]
}

# run steps

proc phacal_flow::require {path what} {
    if {![file exists $path]} { error "$what is missing: $path" }
    return $path
}

proc phacal_flow::run_logged {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        set handle [open $log r]
        set lines [split [string trimright [read $handle]] \n]
        close $handle
        puts stderr [join [lrange $lines end-30 end] \n]
        error "[lindex $args 0] failed (log $log): [lindex [split $message \n] end]"
    }
}

proc phacal_flow::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc phacal_flow::write_config {run cores} {
    variable root
    variable design
    variable include_dirs
    variable generated
    variable corners
    foreach file $generated { require [file join $root $file] "generated include (make all)" }
    set library $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
    set sources {}
    set sources [controller_sources::files $root]
    set includes {}
    foreach dir $include_dirs { lappend includes [require [file join $root $dir] "include folder"] }
    set text ""
    append text "# Written by flow/phacal_flow.tcl\n"
    append text "export DESIGN_NAME = $design\n"
    append text "export DESIGN_NICKNAME = phacal\n"
    append text "export PLATFORM = sky130hd\n"
    append text "export WORK_HOME = $run\n"
    append text "export VERILOG_FILES = [join $sources]\n"
    if {[llength $includes]} { append text "export VERILOG_INCLUDE_DIRS = [join $includes]\n" }
    append text "export SYNTH_HDL_FRONTEND = slang\n"
    # the kit's integrated clock gate in place of the behavioural latch and AND
    append text "export VERILOG_DEFINES = -D PHACAL_KIT_CLOCK_GATE\n"
    append text "export SYNTH_ARGS =\n"
    append text "export SYNTH_OPERATIONS_ARGS = -noabc\n"
    set sdc [require [file join $root flow phacal.sdc] constraints]
    append text "export SDC_FILE = $sdc\n"
    append text "export PHACAL_SDC = $sdc\n"
    append text "export IO_CONSTRAINTS = [require [file join $root flow pins.tcl] {pin placement}]\n"
    append text "export CORE_UTILIZATION = 35\n"
    append text "export PLACE_DENSITY = 0.55\n"
    append text "export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2\n"
    append text "export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1\n"
    append text "export FASTROUTE_TCL = [require [file join $root flow fastroute.tcl] {routing layers}]\n"
    append text "export GPL_TIMING_DRIVEN = 0\n"
    append text "export SKIP_REPORT_METRICS = 1\n"
    append text "export CORE_MARGIN = 2\n"
    append text "export CORNERS = slow fast\n"
    append text "export SLOW_LIB_FILES = $library/[dict get $corners slow]\n"
    append text "export FAST_LIB_FILES = $library/[dict get $corners fast]\n"
    append text "export HOLD_SLACK_MARGIN = 0.5\n"
    append text "export SKIP_CTS_REPAIR_TIMING = 1\n"
    append text "export POST_CTS_TCL = [require [file join $root flow post_cts.tcl] {post-CTS step}]\n"
    append text "export PRE_GLOBAL_ROUTE_TCL = [require [file join $root flow global_route.tcl] {global-route step}]\n"
    append text "export NUM_CORES = $cores\n"
    write_file [file join $run config.mk] $text
}

proc phacal_flow::main {} {
    variable root
    variable corners
    variable typical
    variable frames
    variable clock_gates
    set start [clock seconds]

    foreach name {PDK_ROOT FLOW_HOME} {
        if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set" }
    }
    # 4 threads: the routed DEF came out equal byte for byte on 2 (clean-clone CI of 5dc0103)
    # and on 4 (5bdd5eb, the same RTL and flow files): 1233 s on 2 inside CI, 617 s on 4 alone
    set cores [expr {[info exists ::env(NUM_CORES)] ? $::env(NUM_CORES) : 4}]
    if {![string is integer -strict $cores] || $cores < 1} { error "NUM_CORES '$cores' is not a count" }
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set run [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set run [file join $root build flow]
    }
    foreach folder {logs objects reports results} { file delete -force [file join $run $folder] }
    file mkdir $run

    # stock flow, RTL to routed layout
    write_config $run $cores
    run_logged [file join $run orfs.log] make -f [require $::env(FLOW_HOME)/Makefile "flow Makefile"] \
        FLOW_HOME=$::env(FLOW_HOME) DESIGN_CONFIG=[file join $run config.mk]
    set results [file join $run results sky130hd phacal base]
    set reports [file join $run reports sky130hd phacal base]
    set netlist [require [file join $results 6_final.v] "routed netlist"]
    set spef [require [file join $results 6_final.spef] "routed parasitics"]
    set violations [route_violations [file join $reports 5_route_drc.rpt]]
    set logged [router_log_violations [file join $run logs sky130hd phacal base 5_2_route.log]]
    if {$logged != $violations} {
        error "the detailed router's report lists $violations violations and its log $logged"
    }

    # workload: the routed netlist with the kit's cell models
    set models $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
    set vvp [file join $run activity.vvp]
    run_logged [file join $run activity_build.log] iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 \
        -P activity_tb.FRAMES=$frames -o $vvp \
        [require $models/primitives.v "cell models"] [require $models/sky130_fd_sc_hd.v "cell models"] \
        $netlist [file join $root flow activity_tb.v]
    set log [file join $run activity.log]
    set here [pwd]
    cd $run
    set failed [catch {run_logged $log vvp -n $vvp} message]
    cd $here
    if {$failed} { error $message }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    if {![regexp {activity: frames = (\d+), unknown = (\d+)} $text -> valid_frames unknown]} {
        error "the workload simulation printed no summary (log $log)"
    }
    if {$unknown > 0} { error "the routed netlist drove $unknown unknown outputs in the workload" }
    # VALID starts in the second frame, and the reset synchroniser delays the first
    if {$valid_frames < $frames - 3} { error "the routed netlist gave $valid_frames frames of $frames" }
    set vcd [require [file join $run activity.vcd] "workload VCD"]

    # sign-off timing at each corner alone; power at typical from the workload
    set library $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
    set setup {}
    set hold {}
    foreach corner {slow fast typical} {
        if {$corner eq "typical"} {
            set liberty $library/$typical
        } else {
            set liberty $library/[dict get $corners $corner]
        }
        set figures [file join $run timing_$corner.txt]
        file delete $figures
        set ::env(PHACAL_CORNER) $corner
        set ::env(PHACAL_LIBERTY) [require $liberty Liberty]
        set ::env(PHACAL_NETLIST) $netlist
        set ::env(PHACAL_SPEF) $spef
        set ::env(PHACAL_SDC) [file join $root flow phacal.sdc]
        set ::env(PHACAL_VCD) [expr {$corner eq "typical" ? $vcd : ""}]
        set ::env(PHACAL_CLOCK_GATES) $clock_gates
        set ::env(PHACAL_FIGURES) $figures
        run_logged [file join $run timing_$corner.log] sta -no_init -no_splash -exit \
            [file join $root flow timing.tcl]
        if {$corner eq "typical"} {
            set power [dict get [read_figures $figures power_uw] power_uw]
        } else {
            set values [read_figures $figures {setup_slack_ns hold_slack_ns}]
            lappend setup [dict get $values setup_slack_ns]
            lappend hold [dict get $values hold_slack_ns]
            puts "setup_slack_${corner}_ns = [dict get $values setup_slack_ns]"
            puts "hold_slack_${corner}_ns = [dict get $values hold_slack_ns]"
        }
    }

    puts "setup_slack_ns = [worst $setup]"
    puts "hold_slack_ns = [worst $hold]"
    puts "route_violations = $violations"
    puts "logic_power_uw = $power"
    puts "flow_seconds = [expr {[clock seconds] - $start}]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {phacal_flow::main} message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
