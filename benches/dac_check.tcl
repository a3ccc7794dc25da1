#!/usr/bin/env tclsh
# Redundancy and decoding weights of the DAC from its netlist

namespace eval dac_check {
    variable lsb [expr {2.4 / 1024}]
    variable steps 11
}

proc dac_check::fail {message} {
    return -code error -errorcode DAC_CHECK $message
}

# MIM model terms from the kit: capacitance per area, side growth, mismatch
proc dac_check::read_kit {pdk_root} {
    set folder [file join $pdk_root sky130A libs.tech combined continuous]
    set values {}
    foreach {file name} {
        parameters_cap_nom.spice sw_cap_mim_ca
        parameters_cap_nom.spice sw_cap_mim_dw
        models_global.spice sw_mm_cmim
    } {
        set path [file join $folder $file]
        if {[catch {open $path} channel]} {
            fail "cannot read the kit's MIM model terms from $path"
        }
        set text [read $channel]
        close $channel
        # nominal part only: the leading number of the expression
        set pattern [format {%s\s*=\s*\{?\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)} $name]
        if {![regexp $pattern $text -> number] || ![string is double -strict $number]} {
            fail "no value of $name in $path"
        }
        dict set values $name $number
    }
    return [dict create \
        area [expr {[dict get $values sw_cap_mim_ca] * 1e15}] \
        grow [expr {[dict get $values sw_cap_mim_dw] * 1e6}] \
        mismatch [dict get $values sw_mm_cmim]]
}

# capacitance in fF and its mismatch sigma in fF of one instance
proc dac_check::mim {kit width length} {
    set side_w [expr {$width + [dict get $kit grow]}]
    set side_l [expr {$length + [dict get $kit grow]}]
    set area [expr {$side_w * $side_l}]
    set value [expr {[dict get $kit area] * $area}]
    return [list $value [expr {$value * [dict get $kit mismatch] / sqrt($area)}]]
}

proc dac_check::parse_value {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+0-9.eE]+)(meg|[tgkmunpf])?$} $text -> number suffix]
        || ![string is double -strict $number]} {
        fail "cannot read the value '$text'"
    }
    if {$suffix eq ""} {
        return $number
    }
    return [expr {$number * [dict get $scale [string tolower $suffix]]}]
}

# The dac subcircuit: its ports, MIM instances, plain capacitors and MOS gates
proc dac_check::read_netlist {path} {
    if {[catch {open $path} channel]} {
        fail "cannot read the DAC netlist $path"
    }
    set lines {}
    foreach line [split [read $channel] \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $channel

    set ports {}
    set inside 0
    set mims {}
    set plain {}
    set gates {}
    foreach line $lines {
        if {[catch {llength $line}]} {
            if {$inside} { fail "$path: unreadable line: $line" }
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq "dac"} {
            set ports [lrange $words 2 end]
            set inside 1
        } elseif {$first eq ".ends" && $inside} {
            set inside 0
        } elseif {!$inside || $first eq "" || [string match {[*.]*} $first]} {
            continue
        } elseif {[string match -nocase *cap_mim_m3_1 [lindex $words 3]]} {
            set size {}
            foreach word [lrange $words 4 end] {
                if {[regexp -nocase {^([wl])=(.*)$} $word -> key value]} {
                    dict set size [string tolower $key] [parse_value $value]
                }
            }
            if {![dict exists $size w] || ![dict exists $size l]} {
                fail "$path: MIM capacitor without W and L: $line"
            }
            foreach {- key copies} [regexp -all -inline -nocase {\s(m|mf|mult)=(\S+)} $line] {
                if {[parse_value $copies] != 1} {
                    fail "$path: [lindex $words 0] has $key=$copies, so its copies share one mismatch draw"
                }
            }
            lappend mims [list [lindex $words 0] [lindex $words 1] [lindex $words 2] \
                [dict get $size w] [dict get $size l]]
        } elseif {[string match c* $first]} {
            if {[llength $words] < 4} { fail "$path: capacitor without a value: $line" }
            lappend plain [list [lindex $words 1] [lindex $words 2] [expr {[parse_value [lindex $words 3]] * 1e15}]]
        } elseif {[string match x* $first] && [regexp -nocase {fet} [lindex $words 5]]} {
            # drain and source are driven by the gate
            dict lappend gates [lindex $words 1] [lindex $words 2]
            dict lappend gates [lindex $words 3] [lindex $words 2]
        }
    }
    if {![llength $ports]} {
        fail "$path: no subcircuit dac"
    }
    if {[llength $ports] != 15} {
        fail "$path: dac has [llength $ports] ports, expected 15 (top, d1 to d11, inj, vref, vss)"
    }
    if {![llength $mims]} {
        fail "$path: no cap_mim_m3_1 instance"
    }
    return [dict create ports $ports mims $mims plain $plain gates $gates]
}

# Group the MIM units by the logic input that drives their bottom plate
proc dac_check::group {netlist kit} {
    variable steps
    set ports [dict get $netlist ports]
    set top [lindex $ports 0]
    set inputs [lrange $ports 1 12]
    set supplies [lrange $ports 13 14]
    set gates [dict get $netlist gates]

    set groups {}
    foreach input [concat $inputs dummy] {
        dict set groups $input [dict create value 0.0 variance 0.0 units 0 small 0 instances 0]
    }
    foreach mim [dict get $netlist mims] {
        lassign $mim name node_a node_b width length
        if {$node_a eq $top} {
            set bottom $node_b
        } elseif {$node_b eq $top} {
            set bottom $node_a
        } else {
            fail "$name does not touch the top plate $top"
        }
        if {$bottom in $supplies} {
            set input dummy
        } else {
            set drivers {}
            if {[dict exists $gates $bottom]} {
                set drivers [lsort -unique [dict get $gates $bottom]]
            }
            set input [lindex $drivers 0]
            if {[llength $drivers] != 1 || $input ni $inputs} {
                fail "$name: bottom plate $bottom is not driven from exactly one DAC input"
            }
        }
        lassign [mim $kit $width $length] value sigma
        dict with groups $input {
            set value [expr {$value + [lindex [mim $kit $width $length] 0]}]
            set variance [expr {$variance + $sigma * $sigma}]
            incr instances
            if {$width == 2 && $length == 2} { incr units } else { incr small }
        }
    }
    for {set k 1} {$k <= $steps} {incr k} {
        if {[dict get $groups [lindex $inputs [expr {$k - 1}]] instances] == 0} {
            fail "step $k ([lindex $inputs [expr {$k - 1}]]) has no capacitor"
        }
    }
    if {[dict get $groups [lindex $inputs 11] instances] == 0} {
        fail "the injection capacitor ([lindex $inputs 11]) has no capacitor"
    }

    set plain 0.0
    foreach capacitor [dict get $netlist plain] {
        if {$top in [lrange $capacitor 0 1]} {
            set plain [expr {$plain + [lindex $capacitor 2]}]
        }
    }
    return [dict create groups $groups inputs $inputs plain $plain]
}

# Weights, radix and redundancy; capacitances in fF, weights in LSB
proc dac_check::analyse {grouped external vref} {
    variable steps
    variable lsb
    set groups [dict get $grouped groups]
    set inputs [dict get $grouped inputs]

    set values {}
    set sigmas {}
    set total [expr {[dict get $grouped plain] + $external}]
    set switched 0.0
    foreach input [concat $inputs dummy] {
        set value [dict get $groups $input value]
        set total [expr {$total + $value}]
    }
    for {set k 0} {$k < $steps} {incr k} {
        set group [dict get $groups [lindex $inputs $k]]
        lappend values [dict get $group value]
        lappend sigmas [expr {sqrt([dict get $group variance])}]
        set switched [expr {$switched + [dict get $group value]}]
    }
    set scale [expr {$vref / $total / $lsb}]

    set weights {}
    foreach value $values {
        lappend weights [expr {$value * $scale}]
    }
    set radix {}
    for {set k 0} {$k < $steps - 1} {incr k} {
        lappend radix [expr {[lindex $values $k] / [lindex $values [expr {$k + 1}]]}]
    }

    # R_k = sum_{j>k} s_j + s_11 - s_k, every step at 3 sigma against it
    set redundancy {}
    set last [expr {$steps - 1}]
    set last_low [expr {[lindex $values $last] - 3 * [lindex $sigmas $last]}]
    for {set k 0} {$k < $steps - 1} {incr k} {
        set sum $last_low
        for {set j [expr {$k + 1}]} {$j < $steps} {incr j} {
            set sum [expr {$sum + [lindex $values $j] - 3 * [lindex $sigmas $j]}]
        }
        set high [expr {[lindex $values $k] + 3 * [lindex $sigmas $k]}]
        lappend redundancy [expr {($sum - $high) * $scale}]
    }

    set injection [dict get $groups [lindex $inputs 11] value]
    return [dict create values $values sigmas $sigmas weights $weights radix $radix \
        redundancy $redundancy injection [expr {$injection * $scale}] total $total \
        range_v [expr {$vref * $switched / $total}] \
        injection_v [expr {$vref * $injection / $total}]]
}

proc dac_check::report {grouped result external} {
    variable steps
    set groups [dict get $grouped groups]
    set inputs [dict get $grouped inputs]
    puts [format "%-5s %6s %6s %10s %9s %8s %10s" step units small "C (fF)" "w (LSB)" radix "R3s (LSB)"]
    for {set k 0} {$k < $steps} {incr k} {
        set group [dict get $groups [lindex $inputs $k]]
        set radix -
        set margin -
        if {$k < $steps - 1} {
            set radix [format %.3f [lindex [dict get $result radix] $k]]
            set margin [format %.3f [lindex [dict get $result redundancy] $k]]
        }
        puts [format "%-5s %6d %6d %10.2f %9.3f %8s %10s" [expr {$k + 1}] \
            [dict get $group units] [dict get $group small] [lindex [dict get $result values] $k] \
            [lindex [dict get $result weights] $k] $radix $margin]
    }
    set units 0
    foreach input [concat $inputs dummy] {
        incr units [dict get $groups $input units]
    }
    puts [format "units = %d" $units]
    puts [format "injection_units = %d" [dict get $groups [lindex $inputs 11] units]]
    puts [format "dummy_units = %d" [dict get $groups dummy units]]
    puts [format "top_plate_other_ff = %.1f" [expr {[dict get $grouped plain] + $external}]]
    puts [format "total_ff = %.1f" [dict get $result total]]
    for {set k 0} {$k < $steps - 1} {incr k} {
        puts [format "r%d_lsb = %.3f" [expr {$k + 1}] [lindex [dict get $result redundancy] $k]]
    }
    for {set k 0} {$k < $steps} {incr k} {
        puts [format "w%d = %.4f" [expr {$k + 1}] [lindex [dict get $result weights] $k]]
    }
    puts [format "w12 = %.4f" [expr {[lindex [dict get $result weights] end] / 2}]]
    puts [format "a_lsb = %.4f" [dict get $result injection]]
    puts [format "s_v = %.4f" [dict get $result range_v]]
    puts [format "s_minus_a_v = %.4f" [expr {[dict get $result range_v] - [dict get $result injection_v]}]]
}

proc dac_check::write_weights {path result} {
    set channel [open $path w]
    set k 0
    foreach weight [dict get $result weights] {
        puts $channel [format "w%d %.6f" [incr k] $weight]
    }
    puts $channel [format "w12 %.6f" [expr {[lindex [dict get $result weights] end] / 2}]]
    puts $channel [format "a %.6f" [dict get $result injection]]
    close $channel
}

# Nominal weights and a_hat for the LMS engine's reset values, signed with 16 fraction bits.
# The values are taken from the same rounded text as the weights file, so both agree exactly.
proc dac_check::fixed_point {value} {
    set fixed [expr {entier(round([format %.6f $value] * 65536.0))}]
    if {$fixed < -(1 << 25) || $fixed >= (1 << 25)} {
        fail "$value LSB does not fit a 26-bit weight"
    }
    return $fixed
}

proc dac_check::write_svh {path result netlist} {
    set weights [dict get $result weights]
    lappend weights [expr {[lindex $weights end] / 2}]
    # w12 down to w1 in one vector, so wk is bits 26 (k - 1) and up; Icarus takes no
    # packed array parameters
    set fields {}
    for {set k [llength $weights]} {$k >= 1} {incr k -1} {
        set weight [lindex $weights [expr {$k - 1}]]
        set fixed [fixed_point $weight]
        lappend fields [format "    %s26'sd%d%s  // w%d = %.6f LSB" \
            [expr {$fixed < 0 ? "-" : ""}] [expr {abs($fixed)}] [expr {$k > 1 ? "," : " "}] $k $weight]
    }
    set injection [dict get $result injection]
    set channel [open $path w]
    puts $channel "// Generated by benches/dac_check.tcl from $netlist, do not edit"
    puts $channel "localparam logic \[311:0\] NominalWeights = {"
    puts $channel [join $fields \n]
    puts $channel "};"
    puts $channel [format "localparam logic signed \[25:0\] NominalAHat = 26'sd%d;  // a = %.6f LSB" \
        [fixed_point $injection] $injection]
    close $channel
}

proc dac_check::main {arguments} {
    set netlist build/netlist/dac.spice
    # comparator input and switch junctions beyond the cell's own wire estimate, as the
    # dac_range run at typical gives them (its a and S steps agree on 40 fF)
    set external 40.0
    set vref 1.2
    set weights ""
    set svh ""
    set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        switch -- $option {
            --cp-ff { set arguments [lassign $arguments external] }
            --vref { set arguments [lassign $arguments vref] }
            --weights { set arguments [lassign $arguments weights] }
            --svh { set arguments [lassign $arguments svh] }
            --pdk-root { set arguments [lassign $arguments pdk_root] }
            default {
                if {[string match -* $option]} {
                    fail "unknown option $option"
                }
                set netlist $option
            }
        }
    }
    foreach {name value} [list --cp-ff $external --vref $vref] {
        if {![string is double -strict $value] || $value < 0} {
            fail "$name needs a number, got '$value'"
        }
    }

    set kit [read_kit $pdk_root]
    set grouped [group [read_netlist $netlist] $kit]
    set result [analyse $grouped $external $vref]
    report $grouped $result $external
    if {$weights ne ""} {
        write_weights $weights $result
    }
    if {$svh ne ""} {
        write_svh $svh $result $netlist
    }

    set negative {}
    set k 0
    foreach margin [dict get $result redundancy] {
        incr k
        if {$margin <= 0} {
            lappend negative "R$k = [format %.3f $margin] LSB"
        }
    }
    if {[llength $negative]} {
        fail "redundancy not positive at 3 sigma: [join $negative {, }]"
    }
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {dac_check::main $argv} message]} {
        puts stderr "dac_check: $message"
        exit 1
    }
}
