#!/usr/bin/env tclsh
# Model against the transistor converter on the converter bench's six DC inputs

source [file join [file dirname [info script]] model_params.tcl]
source [file join [file dirname [info script]] converter_post.tcl]

namespace eval agreement {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

proc agreement::fail {message} {
    return -code error -errorcode AGREEMENT $message
}

# benches/converter.sp as signoff runs it: the corner's header and listed cells in place of
# the comparator level, which the listed comparator replaces, and $ROOT spelled out
proc agreement::converter_deck {corner} {
    variable root
    set lines [split [model_params::read_text [file join $root benches converter.sp]] \n]
    set text "[lindex $lines 0]\n"
    append text [model_params::includes $corner]
    set comparator_dropped 0
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\s*\.include\s+\S*spice/comparator\.spice\s*$} $line]} {
            set comparator_dropped 1
            continue
        }
        append text [string map [list {$ROOT} $root] $line] \n
    }
    if {!$comparator_dropped} {
        fail "benches/converter.sp no longer includes spice/comparator.spice; check what the deck needs"
    }
    return $text
}

# Decoded values of each input, conversion A plus a and B less a, from the transistor
# frames (bit lists) and the model record (codes), both with the same weights
proc agreement::differences {inputs transistor model weights} {
    set a [dict get $weights a]
    if {[llength $transistor] < [llength $inputs]} {
        fail "the converter gave [llength $transistor] frames for [llength $inputs] inputs"
    }
    if {[llength $model] < [llength $inputs]} {
        fail "the model gave [llength $model] frames for [llength $inputs] inputs"
    }
    set rows {}
    foreach input $inputs frame [lrange $transistor 0 [expr {[llength $inputs] - 1}]] \
            record [lrange $model 0 [expr {[llength $inputs] - 1}]] {
        if {abs([dict get $record vin] - $input) > 1e-6} {
            fail [format "model frame holds %.6f V where the input is %.6f V" [dict get $record vin] $input]
        }
        lassign $frame bits_a bits_b
        set transistor_a [expr {[converter::decode $bits_a $weights] + $a}]
        set transistor_b [expr {[converter::decode $bits_b $weights] - $a}]
        set model_a [expr {[model_params::decode [dict get $record code_a] $weights] + $a}]
        set model_b [expr {[model_params::decode [dict get $record code_b] $weights] - $a}]
        lappend rows [list $input $transistor_a $transistor_b $model_a $model_b]
    }
    return $rows
}

# largest magnitude of the A and B differences over every row
proc agreement::largest {rows} {
    if {![llength $rows]} { fail "no rows" }
    set worst 0.0
    foreach row $rows {
        lassign $row input transistor_a transistor_b model_a model_b
        foreach difference [list [expr {$model_a - $transistor_a}] [expr {$model_b - $transistor_b}]] {
            if {abs($difference) > $worst} { set worst [expr {abs($difference)}] }
        }
    }
    return $worst
}

proc agreement::main {} {
    variable root
    set params [model_params::make]
    set corner [model_params::corner]
    set dir [dict get $corner dir]

    # transistors
    model_params::run_deck $corner converter [converter_deck $corner] {}
    set inputs [converter::read_inputs [file join $dir converter_inputs.txt]]
    set transistor [converter::read_frames [file join $dir converter_codes.txt]]
    set dc [dict get $inputs dc]

    # model, no mismatch and no noise, as the transistor run has neither
    set list [file join $dir agreement_inputs.txt]
    model_params::write_text $list "[join $dc \n]\n"
    set binary [model_params::build_model $dir]
    set record [file join $dir agreement.record]
    model_params::run_model $binary agreement [list model_params=$params input=dc dc_list=$list \
        frames=[llength $dc] mismatch_seed=0 noise_seed=0 record=$record]
    set model [model_params::read_record $record]

    set weights [converter::read_weights [file join $root build dac_weights.txt]]
    set rows [differences $dc $transistor $model $weights]
    set index 0
    foreach row $rows {
        incr index
        lassign $row input transistor_a transistor_b model_a model_b
        puts [format "input %+.3f V: transistors %+.3f %+.3f LSB, model %+.3f %+.3f LSB (A, B)" \
            $input $transistor_a $transistor_b $model_a $model_b]
        puts [format "difference_a_%d_lsb = %.4f" $index [expr {$model_a - $transistor_a}]]
        puts [format "difference_b_%d_lsb = %.4f" $index [expr {$model_b - $transistor_b}]]
    }
    puts [format "max_error_lsb = %.4f" [largest $rows]]
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {agreement::main} message]} {
        puts stderr "agreement: $message"
        exit 1
    }
}
