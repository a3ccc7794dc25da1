#!/usr/bin/env tclsh
# Finding R7 on the model: calibrate on a clipping 0 dBFS sine, then convert -1 dBFS frozen

source [file join [file dirname [info script]] calibration.tcl]

namespace eval clipping {
    variable seed 101
    variable limit_db 56.0
}

proc clipping::main {params dir} {
    variable seed
    variable limit_db
    file mkdir $dir
    set params [file normalize $params]
    set binary [model_params::build_model $dir]
    set record [file join $dir clipped.record]
    set truth [file join $dir clipped.truth]
    model_params::run_model $binary clipped [list model_params=$params input=sine \
        frames=$calibration::frames cycles=$calibration::cycles \
        amplitude=[expr {1.2 * pow(10, $calibration::amplitude_dbfs / 20.0)}] cal_amplitude=1.2 \
        mu_shift=$calibration::mu_shift cal_frames=$calibration::cal_frames \
        mismatch_seed=$seed noise_seed=$seed record=$record truth=$truth]
    set value [calibration::sndr $record $calibration::cycles]
    lassign [calibration::weight_error [model_params::read_pairs $truth]] error k
    puts [format "sndr_db = %.3f" $value]
    puts [format "weight_error_lsb = %.4f (w%d)" $error $k]
    return [expr {$value < $limit_db}]
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: clipping_check.tcl PARAMS DIR"
        exit 1
    }
    if {[catch {clipping::main {*}$argv} failed]} {
        puts stderr "clipping_check: $failed"
        exit 1
    }
    exit $failed
}
