package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set bench [file join $root tests cases clock_gate_tb.sv]
set gate [file join $root rtl phacal_clock_gate.sv]
set models [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]

# Ten enabled cycles give ten gated edges. Each loads the count from before its edge, so a
# gated flop that ran after the ungated ones would load 40 in place of 39, and a pulse that
# passes while the clock is high adds edges.
proc gate_figures {output} {
    if {![regexp -line {^edges = (\d+)$} $output -> edges]} { error "no edge count in: $output" }
    if {![regexp -line {^loaded = (\d+)$} $output -> loaded]} { error "no loaded value in: $output" }
    list $edges $loaded
}

proc icarus {folder args} {
    global bench gate
    set image [file join $folder gate.vvp]
    exec iverilog -g2012 {*}$args -o $image $bench $gate 2>@1
    gate_figures [exec vvp -n $image]
}

test gate-icarus {the behavioural gate in Icarus} -setup {
    set folder [makeDirectory gate_icarus]
} -body {
    icarus $folder
} -cleanup {removeDirectory gate_icarus} -result {10 39}

test gate-kit-cell {the kit's integrated clock gate in Icarus, as the flow maps it} -setup {
    set folder [makeDirectory gate_kit]
} -body {
    icarus $folder -DPHACAL_KIT_CLOCK_GATE -DFUNCTIONAL -DUNIT_DELAY=#1 \
        [file join $models primitives.v] [file join $models sky130_fd_sc_hd.v]
} -cleanup {removeDirectory gate_kit} -result {10 39}

test gate-verilator {the behavioural gate in Verilator} -setup {
    set folder [makeDirectory gate_verilator]
} -body {
    exec verilator --binary --timing -j 1 -Wno-fatal --top-module clock_gate_tb \
        --Mdir [file join $folder obj_dir] $bench $gate 2>@1
    gate_figures [exec [file join $folder obj_dir Vclock_gate_tb]]
} -cleanup {removeDirectory gate_verilator} -result {10 39}

test gate-open-in-high-phase {a gate that passes the enable while the clock is high is caught} -setup {
    set folder [makeDirectory gate_open]
    set handle [open $gate r]
    set text [read $handle]
    close $handle
    set broken [string map {{if (!clk) enable_latched} {if (clk) enable_latched}} $text]
    if {$broken eq $text} { error "the latch condition was not found in $gate" }
    set gate [file join $folder phacal_clock_gate.sv]
    set handle [open $gate w]
    puts -nonewline $handle $broken
    close $handle
} -body {
    lindex [icarus $folder] 0
} -cleanup {
    set gate [file join $root rtl phacal_clock_gate.sv]
    removeDirectory gate_open
} -result {28}

cleanupTests
