package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. benches energy_breakdown.tcl]

set deck {Phacal comparator decision time and energy
vdd vdda 0 {vdd}
ibias ibias 0 0.25u
ven en_src 0 pwl(0 0 124.5n 0 125.5n {vdd})
vtail tail_src 0 pulse(0 {vdd} 125n 1n 1n 61.5n 125n)
vinp inp_src 0 pwl(0 0.6
+ 250n 0.6)}

test hold_named {the named sources become constant zeros, the rest stay} -body {
    set lines [split [breakdown::hold_sources $deck {ven ibias}] \n]
    list [lindex $lines 2] [lindex $lines 3] [lindex $lines 4]
} -result {{ibias ibias 0 0} {ven en_src 0 0} {vtail tail_src 0 pulse(0 {vdd} 125n 1n 1n 61.5n 125n)}}

test hold_none {no name leaves the deck as it was} -body {
    expr {[breakdown::hold_sources $deck {}] eq $deck}
} -result 1

test hold_missing {a source that is not in the deck fails} -body {
    breakdown::hold_sources $deck {vclk}
} -returnCodes error -match glob -result {*vclk appears 0 times*}

test hold_twice {a source that appears twice fails} -body {
    breakdown::hold_sources "$deck\nven other 0 1" {ven}
} -returnCodes error -match glob -result {*ven appears 2 times*}

test hold_continued {a source that continues on the next line fails} -body {
    breakdown::hold_sources $deck {vinp}
} -returnCodes error -match glob -result {*continues*}

test energy_read {the deck's energy line reads back} -body {
    breakdown::read_energy "decision_ns = 1.1\nenergy_fj = 548.62\nstatic_ua = 2.54"
} -result 548.62

test energy_missing {a log without an energy line fails} -body {
    breakdown::read_energy "decision_ns = 1.1"
} -returnCodes error -match glob -result {*found 0*}

test energy_twice {a log with two energy lines fails} -body {
    breakdown::read_energy "energy_fj = 1\nenergy_fj = 2"
} -returnCodes error -match glob -result {*found 2*}

test energy_garbled {an unreadable energy fails} -body {
    breakdown::read_energy "energy_fj = nan"
} -returnCodes error -match glob -result {*unreadable*}

test shares_known {each share is the step between two variants} -body {
    set result [breakdown::shares {full 550.0 no_clock 370.0 no_tail 60.0 no_bias 2.0}]
    lmap key {latch_and_gate_fj preamp_tail_fj bias_fj remainder_fj energy_fj} {dict get $result $key}
} -result {180.0 310.0 58.0 2.0 550.0}

test shares_order {the variants may arrive in any order} -body {
    set result [breakdown::shares {no_bias 2.0 no_tail 60.0 full 550.0 no_clock 370.0}]
    dict get $result preamp_tail_fj
} -result 310.0

test shares_missing {a missing variant fails} -body {
    breakdown::shares {full 550.0 no_clock 370.0 no_tail 60.0}
} -returnCodes error -match glob -result {*no_bias*}

test missing_folder {a run folder without its deck fails} -body {
    breakdown::main /nonexistent/run
} -returnCodes error -match glob -result {*run.sp is missing*}

test script_exits_nonzero {the script exits non-zero with a message} -body {
    set script [file join [file dirname [info script]] .. benches energy_breakdown.tcl]
    set code [catch {exec tclsh $script /nonexistent/run 2>@1} output]
    list $code [string match {energy_breakdown:*missing*} $output]
} -result {1 1}

cleanupTests
