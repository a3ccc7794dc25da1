package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. benches converter_post.tcl]

set bench_inputs [dict create dc {-1.05 -0.62 -0.19 0.23 0.66 1.04} overrange {1.25 -1.25}]
set weight_list {214.0 118.9 66.05 36.69 20.38 11.32 6.291 3.495 1.942 1.079 0.599 0.2995}
set nominal [dict create a 12.0]
for {set k 1} {$k <= 12} {incr k} {dict set nominal w$k [lindex $weight_list [expr {$k - 1}]]}

# ideal monotonic conversion of a value in LSB
proc convert {value weights} {
    set bits {}
    set residue $value
    for {set k 1} {$k <= 12} {incr k} {
        set bit [expr {$residue > 0 ? 1 : 0}]
        lappend bits $bit
        set residue [expr {$residue - ($bit ? 1 : -1) * [dict get $weights w$k]}]
    }
    return $bits
}

# DOUT in floating point, away from any half step
proc mean_code {bits_a bits_b weights} {
    set mean [expr {([converter::decode $bits_a $weights] + [converter::decode $bits_b $weights]) / 2}]
    return [expr {max(-512, min(511, round($mean)))}]
}

# frames for the bench's inputs, with an optional error added to conversion B's input
proc frames_for {weights {b_error 0.0}} {
    set frames {}
    set a [dict get $weights a]
    foreach input [concat [dict get $::bench_inputs dc] [dict get $::bench_inputs overrange]] {
        set value [expr {$input / $::converter::lsb}]
        set bits_a [convert [expr {$value - $a}] $weights]
        set bits_b [convert [expr {$value + $a + $b_error}] $weights]
        lappend frames [list $bits_a $bits_b [mean_code $bits_a $bits_b $weights]]
    }
    return $frames
}

proc ones {value} {lrepeat 12 $value}

proc write_codes {path frames} {
    set handle [open $path w]
    set header {time valid}
    foreach side {a b} {for {set bit 11} {$bit >= 0} {incr bit -1} {lappend header code_${side}$bit}}
    for {set bit 9} {$bit >= 0} {incr bit -1} {lappend header dout$bit}
    puts $handle " [join $header {  }]"
    set time 0.0
    foreach frame $frames {
        foreach valid {0 0 1 1 1 1 0} {
            set row [list $time $valid]
            lassign $frame bits_a bits_b dout
            foreach bit [concat $bits_a $bits_b] {lappend row $bit.0}
            for {set bit 9} {$bit >= 0} {incr bit -1} {lappend row [expr {($dout >> $bit) & 1}].0}
            puts $handle " [join $row {  }]"
            set time [expr {$time + 25e-9}]
        }
    }
    close $handle
}

test ideal_converter {nominal weights on ideal codes leave only quantization} -body {
    set result [converter::evaluate [frames_for $nominal] $nominal $bench_inputs]
    list [expr {[dict get $result max_error_lsb] < 0.35}] [dict get $result overrange_failures] \
         [expr {abs([dict get $result gain] - 1.0) < 0.002}]
} -result {1 0 1}

test a_conversion_error {an error of 3 LSB in one conversion is seen} -body {
    set result [converter::evaluate [frames_for $nominal 3.0] $nominal $bench_inputs]
    expr {[dict get $result max_error_lsb] > 1.2 && [dict get $result max_error_lsb] < 1.8}
} -result 1

test half_gain {a gain of one half counts at full scale} -body {
    set halved $nominal
    dict for {name value} $nominal {dict set halved $name [expr {$value / 2.0}]}
    set result [converter::evaluate [frames_for $nominal] $halved $bench_inputs]
    expr {abs([dict get $result max_error_lsb] - 256) < 2}
} -result 1

test swapped_injection_sign {removing a with the wrong sign is seen} -body {
    set swapped $nominal
    dict set swapped a -12.0
    set result [converter::evaluate [frames_for $nominal] $swapped $bench_inputs]
    expr {[dict get $result max_error_lsb] > 20}
} -result 1

test overrange_wrong_end {an over-range frame off its end code is counted} -body {
    set frames [frames_for $nominal]
    lset frames end 0 [lreplace [lindex $frames end 0] 11 11 1]
    dict get [converter::evaluate $frames $nominal $bench_inputs] overrange_failures
} -result 1

test file_round_trip {codes written as the deck writes them read back} -setup {
    set dir [makeDirectory post_run]
    write_codes [file join $dir converter_codes.txt] [frames_for $nominal]
} -body {
    set frames [converter::read_frames [file join $dir converter_codes.txt]]
    expr {$frames eq [frames_for $nominal]}
} -cleanup {removeDirectory post_run} -result 1

test dout_matches {DOUT of ideal frames has no mismatch} -body {
    set frames [frames_for $nominal]
    list [llength [converter::dout_mismatches $frames $nominal]] [lindex $frames 0 2] [lindex $frames end 2]
} -result {0 -448 -481}

test dout_ends {every decision high or low gives the sum of the weights, with its sign} -body {
    list [converter::expected_dout [ones 1] [ones 1] $nominal] [converter::expected_dout [ones 0] [ones 0] $nominal]
} -result {481 -481}

test dout_halves_up {a mean of +0.5 or -0.5 LSB rounds up in both signs} -body {
    set half [dict create a 0.0 w1 0.5]
    for {set k 2} {$k <= 12} {incr k} {dict set half w$k 0.0}
    list [converter::expected_dout [ones 1] [ones 1] $half] [converter::expected_dout [ones 0] [ones 0] $half]
} -result {1 0}

test dout_saturates {doubled weights saturate at 511 and -512} -body {
    set doubled $nominal
    dict for {name value} $nominal {dict set doubled $name [expr {2 * $value}]}
    list [converter::expected_dout [ones 1] [ones 1] $doubled] [converter::expected_dout [ones 0] [ones 0] $doubled]
} -result {511 -512}

test dout_mismatch_counted {a DOUT one code off is a mismatch, in either direction} -body {
    set frames [frames_for $nominal]
    lset frames 2 2 [expr {[lindex $frames 2 2] + 1}]
    lset frames 4 2 [expr {[lindex $frames 4 2] - 1}]
    lmap miss [converter::dout_mismatches $frames $nominal] {lindex $miss 0}
} -result {2 4}

test dout_missing {a frame without DOUT fails} -body {
    set frames [frames_for $nominal]
    lset frames 1 [lrange [lindex $frames 1] 0 1]
    converter::dout_mismatches $frames $nominal
} -returnCodes error -match glob -result {frame 1 has no DOUT}

test dout_file_negative {a negative DOUT reads back from its two's complement bits} -setup {
    set dir [makeDirectory post_negative]
    set frames [list [list [ones 0] [ones 0] -512] [list [ones 1] [ones 1] 511] [list [ones 0] [ones 1] -1]]
    write_codes [file join $dir converter_codes.txt] $frames
} -body {
    lmap frame [converter::read_frames [file join $dir converter_codes.txt]] {lindex $frame 2}
} -cleanup {removeDirectory post_negative} -result {-512 511 -1}

test missing_frame {a lost frame fails} -body {
    converter::evaluate [lrange [frames_for $nominal] 1 end] $nominal $bench_inputs
} -returnCodes error -match glob -result {found 7 valid frames, expected 8}

test inputs_file {the deck's inputs file reads back, quotes and all} -setup {
    set dir [makeDirectory post_inputs]
    set handle [open [file join $dir converter_inputs.txt] w]
    puts $handle {"dc -1.05 -0.62 -0.19 0.23 0.66 1.04"}
    puts $handle {"overrange 1.25 -1.25"}
    close $handle
} -body {
    expr {[converter::read_inputs [file join $dir converter_inputs.txt]] eq [dict merge $bench_inputs {single 0}]}
} -cleanup {removeDirectory post_inputs} -result 1

test garbled_inputs {a garbled inputs file fails} -setup {
    set dir [makeDirectory post_inputs_bad]
    set handle [open [file join $dir converter_inputs.txt] w]
    puts $handle {dc -1.05 x 0.23}
    close $handle
} -body {
    converter::read_inputs [file join $dir converter_inputs.txt]
} -cleanup {removeDirectory post_inputs_bad} -returnCodes error -match glob -result {*not a number*}

test missing_file {a missing codes file fails} -body {
    converter::read_frames /nonexistent/converter_codes.txt
} -returnCodes error -match glob -result {*missing*}

test garbled_file {a garbled codes file fails} -setup {
    set dir [makeDirectory post_garbled]
    write_codes [file join $dir converter_codes.txt] [frames_for $nominal]
    set handle [open [file join $dir converter_codes.txt] a]
    puts $handle " 1.0e-6 1.0 x"
    close $handle
} -body {
    converter::read_frames [file join $dir converter_codes.txt]
} -cleanup {removeDirectory post_garbled} -returnCodes error -match glob -result {*fields*}

test missing_dout_column {a codes file without the DOUT columns fails} -setup {
    set dir [makeDirectory post_no_dout]
    set handle [open [file join $dir converter_codes.txt] w]
    set header {time valid}
    foreach side {a b} {for {set bit 11} {$bit >= 0} {incr bit -1} {lappend header code_${side}$bit}}
    puts $handle " [join $header {  }]"
    close $handle
} -body {
    converter::read_frames [file join $dir converter_codes.txt]
} -cleanup {removeDirectory post_no_dout} -returnCodes error -match glob -result {*no column dout9*}

test missing_column {a codes file without a column fails} -setup {
    set dir [makeDirectory post_column]
    set handle [open [file join $dir converter_codes.txt] w]
    puts $handle " time valid code_a11"
    close $handle
} -body {
    converter::read_frames [file join $dir converter_codes.txt]
} -cleanup {removeDirectory post_column} -returnCodes error -match glob -result {*no column*}

test post_exits_nonzero {the post script exits non-zero with a message on a missing run} -body {
    set script [file join [file dirname [info script]] .. benches converter_post.tcl]
    set code [catch {exec env SIGNOFF_DIR=/nonexistent tclsh $script 2>@1} output]
    list $code [string match {converter_post:*missing*} $output]
} -result {1 1}

# single mode: conversion A only, B left at zero by the controller, DOUT = round(dA + a),
# with an optional error added to the third input
proc single_frames {weights {a_error 0.0}} {
    set frames {}
    set a [dict get $weights a]
    set index 0
    foreach input [concat [dict get $::bench_inputs dc] [dict get $::bench_inputs overrange]] {
        set value [expr {$input / $::converter::lsb}]
        set error [expr {[incr index] == 3 ? $a_error : 0.0}]
        set bits_a [convert [expr {$value - $a + $error}] $weights]
        set dout [expr {max(-512, min(511, round([converter::decode $bits_a $weights] + $a)))}]
        lappend frames [list $bits_a [ones 0] $dout]
    }
    return $frames
}

set single_inputs [dict merge $bench_inputs {single 1}]

test single_ideal {single-mode frames decode from conversion A alone} -body {
    set result [converter::evaluate [single_frames $nominal] $nominal $single_inputs]
    list [expr {[dict get $result max_error_lsb] < 0.35}] [dict get $result overrange_failures] \
         [llength [dict get $result dout_mismatches]] [lindex [dict get $result decoded] 0 2]
} -result {1 0 0 {}}

test single_frames_as_double {the same frames read as double conversions fail} -body {
    set result [converter::evaluate [single_frames $nominal] $nominal $bench_inputs]
    list [expr {[dict get $result max_error_lsb] > 100}] [expr {[llength [dict get $result dout_mismatches]] > 0}]
} -result {1 1}

test single_error_seen {an error of 3 LSB at one input is seen in single mode} -body {
    set result [converter::evaluate [single_frames $nominal 3.0] $nominal $single_inputs]
    expr {[dict get $result max_error_lsb] > 2.0 && [dict get $result max_error_lsb] < 3.2}
} -result 1

test single_dout {single-mode DOUT is dA + a rounded, halves up, and saturated} -body {
    set doubled $nominal
    dict for {name value} $nominal {dict set doubled $name [expr {2 * $value}]}
    set half [dict create a 0.5]
    for {set k 1} {$k <= 12} {incr k} {dict set half w$k 0.0}
    list [converter::expected_dout [ones 1] {} $nominal 1] [converter::expected_dout [ones 0] {} $nominal 1] \
         [converter::expected_dout [ones 0] {} $half 1] [converter::expected_dout [ones 1] [ones 0] $half 1] \
         [converter::expected_dout [ones 1] {} $doubled 1] [converter::expected_dout [ones 0] {} $doubled 1]
} -result {493 -469 1 1 511 -512}

test single_inputs_file {the single line reads back, and a garbled one fails} -setup {
    set dir [makeDirectory post_single]
    set handle [open [file join $dir good.txt] w]
    puts $handle {"dc -1.05 -0.62 -0.19 0.23 0.66 1.04"}
    puts $handle {"overrange 1.25 -1.25"}
    puts $handle {"single 1"}
    close $handle
    set handle [open [file join $dir bad.txt] w]
    puts $handle {"dc -1.05 -0.62 -0.19 0.23 0.66 1.04"}
    puts $handle {"single 2"}
    close $handle
} -body {
    list [dict get [converter::read_inputs [file join $dir good.txt]] single] \
         [catch {converter::read_inputs [file join $dir bad.txt]} message] $message
} -cleanup {removeDirectory post_single} -match glob -result {1 1 {*single must be 0 or 1*}}

cleanupTests
