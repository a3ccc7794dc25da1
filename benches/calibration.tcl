#!/usr/bin/env tclsh
# Calibrated SNDR of the model at one corner over 20 capacitor-mismatch seeds, beside the
# nominal weights, a wrong start and the single-conversion mode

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
    # w1 to w9's drift is read over this many frames before the end of the calibration
    variable drift_frames 40000
    variable weights_every 2000
    # Start of the wrong-start case, w1 to w9 off their nominal values in LSB. These errors
    # are not a common scale, so SNDR sees them (about 43 dB before calibration).
    variable wrong_offsets {2.0 -1.5 1.0 -1.0 0.8 -0.6 0.5 -0.4 0.3}
    variable wrong_start_seeds {lichen amber}
}

proc calibration::fail {message} {
    return -code error -errorcode CALIBRATION $message
}

# Largest distance of the learnt weights w1 to w9 from the true weights times scale, and its
# weight; w10 to w12 stay at their nominal values in the engine.
proc calibration::distance {truth scale} {
    variable checked_weights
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

# distance from the true weights scaled to a_hat
proc calibration::weight_error {truth} {
    foreach key {true_a a_hat} {
        if {![dict exists $truth $key]} { fail "truth has no $key" }
    }
    return [distance $truth [expr {[dict get $truth a_hat] / [dict get $truth true_a]}]]
}

# Least-squares common scale s of the learnt weights on the true ones, over w1 to w9, and
# the distance left from s times the true weights. With the learnt weights equal to s times
# the true ones, s is the calibrated converter's gain.
proc calibration::common_scale {truth} {
    variable checked_weights
    set product 0.0
    set square 0.0
    for {set k 1} {$k <= $checked_weights} {incr k} {
        foreach key [list true_w$k final_w$k] {
            if {![dict exists $truth $key]} { fail "truth has no $key" }
        }
        set true [dict get $truth true_w$k]
        set product [expr {$product + $true * [dict get $truth final_w$k]}]
        set square [expr {$square + $true * $true}]
    }
    if {$square <= 0} { fail "truth has no nonzero true weight" }
    set scale [expr {$product / $square}]
    return [list $scale {*}[distance $truth $scale]]
}

# Drift of w1 to w9 over the weights record's lines from frame first to frame last, lines
# "frame w1 ... w12". A weight's drift is the change along its least-squares line across the
# window, and its spread the range (max - min) of its samples, which also holds the LMS
# jitter. Returns the largest drift and its weight, then the largest spread and its weight.
proc calibration::drift {path first last} {
    variable checked_weights
    set frames {}
    set number 0
    foreach line [split [model_params::read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        if {[llength $line] != 13} { fail "$path:$number: expected 13 fields: '$line'" }
        foreach field $line {
            if {![string is double -strict $field]} { fail "$path:$number: cannot read '$line'" }
        }
        set frame [lindex $line 0]
        if {$frame < $first || $frame > $last} continue
        lappend frames $frame
        for {set k 1} {$k <= $checked_weights} {incr k} {
            lappend samples($k) [lindex $line $k]
        }
    }
    set count [llength $frames]
    if {$count < 3} { fail "$path holds $count weights lines from frame $first to $last" }

    set mean_frame [expr {[tcl::mathop::+ {*}$frames] / double($count)}]
    set frame_square 0.0
    foreach frame $frames {
        set frame_square [expr {$frame_square + ($frame - $mean_frame) ** 2}]
    }
    set span [expr {[tcl::mathfunc::max {*}$frames] - [tcl::mathfunc::min {*}$frames]}]
    set drift 0.0
    set drift_k 1
    set spread 0.0
    set spread_k 1
    for {set k 1} {$k <= $checked_weights} {incr k} {
        set mean [expr {[tcl::mathop::+ {*}$samples($k)] / double($count)}]
        set product 0.0
        foreach frame $frames value $samples($k) {
            set product [expr {$product + ($frame - $mean_frame) * ($value - $mean)}]
        }
        set change [expr {abs($product / $frame_square) * $span}]
        if {$change > $drift} {
            set drift $change
            set drift_k $k
        }
        set range [expr {[tcl::mathfunc::max {*}$samples($k)] - [tcl::mathfunc::min {*}$samples($k)]}]
        if {$range > $spread} {
            set spread $range
            set spread_k $k
        }
    }
    return [list $drift $drift_k $spread $spread_k]
}

# the truth with other final weights, w1 to w12 from a weights file
proc calibration::with_final {truth weights} {
    for {set k 1} {$k <= 12} {incr k} {
        if {![dict exists $weights w$k]} { fail "weights have no w$k" }
        dict set truth final_w$k [dict get $weights w$k]
    }
    return $truth
}

# weights with offsets added to w1 and up
proc calibration::offset_weights {weights offsets} {
    set k 1
    foreach offset $offsets {
        if {![dict exists $weights w$k]} { fail "weights have no w$k" }
        if {![string is double -strict $offset]} { fail "offset of w$k is not a number: $offset" }
        dict set weights w$k [expr {[dict get $weights w$k] + $offset}]
        incr k
    }
    return $weights
}

# learnt weights of a truth file, w1 to w12
proc calibration::final_weights {truth} {
    set weights [dict create]
    for {set k 1} {$k <= 12} {incr k} {
        if {![dict exists $truth final_w$k]} { fail "truth has no final_w$k" }
        dict set weights w$k [dict get $truth final_w$k]
    }
    return $weights
}

# weights file for the testbench's preload, "wK value" lines
proc calibration::write_weights {path weights} {
    set lines {}
    for {set k 1} {$k <= 12} {incr k} {
        if {![dict exists $weights w$k]} { fail "weights have no w$k" }
        lappend lines [format "w%d %.9f" $k [dict get $weights w$k]]
    }
    model_params::write_text $path "[join $lines \n]\n"
}

# mismatch seed of a named seed
proc calibration::seed_of {name} {
    variable seeds
    if {![dict exists $seeds $name]} { fail "no seed named $name" }
    return [dict get $seeds $name]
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
    variable drift_frames
    variable weights_every

    set params [model_params::make]
    set dir [file dirname $params]
    set binary [model_params::build_model $dir]
    set amplitude [expr {1.2 * pow(10, $amplitude_dbfs / 20.0)}]
    set common [list model_params=$params input=sine frames=$frames cycles=$cycles \
        amplitude=$amplitude mu_shift=$mu_shift]

    # The nominal weights are where every seed starts, so their distance from a seed's
    # true weights tells whether that seed can show a calibration that never moved.
    set nominal [model_params::read_pairs [file join $model_params::root build dac_weights.txt]]

    # Each seed runs three times: calibrated from the nominal weights, with the nominal
    # weights frozen, and in single-conversion mode with the weights that it learnt.
    set figures [dict create]
    set nominal_figures [dict create]
    set single_figures [dict create]
    set misses {}
    set scaled_errors [dict create]
    set gains [dict create]
    set drifts [dict create]
    set spreads [dict create]
    foreach {name seed} $seeds {
        set record [file join $dir $name.record]
        set truth [file join $dir $name.truth]
        model_params::run_model $binary $name [concat $common \
            [list mismatch_seed=$seed noise_seed=$seed cal_frames=$cal_frames \
                 record=$record truth=$truth weights_record=[file join $dir $name.weights] \
                 weights_every=$weights_every]]
        set value [sndr $record $cycles]
        dict set figures $name $value
        set pairs [model_params::read_pairs $truth]
        lassign [weight_error $pairs] error k
        lassign [weight_error [with_final $pairs $nominal]] start
        lassign [common_scale $pairs] gain scaled scaled_k
        set target [expr {[dict get $pairs a_hat] / [dict get $pairs true_a]}]
        lassign [drift [file join $dir $name.weights] \
            [expr {$cal_frames - $drift_frames}] $cal_frames] change change_k spread spread_k
        dict set scaled_errors $name $scaled
        dict set gains $name $gain
        dict set drifts $name $change
        dict set spreads $name $spread

        set record [file join $dir $name.nominal.record]
        model_params::run_model $binary $name.nominal [concat $common \
            [list mismatch_seed=$seed noise_seed=$seed cal_frames=0 record=$record]]
        dict set nominal_figures $name [sndr $record $cycles]

        set learnt [file join $dir $name.learnt]
        write_weights $learnt [final_weights $pairs]
        set record [file join $dir $name.single.record]
        model_params::run_model $binary $name.single [concat $common \
            [list mismatch_seed=$seed noise_seed=$seed cal_frames=0 preload=$learnt single=1 \
                 record=$record]]
        dict set single_figures $name [sndr $record $cycles]

        puts [format "sndr_%s_db = %.3f" $name $value]
        puts [format "sndr_nominal_%s_db = %.3f" $name [dict get $nominal_figures $name]]
        puts [format "sndr_single_%s_db = %.3f" $name [dict get $single_figures $name]]
        puts [format "weight_error_%s_lsb = %.4f" $name $error]
        puts [format "scaled_error_%s_lsb = %.4f" $name $scaled]
        puts [format "gain_%s = %.6f" $name $gain]
        puts [format "scale_to_target_%s_pct = %+.4f" $name [expr {100 * ($gain / $target - 1)}]]
        puts [format "drift_%s_lsb = %.4f" $name $change]
        puts [format "spread_%s_lsb = %.4f" $name $spread]
        puts [format "start_error_%s_lsb = %.4f" $name $start]
        if {$error > $tolerance_lsb} {
            lappend misses $name
            puts [format "miss: seed %s, w%d is %.4f LSB from its true weight scaled to a_hat (tolerance %.2f LSB); after the common scale %.6f the largest error is %.4f LSB (w%d), and over the last %d frames w%d drifted by %.4f LSB" \
                $name $k $error $tolerance_lsb $gain $scaled $scaled_k $drift_frames $change_k $change]
        }
    }
    lassign [worst $figures] worst_name worst_value
    puts "worst seed: $worst_name"
    puts [format "sndr_db = %.3f" $worst_value]
    puts "weight_misses = [llength $misses]"

    # the misses against the best common scale, its spread over the seeds and the drift
    puts [format "scaled_error_lsb = %.4f" [tcl::mathfunc::max {*}[dict values $scaled_errors]]]
    puts [format "drift_lsb = %.4f" [tcl::mathfunc::max {*}[dict values $drifts]]]
    puts [format "spread_lsb = %.4f" [tcl::mathfunc::max {*}[dict values $spreads]]]
    set values [dict values $gains]
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    puts [format "gain_min = %.6f" $low]
    puts [format "gain_max = %.6f" $high]
    puts [format "gain_error_pct = %.4f" [expr {100 * max(abs($low - 1), abs($high - 1))}]]
    lassign [worst $nominal_figures] worst_name worst_value
    puts "worst seed with the nominal weights: $worst_name"
    puts [format "sndr_nominal_db = %.3f" $worst_value]
    lassign [worst $single_figures] worst_name worst_value
    puts "worst seed in single-conversion mode: $worst_name"
    puts [format "sndr_single_db = %.3f" $worst_value]

    # from deliberately wrong weights, before and after calibration
    variable wrong_offsets
    variable wrong_start_seeds
    set wrong [file join $dir wrong_start.weights]
    write_weights $wrong [offset_weights $nominal $wrong_offsets]
    set before_figures [dict create]
    set after_figures [dict create]
    foreach name $wrong_start_seeds {
        set seed [seed_of $name]
        set record [file join $dir $name.wrong_before.record]
        model_params::run_model $binary $name.wrong_before [concat $common \
            [list mismatch_seed=$seed noise_seed=$seed cal_frames=0 preload=$wrong record=$record]]
        dict set before_figures $name [sndr $record $cycles]
        set record [file join $dir $name.wrong_after.record]
        set truth [file join $dir $name.wrong_after.truth]
        model_params::run_model $binary $name.wrong_after [concat $common \
            [list mismatch_seed=$seed noise_seed=$seed cal_frames=$cal_frames preload=$wrong \
                 record=$record truth=$truth]]
        dict set after_figures $name [sndr $record $cycles]
        lassign [weight_error [model_params::read_pairs $truth]] error
        puts [format "sndr_wrong_start_before_%s_db = %.3f" $name [dict get $before_figures $name]]
        puts [format "sndr_wrong_start_%s_db = %.3f" $name [dict get $after_figures $name]]
        puts [format "weight_error_wrong_start_%s_lsb = %.4f" $name $error]
    }
    puts [format "sndr_wrong_start_before_db = %.3f" [lindex [worst $before_figures] 1]]
    puts [format "sndr_wrong_start_db = %.3f" [lindex [worst $after_figures] 1]]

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
