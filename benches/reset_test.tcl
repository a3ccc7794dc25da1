#!/usr/bin/env tclsh
# Reset test of the controller in Icarus, printing unknown_outputs

source [file join [file dirname [info script]] controller_sources.tcl]

namespace eval reset_test {
    variable sources {benches/reset_test.sv}
}

proc reset_test::fail {message} {
    return -code error -errorcode RESET_TEST $message
}

# The one figure of the simulation's output
proc reset_test::read_unknowns {text} {
    set values [regexp -all -inline -line {^\s*unknown_outputs\s*=\s*(\S*)\s*$} $text]
    if {[llength $values] == 0} {
        fail "no unknown_outputs in the output"
    }
    if {[llength $values] > 2} {
        fail "unknown_outputs printed more than once"
    }
    set value [lindex $values 1]
    if {![string is integer -strict $value] || $value < 0} {
        fail "unknown_outputs is not a count: '$value'"
    }
    return $value
}

proc reset_test::main {} {
    variable sources
    if {![info exists ::env(SIGNOFF_DIR)]} {
        fail "SIGNOFF_DIR is not set"
    }
    set root [pwd]
    set folder $::env(SIGNOFF_DIR)
    file mkdir $folder
    set include [controller_sources::include $root]
    set files [concat [controller_sources::checked $root $sources] [controller_sources::files $root]]
    set compiled [file join $folder reset_test.vvp]
    if {[catch {exec iverilog -g2012 -I $include -o $compiled {*}$files 2>@1} output]} {
        fail "Icarus could not compile the test:\n$output"
    }
    if {[catch {exec vvp -n $compiled 2>@1} output]} {
        fail "the reset test failed:\n$output"
    }
    set unknowns [read_unknowns $output]
    foreach line [split $output \n] {
        if {[string match "miss:*" $line]} {
            puts $line
        }
    }
    puts "unknown_outputs = $unknowns"
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {reset_test::main} message]} {
        puts stderr "reset_test: $message"
        exit 1
    }
}
