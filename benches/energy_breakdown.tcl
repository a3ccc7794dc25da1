#!/usr/bin/env tclsh
# Comparator energy a decision split by source, from a comparator_delay run folder

namespace eval breakdown {
    # Each variant holds more of the bench's sources at 0 V or 0 A than the one before it:
    # the convert enable (so the latch is never clocked), the tail enable, then IBIAS.
    variable variants {
        full {}
        no_clock {ven}
        no_tail {ven vtail}
        no_bias {ven vtail ibias}
    }
}

proc breakdown::number {value} {
    regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value
}

# The deck with each named source set to a constant 0, which must appear exactly once
# and on a line of its own.
proc breakdown::hold_sources {deck names} {
    set lines [split $deck \n]
    foreach name $names {
        set found [lsearch -all -regexp $lines "^[string tolower $name]\\s"]
        if {[llength $found] != 1} {
            error "source $name appears [llength $found] times in the deck, expected once"
        }
        set index [lindex $found 0]
        if {[string match +* [lindex $lines [expr {$index + 1}]]]} {
            error "source $name continues on the next line"
        }
        set fields [regexp -all -inline {\S+} [lindex $lines $index]]
        if {[llength $fields] < 4} {
            error "source $name has no value in '[lindex $lines $index]'"
        }
        lset lines $index "[join [lrange $fields 0 2]] 0"
    }
    return [join $lines \n]
}

# energy_fj as the deck prints it, exactly once
proc breakdown::read_energy {log} {
    set values [regexp -all -inline -line {^energy_fj = (\S+)\s*$} $log]
    if {[llength $values] != 2} {
        error "found [expr {[llength $values] / 2}] energy_fj lines, expected 1"
    }
    set value [lindex $values 1]
    if {![number $value]} {
        error "unreadable energy_fj '$value'"
    }
    return $value
}

# Shares in fJ from the energies of the four variants
proc breakdown::shares {energies} {
    foreach name {full no_clock no_tail no_bias} {
        if {![dict exists $energies $name]} {
            error "no energy for variant $name"
        }
        set $name [dict get $energies $name]
    }
    return [dict create \
        latch_and_gate_fj [expr {$full - $no_clock}] \
        preamp_tail_fj [expr {$no_clock - $no_tail}] \
        bias_fj [expr {$no_tail - $no_bias}] \
        remainder_fj $no_bias \
        energy_fj $full]
}

proc breakdown::read_file {path} {
    if {![file readable $path]} {
        error "$path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Runs the variants beside the run folder's own deck, in breakdown/NAME.
proc breakdown::main {run_dir} {
    variable variants
    set run_dir [file normalize $run_dir]
    set deck [read_file [file join $run_dir run.sp]]
    set init [file join $run_dir .. .. .. spice .spiceinit]
    read_file $init
    read_file [file join $run_dir cells.spice]
    set energies [dict create]
    foreach {name sources} $variants {
        set folder [file join $run_dir breakdown $name]
        file mkdir $folder
        file copy -force $init [file join $folder .spiceinit]
        file copy -force [file join $run_dir cells.spice] [file join $folder cells.spice]
        set handle [open [file join $folder run.sp] w]
        puts $handle [hold_sources $deck $sources]
        close $handle
        if {[catch {exec sh -c "cd '$folder' && ngspice -b run.sp > run.log 2>&1"} message]} {
            error "ngspice failed on variant $name: $message"
        }
        dict set energies $name [read_energy [read_file [file join $folder run.log]]]
    }
    dict for {key value} [shares $energies] {
        puts [format "%s = %.1f" $key $value]
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh benches/energy_breakdown.tcl RUN_FOLDER"
        exit 1
    }
    if {[catch {breakdown::main [lindex $argv 0]} message]} {
        puts stderr "energy_breakdown: $message"
        exit 1
    }
}
