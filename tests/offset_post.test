package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. benches offset_post.tcl]

proc write_trips {name lines} {
    set dir [makeDirectory $name]
    set handle [open [file join $dir offset_trips.txt] w]
    foreach line $lines {puts $handle $line}
    close $handle
    return $dir
}

test larger_negative_first {a larger negative trip wins over a smaller positive one} -body {
    offset::reduce {-3.0 2.0}
} -result -3.0

test larger_negative_second {the same in the other order} -body {
    offset::reduce {2.0 -3.0}
} -result -3.0

test larger_positive_first {a larger positive trip wins over a smaller negative one} -body {
    offset::reduce {3.0 -2.0}
} -result 3.0

test larger_positive_second {the same in the other order} -body {
    offset::reduce {-2.0 3.0}
} -result 3.0

test sign_kept_for_sigma {nearly equal offsets keep their sign, so sigma is not folded} -body {
    set values {}
    foreach pair {{8.0 7.9} {-8.0 -7.9} {8.1 8.0} {-8.1 -8.0}} {lappend values [offset::reduce $pair]}
    set mean 0.0
    foreach value $values {set mean [expr {$mean + $value / 4.0}]}
    set sum 0.0
    foreach value $values {set sum [expr {$sum + ($value - $mean)**2}]}
    format %.2f [expr {sqrt($sum / 3.0)}]
} -result 9.30

test file_reads {the deck's trip file reads back, quotes and all} -setup {
    set dir [write_trips trips_good {{"0.20 -1.25"} {"0.02 2.5"}}]
} -body {
    offset::reduce [dict values [offset::read_trips [file join $dir offset_trips.txt]]]
} -cleanup {removeDirectory trips_good} -result 2.5

test invalid_run {a bisection without a valid latch level fails} -setup {
    set dir [write_trips trips_invalid {{0.20 -1.25} {0.02 2.5} invalid}]
} -body {
    offset::read_trips [file join $dir offset_trips.txt]
} -cleanup {removeDirectory trips_invalid} -returnCodes error -match glob -result {*both latch outputs*}

test garbled_file {a garbled trip file fails} -setup {
    set dir [write_trips trips_garbled {{0.20 abc} {0.02 2.5}}]
} -body {
    offset::read_trips [file join $dir offset_trips.txt]
} -cleanup {removeDirectory trips_garbled} -returnCodes error -match glob -result {*cannot read*}

test one_common_mode {a file with one common mode fails} -setup {
    set dir [write_trips trips_short {{0.20 1.0}}]
} -body {
    offset::read_trips [file join $dir offset_trips.txt]
} -cleanup {removeDirectory trips_short} -returnCodes error -match glob -result {*expected 2*}

test missing_file {a missing trip file fails} -body {
    offset::read_trips /nonexistent/offset_trips.txt
} -returnCodes error -match glob -result {*missing*}

test post_exits_nonzero {the post script exits non-zero with a message} -body {
    set script [file join [file dirname [info script]] .. benches offset_post.tcl]
    set code [catch {exec env SIGNOFF_DIR=/nonexistent tclsh $script 2>@1} output]
    list $code [string match {offset_post:*missing*} $output]
} -result {1 1}

cleanupTests
