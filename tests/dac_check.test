package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches dac_check.tcl]
set cases [file join $root tests cases]
source $script

# run the script as a command; returns {exit-code output}
proc run_check {args} {
    global script
    set code [catch {exec tclsh $script {*}$args 2>@1} output]
    return [list $code $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        error "no $name in the output"
    }
    return $value
}

testConstraint netlist [file exists [file join $root build netlist dac.spice]]

set kit [dict create area 2.0 grow 0.15 mismatch 0.0047]

test unit-capacitance {a 2 um unit from the area and grown sides} -body {
    lassign [dac_check::mim $kit 2 2] value sigma
    list [format %.4f $value] [format %.6f $sigma]
} -result {9.2450 0.020210}

test unit-capacitance-rectangle {width and length both count, in either order} -body {
    list [format %.4f [lindex [dac_check::mim $kit 1 3] 0]] [format %.4f [lindex [dac_check::mim $kit 3 1] 0]]
} -result {7.2450 7.2450}

test kit-terms {the kit's model files give the terms used above} -body {
    set read [dac_check::read_kit [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]]
    list [format %.3f [dict get $read area]] [format %.3f [dict get $read grow]] [format %.4f [dict get $read mismatch]]
} -result {2.000 0.150 0.0047}

test equal-units-weights {13 equal units with no parasitic give 1.2/13 V a step} -body {
    lassign [run_check [file join $cases dac_equal_units.spice] --cp-ff 0] code output
    list $code [figure $output w1] [figure $output w11] [figure $output w12] [figure $output a_lsb] [figure $output s_v]
} -result {0 39.3846 39.3846 19.6923 39.3846 1.0154}

test array-names {instance arrays and unnamed bottom plates read as before} -body {
    set channel [open [file join $cases dac_equal_units.spice]]
    set text [read $channel]
    close $channel
    regsub -all {XC(\w+)_1 } $text {XC\1[0] } text
    regsub -all {\m(b)([0-9]+|a)\M} $text {net\2} text
    set renamed [makeFile $text arrays.spice]
    lassign [run_check $renamed --cp-ff 0] code output
    list $code [regexp {XC1\[0\] top net1 } $text] [figure $output w1] [figure $output w12] [figure $output a_lsb]
} -result {0 1 39.3846 19.6923 39.3846}

test parasitic-scales-weights {a parasitic equal to the 13 units halves every weight} -body {
    lassign [run_check [file join $cases dac_equal_units.spice] --cp-ff [expr {13 * 9.245}]] code output
    list $code [figure $output w1] [figure $output a_lsb]
} -result {0 19.6923 19.6923}

# Hand-made steps: 3 sigma must raise step k and lower every step below it
proc synthetic {values sigmas} {
    set inputs {d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 inj}
    set groups [dict create dummy [dict create value 0.0 variance 0.0 units 0 small 0 instances 0]]
    foreach input $inputs value $values sigma $sigmas {
        dict set groups $input [dict create value $value variance [expr {$sigma * $sigma}] units 1 small 0 instances 1]
    }
    return [dict create groups $groups inputs $inputs plain 0.0]
}

test redundancy-worst-direction {R10 = 2 (s11 - 3 sigma11) - (s10 + 3 sigma10) = 1.7 - 1.8} -body {
    # scale 1 LSB per fF: vref / total / lsb = 1
    set total [expr {1.2 / (2.4 / 1024)}]
    set values [list 100 50 30 20 10 6 4 3 2 1.5 1.0 [expr {$total - 227.5}]]
    set sigmas {0 0 0 0 0 0 0 0 0 0.1 0.05 0}
    set result [dac_check::analyse [synthetic $values $sigmas] 0.0 1.2]
    format %.3f [lindex [dict get $result redundancy] 9]
} -result -0.100

test redundancy-worst-direction-swapped {the sigmas swapped: 1.4 - 1.65} -body {
    set total [expr {1.2 / (2.4 / 1024)}]
    set values [list 100 50 30 20 10 6 4 3 2 1.5 1.0 [expr {$total - 227.5}]]
    set sigmas {0 0 0 0 0 0 0 0 0 0.05 0.1 0}
    set result [dac_check::analyse [synthetic $values $sigmas] 0.0 1.2]
    format %.3f [lindex [dict get $result redundancy] 9]
} -result -0.250

test design-passes {the DAC as built keeps every margin positive} -constraints netlist -body {
    lassign [run_check [file join $root build netlist dac.spice]] code output
    set code
} -result 0

test binary-bottom-fails {a binary bottom leaves no margin at 3 sigma} -body {
    lassign [run_check [file join $cases dac_binary_bottom.spice]] code output
    list $code [regexp {redundancy not positive at 3 sigma: R8 = -[0-9.]+ LSB, R9 = -[0-9.]+ LSB, R10 = -} $output]
} -result {1 1}

test missing-netlist-fails {a missing netlist is an error, not a pass} -body {
    lassign [run_check [file join $cases no_such_dac.spice]] code output
    list $code [string match "*cannot read the DAC netlist*no_such_dac.spice*" $output]
} -result {1 1}

test garbled-netlist-fails {a MIM capacitor without its length is an error} -body {
    lassign [run_check [file join $cases dac_garbled.spice]] code output
    list $code [string match "*MIM capacitor without W and L: XC5_1*" $output]
} -result {1 1}

test wrong-subcircuit-fails {a netlist of another cell is an error} -body {
    set other [makeFile ".subckt preamp a b\n.ends\n" other.spice]
    lassign [run_check $other] code output
    list $code [string match "*no subcircuit dac*" $output]
} -result {1 1}

test multiplier-fails {copies made with m share one mismatch draw} -body {
    set channel [open [file join $cases dac_equal_units.spice]]
    set text [read $channel]
    close $channel
    regsub {(XC3_1 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1) m=1} $text {\1 m=4} text
    set copied [makeFile $text multiplied.spice]
    lassign [run_check $copied --cp-ff 0] code output
    list $code [string match "*XC3_1 has m=4*" $output]
} -result {1 1}

test nokit-fails {an absent kit leaves the model terms unread} -body {
    lassign [run_check [file join $cases dac_equal_units.spice] --pdk-root /nokit] code output
    list $code [string match "*cannot read the kit's MIM model terms*" $output]
} -result {1 1}

# the numbers of a generated include, in file order
proc svh_numbers {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    list [lindex [split $text \n] 0] [regexp -all -inline {26'sd([0-9]+)} $text]
}

test svh-equal-units {13 equal units give 39.384615 LSB, w12 half of it, and a_hat} -body {
    set path [makeFile {} equal_units.svh]
    lassign [run_check [file join $cases dac_equal_units.spice] --cp-ff 0 --svh $path] code output
    lassign [svh_numbers $path] first numbers
    list $code [string match "// Generated by benches/dac_check.tcl from *dac_equal_units.spice, do not edit" $first] \
        [lindex $numbers 1] [lindex $numbers 3] [lindex $numbers 23] [lindex $numbers 25]
} -result {0 1 1290555 2581110 2581110 2581110}

test svh-order {w12 comes first and w1 last, so wk sits at bits 26 (k - 1) and up} -constraints netlist -body {
    set path [makeFile {} design.svh]
    lassign [run_check [file join $root build netlist dac.spice] --svh $path] code output
    lassign [svh_numbers $path] first numbers
    list $code [lindex $numbers 1] [lindex $numbers 23] [expr {[llength $numbers] / 2}]
} -result {0 19709 14374786 13}

test svh-slices {a simulator reads w1, w2 and w12 from their slices} -constraints netlist -body {
    set folder [makeDirectory svh_slices]
    lassign [run_check [file join $root build netlist dac.spice] --svh [file join $folder phacal_weights.svh]] code output
    set source [makeFile {module slices;
`include "phacal_weights.svh"
  initial $display("%0d %0d %0d %0d", NominalWeights[0 +: 26], NominalWeights[26 +: 26],
                   NominalWeights[286 +: 26], NominalAHat);
endmodule} slices.sv $folder]
    exec iverilog -g2012 -I $folder -o [file join $folder slices.vvp] $source
    string trim [exec vvp -n [file join $folder slices.vvp]]
} -cleanup {removeDirectory svh_slices} -result {14374786 8007008 19709 756568}

test svh-weight-too-large {a weight beyond the 26-bit range is an error} -body {
    dac_check::fixed_point 512.0
} -returnCodes error -result {512.0 LSB does not fit a 26-bit weight}

cleanupTests
