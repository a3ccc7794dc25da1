#!/usr/bin/env tclsh
# Wiring capacitance of each net in a netlist that Magic extracted

namespace eval wiring {}

# a SPICE number with an optional scale suffix, in farads
proc wiring::value {text} {
    set scales {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[string is double -strict $text]} {return [expr {double($text)}]}
    if {[regexp {^([-+0-9.eE]+)([afpnum])[fF]?$} $text -> number suffix] && [string is double -strict $number]} {
        return [expr {$number * [dict get $scales $suffix]}]
    }
    error "cannot read the value '$text'"
}

# Sums every capacitor of the netlist onto each net that it touches, so a coupling
# capacitor counts on both of its nets and once in the total. Returns the sums and
# the total, in fF.
proc wiring::parse {path} {
    if {![file readable $path]} {
        error "netlist $path is missing"
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle

    # continuation lines
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set sums [dict create]
    set total 0.0
    set count 0
    foreach line $lines {
        set line [string trim $line]
        if {![string match -nocase c* $line]} continue
        if {[catch {llength $line} fields] || $fields < 4} {
            error "netlist $path: cannot read the capacitor '$line'"
        }
        lassign $line name first second text
        if {[catch {value $text} farads]} {
            error "netlist $path: cannot read the value of $name ('$text')"
        }
        set femto [expr {$farads * 1e15}]
        foreach net [lsort -unique [list $first $second]] {
            if {![dict exists $sums $net]} {dict set sums $net 0.0}
            dict set sums $net [expr {[dict get $sums $net] + $femto}]
        }
        set total [expr {$total + $femto}]
        incr count
    }
    if {!$count} {
        error "netlist $path has no capacitors"
    }
    return [list $sums $total]
}

# the wiring of one net; a net without a capacitor is most likely a misspelt name
proc wiring::of {sums net} {
    if {![dict exists $sums $net]} {
        error "net $net has no capacitor in the netlist"
    }
    return [dict get $sums $net]
}

# the net with the most wiring, the first one listed among equals
proc wiring::worst {sums nets} {
    if {![llength $nets]} {
        error "no nets to compare"
    }
    set worst [lindex $nets 0]
    foreach net $nets {
        if {[of $sums $net] > [of $sums $worst]} {set worst $net}
    }
    return $worst
}

# One line a net, then the listed nets' sum and worst, then the whole netlist's wiring.
# Without a list, every net is printed, largest first.
proc wiring::report {sums total nets} {
    set lines {}
    if {[llength $nets]} {
        set shown $nets
    } else {
        set shown [lmap pair [lsort -real -decreasing -index 1 [lmap {net farads} $sums {list $net $farads}]] {lindex $pair 0}]
    }
    lappend lines [format "%-24s %9s" net wiring_ff]
    set sum 0.0
    foreach net $shown {
        set femto [of $sums $net]
        lappend lines [format "%-24s %9.2f" $net $femto]
        set sum [expr {$sum + $femto}]
    }
    if {[llength $nets]} {
        set worst [worst $sums $nets]
        lappend lines [format "%-24s %9.2f" "listed nets" $sum]
        lappend lines [format "%-24s %9.2f" "worst: $worst" [of $sums $worst]]
    }
    lappend lines [format "%-24s %9.2f" "all capacitors" $total]
    return [join $lines \n]
}

proc wiring::main {arguments} {
    if {![llength $arguments]} {
        puts stderr "usage: wiring.tcl NETLIST ?NET ...?"
        exit 2
    }
    if {[catch {
        lassign [parse [lindex $arguments 0]] sums total
        set text [report $sums $total [lrange $arguments 1 end]]
    } message]} {
        puts stderr "wiring: $message"
        exit 1
    }
    puts $text
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    wiring::main $argv
}
