package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

testConstraint weights [file readable [file join $root build rtl phacal_weights.svh]]

# copies what the reset test reads into a scratch folder, optionally with a patch applied
proc reset_copy {folder {patch ""}} {
    global root
    set handle [open [file join $root rtl phacal_controller.f]]
    set controller [regexp -all -inline {\S+} [read $handle]]
    close $handle
    foreach path [concat {benches/reset_test.sv benches/reset_test.tcl benches/controller_sources.tcl
                          rtl/phacal_controller.f build/rtl/phacal_weights.svh} $controller] {
        file mkdir [file join $folder [file dirname $path]]
        file copy -force [file join $root $path] [file join $folder $path]
    }
    if {$patch ne ""} {
        exec patch -p1 -d $folder -i [file join $root tests cases $patch]
    }
}

proc run_in {folder} {
    set here [pwd]
    cd $folder
    try {
        set code [catch {exec env SIGNOFF_DIR=[file join $folder run] tclsh benches/reset_test.tcl 2>@1} output]
    } finally {
        cd $here
    }
    return [list $code $output]
}

test controller-known {the controller as built leaves no output unknown} -constraints weights -setup {
    set folder [makeDirectory reset_clean]
    reset_copy $folder
} -body {
    lassign [run_in $folder] code output
    list $code [regexp -line {^unknown_outputs = 0$} $output]
} -cleanup {removeDirectory reset_clean} -result {0 1}

test dout-without-reset {DOUT left out of the reset is counted on every edge until the first frame ends} -constraints weights -setup {
    set folder [makeDirectory reset_dout]
    reset_copy $folder dout_without_reset.patch
} -body {
    lassign [run_in $folder] code output
    regexp -line {^unknown_outputs = (\d+)$} $output -> count
    list $code [expr {$count > 0}] [regexp {miss: reset before the first clock edge, rising edge} $output]
} -cleanup {removeDirectory reset_dout} -result {0 1 1}

test missing-source {a missing source fails the test} -constraints weights -setup {
    set folder [makeDirectory reset_missing]
    reset_copy $folder
    file delete [file join $folder rtl phacal_lms.sv]
} -body {
    lassign [run_in $folder] code output
    list $code [string match "*missing source*phacal_lms.sv*" $output]
} -cleanup {removeDirectory reset_missing} -result {1 1}

cleanupTests
