# Runs every Tcl test file in this folder and fails on any failed test or unread summary
set folder [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set files [lsort [glob -nocomplain -directory $folder *.test]]
if {![llength $files]} {
    puts stderr "tests/all.tcl: no test files in $folder"
    exit 1
}
foreach file $files {
    catch {exec [info nameofexecutable] $file 2>@1} output
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "[file tail $file]: no test summary, counted as a failure"
        incr failed
        continue
    }
    if {$skip} {
        puts "[file tail $file]: $skip tests skipped, counted as failures"
    }
    incr passed $pass
    incr failed [expr {$fail + $skip}]
}
puts "tcl: $passed passed, $failed failed"
exit [expr {$failed > 0}]
