package require tcltest
namespace import ::tcltest::*

set script [file join [file dirname [file dirname [file normalize [info script]]]] layout wiring.tcl]
source $script

proc write_netlist {name lines} {
    set dir [makeDirectory $name]
    set path [file join $dir extracted.spice]
    set handle [open $path w]
    foreach line $lines {puts $handle $line}
    close $handle
    return $path
}

# a: 1.5 + 0.5 = 2.0 fF, b: 0.5 + 2.5 = 3.0 fF, c: 3.0 fF on a continuation line,
# vss: 1.5 + 3.0 = 4.5 fF; 7.5 fF in all
set small {
    {* small extraction}
    {.subckt top a b c vdd vss}
    {X0 a b vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15}
    {C0 a vss 1.5e-15}
    {Cw1 a b 0.5f}
    {C2 b vdd 2.5e-15}
    {C3 c}
    {+ vss 3e-15}
    {.ends}
}

test sums {each capacitor counts on both of its nets and once in the total} -setup {
    set path [write_netlist small $small]
} -body {
    lassign [wiring::parse $path] sums total
    lmap net {a b c vdd vss} {format %.2f [dict get $sums $net]}
} -cleanup {removeDirectory small} -result {2.00 3.00 3.00 2.50 4.50}

test total {the total counts each capacitor once} -setup {
    set path [write_netlist small $small]
} -body {
    format %.2f [lindex [wiring::parse $path] 1]
} -cleanup {removeDirectory small} -result 7.50

test worst_second {the larger of two unequal nets wins when listed second} -setup {
    set path [write_netlist small $small]
} -body {
    wiring::worst [lindex [wiring::parse $path] 0] {a b}
} -cleanup {removeDirectory small} -result b

test worst_first {the same when listed first} -setup {
    set path [write_netlist small $small]
} -body {
    wiring::worst [lindex [wiring::parse $path] 0] {b a}
} -cleanup {removeDirectory small} -result b

test worst_tie {among equals the first listed is named} -setup {
    set path [write_netlist small $small]
} -body {
    set sums [lindex [wiring::parse $path] 0]
    list [wiring::worst $sums {b c}] [wiring::worst $sums {c b}]
} -cleanup {removeDirectory small} -result {b c}

test report {the report sums the listed nets and names the worst} -setup {
    set path [write_netlist small $small]
} -body {
    lassign [wiring::parse $path] sums total
    set text [wiring::report $sums $total {a b}]
    list [regexp -line {^listed nets\s+5\.00$} $text] [regexp -line {^worst: b\s+3\.00$} $text] \
        [regexp -line {^all capacitors\s+7\.50$} $text]
} -cleanup {removeDirectory small} -result {1 1 1}

test suffixes {scale suffixes read as SPICE reads them} -body {
    lmap text {2.5f 2.5fF 0.0025p 2500a 2.5e-15} {format %.3e [wiring::value $text]}
} -result {2.500e-15 2.500e-15 2.500e-15 2.500e-15 2.500e-15}

test unknown_net {a net without a capacitor fails} -setup {
    set path [write_netlist small $small]
} -body {
    wiring::of [lindex [wiring::parse $path] 0] pre_q
} -cleanup {removeDirectory small} -returnCodes error -match glob -result {*pre_q has no capacitor*}

test garbled_value {a capacitor with an unreadable value fails} -setup {
    set path [write_netlist garbled [list {C0 a vss 1.5e-15} {C1 a b 0.5x}]]
} -body {
    wiring::parse $path
} -cleanup {removeDirectory garbled} -returnCodes error -match glob -result {*cannot read the value of C1*}

test garbled_line {a capacitor with a missing node fails} -setup {
    set path [write_netlist short [list {C0 a 1.5e-15}]]
} -body {
    wiring::parse $path
} -cleanup {removeDirectory short} -returnCodes error -match glob -result {*cannot read the capacitor*}

test no_capacitors {a netlist without capacitors fails} -setup {
    set path [write_netlist empty [list {.subckt top a} {.ends}]]
} -body {
    wiring::parse $path
} -cleanup {removeDirectory empty} -returnCodes error -match glob -result {*no capacitors*}

test missing_file {a missing netlist fails} -body {
    wiring::parse /nonexistent/extracted.spice
} -returnCodes error -match glob -result {*missing*}

test command_fails {the command exits non-zero with a message} -body {
    set code [catch {exec tclsh $script /nonexistent/extracted.spice pre_p 2>@1} output]
    list $code [string match {wiring:*missing*} $output]
} -result {1 1}

test command_prints {the command prints the listed nets} -setup {
    set path [write_netlist small $small]
} -body {
    set output [exec tclsh $script $path c a]
    list [regexp -line {^c\s+3\.00$} $output] [regexp -line {^worst: c\s+3\.00$} $output]
} -cleanup {removeDirectory small} -result {1 1}

cleanupTests
