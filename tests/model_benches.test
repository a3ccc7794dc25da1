package require tcltest
namespace import ::tcltest::*

set benches [file join [file dirname [file normalize [info script]]] .. benches]
source [file join $benches calibration.tcl]
source [file join $benches agreement.tcl]

proc write_file {dir name text} {
    set path [file join $dir $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Parameter library

test polyfit_cubic {a known cubic comes back term by term} -body {
    set xs {-1.1 -0.6 -0.2 0 0.3 0.7 1.1}
    set ys {}
    foreach x $xs { lappend ys [expr {0.002 + 0.998 * $x - 0.01 * $x * $x + 0.03 * $x ** 3}] }
    set result {}
    foreach value [model_params::polyfit $xs $ys 3] { lappend result [format %.6f $value] }
    set result
} -result {0.002000 0.998000 -0.010000 0.030000}

test polyfit_too_few {fewer points than terms fail} -body {
    model_params::polyfit {0 1 2} {0 1 2} 3
} -returnCodes error -match glob -result {*at least 4 points*}

test mim_corner_factor {the header's capacitor file and corner factor set area and growth} -setup {
    set dir [makeDirectory mim_corner]
    set cap [write_file $dir parameters_cap_high.spice \
        ".param sw_cap_mim_ca = {2e-15+corner_factor*2.3e-16} + x\n.param sw_cap_mim_dw = {1.5e-07+corner_factor*9.5e-08} + y\n"]
    write_file $dir models_global.spice "+ sw_mm_cmim = 4.700e-03 ;  MIM\n"
    set header [write_file $dir header.spice ".param corner_factor=1\n.include $cap\n"]
} -body {
    set kit [model_params::corner_mim [dict create header $header]]
    format "%.3f %.3f %.4f" [dict get $kit area] [dict get $kit grow] [dict get $kit mismatch]
} -cleanup {removeDirectory mim_corner} -result {2.230 0.245 0.0047}

test mim_no_include {a header without capacitor parameters fails} -setup {
    set dir [makeDirectory mim_none]
    set header [write_file $dir header.spice ".param corner_factor=1\n"]
} -body {
    model_params::corner_mim [dict create header $header]
} -cleanup {removeDirectory mim_none} -returnCodes error -match glob -result {*no MIM capacitor parameters*}

test decode_known {decision 1 high and the rest low leaves 256 less 255.875} -body {
    set weights [dict create]
    for {set k 1} {$k <= 12} {incr k} { dict set weights w$k [expr {2.0 ** (9 - $k)}] }
    model_params::decode 0x800 $weights
} -result 0.125

test decode_sign {every decision low gives minus the weight sum} -body {
    set weights [dict create]
    for {set k 1} {$k <= 12} {incr k} { dict set weights w$k 1.0 }
    model_params::decode 0x000 $weights
} -result -12.0

test record_reads {a record line reads back with its hex codes} -setup {
    set dir [makeDirectory record_good]
    set path [write_file $dir r.txt "# frame cal_en vin_v code_a code_b dout\n3 0 0.25 a5c 0ff -17\n"]
} -body {
    set frame [lindex [model_params::read_record $path] 0]
    list [dict get $frame code_a] [dict get $frame code_b] [dict get $frame dout]
} -cleanup {removeDirectory record_good} -result {2652 255 -17}

test record_garbled {a record line with a bad code fails} -setup {
    set dir [makeDirectory record_bad]
    set path [write_file $dir r.txt "3 0 0.25 xyz 0ff -17\n"]
} -body {
    model_params::read_record $path
} -cleanup {removeDirectory record_bad} -returnCodes error -match glob -result {*cannot read*}

test record_empty {a record without frames fails} -setup {
    set dir [makeDirectory record_empty]
    set path [write_file $dir r.txt "# nothing\n"]
} -body {
    model_params::read_record $path
} -cleanup {removeDirectory record_empty} -returnCodes error -match glob -result {*no frame*}

test pairs_garbled {a truth line without a number fails} -setup {
    set dir [makeDirectory pairs_bad]
    set path [write_file $dir t.txt "true_w1 219.3\ntrue_a\n"]
} -body {
    model_params::read_pairs $path
} -cleanup {removeDirectory pairs_bad} -returnCodes error -match glob -result {*cannot read*}

test pairs_missing {a missing truth file fails} -body {
    model_params::read_pairs /nonexistent/truth.txt
} -returnCodes error -match glob -result {*cannot read*}

# Calibration bench

proc truth {scale errors} {
    set truth [dict create true_a 10.0 a_hat [expr {10.0 * $scale}]]
    for {set k 1} {$k <= 12} {incr k} {
        set true [expr {100.0 / $k}]
        dict set truth true_w$k $true
        set error [expr {[dict exists $errors $k] ? [dict get $errors $k] : 0.0}]
        dict set truth final_w$k [expr {$scale * $true + $error}]
    }
    return $truth
}

test weight_error_scaled {weights scaled with a_hat count as converged} -body {
    calibration::weight_error [truth 1.01 {}]
} -result {0.0 0}

test weight_error_worst_first {the larger error is found when it comes first} -body {
    lassign [calibration::weight_error [truth 1.0 {2 -0.3 5 0.1}]] error k
    list [format %.3f $error] $k
} -result {0.300 2}

test weight_error_worst_second {and when it comes second} -body {
    lassign [calibration::weight_error [truth 1.0 {2 0.1 5 -0.3}]] error k
    list [format %.3f $error] $k
} -result {0.300 5}

test weight_error_unlearnt_left_out {w10 to w12 stay nominal in the engine and are not judged} -body {
    calibration::weight_error [truth 1.0 {10 0.5 11 0.5 12 0.5}]
} -result {0.0 0}

test weight_error_missing {a truth without a_hat fails} -body {
    calibration::weight_error [dict remove [truth 1.0 {}] a_hat]
} -returnCodes error -match glob -result {*no a_hat*}

test common_scale_exact {weights that are a common scale of the true ones leave no error} -body {
    lassign [calibration::common_scale [truth 1.0007 {}]] scale error
    list [format %.6f $scale] [format %.6f $error]
} -result {1.000700 0.000000}

test common_scale_one_weight_off {one weight off moves the scale a little and stays the worst} -body {
    lassign [calibration::common_scale [truth 1.0 {4 0.2}]] scale error k
    list [expr {$scale > 1.0 && $scale < 1.001}] [expr {$error > 0.19 && $error < 0.2}] $k
} -result {1 1 4}

test common_scale_unlearnt_left_out {w10 to w12 take no part in the scale} -body {
    lassign [calibration::common_scale [truth 1.0 {10 0.5 11 0.5 12 0.5}]] scale error
    list [format %.6f $scale] [format %.6f $error]
} -result {1.000000 0.000000}

test common_scale_missing {a truth without a learnt weight fails} -body {
    calibration::common_scale [dict remove [truth 1.0 {}] final_w3]
} -returnCodes error -match glob -result {*no final_w3*}

proc weights_lines {rows} {
    set lines {}
    foreach row $rows {
        lassign $row frame w1 w5
        lappend lines "$frame $w1 122.0 67.0 37.5 $w5 11.5 6.7 3.8 1.9 1.05 0.6 0.3"
    }
    return "[join $lines \n]\n"
}

test drift_window {only the lines inside the window count; a trend is drift, jitter only spread} -setup {
    set dir [makeDirectory drift]
    set path [write_file $dir w.txt [weights_lines {
        {150000 219.0 21.0} {160000 219.30 21.10} {180000 219.35 21.16} {200000 219.40 21.10} {202000 230.0 21.0}
    }]]
} -body {
    lassign [calibration::drift $path 160000 200000] drift drift_k spread spread_k
    list [format %.3f $drift] $drift_k [format %.3f $spread] $spread_k
} -cleanup {removeDirectory drift} -result {0.100 1 0.100 1}

test drift_jitter {a weight that jitters about a level has spread and no drift} -setup {
    set dir [makeDirectory drift_jitter]
    set path [write_file $dir w.txt [weights_lines {
        {160000 219.30 21.10} {180000 219.30 21.16} {200000 219.30 21.10}
    }]]
} -body {
    lassign [calibration::drift $path 160000 200000] drift drift_k spread spread_k
    list [format %.3f $drift] [format %.3f $spread] $spread_k
} -cleanup {removeDirectory drift_jitter} -result {0.000 0.060 5}

test drift_too_few_lines {a window with two lines fails} -setup {
    set dir [makeDirectory drift_short]
    set path [write_file $dir w.txt [weights_lines {{150000 219.0 21.0} {160000 219.3 21.1} {200000 219.3 21.1}}]]
} -body {
    calibration::drift $path 160000 200000
} -cleanup {removeDirectory drift_short} -returnCodes error -match glob -result {*holds 2 weights lines*}

test drift_garbled {a line with a field that is not a number fails} -setup {
    set dir [makeDirectory drift_bad]
    set path [write_file $dir w.txt "160000 219.3 x 67.0 37.5 21.1 11.5 6.7 3.8 1.9 1.05 0.6 0.3\n"]
} -body {
    calibration::drift $path 160000 200000
} -cleanup {removeDirectory drift_bad} -returnCodes error -match glob -result {*cannot read*}

test offset_weights_known {offsets go onto w1 and up, and the rest stay} -body {
    set weights [dict create w1 100.0 w2 50.0 w3 25.0 a 12.0]
    calibration::offset_weights $weights {2.0 -1.5}
} -result {w1 102.0 w2 48.5 w3 25.0 a 12.0}

test offset_weights_garbled {an offset that is not a number fails} -body {
    calibration::offset_weights [dict create w1 100.0 w2 50.0] {2.0 x}
} -returnCodes error -result {offset of w2 is not a number: x}

test offset_weights_short {more offsets than weights fail} -body {
    calibration::offset_weights [dict create w1 100.0] {2.0 -1.5}
} -returnCodes error -result {weights have no w2}

test final_weights_known {the learnt weights of a truth come back as w1 to w12} -body {
    set weights [calibration::final_weights [truth 1.0 {3 0.25}]]
    list [dict size $weights] [dict get $weights w1] [expr {abs([dict get $weights w3] - 100.0 / 3 - 0.25) < 1e-12}]
} -result {12 100.0 1}

test final_weights_missing {a truth without a learnt weight fails} -body {
    calibration::final_weights [dict remove [truth 1.0 {}] final_w7]
} -returnCodes error -result {truth has no final_w7}

test weights_file_round_trip {a written weights file reads back to nine decimals} -setup {
    set dir [makeDirectory weights_file]
} -body {
    set weights [calibration::final_weights [truth 1.0 {}]]
    set path [file join $dir start.weights]
    calibration::write_weights $path $weights
    set back [model_params::read_pairs $path]
    list [dict size $back] [expr {abs([dict get $back w3] - 100.0 / 3) < 1e-9}]
} -cleanup {removeDirectory weights_file} -result {12 1}

test weights_file_short {weights without w12 are not written} -setup {
    set dir [makeDirectory weights_short]
} -body {
    calibration::write_weights [file join $dir start.weights] [dict remove [calibration::final_weights [truth 1.0 {}]] w12]
} -cleanup {removeDirectory weights_short} -returnCodes error -result {weights have no w12}

test seed_of_known {a named seed gives its number, and an unknown name fails} -body {
    list [calibration::seed_of lichen] [catch {calibration::seed_of granite} message] $message
} -result {1212 1 {no seed named granite}}

test wrong_start_seeds_named {every wrong-start seed is one of the named seeds} -body {
    lmap name $calibration::wrong_start_seeds {string is integer -strict [calibration::seed_of $name]}
} -result {1 1}

test worst_first {the lowest SNDR is found when it comes first} -body {
    calibration::worst {amber 55.0 basalt 59.0}
} -result {amber 55.0}

test worst_second {and when it comes second} -body {
    calibration::worst {amber 59.0 basalt 55.0}
} -result {basalt 55.0}

test worst_garbled {a figure that is not a number fails} -body {
    calibration::worst {amber 59.0 basalt nan?}
} -returnCodes error -match glob -result {*not a number*}

test worst_empty {no figures fail} -body {
    calibration::worst {}
} -returnCodes error -match glob -result {*no figures*}

# Agreement bench

set agreement_weights [dict create a 2.0]
for {set k 1} {$k <= 12} {incr k} { dict set agreement_weights w$k [expr {2.0 ** (9 - $k)}] }

# transistor frame as bit lists and model record as codes, decision 1 in bit 11
proc frame_bits {code} {
    set bits {}
    for {set bit 11} {$bit >= 0} {incr bit -1} { lappend bits [expr {($code >> $bit) & 1}] }
    return $bits
}

test agreement_equal {equal codes differ by nothing} -body {
    set transistor [list [list [frame_bits 0x800] [frame_bits 0x7ff]]]
    set model [list [dict create vin 0.1 code_a 0x800 code_b 0x7ff]]
    agreement::largest [agreement::differences {0.1} $transistor $model $agreement_weights]
} -result 0.0

test agreement_worst_first {the larger difference wins when it comes first} -body {
    set transistor [list [list [frame_bits 0x800] [frame_bits 0x800]] [list [frame_bits 0x800] [frame_bits 0x800]]]
    set model [list [dict create vin 0.1 code_a 0x801 code_b 0x800] [dict create vin 0.2 code_a 0x800 code_b 0x802]]
    agreement::largest [agreement::differences {0.1 0.2} $transistor $model $agreement_weights]
} -result 0.5

test agreement_worst_second {and when it comes second} -body {
    set transistor [list [list [frame_bits 0x800] [frame_bits 0x800]] [list [frame_bits 0x800] [frame_bits 0x800]]]
    set model [list [dict create vin 0.1 code_a 0x800 code_b 0x802] [dict create vin 0.2 code_a 0x801 code_b 0x800]]
    agreement::largest [agreement::differences {0.1 0.2} $transistor $model $agreement_weights]
} -result 0.5

test agreement_sign {a lower model code counts by its magnitude} -body {
    set transistor [list [list [frame_bits 0x900] [frame_bits 0x900]]]
    set model [list [dict create vin 0.1 code_a 0x800 code_b 0x900]]
    agreement::largest [agreement::differences {0.1} $transistor $model $agreement_weights]
} -result 64.0

test agreement_misaligned {a model frame of another input fails} -body {
    set transistor [list [list [frame_bits 0x800] [frame_bits 0x800]]]
    set model [list [dict create vin 0.2 code_a 0x800 code_b 0x800]]
    agreement::differences {0.1} $transistor $model $agreement_weights
} -returnCodes error -match glob -result {*where the input is*}

test agreement_short {fewer transistor frames than inputs fail} -body {
    set model [list [dict create vin 0.1 code_a 0x800 code_b 0x800]]
    agreement::differences {0.1} {} $model $agreement_weights
} -returnCodes error -match glob -result {*0 frames for 1 inputs*}

test agreement_deck {the converter deck takes the corner's includes in place of the comparator level} -setup {
    set dir [makeDirectory agreement_deck]
} -body {
    set corner [dict create header /h/header.spice netlist /h/cells.spice dir $dir]
    set text [agreement::converter_deck $corner]
    list [string match "*comparator.spice*" $text] [string match {*$ROOT*} $text] \
        [string match "*.include /h/header.spice*" $text] [string match "*spice/sar_adc.spice*" $text]
} -cleanup {removeDirectory agreement_deck} -result {0 0 1 1}

cleanupTests
