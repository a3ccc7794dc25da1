#!/usr/bin/env tclsh
# Controller and model in Verilator: builds benches/logic_bench.sv and runs its parts

source [file join [file dirname [info script]] controller_sources.tcl]

namespace eval logic_bench {
    variable groups {reference convergence clipping drift dout mode}
    variable sources {
        benches/logic_bench.sv
        model/phacal_analog.sv
    }
    variable parameters tests/cases/model_params_typical.txt

    # model seeds of each part: capacitor mismatch and noise
    variable seeds {
        reference   {mismatch_seed_reference 1207 noise_seed_reference 3301}
        convergence {mismatch_seed_convergence 1207 noise_seed_convergence 4409}
        clipping    {mismatch_seed_clipping 2718 noise_seed_clipping 5521}
        drift       {mismatch_seed_drift 1207 noise_seed_drift 6637}
        mode        {mismatch_seed_mode 1207 noise_seed_mode 8819}
        step_size   {mismatch_seed_step_size 1207 noise_seed_step_size 7717}
    }
    variable checked_parts {reference convergence clipping drift mode}
}

proc logic_bench::fail {message} {
    return -code error -errorcode LOGIC_BENCH $message
}

# Counts of one part's output: a dict of group to count. Every group must be printed exactly
# once as "GROUP_failures = N".
proc logic_bench::read_counts {text} {
    variable groups
    set counts [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*(\w+)_failures\s*=\s*(.*?)\s*$} $line -> group value]} continue
        if {$group ni $groups} {
            fail "unknown figure ${group}_failures"
        }
        if {![string is integer -strict $value] || $value < 0} {
            fail "${group}_failures is not a count: '$value'"
        }
        if {[dict exists $counts $group]} {
            fail "${group}_failures printed twice"
        }
        dict set counts $group $value
    }
    foreach group $groups {
        if {![dict exists $counts $group]} {
            fail "no ${group}_failures in the output"
        }
    }
    return $counts
}

# Sum of the parts' counts, each group and in total
proc logic_bench::total {part_counts} {
    variable groups
    set sums [dict create failures 0]
    foreach group $groups {
        dict set sums $group 0
    }
    foreach counts $part_counts {
        foreach group $groups {
            dict incr sums $group [dict get $counts $group]
            dict incr sums failures [dict get $counts $group]
        }
    }
    return $sums
}

proc logic_bench::build {root folder} {
    variable sources
    set include [controller_sources::include $root]
    set files [concat [controller_sources::checked $root $sources] [controller_sources::files $root]]
    set log [file join $folder build.log]
    if {[catch {exec verilator --binary --timing -j 2 -Wno-fatal --Mdir [file join $folder obj_dir] \
                     -I$include --top-module logic_bench {*}$files -o logic_bench >& $log}]} {
        set handle [open $log]
        set text [read $handle]
        close $handle
        fail "Verilator could not build the bench:\n[join [lrange [split $text \n] end-20 end] \n]"
    }
    return [file join $folder obj_dir logic_bench]
}

# Starts one part and returns the channel of its output. The parts are independent, so they
# run side by side: the bench then takes about its longest part (convergence) after the build.
proc logic_bench::start_part {binary root part} {
    variable seeds
    variable parameters
    set seed_values [dict values [dict get $seeds $part]]
    lassign $seed_values mismatch noise
    set arguments [list +part=$part +model_params=[file join $root $parameters] \
                       +mismatch_seed=$mismatch +noise_seed=$noise]
    return [open |[list $binary {*}$arguments 2>@1] r]
}

# A part's whole output, once it has ended; a part that exits with an error fails
proc logic_bench::finish_part {channel part} {
    set output [read $channel]
    if {[catch {close $channel} message]} {
        fail "part $part failed:\n$output$message"
    }
    return $output
}

# With no part named, the checked parts run and their counts are summed. A part named on
# the command line (step_size) only has its lines printed.
proc logic_bench::main {arguments} {
    variable seeds
    variable groups
    variable checked_parts
    if {![info exists ::env(SIGNOFF_DIR)]} {
        fail "SIGNOFF_DIR is not set"
    }
    set parts $checked_parts
    if {[llength $arguments]} {
        set parts $arguments
        foreach part $parts {
            if {![dict exists $seeds $part]} {
                fail "unknown part $part"
            }
        }
    }
    set root [pwd]
    set folder $::env(SIGNOFF_DIR)
    file mkdir $folder
    set binary [build $root $folder]

    set channels [dict create]
    foreach part $parts {
        dict set channels $part [start_part $binary $root $part]
    }
    set part_counts {}
    foreach part $parts {
        set names [dict get $seeds $part]
        set output [finish_part [dict get $channels $part] $part]
        lappend part_counts [read_counts $output]
        puts "part $part, seeds [join [lmap {name value} $names {string cat $name " " $value}] {, }]"
        foreach line [split $output \n] {
            if {[regexp {_failures\s*=} $line] || [string match "- *" $line] || $line eq ""} continue
            puts "  $line"
        }
    }
    if {[llength $arguments]} {
        return
    }
    set sums [total $part_counts]
    foreach group $groups {
        puts "${group}_failures = [dict get $sums $group]"
    }
    puts "failures = [dict get $sums failures]"
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {logic_bench::main $argv} message]} {
        puts stderr "logic_bench: $message"
        exit 1
    }
}
