#!/usr/bin/env tclsh
# Block runs at one corner that give the real-number model its parameter file

source [file join [file dirname [info script]] dac_check.tcl]
source [file join [file dirname [info script]] controller_sources.tcl]

namespace eval model_params {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable lsb [expr {2.4 / 1024}]
    # decisions' common modes for VREF = 1.2 V: decisions 1, 2, 3, about 6 and 12
    variable common_modes {0.02 0.10 0.20 0.35 0.59}
    variable kit_cells {sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__buf_4}
    variable sampler_levels {-1.1 -0.825 -0.55 -0.275 0 0.275 0.55 0.825 1.1}
}

proc model_params::fail {message} {
    return -code error -errorcode MODEL_PARAMS $message
}

proc model_params::read_text {path} {
    if {[catch {open $path} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc model_params::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# corner from the environment that signoff gives a command bench
proc model_params::corner {} {
    set corner [dict create]
    foreach {key name} {
        name SIGNOFF_CORNER dir SIGNOFF_DIR header SIGNOFF_HEADER netlist SIGNOFF_NETLIST
        vdd SIGNOFF_VDD temp SIGNOFF_TEMP vref SIGNOFF_VREF
    } {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            fail "$name is not set"
        }
        dict set corner $key $::env($name)
    }
    foreach key {vdd temp vref} {
        if {![string is double -strict [dict get $corner $key]]} {
            fail "SIGNOFF_[string toupper $key] is not a number: [dict get $corner $key]"
        }
    }
    foreach key {header netlist} {
        if {![file readable [dict get $corner $key]]} {
            fail "[dict get $corner $key] is missing"
        }
    }
    set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    dict set corner pdk_root $pdk_root
    return $corner
}

# The kit's standard cells that the decks use, cut from the library file, since the
# listed cells do not carry them.
proc model_params::write_kit_cells {corner path} {
    variable kit_cells
    set library [file join [dict get $corner pdk_root] sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set text [read_text $library]
    set out ""
    foreach cell $kit_cells {
        set start [string first ".subckt $cell " $text]
        if {$start < 0} {
            fail "$library has no subcircuit $cell"
        }
        set stop [string first ".ends" $text $start]
        append out [string range $text $start [expr {$stop + 4}]] \n
    }
    write_text $path $out
}

# MIM terms of the corner: the capacitor parameter file that the header includes, with
# its corner factor, and the mismatch term of the global models
proc model_params::corner_mim {corner} {
    set header [read_text [dict get $corner header]]
    if {![regexp {\.param\s+corner_factor\s*=\s*([-+0-9.eE]+)} $header -> factor]} {
        fail "the header sets no corner_factor"
    }
    if {![regexp {\.include\s+(\S*parameters_cap_\w+\.spice)} $header -> cap_file]} {
        fail "the header includes no MIM capacitor parameters"
    }
    set text [read_text $cap_file]
    set values {}
    foreach name {sw_cap_mim_ca sw_cap_mim_dw} {
        set number {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?}
        set pattern "$name\\s*=\\s*\\{\\s*($number)\\s*\\+\\s*corner_factor\\s*\\*\\s*($number)\\s*\\}"
        if {![regexp $pattern $text -> base shift]} {
            fail "no value of $name in $cap_file"
        }
        dict set values $name [expr {$base + $factor * $shift}]
    }
    set global_file [file join [file dirname $cap_file] models_global.spice]
    if {![regexp {sw_mm_cmim\s*=\s*([-+0-9.eE]+)} [read_text $global_file] -> mismatch]} {
        fail "no value of sw_mm_cmim in $global_file"
    }
    return [dict create \
        area [expr {[dict get $values sw_cap_mim_ca] * 1e15}] \
        grow [expr {[dict get $values sw_cap_mim_dw] * 1e6}] \
        mismatch $mismatch file $cap_file]
}

# Capacitor groups of the dac subcircuit: count, unit value (fF) and relative sigma of a unit
proc model_params::capacitors {corner kit} {
    set netlist [dac_check::read_netlist [dict get $corner netlist]]
    set grouped [dac_check::group $netlist $kit]
    set inputs [dict get $grouped inputs]
    set sizes [dict create]
    set top [lindex [dict get $netlist ports] 0]
    foreach mim [dict get $netlist mims] {
        lassign $mim name node_a node_b width length
        dict set sizes [list $width $length] 1
    }

    set names {}
    for {set k 1} {$k <= 11} {incr k} { lappend names c$k }
    lappend names ca cd
    set result [dict create plain_ff [dict get $grouped plain]]
    foreach name $names input [concat $inputs dummy] {
        set group [dict get $grouped groups $input]
        set count [dict get $group instances]
        set value [expr {[dict get $group value] / $count}]
        set sigma [expr {sqrt([dict get $group variance] / $count) / $value}]
        # every instance of a group must be the same size for one unit value to stand for it
        if {[dict get $group units] != 0 && [dict get $group small] != 0} {
            fail "group $name mixes 2 um units with other sizes"
        }
        dict set result $name [dict create count $count unit_ff $value unit_sigma $sigma]
    }
    if {[dict get $result cd count] < 1} {
        fail "the DAC has no dummy capacitor"
    }
    return $result
}

# One ngspice run in the corner's folder: header, listed cells, kit cells, then the body.
# Every "name = number" line of its log is a figure, and every expected name must come.
proc model_params::run {corner name body expected} {
    set dir [dict get $corner dir]
    set text "Phacal model parameters: $name\n"
    append text [includes $corner]
    append text $body
    return [run_deck $corner $name $text $expected]
}

proc model_params::includes {corner} {
    set text ".include [dict get $corner header]\n"
    append text ".include [dict get $corner netlist]\n"
    append text ".include [file join [dict get $corner dir] kit_cells.spice]\n"
    return $text
}

proc model_params::run_deck {corner name text expected} {
    set dir [dict get $corner dir]
    set deck [file join $dir $name.sp]
    set log [file join $dir $name.log]
    write_text $deck $text
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b $deck > $log 2>@1} message]
    cd $here
    if {$status} {
        fail "ngspice run $name failed, see $log"
    }
    set figures [dict create]
    foreach line [split [read_text $log] \n] {
        if {[regexp {^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$} $line -> key value]
                && [string is double -strict $value]} {
            dict set figures $key $value
        }
    }
    foreach key $expected {
        if {![dict exists $figures $key]} {
            fail "run $name printed no $key, see $log"
        }
    }
    return $figures
}

# folder with .spiceinit and the kit cells, once a corner
proc model_params::prepare {corner} {
    set dir [dict get $corner dir]
    file mkdir $dir
    write_text [file join $dir .spiceinit] \
        "set ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
    write_kit_cells $corner [file join $dir kit_cells.spice]
}

# DAC: the injection and step 1 of each side with the comparator on the top plates, as in
# benches/dac_range.sp. The side that switches samples level and the other side other, as a
# conversion has them at decision 1, and the second half swaps the sides. Step 1 gives the top
# plate's total capacitance over the span that it covers, and two levels give its slope,
# because the comparator input and the switch junctions are voltage dependent.
proc model_params::dac_run {corner name level other} {
    set body "
vin_p vin_p_src 0 pwl(0 $level 2000n $level 2001n $other)
vin_n vin_n_src 0 pwl(0 $other 2000n $other 2001n $level)
"
    append body {
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vref vref 0 {vref}
rin_p vin_p_src in_p 1k
rin_n vin_n_src in_n 1k
vsmp smp_src 0 pwl(0 0 10n 0 11n {vdd} 385n {vdd} 386n 0 2010n 0 2011n {vdd} 2385n {vdd} 2386n 0)
vinj_p inj_p_src 0 pwl(0 0 500n 0 501n {vdd} 2000n {vdd} 2001n 0)
vd1_p d1_p_src 0 pwl(0 0 1000n 0 1001n {vdd} 2000n {vdd} 2001n 0)
vinj_n inj_n_src 0 pwl(0 0 2500n 0 2501n {vdd} 4000n {vdd} 4001n 0)
vd1_n d1_n_src 0 pwl(0 0 3000n 0 3001n {vdd} 4000n {vdd} 4001n 0)
vtail tail_src 0 pwl(0 0 400n 0 401n {vdd} 2000n {vdd} 2001n 0 2400n 0 2401n {vdd})
xb_smp smp_src 0 0 vddd vddd smp sky130_fd_sc_hd__buf_4
xb_tail tail_src 0 0 vddd vddd tail_en sky130_fd_sc_hd__buf_2
xb_inj_p inj_p_src 0 0 vddd vddd inj_p sky130_fd_sc_hd__buf_2
xb_d1_p d1_p_src 0 0 vddd vddd d1_p sky130_fd_sc_hd__buf_2
xb_inj_n inj_n_src 0 0 vddd vddd inj_n sky130_fd_sc_hd__buf_2
xb_d1_n d1_n_src 0 0 vddd vddd d1_n sky130_fd_sc_hd__buf_2
xsp in_p top_p smp vdda 0 bootstrap_switch
xsn in_n top_n smp vdda 0 bootstrap_switch
xdp top_p d1_p 0 0 0 0 0 0 0 0 0 0 inj_p vref 0 dac
xdn top_n d1_n 0 0 0 0 0 0 0 0 0 0 inj_n vref 0 dac
ibias ibias 0 0.25u
xcmp top_p top_n 0 0 tail_en ibias cmp_p cmp_n vdda 0 comparator

.control
set num_threads=1
save v(top_p) v(top_n)
tran 0.1n 4500n 0 2n
let count = 0
foreach side p n
  let start = count * 2000n
  let count = count + 1
  let t_held = start + 490n
  let t_inj = start + 990n
  let t_one = start + 1490n
  let held = -100
  let after_inj = -100
  let after_one = -100
  meas tran held find v(top_$side) at=$&t_held
  meas tran after_inj find v(top_$side) at=$&t_inj
  meas tran after_one find v(top_$side) at=$&t_one
  if held = -100 or after_inj = -100 or after_one = -100
    echo "dac run: a level on side $side was not measured"
    quit 1
  end
  let a_$side = held - after_inj
  let one_$side = after_inj - after_one
  let middle_$side = (after_inj + after_one) / 2
end
echo "a_p_v = $&a_p"
echo "a_n_v = $&a_n"
echo "step_p_v = $&one_p"
echo "step_n_v = $&one_n"
echo "middle_p_v = $&middle_p"
echo "middle_n_v = $&middle_n"
quit 0
.endc
.end
}
    return [run $corner $name $body {a_p_v a_n_v step_p_v step_n_v middle_p_v middle_n_v}]
}

# Sampler: held difference at DC inputs across the range, one warm-up frame first
proc model_params::sampler_run {corner} {
    variable sampler_levels
    set vref [dict get $corner vref]
    set vcm [expr {$vref / 2}]
    set frame 4e-6
    # each level is applied in the middle of the frame before its own
    set points_p "0 $vcm"
    set points_n "0 $vcm"
    set index 1
    foreach level $sampler_levels {
        set time [expr {($index - 0.5) * $frame}]
        set p [expr {$vcm + $level / 2.0}]
        set n [expr {$vcm - $level / 2.0}]
        set previous_p [lindex $points_p end]
        set previous_n [lindex $points_n end]
        append points_p " [format %.6e $time] $previous_p [format %.6e [expr {$time + 10e-9}]] $p"
        append points_n " [format %.6e $time] $previous_n [format %.6e [expr {$time + 10e-9}]] $n"
        incr index
    }
    set stop [expr {$index * $frame}]
    set body "
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vref vref 0 {vref}
vsig_p sig_p 0 pwl($points_p)
vsig_n sig_n 0 pwl($points_n)
rsrc_p sig_p in_p 1k
rsrc_n sig_n in_n 1k
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 374n 4u)
rclk clk_src clk_in 1k
xbuf clk_in 0 0 vddd vddd smp sky130_fd_sc_hd__buf_4
xsp in_p top_p smp vdda 0 bootstrap_switch
xsn in_n top_n smp vdda 0 bootstrap_switch
xdp top_p 0 0 0 0 0 0 0 0 0 0 0 0 vref 0 dac
xdn top_n 0 0 0 0 0 0 0 0 0 0 0 0 vref 0 dac
ibias ibias 0 0.25u
xcmp top_p top_n 0 0 0 ibias cmp_p cmp_n vdda 0 comparator

.control
set num_threads=1
save v(top_p) v(top_n)
tran 0.5n [format %.6e $stop] 0 20n
"
    set expected {}
    for {set i 1} {$i <= [llength $sampler_levels]} {incr i} {
        # 100 ns after the switches open, well before the next frame's tracking
        set at [format %.6e [expr {$i * $frame + 480e-9}]]
        append body "let held_p = -100\nlet held_n = -100\n"
        append body "meas tran held_p find v(top_p) at=$at\nmeas tran held_n find v(top_n) at=$at\n"
        append body "if held_p = -100 or held_n = -100\n  echo \"sampler run: level $i was not measured\"\n  quit 1\nend\n"
        append body "echo \"held_p_$i = \$&held_p\"\necho \"held_n_$i = \$&held_n\"\n"
        lappend expected held_p_$i held_n_$i
    }
    append body "quit 0\n.endc\n.end\n"
    set figures [run $corner sampler $body $expected]

    set inputs {}
    set outputs {}
    set shifts {}
    set i 1
    foreach level $sampler_levels {
        set p [dict get $figures held_p_$i]
        set n [dict get $figures held_n_$i]
        lappend inputs $level
        lappend outputs [expr {$p - $n}]
        lappend shifts [expr {($p + $n) / 2.0 - $vcm}]
        incr i
    }
    set shift 0.0
    foreach value $shifts { set shift [expr {$shift + $value}] }
    set shift [expr {$shift / [llength $shifts]}]
    lassign [polyfit $inputs $outputs 3] offset gain k2 k3
    set worst 0.0
    foreach x $inputs y $outputs {
        set fitted [expr {$offset + $gain * $x + $k2 * $x * $x + $k3 * $x * $x * $x}]
        set worst [expr {max($worst, abs($fitted - $y))}]
    }
    return [dict create offset $offset gain $gain k2 $k2 k3 $k3 cm_shift $shift \
        fit_residue_v $worst levels [llength $inputs]]
}

# The model's top-plate equation, as model/phacal_analog.sv solves it: capacitances in F,
# switched charge in C
proc model_params::top_plate {held switched total slope vref} {
    set linear [expr {$total + $slope * ($held - $vref / 2.0)}]
    set root [expr {max(0.0, $linear * $linear + 2.0 * $slope * $switched)}]
    return [expr {$held + 2.0 * $switched / ($linear + sqrt($root))}]
}

# Conversion A as the controller runs it, with the bits forced: the sampler, both DACs and the
# comparator with its clock, enable and tail pulsed as in a conversion, and the top-plate
# difference read just before decision 12. The bits are those of the model's own nominal
# steps, and the model predicts the same residue from the static sampler; the difference
# holds what the static runs miss, such as the charge that the pulsed input pair moves on the
# floating top plates. Returns the difference (V) at each input.
proc model_params::conversion_runs {corner model levels} {
    set vref [dict get $corner vref]
    set vcm [expr {$vref / 2.0}]
    dict with model {}
    set errors {}
    set index 0
    foreach vd $levels {
        incr index
        set residue [expr {$vd - $injection_gain * $vref * $ca / $total}]
        set bits {}
        for {set k 1} {$k <= 11} {incr k} {
            set step [expr {$vref * [lindex $steps [expr {$k - 1}]] / $total}]
            if {$residue > 0} {
                lappend bits 1
                set residue [expr {$residue - $step}]
            } else {
                lappend bits 0
                set residue [expr {$residue + $step}]
            }
        }

        set body "
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vref vref 0 {vref}
vin_p vin_p_src 0 [expr {$vcm + $vd / 2.0}]
vin_n vin_n_src 0 [expr {$vcm - $vd / 2.0}]
"
        append body {rin_p vin_p_src in_p 1k
rin_n vin_n_src in_n 1k
vsmp smp_src 0 pwl(0 0 10n 0 11n {vdd} 385n {vdd} 386n 0)
vclk clk_src 0 pulse(0 {vdd} 500n 1n 1n 61.5n 125n)
ven en_src 0 pwl(0 0 440n 0 441n {vdd})
vtail tail_src 0 pulse(0 {vdd} 437.5n 1n 1n 61.5n 125n)
vinj inj_src 0 pwl(0 0 450n 0 451n {vdd})
xb_smp smp_src 0 0 vddd vddd smp sky130_fd_sc_hd__buf_4
xb_clk clk_src 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2
xb_en en_src 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
xb_tail tail_src 0 0 vddd vddd tail_en sky130_fd_sc_hd__buf_2
xb_inj inj_src 0 0 vddd vddd inj_p sky130_fd_sc_hd__buf_2
}
        # capacitor k falls on the falling edge after decision k, on the side that was higher
        set inputs_p {}
        set inputs_n {}
        for {set k 1} {$k <= 11} {incr k} {
            set edge [expr {500 + 125 * ($k - 1) + 62.5}]
            set side [expr {[lindex $bits [expr {$k - 1}]] ? "p" : "n"}]
            append body "vd$k d${k}_src 0 pwl(0 0 ${edge}n 0 [expr {$edge + 1}]n {vdd})\n"
            append body "xb_d$k d${k}_src 0 0 vddd vddd d${side}$k sky130_fd_sc_hd__buf_1\n"
            lappend inputs_p [expr {$side eq "p" ? "dp$k" : 0}]
            lappend inputs_n [expr {$side eq "n" ? "dn$k" : 0}]
        }
        append body "xsp in_p top_p smp vdda 0 bootstrap_switch\n"
        append body "xsn in_n top_n smp vdda 0 bootstrap_switch\n"
        append body "xdp top_p [join $inputs_p] inj_p vref 0 dac\n"
        append body "xdn top_n [join $inputs_n] 0 vref 0 dac\n"
        append body {ibias ibias 0 0.25u
xcmp top_p top_n clk en tail_en ibias cmp_p cmp_n vdda 0 comparator

.control
set num_threads=1
save v(top_p) v(top_n)
tran 0.1n 1900n 0 2n
let end_p = -100
let end_n = -100
meas tran end_p find v(top_p) at=1870n
meas tran end_n find v(top_n) at=1870n
if end_p = -100 or end_n = -100
  echo "conversion run: the residue was not measured"
  quit 1
end
echo "end_p_v = $&end_p"
echo "end_n_v = $&end_n"
quit 0
.endc
.end
}
        set figures [run $corner conversion_$index $body {end_p_v end_n_v}]

        # the model's residue for the same bits
        set sampled [expr {$sampler_offset + $sampler_gain * $vd + $sampler_k2 * $vd * $vd
                           + $sampler_k3 * $vd * $vd * $vd}]
        set held_p [expr {$vcm + $sampler_cm_shift + $sampled / 2.0}]
        set held_n [expr {$vcm + $sampler_cm_shift - $sampled / 2.0}]
        set switched_p [expr {-$injection_gain * $vref * $ca}]
        set switched_n 0.0
        for {set k 1} {$k <= 11} {incr k} {
            set charge [expr {$vref * [lindex $steps [expr {$k - 1}]]}]
            if {[lindex $bits [expr {$k - 1}]]} {
                set switched_p [expr {$switched_p - $charge}]
            } else {
                set switched_n [expr {$switched_n - $charge}]
            }
        }
        set predicted [expr {[top_plate $held_p $switched_p $total $slope $vref]
                             - [top_plate $held_n $switched_n $total $slope $vref]}]
        set measured [expr {[dict get $figures end_p_v] - [dict get $figures end_n_v]}]
        lappend errors [expr {$measured - $predicted}]
    }
    return $errors
}

# least-squares polynomial of the given order through the points, lowest power first
proc model_params::polyfit {xs ys order} {
    set size [expr {$order + 1}]
    if {[llength $xs] < $size || [llength $xs] != [llength $ys]} {
        fail "polyfit needs at least $size points and equal lists"
    }
    set matrix {}
    for {set r 0} {$r < $size} {incr r} {
        set row {}
        for {set c 0} {$c < $size} {incr c} {
            set sum 0.0
            foreach x $xs { set sum [expr {$sum + pow($x, $r + $c)}] }
            lappend row $sum
        }
        set sum 0.0
        foreach x $xs y $ys { set sum [expr {$sum + $y * pow($x, $r)}] }
        lappend row $sum
        lappend matrix $row
    }

    # Gauss-Jordan elimination with partial pivoting
    for {set c 0} {$c < $size} {incr c} {
        set pivot $c
        for {set r [expr {$c + 1}]} {$r < $size} {incr r} {
            if {abs([lindex $matrix $r $c]) > abs([lindex $matrix $pivot $c])} { set pivot $r }
        }
        if {abs([lindex $matrix $pivot $c]) < 1e-300} {
            fail "polyfit: singular system"
        }
        set swap [lindex $matrix $c]
        lset matrix $c [lindex $matrix $pivot]
        lset matrix $pivot $swap
        set lead [lindex $matrix $c $c]
        set row {}
        foreach value [lindex $matrix $c] { lappend row [expr {$value / $lead}] }
        lset matrix $c $row
        for {set r 0} {$r < $size} {incr r} {
            if {$r == $c} continue
            set factor [lindex $matrix $r $c]
            set updated {}
            foreach value [lindex $matrix $r] pivot_value $row {
                lappend updated [expr {$value - $factor * $pivot_value}]
            }
            lset matrix $r $updated
        }
    }
    set result {}
    for {set r 0} {$r < $size} {incr r} { lappend result [lindex $matrix $r $size] }
    return $result
}

# Comparator: trip point by bisection and the .noise estimate at each common mode
proc model_params::comparator_runs {corner} {
    variable common_modes
    set cms [join $common_modes " "]
    set fixture {
vdd vdda 0 {vdd}
vdig vdig 0 {vdd}
ibias ibias 0 0.25u
ren vdig en_buf 1k
xen en_buf 0 0 vdig vdig en sky130_fd_sc_hd__buf_2
.param cm=0.2 vid=0
cinp inp 0 4.8p
cinn inn 0 4.8p
xdut inp inn clk en tail_en ibias outp outn vdda 0 comparator
xloadp outp 0 0 vdig vdig loadp sky130_fd_sc_hd__buf_1
xloadn outn 0 0 vdig vdig loadn sky130_fd_sc_hd__buf_1
}
    # one decision at 62.5 ns, the tail on in the low half-cycle before it
    set offset_body $fixture
    append offset_body {
vclk clk_src 0 pulse(0 {vdd} 62.5n 1n 1n 61.5n 125n)
rclk clk_src clk_buf 1k
xclk clk_buf 0 0 vdig vdig clk sky130_fd_sc_hd__buf_2
vtail tail_src 0 pulse(0 {vdd} 0 1n 1n 61.5n 125n)
rtail tail_src tail_buf 1k
xtail tail_buf 0 0 vdig vdig tail_en sky130_fd_sc_hd__buf_2
vinp inp_src 0 {cm*vref/1.2+vid/2}
vinn inn_src 0 {cm*vref/1.2-vid/2}
rinp inp_src inp 1k
rinn inn_src inn 1k

.control
set num_threads=1
save v(outp) v(outn)
let index = 0
}
    append offset_body "foreach cm $cms\n"
    append offset_body {
  let index = index + 1
  set lo = -0.03
  set hi = 0.03
  let step = 0
  while step < 11
    let mid = ($lo + $hi)/2
    set mid = "$&mid"
    alterparam cm = $cm
    alterparam vid = $mid
    reset
    tran 0.5n 125n
    let last = length(v(outp)) - 1
    if v(outp)[last] > v(outn)[last]
      set hi = "$mid"
    else
      set lo = "$mid"
    end
    destroy all
    let step = step + 1
  end
  let trip = ($lo + $hi)/2
  echo "offset_v_$&index = $&trip"
end
quit 0
.endc
.end
}
    set expected {}
    for {set i 1} {$i <= [llength $common_modes]} {incr i} { lappend expected offset_v_$i }
    set offsets [run $corner comparator_offset $offset_body $expected]

    # latch in reset, enable and tail on, as at the end of the low half-cycle
    set noise_body $fixture
    append noise_body {
rclk 0 clk_buf 1k
xclk clk_buf 0 0 vdig vdig clk sky130_fd_sc_hd__buf_2
rtail vdig tail_buf 1k
xtail tail_buf 0 0 vdig vdig tail_en sky130_fd_sc_hd__buf_2
vinp inp_src 0 dc {cm*vref/1.2} ac 1
vinn inn_src 0 dc {cm*vref/1.2}
rinp inp_src inp 1k noisy=0
rinn inn_src inn 1k noisy=0

.control
set num_threads=1
let index = 0
}
    append noise_body "foreach cm $cms\n"
    append noise_body {
  let index = index + 1
  set index = "$&index"
  alterparam cm = $cm
  reset
  noise v(xdut.pre_p, xdut.pre_n) vinp dec 20 1k 10g
  setplot previous
  let gain = onoise_spectrum[0]/inoise_spectrum[0]
  set gain = "$&gain"
  setplot next
  let referred = onoise_total/$gain
  echo "noise_v_$index = $&referred"
  destroy all
end
quit 0
.endc
.end
}
    set expected {}
    for {set i 1} {$i <= [llength $common_modes]} {incr i} { lappend expected noise_v_$i }
    set noises [run $corner comparator_noise $noise_body $expected]
    return [dict create offsets $offsets noises $noises]
}

# Runs every block and writes the parameter file; returns its path
proc model_params::make {{origin ""}} {
    variable lsb
    variable common_modes
    set corner [corner]
    set dir [dict get $corner dir]
    prepare $corner

    set vref [dict get $corner vref]
    set kit [corner_mim $corner]
    set caps [capacitors $corner $kit]
    set dac [dac_run $corner dac [expr {$vref / 2.0}] [expr {$vref / 2.0}]]
    set dac_high [dac_run $corner dac_high [expr {$vref * 11.0 / 12.0}] [expr {$vref / 12.0}]]
    set sampler [sampler_run $corner]
    set comparator [comparator_runs $corner]

    # Cp at mid-scale and its slope from step 1 at two levels, and the injection's gain
    # against Ca at mid-scale
    set switched 0.0
    for {set k 1} {$k <= 11} {incr k} {
        set switched [expr {$switched + [dict get $caps c$k count] * [dict get $caps c$k unit_ff]}]
    }
    set c1 [expr {[dict get $caps c1 count] * [dict get $caps c1 unit_ff]}]
    set ca [expr {[dict get $caps ca count] * [dict get $caps ca unit_ff]}]
    set cd [expr {[dict get $caps cd count] * [dict get $caps cd unit_ff]}]
    set array [expr {$switched + $ca + $cd}]
    set points {}
    foreach run [list $dac $dac_high] {
        set step [expr {([dict get $run step_p_v] + [dict get $run step_n_v]) / 2.0}]
        set middle [expr {([dict get $run middle_p_v] + [dict get $run middle_n_v]) / 2.0}]
        lappend points $middle [expr {$vref * $c1 / $step - $array}]
    }
    lassign $points middle_low cp_low middle_high cp_high
    if {$middle_high - $middle_low < 0.1} {
        fail "the two DAC runs moved the top plate over nearly the same span"
    }
    set slope [expr {($cp_high - $cp_low) / ($middle_high - $middle_low)}]
    set cp [expr {$cp_low + $slope * ($vref / 2.0 - $middle_low)}]
    if {$cp <= 0} {
        fail [format "step 1 leaves no top-plate parasitic (%.2f fF)" $cp]
    }
    set total [expr {$array + $cp}]
    set injection [expr {([dict get $dac a_p_v] + [dict get $dac a_n_v]) / 2.0}]
    set injection_gain [expr {$injection / ($vref * $ca / $total)}]

    # The static sampler's offset and gain, corrected by the residue that the conversion runs
    # leave against the model, as a line through the three inputs
    set steps {}
    for {set k 1} {$k <= 11} {incr k} {
        lappend steps [expr {[dict get $caps c$k count] * [dict get $caps c$k unit_ff] * 1e-15}]
    }
    set model [dict create steps $steps ca [expr {$ca * 1e-15}] total [expr {$total * 1e-15}] \
        slope [expr {$slope * 1e-15}] injection_gain $injection_gain \
        sampler_offset [dict get $sampler offset] sampler_gain [dict get $sampler gain] \
        sampler_k2 [dict get $sampler k2] sampler_k3 [dict get $sampler k3] \
        sampler_cm_shift [dict get $sampler cm_shift]]
    set levels [list [expr {-0.9 * $vref / 1.2}] 0.0 [expr {0.9 * $vref / 1.2}]]
    set residues [conversion_runs $corner $model $levels]
    lassign [polyfit $levels $residues 1] offset_correction gain_correction
    set sampler_offset [expr {[dict get $sampler offset] + $offset_correction}]
    set sampler_gain [expr {[dict get $sampler gain] + $gain_correction}]
    set lines {}
    if {$origin eq ""} {
        set origin "[dict get $corner name] block runs of benches/model_params.tcl"
    }
    lappend lines "# $origin"
    lappend lines [format "vref_v %.6f" $vref]
    lappend lines [format "temp_c %.3f" [dict get $corner temp]]
    foreach name {c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 ca cd} {
        lappend lines [format "%s_count %d" $name [dict get $caps $name count]]
        lappend lines [format "%s_unit_ff %.6f" $name [dict get $caps $name unit_ff]]
        lappend lines [format "%s_unit_sigma %.6e" $name [dict get $caps $name unit_sigma]]
    }
    lappend lines [format "cp_ff %.4f" $cp]
    lappend lines [format "cp_slope_ff_per_v %.4f" $slope]
    lappend lines [format "injection_gain %.6f" $injection_gain]
    lappend lines [format "sampler_offset_v %.6e" $sampler_offset]
    lappend lines [format "sampler_gain %.8f" $sampler_gain]
    lappend lines [format "sampler_k2 %.6e" [dict get $sampler k2]]
    lappend lines [format "sampler_k3 %.6e" [dict get $sampler k3]]
    lappend lines [format "sampler_cm_shift_v %.6e" [dict get $sampler cm_shift]]
    lappend lines [format "cmp_points %d" [llength $common_modes]]
    set i 1
    foreach cm $common_modes {
        lappend lines [format "cmp_cm_v_%d %.4f" $i [expr {$cm * $vref / 1.2}]]
        lappend lines [format "cmp_offset_v_%d %.6e" $i [dict get $comparator offsets offset_v_$i]]
        lappend lines [format "cmp_noise_v_%d %.6e" $i [dict get $comparator noises noise_v_$i]]
        incr i
    }
    set path [file join $dir model_params.txt]
    write_text $path "[join $lines \n]\n"

    # block figures for the bench's log
    puts [format "param_cp_ff = %.3f" $cp]
    puts [format "param_injection_gain = %.5f" $injection_gain]
    puts [format "param_a_v = %.6f" $injection]
    puts [format "param_cp_slope_ff_per_v = %.3f" $slope]
    puts [format "param_sampler_gain = %.6f" $sampler_gain]
    puts [format "param_conversion_gain_correction = %.3e" $gain_correction]
    puts [format "param_conversion_offset_mv = %.4f" [expr {1e3 * $offset_correction}]]
    puts [format "param_sampler_fit_residue_mv = %.4f" [expr {1e3 * [dict get $sampler fit_residue_v]}]]
    return $path
}

# Model testbench with the controller's RTL, built by Verilator in the given folder
proc model_params::build_model {dir} {
    variable root
    set include [controller_sources::include $root]
    set sources [concat [controller_sources::checked $root {model/phacal_model_tb.sv model/phacal_analog.sv}] \
        [controller_sources::files $root]]
    set folder [file join $dir model_build]
    file delete -force $folder
    set log [file join $dir model_build.log]
    # -O3 and -O2: the calibrated run of a seed takes about two thirds of the time that it takes
    # at Verilator's default -Os, with records equal byte for byte (amber at ss_1v62_m40C)
    if {[catch {exec verilator --binary --timing --build-jobs 1 --timescale 1ns/1ps \
            -O3 -CFLAGS -O2 -I$include --top-module phacal_model_tb \
            -Mdir $folder -o phacal_model_tb {*}$sources > $log 2>@1}]} {
        fail "the model did not build, see $log"
    }
    return [file join $folder phacal_model_tb]
}

# One model run; the options are plusargs without their plus sign
proc model_params::run_model {binary name options} {
    set dir [file dirname [file dirname $binary]]
    set log [file join $dir $name.log]
    set arguments {}
    foreach option $options { lappend arguments +$option }
    if {[catch {exec $binary {*}$arguments > $log 2>@1}]} {
        fail "model run $name failed, see $log"
    }
    if {![regexp {\$finish} [read_text $log]]} {
        fail "model run $name ended without finishing, see $log"
    }
    return $log
}

# "name value" lines as the testbench writes its truth file
proc model_params::read_pairs {path} {
    set pairs [dict create]
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            fail "$path:$number: cannot read '$line'"
        }
        dict set pairs [lindex $line 0] [lindex $line 1]
    }
    return $pairs
}

# Record lines "frame cal_en vin_v code_a code_b dout": returns a list of dicts
proc model_params::read_record {path} {
    set frames {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[llength $line] != 6} {
            fail "$path:$number: expected 6 fields: '$line'"
        }
        lassign $line frame cal vin code_a code_b dout
        if {![string is integer -strict $frame] || ![string is double -strict $vin]
                || ![string is xdigit -strict $code_a] || ![string is xdigit -strict $code_b]
                || ![string is integer -strict $dout]} {
            fail "$path:$number: cannot read '$line'"
        }
        lappend frames [dict create frame $frame cal $cal vin $vin \
            code_a [expr {"0x$code_a"}] code_b [expr {"0x$code_b"}] dout $dout]
    }
    if {![llength $frames]} {
        fail "$path holds no frame"
    }
    return $frames
}

# decoded value of a raw code, decision 1 in bit 11
proc model_params::decode {code weights} {
    set sum 0.0
    for {set k 1} {$k <= 12} {incr k} {
        set bit [expr {($code >> (12 - $k)) & 1}]
        set sum [expr {$sum + ($bit ? 1 : -1) * [dict get $weights w$k]}]
    }
    return $sum
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {model_params::make [lindex $argv 0]} message]} {
        puts stderr "model_params: $message"
        exit 1
    }
    puts "model parameters in $message"
}
