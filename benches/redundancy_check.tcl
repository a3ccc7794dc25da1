#!/usr/bin/env tclsh
# Finding R4 on the model: a trip-point error of half the redundancy at each decision

source [file join [file dirname [info script]] model_params.tcl]

namespace eval redundancy {
    variable lsb [expr {2.4 / 1024}]
    # inputs across the range, closer than an LSB apart
    variable first_v -1.08
    variable last_v 1.08
    variable count 4001
    variable limit_lsb 1.0
}

proc redundancy::fail {message} {
    return -code error -errorcode REDUNDANCY $message
}

# Rk = sum of the steps below k, plus s11, less sk, from the model's own weights
proc redundancy::margins {truth} {
    set margins {}
    for {set k 1} {$k <= 10} {incr k} {
        set sum [dict get $truth true_w11]
        for {set j [expr {$k + 1}]} {$j <= 11} {incr j} {
            set sum [expr {$sum + [dict get $truth true_w$j]}]
        }
        lappend margins [expr {$sum - [dict get $truth true_w$k]}]
    }
    return $margins
}

# largest distance of either conversion's decoded value from its input
proc redundancy::worst_error {record truth} {
    variable lsb
    set weights [dict create]
    for {set k 1} {$k <= 12} {incr k} { dict set weights w$k [dict get $truth true_w$k] }
    set a [dict get $truth true_a]
    set worst 0.0
    foreach frame [model_params::read_record $record] {
        set input [expr {[dict get $frame vin] / $lsb}]
        set value_a [expr {[model_params::decode [dict get $frame code_a] $weights] + $a}]
        set value_b [expr {[model_params::decode [dict get $frame code_b] $weights] - $a}]
        set worst [expr {max($worst, abs($value_a - $input), abs($value_b - $input))}]
    }
    return $worst
}

proc redundancy::main {params dir} {
    variable first_v
    variable last_v
    variable count
    variable limit_lsb
    file mkdir $dir
    set params [file normalize $params]
    set binary [model_params::build_model $dir]

    set levels {}
    for {set i 0} {$i < $count} {incr i} {
        lappend levels [expr {$first_v + ($last_v - $first_v) * $i / ($count - 1)}]
    }
    set list [file join $dir inputs.txt]
    model_params::write_text $list "[join $levels \n]\n"
    set common [list model_params=$params input=dc dc_list=$list frames=$count \
        mismatch_seed=0 noise_seed=0]

    proc run {binary dir name options} {
        set record [file join $dir $name.record]
        set truth [file join $dir $name.truth]
        model_params::run_model $binary $name [concat $options [list record=$record truth=$truth]]
        return [worst_error $record [model_params::read_pairs $truth]]
    }

    set reference [run $binary $dir none $common]
    set margins [margins [model_params::read_pairs [file join $dir none.truth]]]
    puts [format "no error: %.3f LSB" $reference]
    puts [format "%-9s %9s %9s %10s %10s" decision "Rk (LSB)" "error" "worst +" "worst -"]
    set failures 0
    set k 0
    foreach margin $margins {
        incr k
        set error [expr {$margin / 2}]
        set results {}
        foreach sign {1 -1} name [list plus_$k minus_$k] {
            lappend results [run $binary $dir $name [concat $common \
                [list decision_error_step=$k decision_error_lsb=[expr {$sign * $error}]]]]
        }
        lassign $results plus minus
        puts [format "%-9d %9.3f %9.3f %10.3f %10.3f" $k $margin $error $plus $minus]
        if {$plus > $limit_lsb || $minus > $limit_lsb} { incr failures }
    }

    # the same check must fail where an error is well beyond the redundancy
    set beyond [expr {1.5 * [lindex $margins 4] + 2.0}]
    set contrast [run $binary $dir beyond_5 [concat $common \
        [list decision_error_step=5 decision_error_lsb=$beyond]]]
    puts [format "contrast: %.3f LSB at decision 5 gives %.3f LSB" $beyond $contrast]
    if {$contrast <= $limit_lsb} {
        fail "an error beyond the redundancy went unseen, so the check cannot fail"
    }
    puts "redundancy_failures = $failures"
    return $failures
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: redundancy_check.tcl PARAMS DIR"
        exit 1
    }
    if {[catch {redundancy::main {*}$argv} failures]} {
        puts stderr "redundancy_check: $failures"
        exit 1
    }
    exit [expr {$failures > 0}]
}
