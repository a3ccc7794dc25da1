# The controller's RTL as rtl/phacal_controller.f lists it, and the generated weights include
namespace eval controller_sources {}

# Absolute paths of sources given from the project's root; a missing one fails
proc controller_sources::checked {root sources} {
    set files {}
    foreach source $sources {
        set path [file join $root $source]
        if {![file readable $path]} {
            error "missing source $path"
        }
        lappend files $path
    }
    return $files
}

# Absolute paths of the listed sources. A missing list, an empty one or a missing source fails.
proc controller_sources::files {root} {
    set list [file join $root rtl phacal_controller.f]
    if {![file readable $list]} {
        error "missing source list $list"
    }
    set handle [open $list]
    set sources [regexp -all -inline {\S+} [read $handle]]
    close $handle
    if {![llength $sources]} {
        error "$list lists no source"
    }
    return [checked $root $sources]
}

# Folder of build/rtl/phacal_weights.svh, which make all writes
proc controller_sources::include {root} {
    set include [file join $root build rtl]
    if {![file readable [file join $include phacal_weights.svh]]} {
        error "no [file join $include phacal_weights.svh]; run make all first"
    }
    return $include
}
