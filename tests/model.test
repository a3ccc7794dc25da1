package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches model_params.tcl]
set typical [file join $root tests cases model_params_typical.txt]
set lsb [expr {2.4 / 1024}]

# one build of the testbench for every case below
set work [makeDirectory model_runs]
if {[catch {model_params::build_model $work} binary]} {
    puts stderr "model.test: $binary"
    set binary ""
}
testConstraint built [expr {$binary ne ""}]

proc write_params {name text} {
    set path [file join $::work $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc read_lines {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [split [string trim $text] \n]
}

# the typical file with one line dropped or replaced
proc edited_params {name pattern replacement} {
    set lines {}
    foreach line [read_lines $::typical] {
        if {[string match $pattern $line]} {
            if {$replacement ne ""} { lappend lines $replacement }
        } else {
            lappend lines $line
        }
    }
    return [write_params $name "[join $lines \n]\n"]
}

# a run that must stop, with the reason that its log gives
proc stopped_run {name options} {
    if {![catch {model_params::run_model $::binary $name $options}]} {
        return "ran to the end"
    }
    set handle [open [file join $::work $name.log]]
    set text [read $handle]
    close $handle
    return $text
}

proc run_dc {name params levels args} {
    set list [write_params $name.dc "[join $levels \n]\n"]
    set record [file join $::work $name.record]
    set truth [file join $::work $name.truth]
    model_params::run_model $::binary $name [concat [list model_params=$params input=dc \
        dc_list=$list frames=[llength $levels] record=$record truth=$truth] $args]
    return [list [model_params::read_record $record] [model_params::read_pairs $truth]]
}

proc nominal_decode {frame weights} {
    set a [dict get $weights a]
    list [expr {[model_params::decode [dict get $frame code_a] $weights] + $a}] \
         [expr {[model_params::decode [dict get $frame code_b] $weights] - $a}]
}

# weights of the typical file's own capacitors, to hold the model's decoding to
proc typical_weights {truth} {
    set weights [dict create a [dict get $truth true_a]]
    for {set k 1} {$k <= 12} {incr k} { dict set weights w$k [dict get $truth true_w$k] }
    return $weights
}

test true_weight_step_one {w1 is VREF C1 / Ctot in LSB, from the file's own capacitors} -constraints built -body {
    lassign [run_dc step_one $typical {0.0}] frames truth
    set params [model_params::read_pairs $typical]
    set total [dict get $params cp_ff]
    foreach name {c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 ca cd} {
        set total [expr {$total + [dict get $params ${name}_count] * [dict get $params ${name}_unit_ff]}]
    }
    set c1 [expr {[dict get $params c1_count] * [dict get $params c1_unit_ff]}]
    format %.4f [expr {[dict get $truth true_w1] - 1.2 * $c1 / $total / $::lsb}]
} -result 0.0000

test dc_known_answer {+0.3 V and -0.3 V decode to +-128 LSB in both conversions} -constraints built -body {
    lassign [run_dc known $typical {0.3 -0.3}] frames truth
    set weights [typical_weights $truth]
    set result {}
    foreach frame $frames {
        foreach value [nominal_decode $frame $weights] {
            lappend result [expr {abs($value - [dict get $frame vin] / $::lsb) <= 1.0}]
        }
    }
    list $result [expr {[dict get [lindex $frames 0] vin] > 0}]
} -result {{1 1 1 1} 1}

test dc_injection_sign {conversion A sees the input less a, so its raw value sits a below B's} -constraints built -body {
    lassign [run_dc injection $typical {0.1}] frames truth
    set weights [typical_weights $truth]
    set frame [lindex $frames 0]
    set raw_a [model_params::decode [dict get $frame code_a] $weights]
    set raw_b [model_params::decode [dict get $frame code_b] $weights]
    expr {abs($raw_b - $raw_a - 2 * [dict get $truth true_a]) <= 1.5}
} -result 1

test decision_error_within_redundancy {an error of half R3 at decision 3 still decodes within 1 LSB} -constraints built -body {
    lassign [run_dc redundant $typical {0.05 0.2 -0.4} decision_error_step=3 decision_error_lsb=8] frames truth
    set weights [typical_weights $truth]
    set worst 0.0
    foreach frame $frames {
        foreach value [nominal_decode $frame $weights] {
            set worst [expr {max($worst, abs($value - [dict get $frame vin] / $::lsb))}]
        }
    }
    expr {$worst <= 1.0}
} -result 1

test mismatch_seed_moves_weights {a mismatch seed moves the true weights, seed 0 leaves them nominal} -constraints built -body {
    lassign [run_dc nominal $typical {0.0} mismatch_seed=0] frames nominal
    lassign [run_dc drawn $typical {0.0} mismatch_seed=7] frames drawn
    set moved [expr {abs([dict get $drawn true_w1] - [dict get $nominal true_w1])}]
    list [expr {$moved > 0.001}] [expr {$moved < 0.5}]
} -result {1 1}

test missing_file {a missing parameter file stops the run} -constraints built -body {
    stopped_run missing_file [list model_params=[file join $::work absent.txt] frames=1]
} -match glob -result {*cannot open parameter file*}

test missing_name {a parameter file without cp_ff stops the run} -constraints built -body {
    set params [edited_params no_cp.txt {cp_ff *} ""]
    stopped_run missing_name [list model_params=$params frames=1]
} -match glob -result {*has no parameter cp_ff*}

test garbled_line {an unreadable line stops the run} -constraints built -body {
    set params [edited_params garbled.txt {cp_ff *} "cp_ff"]
    stopped_run garbled_line [list model_params=$params frames=1]
} -match glob -result {*cannot read 'cp_ff'*}

test no_params_plusarg {a run without +model_params stops} -constraints built -body {
    stopped_run no_plusarg [list frames=1]
} -match glob -result {*no +model_params=PATH*}

test built {the testbench built} -body { expr {$binary ne ""} } -result 1

removeDirectory model_runs
cleanupTests
