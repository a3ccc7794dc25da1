#!/usr/bin/env tclsh
# Model runs behind the plots of doc/model.md, at the slow corner

source [file join [file dirname [info script]] calibration.tcl]

namespace eval plots {
    variable corner ss_1v62_m40C
    # 256 frames a code over the whole range
    variable ramp_frames 262144
}

proc plots::fail {message} {
    return -code error -errorcode PLOTS $message
}

proc plots::main {out doc} {
    variable corner
    variable ramp_frames
    set root $model_params::root
    file mkdir $out
    set signoff_out [file join $out signoff]

    # The calibration bench makes the parameters, the seeds' records and their weights.
    # signoff exits non-zero on a missed row, which still leaves every record to plot.
    set log [file join $out calibration.log]
    catch {exec signoff sim [file join $root signoff phacal.toml] calibration --corner $corner \
        -j 1 --out $signoff_out > $log 2>@1}
    set dir [file join $signoff_out spec calibration $corner]
    set bench_log [model_params::read_text [file join $dir command.log]]
    if {![regexp {worst seed: (\w+)} $bench_log -> seed_name]} {
        fail "the calibration run named no worst seed, see $log"
    }
    set seed [dict get $calibration::seeds $seed_name]

    # slow ramp through the model, weights preloaded from the seed's calibrated values
    set truth [model_params::read_pairs [file join $dir $seed_name.truth]]
    set weights [file join $out calibrated.weights]
    set lines {}
    for {set k 1} {$k <= 12} {incr k} { lappend lines "w$k [dict get $truth final_w$k]" }
    model_params::write_text $weights "[join $lines \n]\n"
    set binary [file join $dir model_build phacal_model_tb]
    set ramp [file join $out ramp.record]
    model_params::run_model $binary ramp [list model_params=[file join $dir model_params.txt] \
        input=ramp ramp_from=-1.2 ramp_to=1.2 frames=$ramp_frames cal_frames=0 \
        mismatch_seed=$seed noise_seed=$seed preload=$weights record=$ramp]

    set label "$corner, seed $seed_name"
    if {[catch {exec python3 [file join $root benches model_plots.py] \
            --dout [file join $dir $seed_name.dout] --cycles $calibration::cycles \
            --weights [file join $dir $seed_name.weights] \
            --truth [file join $dir $seed_name.truth] --ramp $ramp \
            --label $label --out $doc} output]} {
        fail "model_plots.py: $output"
    }
    puts "worst seed $seed_name: [regexp -inline {sndr_db = \S+} $bench_log]"
    puts $output
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: model_plots.tcl OUT DOC"
        exit 1
    }
    if {[catch {plots::main {*}$argv} message]} {
        puts stderr "model_plots: $message"
        exit 1
    }
}
