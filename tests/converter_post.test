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

# frames for the bench's inputs, with an optional error added to conversion B's input
proc frames_for {weights {b_error 0.0}} {
    set frames {}
    set a [dict get $weights a]
    foreach input [concat [dict get $::bench_inputs dc] [dict get $::bench_inputs overrange]] {
        set value [expr {$input / $::converter::lsb}]
        lappend frames [list [convert [expr {$value - $a}] $weights] \
                             [convert [expr {$value + $a + $b_error}] $weights]]
    }
    return $frames
}

proc write_codes {path frames} {
    set handle [open $path w]
    set header {time valid}
    foreach side {a b} {for {set bit 11} {$bit >= 0} {incr bit -1} {lappend header code_${side}$bit}}
    puts $handle " [join $header {  }]"
    set time 0.0
    foreach frame $frames {
        foreach valid {0 0 1 1 1 1 0} {
            set row [list $time $valid]
            foreach bits $frame {foreach bit $bits {lappend row $bit.0}}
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
    expr {[converter::read_inputs [file join $dir converter_inputs.txt]] eq $bench_inputs}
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

cleanupTests
