#!/usr/bin/env tclsh
# Converter at small inputs with the preamplifier tail switched as designed, and held on
# while tracking, to show the signal-dependent charge that finding R3 predicts.
# Usage: tclsh benches/tail_tracking.tcl ?CORNER?

source [file join [file dirname [info script]] converter_post.tcl]

set corner [expr {[llength $argv] ? [lindex $argv 0] : "tt_1v80_27C"}]
set folder build/tail_tracking
file mkdir $folder

set handle [open benches/converter.sp]
set deck [read $handle]
close $handle

# six inputs around zero, where the pair is fully steered when the switches open
set inputs {-0.3 0.3 -0.1 0.1 -0.2 0.2}
set line ".param vd1 = -1.05  vd2 = -0.62  vd3 = -0.19  vd4 = 0.23  vd5 = 0.66  vd6 = 1.04"
if {[string first $line $deck] < 0} {
    puts stderr "tail_tracking: benches/converter.sp no longer has the input line this script replaces"
    exit 1
}
set small ".param"
foreach value $inputs index {1 2 3 4 5 6} {append small "  vd$index = $value"}
set deck [string map [list $line $small] $deck]

# tail held on: the bench drives the tail buffer's input and the controller's output is left open
set bridge "+ \[sample_d preamp_en_d cmp_en_d"
if {[string first $bridge $deck] < 0} {
    puts stderr "tail_tracking: benches/converter.sp no longer has the bridge line this script replaces"
    exit 1
}
set held [string map [list $bridge "+ \[sample_d preamp_en_open cmp_en_d"] $deck]
append held "\n* tail held on while tracking\nvtail_held preamp_en_d 0 {vdd}\n"
set held [string map [list "\n.end\n" "\n"] $held]
append held ".end\n"

foreach {name text} [list switched $deck held $held] {
    set handle [open $folder/converter_tail_$name.sp w]
    puts -nonewline $handle $text
    close $handle
}

set handle [open signoff/phacal.toml]
set config [read $handle]
close $handle
regexp {\[library\].*?\n\n} $config library
regexp {\[spice\].*?\n\n} $config spice
set handle [open $folder/tail.toml w]
puts $handle "include = \"signoff/phacal.limits.toml\"\n"
puts $handle $library
puts $handle $spice
foreach name {switched held} {
    puts $handle "\[\[bench\]\]\nname = \"converter_tail_$name\"\ndeck = \"$folder/converter_tail_$name.sp\""
    puts $handle "post = \"tclsh benches/converter_post.tcl\"\nminutes = 12\n"
}
close $handle

set weights [converter::read_weights build/dac_weights.txt]
set results {}
foreach name {switched held} {
    puts "running converter_tail_$name at $corner"
    if {[catch {exec signoff sim $folder/tail.toml converter_tail_$name --corner $corner} output]} {
        puts stderr $output
        puts stderr "tail_tracking: the run with the tail $name failed"
        exit 1
    }
    set run [glob -nocomplain build/signoff/tail.sim.converter_tail_$name/spec/converter_tail_$name/$corner]
    if {$run eq ""} {
        puts stderr "tail_tracking: no run folder for converter_tail_$name"
        exit 1
    }
    set frames [converter::read_frames $run/converter_codes.txt]
    set run_inputs [converter::read_inputs $run/converter_inputs.txt]
    set decoded {}
    foreach frame [lrange $frames 0 5] {
        lassign $frame bits_a bits_b
        lappend decoded [list \
            [expr {[converter::decode $bits_a $weights] + [dict get $weights a]}] \
            [expr {[converter::decode $bits_b $weights] - [dict get $weights a]}]]
    }
    dict set results $name $decoded
}

# the held tail moves each input by a charge whose sign follows the input
puts [format "%8s  %16s  %16s  %16s" input "switched A, B" "held A, B" "held - switched"]
foreach input $inputs switched [dict get $results switched] held [dict get $results held] {
    lassign $switched switched_a switched_b
    lassign $held held_a held_b
    set shift [expr {(($held_a - $switched_a) + ($held_b - $switched_b)) / 2.0}]
    puts [format "%+8.2f  %7.2f %7.2f  %7.2f %7.2f  %+16.2f" $input $switched_a $switched_b $held_a $held_b $shift]
}
