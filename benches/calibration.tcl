#!/usr/bin/env tclsh
# Calibrated SNDR of the model at one corner over 20 capacitor-mismatch seeds

source [file join [file dirname [info script]] model_params.tcl]

namespace eval calibration {
    # readable seed names and the numbers that the model's generators take
    variable seeds {
        amber 101 basalt 202 cedar 303 dune 404 ember 505 fjord 606 garnet 707 heath 808
        indigo 909 juniper 1010 kestrel 1111 lichen 1212 marble 1313 nettle 1414 onyx 1515
        pumice 1616 quartz 1717 rowan 1818 slate 1919 tamarack 2020
    }
    # -1 dBFS, 587 cycles (a prime) in 4096 frames, so near fs/7
    variable frames 4096
    variable cycles 587
    variable amplitude_dbfs -1.0
    # the design's default mu, 2^-7, for the whole acquisition
    variable mu_shift 7
    variable cal_frames 200000
    # w1 to w9, the weights that the engine learns, must lie within this of the seed's
    # true weights scaled to a_hat
    variable tolerance_lsb 0.1
    variable checked_weights 9
}

proc calibration::fail {message} {
    return -code error -errorcode CALIBRATION $message
}

# Largest distance of the learnt weights from the true weights scaled to a_hat; w10 to w12
# stay at their nominal values in the engine.
proc calibration::weight_error {truth} {
    variable checked_weights
    foreach key {true_a a_hat} {
        if {![dict exists $truth $key]} { fail "truth has no $key" }
    }
    set scale [expr {[dict get $truth a_hat] / [dict get $truth true_a]}]
    set worst 0.0
    set worst_k 0
    for {set k 1} {$k <= $checked_weights} {incr k} {
        foreach key [list true_w$k final_w$k] {
            if {![dict exists $truth $key]} { fail "truth has no $key" }
        }
        set error [expr {abs([dict get $truth final_w$k] - $scale * [dict get $truth true_w$k])}]
        if {$error > $worst} {
            set worst $error
            set worst_k $k
        }
    }
    return [list $worst $worst_k]
}

# the truth with other final weights, w1 to w12 from a weights file
proc calibration::with_final {truth weights} {
    for {set k 1} {$k <= 12} {incr k} {
        if {![dict exists $weights w$k]} { fail "weights have no w$k" }
        dict set truth final_w$k [dict get $weights w$k]
    }
    return $truth
}

# name and value of the lowest figure
proc calibration::worst {figures} {
    if {![dict size $figures]} { fail "no figures to take the worst of" }
    set name ""
    dict for {key value} $figures {
        if {![string is double -strict $value]} { fail "figure $key is not a number: $value" }
        if {$name eq "" || $value < $lowest} {
            set name $key
            set lowest $value
        }
    }
    return [list $name $lowest]
}

# SNDR of a record's DOUT through the spectrum module
proc calibration::sndr {record cycles} {
    set path [file rootname $record].dout
    set channel [open $path w]
    foreach frame [model_params::read_record $record] {
        puts $channel [dict get $frame dout]
    }
    close $channel
    set spectrum [file join $model_params::root benches spectrum.py]
    if {[catch {exec python3 $spectrum $path --cycles $cycles} output]} {
        fail "spectrum.py failed on $path: $output"
    }
    if {![regexp {sndr_db = ([-+0-9.eE]+|inf)} $output -> value]} {
        fail "spectrum.py printed no SNDR for $path"
    }
    return $value
}

proc calibration::main {} {
    variable seeds
    variable frames
    variable cycles
    variable amplitude_dbfs
    variable mu_shift
    variable cal_frames
    variable tolerance_lsb

    set params [model_params::make]
    set dir [file dirname $params]
    set binary [model_params::build_model $dir]
    set amplitude [expr {1.2 * pow(10, $amplitude_dbfs / 20.0)}]
    set common [list model_params=$params input=sine frames=$frames cycles=$cycles \
        amplitude=$amplitude mu_shift=$mu_shift]

    # The nominal weights are where every seed starts, so their distance from a seed's
    # true weights tells whether that seed can show a calibration that never moved.
    set nominal [model_params::read_pairs [file join $model_params::root build dac_weights.txt]]

    # calibrated runs, one a seed
    set figures [dict create]
    set misses {}
    foreach {name seed} $seeds {
        set record [file join $dir $name.record]
        set truth [file join $dir $name.truth]
        model_params::run_model $binary $name [concat $common \
            [list mismatch_seed=$seed noise_seed=$seed cal_frames=$cal_frames \
                 record=$record truth=$truth weights_record=[file join $dir $name.weights] \
                 weights_every=2000]]
        set value [sndr $record $cycles]
        dict set figures $name $value
        set pairs [model_params::read_pairs $truth]
        lassign [weight_error $pairs] error k
        lassign [weight_error [with_final $pairs $nominal]] start
        puts [format "sndr_%s_db = %.3f" $name $value]
        puts [format "weight_error_%s_lsb = %.4f" $name $error]
        puts [format "start_error_%s_lsb = %.4f" $name $start]
        if {$error > $tolerance_lsb} {
            lappend misses $name
            puts [format "miss: seed %s did not converge, w%d is %.4f LSB from its true weight scaled to a_hat (tolerance %.2f LSB)" \
                $name $k $error $tolerance_lsb]
        }
    }
    lassign [worst $figures] worst_name worst_value
    puts "worst seed: $worst_name"
    puts [format "sndr_db = %.3f" $worst_value]
    puts "unconverged_seeds = [llength $misses]"

    # exact weights and no noise, against the spectrum module's prediction (finding R5)
    lassign [lrange $seeds 0 1] name seed
    set record [file join $dir exact.record]
    set truth [file join $dir exact.truth]
    model_params::run_model $binary exact [concat $common \
        [list mismatch_seed=$seed noise_seed=0 cal_frames=0 preload=true record=$record truth=$truth]]
    set exact [sndr $record $cycles]
    set pairs [model_params::read_pairs $truth]
    set weights_file [file join $dir exact.weights]
    set channel [open $weights_file w]
    for {set k 1} {$k <= 12} {incr k} {
        puts $channel "w$k [dict get $pairs true_w$k]"
    }
    close $channel
    set spectrum [file join $model_params::root benches spectrum.py]
    set lsb [expr {2.4 / 1024}]
    if {[catch {exec python3 $spectrum --predict $weights_file \
            --amplitude [expr {$amplitude / $lsb}] --injection [dict get $pairs true_a]} output]
            || ![regexp {predicted_sndr_db = ([-+0-9.eE]+)} $output -> predicted]} {
        fail "spectrum.py gave no prediction: $output"
    }
    puts [format "sndr_exact_db = %.3f" $exact]
    puts [format "sndr_predicted_db = %.3f" $predicted]
    puts [format "sndr_exact_minus_predicted_db = %.3f" [expr {$exact - $predicted}]]
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {calibration::main} message]} {
        puts stderr "calibration: $message"
        exit 1
    }
}
