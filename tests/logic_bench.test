package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches logic_bench.tcl]
source [file join $root benches reset_test.tcl]

proc part_output {reference convergence clipping drift dout {mode 0}} {
    string cat "run dc inside a: 2000 frames\n" \
        "reference_failures = $reference\n" "convergence_failures = $convergence\n" \
        "clipping_failures = $clipping\n" "drift_failures = $drift\n" "dout_failures = $dout\n" \
        "mode_failures = $mode\n" \
        "- logic_bench.sv:433: Verilog \$finish\n"
}

test counts-read {each group's count is read under its own name} -body {
    logic_bench::read_counts [part_output 1 2 3 4 5 6]
} -result {reference 1 convergence 2 clipping 3 drift 4 dout 5 mode 6}

test counts-summed {the parts add up per group and in total, in either order} -body {
    set first [logic_bench::read_counts [part_output 0 7 0 0 1 4]]
    set second [logic_bench::read_counts [part_output 2 0 0 3 0 0]]
    list [logic_bench::total [list $first $second]] [logic_bench::total [list $second $first]]
} -result {{failures 17 reference 2 convergence 7 clipping 0 drift 3 dout 1 mode 4} {failures 17 reference 2 convergence 7 clipping 0 drift 3 dout 1 mode 4}}

test counts-missing {a part that does not print a group fails} -body {
    logic_bench::read_counts [string map {"drift_failures = 0\n" ""} [part_output 0 0 0 0 0]]
} -returnCodes error -result {no drift_failures in the output}

test counts-garbled {a count that is not a whole number fails} -body {
    logic_bench::read_counts [string map {"dout_failures = 0" "dout_failures = x"} [part_output 0 0 0 0 0]]
} -returnCodes error -result {dout_failures is not a count: 'x'}

test counts-negative {a negative count fails} -body {
    logic_bench::read_counts [string map {"clipping_failures = 0" "clipping_failures = -1"} [part_output 0 0 0 0 0]]
} -returnCodes error -result {clipping_failures is not a count: '-1'}

test counts-twice {a group printed twice fails} -body {
    logic_bench::read_counts "[part_output 0 0 0 0 0]reference_failures = 0\n"
} -returnCodes error -result {reference_failures printed twice}

test counts-unknown {an unknown group fails} -body {
    logic_bench::read_counts "[part_output 0 0 0 0 0]scale_failures = 0\n"
} -returnCodes error -result {unknown figure scale_failures}

test counts-empty {an empty output fails} -body {
    logic_bench::read_counts ""
} -returnCodes error -result {no reference_failures in the output}

test bench-without-folder {the bench fails without SIGNOFF_DIR} -body {
    set code [catch {exec env -u SIGNOFF_DIR tclsh [file join $root benches logic_bench.tcl] 2>@1} output]
    list $code $output
} -result {1 {logic_bench: SIGNOFF_DIR is not set
child process exited abnormally}}

test bench-unknown-part {a part that the bench does not have fails before any build} -body {
    set code [catch {exec env SIGNOFF_DIR=[makeDirectory unknown_part] tclsh [file join $root benches logic_bench.tcl] nopart 2>@1} output]
    list $code [string match "logic_bench: unknown part nopart*" $output]
} -cleanup {removeDirectory unknown_part} -result {1 1}

test unknowns-read {the reset test's count is read} -body {
    list [reset_test::read_unknowns "miss: x\nunknown_outputs = 68\n"] [reset_test::read_unknowns "unknown_outputs = 0"]
} -result {68 0}

test unknowns-missing {an output without the count fails} -body {
    reset_test::read_unknowns "miss: reset before the first clock edge\n"
} -returnCodes error -result {no unknown_outputs in the output}

test unknowns-garbled {a count that is not a whole number fails} -body {
    reset_test::read_unknowns "unknown_outputs = 1.5\n"
} -returnCodes error -result {unknown_outputs is not a count: '1.5'}

test unknowns-twice {a count printed twice fails} -body {
    reset_test::read_unknowns "unknown_outputs = 0\nunknown_outputs = 0\n"
} -returnCodes error -result {unknown_outputs printed more than once}

test reset-without-folder {the reset test fails without SIGNOFF_DIR} -body {
    set code [catch {exec env -u SIGNOFF_DIR tclsh [file join $root benches reset_test.tcl] 2>@1} output]
    list $code [string match "reset_test: SIGNOFF_DIR is not set*" $output]
} -result {1 1}

cleanupTests
