package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches preamp_sweep.tcl]
set cases [file join $root tests cases]

set netlist {.subckt preamp inp inn outp outn tail_en ibias vdda vssa
XM2 tail_top ibias vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=14 nf=1
XM6 outn inp tail vdda sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1
XM7 outn inp tail vdda sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1
XM8 outp inn tail vdda sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1
XM9 outp inn tail vdda sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1
XM10 outn outn vssa vssa sky130_fd_pr__nfet_01v8_lvt L=7 W=0.42 nf=1
.ends}

test pair-to-lvt {only the four devices gated by inp or inn change} -body {
    lassign [preamp_sweep::pair_variant $netlist pfet_01v8_lvt] text count
    list $count [regexp -all {pfet_01v8_lvt} $text] [regexp {XM2 \S+ \S+ \S+ \S+ sky130_fd_pr__pfet_01v8 } $text]
} -result {4 4 1}

test pair-back {an lvt pair turns back into pfet_01v8} -body {
    lassign [preamp_sweep::pair_variant $netlist pfet_01v8_lvt] text
    lassign [preamp_sweep::pair_variant $text pfet_01v8] text count
    list $count [regexp -all {_lvt} $text]
} -result {4 1}

test pair-missing {a netlist without the pair gives no devices} -body {
    lindex [preamp_sweep::pair_variant ".subckt preamp a b\n.ends" pfet_01v8] 1
} -result 0

test sweep-good {all 14 points are read in order} -body {
    set rows [preamp_sweep::read_sweep [file join $cases preamp_sweep_good.txt]]
    list [llength $rows] [format %.2f [lindex $rows 5 0]] [format %.2f [lindex $rows 5 1]]
} -result {14 0.25 0.30}

test sweep-garbled {a value that is no number fails} -body {
    preamp_sweep::read_sweep [file join $cases preamp_sweep_garbled.txt]
} -returnCodes error -match glob -result {unreadable line*}

test sweep-short {a missing point fails} -body {
    preamp_sweep::read_sweep [file join $cases preamp_sweep_short.txt]
} -returnCodes error -match glob -result {13 points*}

test sweep-missing {a missing file fails} -body {
    preamp_sweep::read_sweep [file join $cases no_such_sweep.txt]
} -returnCodes error -match glob -result {no sweep data*}

test ac-good {both common modes are read} -body {
    preamp_sweep::read_ac "noise\nRESULT 0.20 4.11 3.08e+07\nRESULT 0.02 4.10 3.07e+07\n" 2
} -result {{0.20 4.11 3.08e+07} {0.02 4.10 3.07e+07}}

test ac-failed-measure {a bandwidth left at zero by a failed measure fails} -body {
    preamp_sweep::read_ac "RESULT 0.20 4.11 0\nRESULT 0.02 4.10 3.07e+07\n" 2
} -returnCodes error -match glob -result {no bandwidth*}

test ac-garbled {an empty value fails} -body {
    preamp_sweep::read_ac "RESULT 0.20 4.11 \nRESULT 0.02 4.10 3.07e+07\n" 2
} -returnCodes error -match glob -result {no bandwidth*}

test ac-missing {a log without results fails} -body {
    preamp_sweep::read_ac "Error: no such vector\n" 2
} -returnCodes error -match glob -result {0 ac results*}

test ac-nan {a bandwidth of nan fails} -body {
    preamp_sweep::read_ac "RESULT 0.20 4.11 nan\nRESULT 0.02 4.10 3.07e+07\n" 2
} -returnCodes error -match glob -result {no bandwidth*}

# A stand-in preamplifier with known figures: gain 4, tail Vsd 0.3 V, pair Vsd 0.5 V, 1.5 uA a branch.
testConstraint ngspice [expr {![catch {exec ngspice -v}]}]

test sweep-deck-known {the sweep deck reads back the stand-in's figures} -constraints ngspice -body {
    set folder [file join [temporaryDirectory] preamp_sweep_known]
    file mkdir [file join $folder sky130A libs.tech combined]
    preamp_sweep::write [file join $folder sky130A libs.tech combined sky130.lib.spice] ".lib tt\n.endl tt"
    preamp_sweep::write [file join $folder preamp.spice] {.subckt preamp inp inn outp outn tail_en ibias vdda vssa
rbias vdda ibias 100k
vtop vdda tail_top 0.3
rtop tail_top vssa 500k
eoutp outp vssa vol='0.9 + 2*(v(inp) - v(inn))'
eoutn outn vssa vol='0.9 - 2*(v(inp) - v(inn))'
etail tail vssa vol='v(outp) + 0.5'
.ends}
    set data [file join $folder sweep.txt]
    set deck [file join $folder sweep.sp]
    preamp_sweep::write $deck [preamp_sweep::sweep_deck "stand-in sweep" $folder tt 27 1.8 [file join $folder preamp.spice] $data]
    exec ngspice -b $deck
    set rows [preamp_sweep::read_sweep $data]
    set worst 0
    foreach row $rows {
        foreach value [lrange $row 1 end] expected {0.3 0.5 1.5 4.0} {
            set worst [expr {max($worst, abs($value - $expected))}]
        }
    }
    file delete -force $folder
    expr {$worst < 1e-3}
} -result 1

cleanupTests
