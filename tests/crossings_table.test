package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches crossings_table.tcl]
set cases [file join $root tests cases crossings]
source $script

proc run_table {args} {
    global script
    set code [catch {exec tclsh $script {*}$args 2>@1} output]
    return [list $code $output]
}

set output [file join [temporaryDirectory] crossings_table.md]

test parse-missed-row {a missed row keeps its value, limit, corner and the worst temperature} -body {
    set row [crossings::parse_row "row switch_gate_source, missed on the schematic: 1.9912 V (at most 1.98) at ff_1v62_85C_high temp=85; 2 values from 1.9604 to 1.9912"]
    dict with row { list $name $status $value $unit $limits $corner $temp }
} -result {switch_gate_source missed 1.9912 V {at most 1.98} ff_1v62_85C_high 85}

test parse-two-sided-row {a row bound on both sides keeps both limits} -body {
    set row [crossings::parse_row "row converter_offset, met on the schematic: -0.3 LSB (at least -4, at most 4) at sf_1v62_m40C"]
    dict with row { list $status $value $unit $limits $corner }
} -result {met -0.3 LSB {at least -4, at most 4} sf_1v62_m40C}

test parse-two-sided-unitless {a unitless row bound on both sides} -body {
    set row [crossings::parse_row "row converter_gain, met on the schematic: 0.99745 (at least 0.99, at most 1.01) at ss_1v98_m40C_low"]
    dict with row { list $value $unit $limits $corner }
} -result {0.99745 {} {at least 0.99, at most 1.01} ss_1v98_m40C_low}

test parse-sigma-row {a sigma row ends its corner at the comma} -body {
    set row [crossings::parse_row "row comparator_offset_sigma, met on the schematic: 2.41 mV (at most 5) at ss_1v98_m40C_low, sigma of 30 samples"]
    dict with row { list $status $value $unit $corner $temp }
} -result {met 2.41 mV ss_1v98_m40C_low {}}

test table-good {both corners' figures land in their own columns} -body {
    lassign [run_table --out $output $cases/good ss_1v98_m40C_low ff_1v62_85C_high] code text
    set channel [open $output]
    set table [read $channel]
    close $channel
    list $code \
        [regexp {\| switch_gate_source \| at most 1.98 V \| 1.9591 \(-40 C\) \| 1.9912 \(85 C\) missed \|} $table] \
        [regexp {\| dac_settling \| at most 31.25 ns \| 11.95 \| 7.5 \|} $table] \
        [regexp {\| comparator_offset_sigma \| at most 5 mV \| 2.41 \| 3.3 \|} $table] \
        [string match "*missed: switch_gate_source at ff_1v62_85C_high*" $text] \
        [string match "*missed: *ss_1v98*" $text]
} -result {0 1 1 1 1 0}

test table-order {the columns follow the corners as given} -body {
    lassign [run_table --out $output $cases/good ff_1v62_85C_high ss_1v98_m40C_low] code text
    list $code [regexp {\| dac_settling \| at most 31.25 ns \| 7.5 \| 11.95 \|} $text] \
        [regexp {\| Row \| Limit \| ff_1v62_85C_high \| ss_1v98_m40C_low \|} $text]
} -result {0 1 1}

test garbled-log-fails {a row without a readable number is an error} -body {
    lassign [run_table --out $output $cases/garbled ss_1v98_m40C_low] code text
    list $code [string match "*row dac_settling has no number*" $text]
} -result {1 1}

test missing-log-fails {a corner that has no log is an error, not an empty column} -body {
    lassign [run_table --out $output $cases/good ss_1v98_m40C_low fs_1v98_85C] code text
    list $code [string match "*no log for fs_1v98_85C*" $text]
} -result {1 1}

test missing-row-fails {a row that one corner lacks is written as no figure and fails} -body {
    set folder [file join [temporaryDirectory] crossings_partial]
    file delete -force $folder
    file mkdir [file join $folder ss_1v98_m40C_low] [file join $folder ff_1v62_85C_high]
    file copy [file join $cases good ss_1v98_m40C_low benches.log] [file join $folder ss_1v98_m40C_low]
    file copy [file join $cases good ss_1v98_m40C_low offset.log] [file join $folder ss_1v98_m40C_low]
    set channel [open [file join $folder ff_1v62_85C_high benches.log] w]
    puts $channel "row sampled_sfdr, met on the schematic: 98.5 dBc (at least 66) at ff_1v62_85C_high"
    close $channel
    lassign [run_table --out $output $folder ss_1v98_m40C_low ff_1v62_85C_high] code text
    list $code [string match "*no figure for *comparator_offset_sigma at ff_1v62_85C_high*" $text] \
        [regexp {\| dac_settling \| at most 31.25 ns \| 11.95 \| no figure \|} $text]
} -cleanup {
    file delete -force $folder
} -result {1 1 1}

test empty-log-fails {a log with no row at all is an error} -body {
    set folder [file join [temporaryDirectory] crossings_empty]
    file delete -force $folder
    file mkdir [file join $folder sf_1v62_m40C]
    set channel [open [file join $folder sf_1v62_m40C benches.log] w]
    puts $channel "converter sf_1v62_m40C: ngspice stopped"
    close $channel
    lassign [run_table --out $output $folder sf_1v62_m40C] code text
    list $code [string match "*benches.log of sf_1v62_m40C holds no row*" $text]
} -cleanup {
    file delete -force $folder
} -result {1 1}

test wrong-corner-fails {a log from another corner's run is an error} -body {
    set folder [file join [temporaryDirectory] crossings_moved]
    file delete -force $folder
    file mkdir [file join $folder fs_1v98_85C]
    file copy [file join $cases good ff_1v62_85C_high benches.log] [file join $folder fs_1v98_85C]
    lassign [run_table --out $output $folder fs_1v98_85C] code text
    list $code [string match "*is at ff_1v62_85C_high, not fs_1v98_85C*" $text]
} -cleanup {
    file delete -force $folder
} -result {1 1}

file delete -force $output
cleanupTests
