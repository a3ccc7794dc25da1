#!/usr/bin/env tclsh
# Reduces the comparator's two trip points to one signed offset a sample

namespace eval offset {}

# The offset of a sample is the signed trip point at whichever common mode has the larger
# magnitude. Taking the magnitude alone would fold the sign away, and sigma over the samples
# would then read about 40% low.
proc offset::reduce {trips} {
    if {![llength $trips]} {
        error "no trip points"
    }
    set worst [lindex $trips 0]
    foreach trip $trips {
        if {abs($trip) > abs($worst)} {set worst $trip}
    }
    return $worst
}

# trips file as the deck writes it: "common_mode_V trip_mV" a line, "invalid" if any
# bisection ended with both latch outputs on one side
proc offset::read_trips {path} {
    if {![file readable $path]} {
        error "trip file $path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set trips [dict create]
    foreach line [split [string map {\" ""} $text] \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {$line eq "invalid"} {
            error "a bisection in $path ended with both latch outputs on one side"
        }
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]] \
                || ![string is double -strict [lindex $line 1]]} {
            error "trip file $path: cannot read line '$line'"
        }
        dict set trips [lindex $line 0] [lindex $line 1]
    }
    if {[dict size $trips] != 2} {
        error "trip file $path has [dict size $trips] common modes, expected 2"
    }
    return $trips
}

proc offset::main {run_dir} {
    if {[catch {
        set trips [read_trips [file join $run_dir offset_trips.txt]]
        set value [reduce [dict values $trips]]
    } message]} {
        puts stderr "offset_post: $message"
        exit 1
    }
    puts "offset_mv = $value"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "offset_post: SIGNOFF_DIR is not set"
        exit 1
    }
    offset::main $env(SIGNOFF_DIR)
}
