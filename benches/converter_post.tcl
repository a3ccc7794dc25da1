#!/usr/bin/env tclsh
# Decodes the converter bench's raw codes with nominal weights, checks DOUT and prints figures

namespace eval converter {
    variable lsb [expr {2.4 / 1024}]
    variable decisions 12
}

proc converter::fail {message} {
    puts stderr "converter_post: $message"
    exit 1
}

# Weights file: one "name value" pair a line, w1 to w12 and a, all in LSB.
proc converter::read_weights {path} {
    variable decisions
    if {![file readable $path]} {
        error "weights file $path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set weights [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            error "weights file $path: cannot read line '$line'"
        }
        dict set weights [lindex $line 0] [lindex $line 1]
    }
    set names {a}
    for {set k 1} {$k <= $decisions} {incr k} {lappend names w$k}
    foreach name $names {
        if {![dict exists $weights $name]} {
            error "weights file $path has no $name"
        }
    }
    return $weights
}

# Inputs file as the deck writes it: a line "dc V1 V2 ...", a line "overrange V1 V2 ...", in
# differential volts in the order of the frames after the warm-up, and a line "single 0|1".
proc converter::read_inputs {path} {
    if {![file readable $path]} {
        error "inputs file $path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set inputs [dict create]
    foreach line [split [string map {\" ""} $text] \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        set kind [lindex $line 0]
        if {$kind ni {dc overrange single}} {
            error "inputs file $path: cannot read line '$line'"
        }
        foreach value [lrange $line 1 end] {
            if {![string is double -strict $value]} {
                error "inputs file $path: '$value' is not a number"
            }
        }
        dict set inputs $kind [lrange $line 1 end]
    }
    if {![dict exists $inputs dc] || [llength [dict get $inputs dc]] < 3} {
        error "inputs file $path has fewer than three DC inputs"
    }
    if {![dict exists $inputs overrange]} {
        dict set inputs overrange {}
    }
    if {![dict exists $inputs single]} {
        dict set inputs single 0
    }
    set single [dict get $inputs single]
    if {[llength $single] != 1 || $single ni {0 1}} {
        error "inputs file $path: single must be 0 or 1, not '$single'"
    }
    return $inputs
}

# Codes file as wrdata writes it with one time column and vector names: returns a list
# of frames read while VALID is high, each the two bit lists (decision 1 first) and DOUT.
proc converter::read_frames {path} {
    variable decisions
    if {![file readable $path]} {
        error "codes file $path is missing"
    }
    set handle [open $path]
    set header [gets $handle]
    set columns {}
    foreach name $header {lappend columns [string tolower $name]}
    set wanted {valid}
    foreach side {a b} {
        for {set bit [expr {$decisions - 1}]} {$bit >= 0} {incr bit -1} {
            lappend wanted code_${side}$bit
        }
    }
    for {set bit 9} {$bit >= 0} {incr bit -1} {
        lappend wanted dout$bit
    }
    set index {}
    foreach name $wanted {
        set position [lsearch -exact $columns $name]
        if {$position < 0} {
            close $handle
            error "codes file $path has no column $name"
        }
        lappend index $position
    }

    set frames {}
    set high_rows 0
    set line_number 1
    while {[gets $handle line] >= 0} {
        incr line_number
        if {[string trim $line] eq ""} continue
        if {[llength $line] != [llength $columns]} {
            close $handle
            error "codes file $path line $line_number has [llength $line] fields, not [llength $columns]"
        }
        set values {}
        foreach position $index {
            set value [lindex $line $position]
            if {![string is double -strict $value]} {
                close $handle
                error "codes file $path line $line_number: '$value' is not a number"
            }
            lappend values [expr {$value > 0.5 ? 1 : 0}]
        }

        # take the codes two grid points into each VALID pulse, clear of the edges
        if {[lindex $values 0]} {
            incr high_rows
            if {$high_rows == 2} {
                set bits_a [lrange $values 1 $decisions]
                set bits_b [lrange $values [expr {$decisions + 1}] [expr {2 * $decisions}]]
                set dout 0
                foreach bit [lrange $values [expr {2 * $decisions + 1}] end] {
                    set dout [expr {2 * $dout + $bit}]
                }
                if {$dout >= 512} {
                    incr dout -1024
                }
                lappend frames [list $bits_a $bits_b $dout]
            }
        } else {
            set high_rows 0
        }
    }
    close $handle
    return $frames
}

proc converter::decode {bits weights} {
    set sum 0.0
    set k 1
    foreach bit $bits {
        set sum [expr {$sum + ($bit ? 1.0 : -1.0) * [dict get $weights w$k]}]
        incr k
    }
    return $sum
}

proc converter::fixed {value} {
    return [expr {entier(round($value * 65536.0))}]
}

proc converter::fixed_decode {bits weights} {
    set sum 0
    set k 1
    foreach bit $bits {
        set weight [fixed [dict get $weights w$k]]
        set sum [expr {$bit ? $sum + $weight : $sum - $weight}]
        incr k
    }
    return $sum
}

# DOUT as the LMS engine forms it: weights and a_hat rounded to 16 fraction bits, (dA + dB)/2,
# or dA + a_hat in single mode, rounded to the nearest LSB with halves up, saturated to -512..511
proc converter::expected_dout {bits_a bits_b weights {single 0}} {
    set sum_a [fixed_decode $bits_a $weights]
    if {$single} {
        set sum [expr {2 * ($sum_a + [fixed [dict get $weights a]])}]
    } else {
        set sum [expr {$sum_a + [fixed_decode $bits_b $weights]}]
    }
    set dout [expr {($sum + (1 << 16)) >> 17}]
    return [expr {max(-512, min(511, $dout))}]
}

# Frames whose DOUT differs from expected_dout; each entry is the frame's index and both values.
proc converter::dout_mismatches {frames weights {single 0}} {
    set mismatches {}
    set index 0
    foreach frame $frames {
        lassign $frame bits_a bits_b dout
        if {$dout eq ""} {
            error "frame $index has no DOUT"
        }
        set expected [expected_dout $bits_a $bits_b $weights $single]
        if {$dout != $expected} {
            lappend mismatches [list $index $dout $expected]
        }
        incr index
    }
    return $mismatches
}

# Least-squares line through (x, y); returns gain, offset and the largest residual.
proc converter::fit_line {xs ys} {
    set n [llength $xs]
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x*$x}]
        set sxy [expr {$sxy + $x*$y}]
    }
    set gain [expr {($n*$sxy - $sx*$sy) / ($n*$sxx - $sx*$sx)}]
    set offset [expr {($sy - $gain*$sx) / $n}]
    set worst 0.0
    foreach x $xs y $ys {
        set residual [expr {abs($y - ($gain*$x + $offset))}]
        if {$residual > $worst} {set worst $residual}
    }
    return [list $gain $offset $worst]
}

# Figures of a run: a dict of max_error_lsb, gain, offset_lsb, overrange_failures and the
# decoded pairs of every frame. In single mode only conversion A counts, and the decoded B
# is left empty.
proc converter::evaluate {frames weights inputs} {
    variable lsb
    set single [expr {[dict exists $inputs single] && [dict get $inputs single]}]
    set dc_inputs [dict get $inputs dc]
    set overrange_inputs [dict get $inputs overrange]
    set dc_frames [llength $dc_inputs]
    set expected [expr {$dc_frames + [llength $overrange_inputs]}]
    if {[llength $frames] != $expected} {
        error "found [llength $frames] valid frames, expected $expected"
    }
    set a [dict get $weights a]
    set xs {}
    set ys {}
    set decoded {}
    foreach frame [lrange $frames 0 [expr {$dc_frames - 1}]] input $dc_inputs {
        lassign $frame bits_a bits_b
        set estimate_a [expr {[decode $bits_a $weights] + $a}]
        set estimates [list $estimate_a]
        set estimate_b ""
        if {!$single} {
            set estimate_b [expr {[decode $bits_b $weights] - $a}]
            lappend estimates $estimate_b
        }
        lappend decoded [list $input $estimate_a $estimate_b]
        foreach estimate $estimates {
            lappend xs [expr {$input / $lsb}]
            lappend ys $estimate
        }
    }
    lassign [fit_line $xs $ys] gain offset worst

    # a gain off by more than 5% counts as its error at full scale
    set max_error $worst
    if {abs($gain - 1.0) > 0.05} {
        set max_error [expr {abs($gain - 1.0) * 512}]
    }

    # over-range frames must sit at the end codes
    set failures 0
    foreach frame [lrange $frames $dc_frames end] input $overrange_inputs {
        set end_bit [expr {$input > 0 ? 1 : 0}]
        foreach bits [lrange $frame 0 [expr {$single ? 0 : 1}]] {
            foreach bit $bits {
                if {$bit != $end_bit} {
                    incr failures
                    break
                }
            }
        }
    }
    return [dict create max_error_lsb $max_error gain $gain offset_lsb $offset \
                overrange_failures $failures decoded $decoded \
                dout_mismatches [dout_mismatches $frames $weights $single]]
}

proc converter::main {run_dir weights_path} {
    if {[catch {
        set weights [read_weights $weights_path]
        set inputs [read_inputs [file join $run_dir converter_inputs.txt]]
        set frames [read_frames [file join $run_dir converter_codes.txt]]
        set result [evaluate $frames $weights $inputs]
    } message]} {
        fail $message
    }
    set decoded [dict get $result decoded]
    foreach entry $decoded frame [lrange $frames 0 [expr {[llength $decoded] - 1}]] {
        lassign $entry input estimate_a estimate_b
        if {$estimate_b eq ""} {
            puts [format "input %+.3f V decodes to %+.2f LSB (A only), DOUT %d" \
                $input $estimate_a [lindex $frame 2]]
        } else {
            puts [format "input %+.3f V decodes to %+.2f LSB (A) and %+.2f LSB (B), DOUT %d" \
                $input $estimate_a $estimate_b [lindex $frame 2]]
        }
    }
    set index [llength $decoded]
    foreach frame [lrange $frames $index end] {
        puts [format "over-range frame %d gives DOUT %d" [incr index] [lindex $frame 2]]
    }
    foreach miss [dict get $result dout_mismatches] {
        lassign $miss index dout expected
        puts "miss: frame [expr {$index + 1}] gives DOUT $dout, its codes decode to $expected"
    }
    puts [format "max_error_lsb = %.4f" [dict get $result max_error_lsb]]
    puts [format "gain = %.5f" [dict get $result gain]]
    puts [format "offset_lsb = %.3f" [dict get $result offset_lsb]]
    puts "overrange_failures = [dict get $result overrange_failures]"
    puts "dout_mismatches = [llength [dict get $result dout_mismatches]]"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {![info exists env(SIGNOFF_DIR)]} {
        converter::fail "SIGNOFF_DIR is not set"
    }
    converter::main $env(SIGNOFF_DIR) [expr {[llength $argv] ? [lindex $argv 0] : "build/dac_weights.txt"}]
}
