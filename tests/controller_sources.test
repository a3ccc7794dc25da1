package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches controller_sources.tcl]

# a scratch project with the list and the sources given
proc project {folder list sources} {
    file mkdir [file join $folder rtl]
    if {$list ne "none"} {
        set handle [open [file join $folder rtl phacal_controller.f] w]
        puts -nonewline $handle $list
        close $handle
    }
    foreach source $sources {
        close [open [file join $folder $source] w]
    }
}

test listed {the listed sources come back in order, from the project's root} -setup {
    set folder [makeDirectory sources_listed]
    project $folder "rtl/b.sv\n\nrtl/a.sv\n" {rtl/a.sv rtl/b.sv}
} -body {
    controller_sources::files $folder
} -cleanup {removeDirectory sources_listed} -result [list [file join [temporaryDirectory] sources_listed rtl/b.sv] [file join [temporaryDirectory] sources_listed rtl/a.sv]]

test project_list {the project's own list names sources that exist} -body {
    expr {[llength [controller_sources::files $root]] > 0}
} -result 1

test missing_list {a missing list fails} -setup {
    set folder [makeDirectory sources_no_list]
    project $folder none {}
} -body {
    controller_sources::files $folder
} -cleanup {removeDirectory sources_no_list} -returnCodes error -match glob -result {missing source list *}

test empty_list {a list of no source fails} -setup {
    set folder [makeDirectory sources_empty]
    project $folder "\n  \n" {}
} -body {
    controller_sources::files $folder
} -cleanup {removeDirectory sources_empty} -returnCodes error -match glob -result {*lists no source}

test missing_source {a listed source that is missing fails} -setup {
    set folder [makeDirectory sources_missing]
    project $folder "rtl/a.sv\nrtl/gone.sv\n" {rtl/a.sv}
} -body {
    controller_sources::files $folder
} -cleanup {removeDirectory sources_missing} -returnCodes error -match glob -result {missing source *gone.sv}

test no_include {a missing weights include fails} -setup {
    set folder [makeDirectory sources_no_include]
} -body {
    controller_sources::include $folder
} -cleanup {removeDirectory sources_no_include} -returnCodes error -match glob -result {no *phacal_weights.svh; run make all first}

cleanupTests
