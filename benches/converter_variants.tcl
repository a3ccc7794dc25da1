#!/usr/bin/env tclsh
# Converter runs off the sign-off path, made from benches/converter.sp with other inputs.
#   tail CORNER       the tail switched as designed, and held on while tracking (finding R3)
#   near_zero CORNER  inputs within 2 LSB of zero (finding R1)

source [file join [file dirname [info script]] converter_post.tcl]
namespace eval variants {}

set folder build/converter_variants

proc variants::fail {message} {
    puts stderr "converter_variants: $message"
    exit 1
}

proc variants::replace {text old new} {
    if {[string first $old $text] < 0} {
        fail "the converter deck no longer has the line '$old' that this script replaces"
    }
    return [string map [list $old $new] $text]
}

# deck with six other DC inputs; held_tail drives the tail buffer's input from the bench
proc variants::deck {inputs held_tail} {
    set handle [open benches/converter.sp]
    set deck [read $handle]
    close $handle
    set handle [open benches/converter_frames.sp]
    set body [read $handle]
    close $handle
    set deck [replace $deck ".include \$ROOT/benches/converter_frames.sp\n" $body]
    set line ".param vd1 = -1.05  vd2 = -0.62  vd3 = -0.19  vd4 = 0.23  vd5 = 0.66  vd6 = 1.04"
    set params ".param"
    foreach value $inputs index {1 2 3 4 5 6} {append params "  vd$index = $value"}
    set deck [replace $deck $line $params]
    if {$held_tail} {
        set deck [replace $deck "+ \[sample_d preamp_en_d cmp_en_d" "+ \[sample_d preamp_en_open cmp_en_d"]
        set deck [replace $deck "\n.end\n" "\n* tail held on while tracking\nvtail_held preamp_en_d 0 {vdd}\n.end\n"]
    }
    return $deck
}

# runs each named deck through signoff sim and returns, for each, the six decoded pairs
proc variants::run {mode corner decks} {
    variable ::folder
    file mkdir $folder
    set handle [open signoff/phacal.toml]
    set config [read $handle]
    close $handle
    if {![regexp {\[library\].*?\n\n} $config library] || ![regexp {\[spice\].*?\n\n} $config spice]} {
        fail "signoff/phacal.toml has no \[library\] or \[spice\] table"
    }
    set handle [open $folder/$mode.toml w]
    # drawn cells keep their layout key, so the comparator runs from its extraction as in CI
    set drawn [join [regexp -all -inline {\[\[cell\]\]\n.*?\n\n} $config] ""]
    puts $handle "include = \"signoff/phacal.limits.toml\"\n\n$library$drawn$spice"
    dict for {name text} $decks {
        set deck_handle [open $folder/$name.sp w]
        puts -nonewline $deck_handle $text
        close $deck_handle
        puts $handle "\[\[bench\]\]\nname = \"$name\"\ndeck = \"$folder/$name.sp\""
        puts $handle "post = \"tclsh benches/converter_post.tcl\"\nminutes = 12\n"
    }
    close $handle

    if {[catch {converter::read_weights build/dac_weights.txt} weights]} {
        fail $weights
    }
    set results {}
    foreach name [dict keys $decks] {
        puts "running $name at $corner"
        if {[catch {exec signoff sim $folder/$mode.toml $name --corner $corner} output]} {
            puts stderr $output
            fail "the run $name failed"
        }
        set run build/signoff/$mode.sim.$name/spec/$name/$corner
        if {[catch {
            set frames [converter::read_frames $run/converter_codes.txt]
            converter::read_inputs $run/converter_inputs.txt
        } message]} {
            fail $message
        }
        set decoded {}
        foreach frame [lrange $frames 0 5] {
            lassign $frame bits_a bits_b
            lappend decoded [list \
                [expr {[converter::decode $bits_a $weights] + [dict get $weights a]}] \
                [expr {[converter::decode $bits_b $weights] - [dict get $weights a]}]]
        }
        dict set results $name $decoded
    }
    return $results
}

proc variants::tail {corner} {
    set inputs {-0.3 0.3 -0.1 0.1 -0.2 0.2}
    set results [run tail $corner [dict create tail_switched [deck $inputs 0] tail_held [deck $inputs 1]]]
    puts [format "%8s  %16s  %16s  %16s" input "switched A, B" "held A, B" "held - switched"]
    foreach input $inputs switched [dict get $results tail_switched] held [dict get $results tail_held] {
        lassign $switched switched_a switched_b
        lassign $held held_a held_b
        set shift [expr {(($held_a - $switched_a) + ($held_b - $switched_b)) / 2.0}]
        puts [format "%+8.2f  %7.2f %7.2f  %7.2f %7.2f  %+16.2f" $input $switched_a $switched_b $held_a $held_b $shift]
    }
}

proc variants::near_zero {corner} {
    set lsb $converter::lsb
    set steps {-2 -1 -0.5 0.5 1 2}
    set inputs {}
    foreach step $steps {lappend inputs [format %.6f [expr {$step * $lsb}]]}
    set results [run near_zero $corner [dict create near_zero [deck $inputs 0]]]
    puts [format "%10s  %10s  %10s" "input LSB" "A LSB" "B LSB"]
    foreach step $steps pair [dict get $results near_zero] {
        lassign $pair decoded_a decoded_b
        puts [format "%+10.2f  %+10.2f  %+10.2f" $step $decoded_a $decoded_b]
    }
}

set usage "usage: tclsh benches/converter_variants.tcl tail|near_zero ?CORNER?"
if {[llength $argv] < 1 || [lindex $argv 0] ni {tail near_zero}} {
    puts stderr $usage
    exit 1
}
variants::[lindex $argv 0] [expr {[llength $argv] > 1 ? [lindex $argv 1] : "tt_1v80_27C"}]
