#!/usr/bin/env tclsh
# Gathers the rows of the crossings runs into one Markdown table

namespace eval crossings {}

proc crossings::fail {message} {
    return -code error -errorcode CROSSINGS $message
}

# One row line of a signoff sim log: name, status, value, unit, limits, where and the rest.
# A row bound on both sides reads "(at least 0.99, at most 1.01)".
proc crossings::parse_row {line} {
    set pattern {^row (\S+), (met|missed) on the (\S+): (\S+) (.*?) ?\((at (?:most|least) [^,)]+(?:, at (?:most|least) [^,)]+)?)\) at ([^\s,;]+)(.*)$}
    if {![regexp $pattern $line -> name status netlist value unit limits corner rest]} {
        fail "unreadable row line: $line"
    }
    if {![string is double -strict $value]} {
        fail "row $name has no number: $line"
    }
    foreach bar [split $limits ,] {
        if {![regexp {^\s*at (most|least) (\S+)$} $bar -> - limit] || ![string is double -strict $limit]} {
            fail "row $name has no number: $line"
        }
    }
    set temp ""
    regexp {^ temp=(\S+?);?(\s|$)} $rest -> temp
    return [dict create name $name status $status netlist $netlist value $value unit $unit \
        limits $limits corner $corner temp $temp]
}

# Every row of every log in one corner's folder
proc crossings::read_corner {folder corner} {
    set logs [lsort [glob -nocomplain -directory [file join $folder $corner] *.log]]
    if {![llength $logs]} {
        fail "no log for $corner in [file join $folder $corner]"
    }
    set rows {}
    foreach path $logs {
        set channel [open $path]
        set text [read $channel]
        close $channel
        set count 0
        foreach line [split $text \n] {
            if {![string match "row *" $line]} {
                continue
            }
            set row [parse_row $line]
            if {[dict get $row corner] ne $corner} {
                fail "[file tail $path]: row [dict get $row name] is at [dict get $row corner], not $corner"
            }
            dict set rows [dict get $row name] $row
            incr count
        }
        if {!$count} {
            fail "[file tail $path] of $corner holds no row"
        }
    }
    return $rows
}

proc crossings::cell {row} {
    set text [dict get $row value]
    if {[dict get $row temp] ne ""} {
        append text " ([dict get $row temp] C)"
    }
    if {[dict get $row status] eq "missed"} {
        append text " missed"
    }
    return $text
}

# Table with a line a row and a column a corner; returns {table misses missing}
proc crossings::table {folder corners} {
    set order {}
    set found {}
    foreach corner $corners {
        set rows [read_corner $folder $corner]
        dict set found $corner $rows
        dict for {name row} $rows {
            if {$name ni $order} {
                lappend order $name
                set limits($name) [string trim "[dict get $row limits] [dict get $row unit]"]
            }
        }
    }

    set lines {}
    lappend lines "| Row | Limit | [join $corners { | }] |"
    lappend lines "|---|---|[string repeat ---| [llength $corners]]"
    set misses {}
    set missing {}
    foreach name $order {
        set cells {}
        foreach corner $corners {
            if {![dict exists $found $corner $name]} {
                lappend cells "no figure"
                lappend missing "$name at $corner"
                continue
            }
            set row [dict get $found $corner $name]
            lappend cells [cell $row]
            if {[dict get $row status] eq "missed"} {
                lappend misses "$name at $corner"
            }
        }
        lappend lines "| $name | $limits($name) | [join $cells { | }] |"
    }
    return [list [join $lines \n] $misses $missing]
}

proc crossings::main {arguments} {
    set output ""
    if {[lindex $arguments 0] eq "--out"} {
        set arguments [lassign $arguments - output]
    }
    if {[llength $arguments] < 2} {
        fail "usage: crossings_table.tcl ?--out FILE? FOLDER CORNER..."
    }
    set corners [lassign $arguments folder]
    if {$output eq ""} {
        set output [file join $folder table.md]
    }
    lassign [table $folder $corners] text misses missing

    set channel [open $output w]
    puts $channel $text
    close $channel
    puts $text
    foreach miss $misses {
        puts "missed: $miss"
    }
    if {[llength $missing]} {
        fail "no figure for [join $missing {, }]"
    }
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {crossings::main $argv} message]} {
        puts stderr "crossings_table: $message"
        exit 1
    }
}
