# Phacal comparator layout (magic -dnull -noconsole -rcfile sky130A.magicrc layout/comparator.tcl)

# preamplifier sizes, W and L in um
set pair_w 8
set pair_l 1
set load_w 0.6
set load_l 7
set bias_w 4
set bias_l 1
set mirror_w 14
set mirror_l 1
set switch_w 4
set switch_l 0.15
set enable_pw 1
set enable_nw 0.5
set enable_l 0.15

set output build/gds/comparator.gds

# Every net runs on a vertical metal3 trunk at a fixed x. Device pads reach their
# trunks by horizontal metal2 stubs, so metal2 stubs of one row must never overlap.
# Left-half nets sit at negative x and their mirror partners at the same positive x.
# A net that both halves use has a trunk on either side ({left right}), joined by
# the centre devices or by a bridge, so that every route has its mirror image and the
# latch clocks and the tail enable, which all switch at every decision, couple equally
# into both halves.
set pitch 0.7
foreach {net place} {
    tail 0      sa_tail 0
    pre_n -1    pre_p 1
    inp -2      inn 2
    clk_b {-3 3}
    latch_clk {-4 4}
    side_p -5   side_n 5
    arm_p {-6 8}    arm_n {-8 6}
    outn {-9 11}    outp {-11 9}
    qb_mid -12  q_mid 12
    tail_en {-13 13}
    enable_b {-14 14}
    tail_top {-15 15}
    ibias {-16 16}
} {
    set trunk($net) [lmap k $place {expr {$k * $pitch}}]
}

# side columns start here; the loads are the widest side devices
set inner [expr {17 * $pitch + 0.8}]
set edge [expr {$inner + $load_l + 0.58 + 1.0 + 0.8}]
set gap 0.6

proc um {value} {return [format %.3fum $value]}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via1 {x y} {
    box values [um [expr {$x - 0.13}]] [um [expr {$y - 0.13}]] [um [expr {$x + 0.13}]] [um [expr {$y + 0.13}]]
    sky130::via1_draw
}

# via1 on a source or drain contact, whose metal1 runs vertically
proc via1_contact {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc via2 {x y} {
    box values [um [expr {$x - 0.14}]] [um [expr {$y - 0.14}]] [um [expr {$x + 0.14}]] [um [expr {$y + 0.14}]]
    sky130::via2_draw
}

proc trunk_x {net x} {
    global trunk edge
    switch $net {
        vdda {return [expr {$x < 0 ? -$edge : $edge}]}
        vssa {return [expr {$x < 0 ? -($edge - 0.8) : $edge - 0.8}]}
    }
    if {[llength $trunk($net)] == 2} {return [lindex $trunk($net) [expr {$x < 0 ? 0 : 1}]]}
    return $trunk($net)
}

# Pad on metal1 to its trunk: via1, metal2 stub, via2. A short stub is drawn as tall
# as the via pads, since a thin one would leave a notch between them.
proc route {net x y {contact 0} {both 0}} {
    global spans
    if {$contact} {via1_contact $x $y} else {via1 $x $y}
    set ends [list [trunk_x $net $x]]
    if {$both} {set ends [list [trunk_x $net -1] [trunk_x $net 1]]}
    foreach to $ends {
        set half [expr {abs($to - $x) < 0.8 ? 0.18 : 0.1}]
        rect m2 [expr {min($x, $to)}] [expr {$y - $half}] [expr {max($x, $to)}] [expr {$y + $half}]
        via2 $to $y
        lappend spans($net,$to) $y
    }
}

# device cells
proc device_cell {type w l} {
    set name [string map {. p} "${type}_w${w}_l${l}"]
    if {[lsearch [cellname list allcells] $name] < 0} {
        load $name -silent
        set parameters [dict merge [sky130::sky130_fd_pr__${type}_defaults] \
            [list w $w l $l nf 1 m 1 guard 0]]
        sky130::sky130_fd_pr__${type}_draw $parameters
        load comparator -silent
    }
    return $name
}

proc gate_offset {type} {
    return [expr {[string match pfet* $type] ? 0.32 : 0.275}]
}

proc extent {type w} {
    return [expr {$w / 2.0 + [gate_offset $type] + 0.2}]
}

proc place {type w l x y} {
    set cell [device_cell $type $w $l]
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
}

# Places one device and routes its pads. Each pad is {net y} for a contact, or
# {net top|bottom} for the gate. A device on the centre line reaches both trunks of a
# two-sided net, and a supply pad marked {net y both} reaches both edges, so that the
# centre rows cross the trunks of either half alike.
proc transistor {type w l x y left gate right} {
    global trunk
    place $type $w $l $x $y
    set contact [expr {$l / 2.0 + 0.145}]
    set centre [expr {$x == 0}]
    foreach pad [list $left $right] sign {-1 1} {
        if {![llength $pad]} continue
        lassign $pad net offset choice
        set both [expr {$choice eq "both" || ($centre && [info exists trunk($net)] && [llength $trunk($net)] == 2)}]
        route $net [expr {$x + $sign * $contact}] [expr {$y + $offset}] 1 $both
    }
    set side [expr {[lindex $gate 1] eq "top" ? 1 : -1}]
    set offset [expr {$w / 2.0 + [gate_offset $type]}]
    set net [lindex $gate 0]
    set both [expr {$centre && [info exists trunk($net)] && [llength $trunk($net)] == 2}]
    route $net $x [expr {$y + $side * $offset}] 0 $both
    gate_pad $x [expr {$y - $side * $offset}]
}

# Metal1 on the unused gate contact of a short device is below the minimum area.
proc gate_pad {x y} {
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
}

# A mirrored pair: the left device's outer contact is its left one.
proc pair {type w l y left right} {
    global inner
    set x [expr {$inner + $l / 2.0 + 0.29}]
    lassign $left outer gate in
    transistor $type $w $l -$x $y $outer $gate $in
    lassign $right outer gate in
    transistor $type $w $l $x $y $in $gate $outer
}

proc tap_row {kind y} {
    global edge
    set x1 [expr {-$edge - 0.3}]
    set x2 [expr {$edge + 0.3}]
    rect ${kind}sd $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect ${kind}sc [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    box values [um [expr {$x1 + 0.2}]] [um [expr {$y - 0.085}]] [um [expr {$x2 - 0.2}]] [um [expr {$y + 0.085}]]
    sky130::mcon_draw
    set net [expr {$kind eq "n" ? "vdda" : "vssa"}]
    foreach side {-1 1} {
        set x [trunk_x $net $side]
        via1 $x $y
        via2 $x $y
        lappend ::spans($net,$x) $y
    }
}

# joins the two trunks of a two-sided net
proc bridge {net y} {
    set left [trunk_x $net -1]
    set right [trunk_x $net 1]
    rect m2 $left [expr {$y - 0.1}] $right [expr {$y + 0.1}]
    foreach x [list $left $right] {
        via2 $x $y
        lappend ::spans($net,$x) $y
    }
}

# left contact of a short centre NMOS at y to the tap row just drawn below it
proc source_to_tap {y_device} {
    global y
    rect m1 -0.9 [expr {$y_device - 0.15}] -0.105 [expr {$y_device + 0.15}]
    rect m1 -0.9 [expr {$y + 0.2}] -0.6 [expr {$y_device + 0.15}]
}

# Rows are stacked downwards from y = 0.
set y 0
proc next_row {half} {
    global y gap
    set y [expr {$y - $gap - $half}]
    return $y
}
proc end_row {half} {
    global y
    set y [expr {$y - $half}]
}

load comparator -silent
box values 0 0 0 0

# An n-well from the current row down to where end_well is called
proc start_well {} {
    global well_top y
    set well_top [expr {$y - 0.3}]
}
proc end_well {} {
    global well_top y edge
    rect nwell [expr {-$edge - 0.6}] [expr {$y - 0.5}] [expr {$edge + 0.6}] $well_top
    set y [expr {$y - 1.3}]
}

# preamplifier bias, tail and its switch
start_well
tap_row n [next_row 0.2]; end_row 0.2
set h [extent pfet_01v8 $enable_pw]
transistor pfet_01v8 $enable_pw $enable_l 0 [next_row $h] {vdda 0.3 both} {tail_en top} {enable_b -0.3}
end_row $h
set h [extent pfet_01v8 $switch_w]
transistor pfet_01v8 $switch_w $switch_l 0 [next_row $h] [list tail [expr {$switch_w / 4.0}]] {enable_b top} [list tail_top [expr {-$switch_w / 4.0}]]
end_row $h
set h [extent pfet_01v8 $bias_w]
transistor pfet_01v8 $bias_w $bias_l 0 [next_row $h] [list vdda [expr {$bias_w / 4.0}] both] {ibias top} [list ibias [expr {-$bias_w / 4.0}]]
end_row $h
tap_row n [next_row 0.2]; end_row 0.2
set h [extent pfet_01v8 $mirror_w]
transistor pfet_01v8 $mirror_w $mirror_l 0 [next_row $h] [list vdda [expr {$mirror_w / 7.0}] both] {ibias top} [list tail_top [expr {-$mirror_w / 7.0}]]
end_row $h
tap_row n [next_row 0.2]; end_row 0.2
end_well

# preamplifier loads and the switch driver's NMOS. The loads are too narrow for two
# vias, so each drain reaches its gate on metal1.
tap_row p [next_row 0.2]; end_row 0.2
set h [extent nfet_01v8_lvt $load_w]
set yl [next_row $h]
pair nfet_01v8_lvt $load_w $load_l $yl {{vssa 0} {pre_n top} {}} {{vssa 0} {pre_p top} {}}
set drain [expr {$inner + 0.145}]
set top [expr {$yl + $load_w / 2.0 + 0.275 + 0.115}]
rect m1 [expr {-$drain - 0.3}] $yl [expr {-$drain + 0.115}] $top
rect m1 [expr {$drain - 0.115}] $yl [expr {$drain + 0.3}] $top
end_row $h
set h [extent nfet_01v8 $enable_nw]
set yc [next_row $h]
transistor nfet_01v8 $enable_nw $enable_l 0 $yc {} {tail_en top} {enable_b 0}
end_row $h
tap_row p [next_row 0.2]; end_row 0.2
source_to_tap $yc
set y [expr {$y - 0.8}]

# Input pair: a common-centroid quad, A (inp) and B (inn) crossed over two rows,
# with a dummy at each end of a row. The dummies are tied to vdda on metal1.
start_well
tap_row n [next_row 0.2]; end_row 0.2
set spacing [expr {2 * ($pair_l / 2.0 + 0.29) + 0.82}]
set contact [expr {$pair_l / 2.0 + 0.145}]
set h [extent pfet_01v8 $pair_w]
set quad_top [expr {$y - $gap}]
foreach row {1 2} {
    set yq [next_row $h]
    foreach k {-3 3} {
        set x [expr {$k * $spacing / 2.0}]
        place pfet_01v8 $pair_w $pair_l $x $yq
        rect m1 [expr {$x - $contact - 0.115}] [expr {$yq + $pair_w / 2.0 - 0.2}] \
            [expr {$x + $contact + 0.115}] [expr {$yq + $pair_w / 2.0 + 0.32 + 0.115}]
        set outer [expr {$x + ($k < 0 ? -$contact : $contact)}]
        set to [trunk_x vdda $x]
        rect m1 [expr {min($outer, $to)}] [expr {$yq - 0.15}] [expr {max($outer, $to)}] [expr {$yq + 0.15}]
        via1 $to $yq
        via2 $to $yq
        lappend spans(vdda,$to) $yq
    }
    set x [expr {$spacing / 2.0}]
    if {$row == 1} {
        transistor pfet_01v8 $pair_w $pair_l -$x $yq [list pre_n [expr {$pair_w / 5.0}]] {inp bottom} [list tail [expr {-$pair_w / 5.0}]]
        transistor pfet_01v8 $pair_w $pair_l $x $yq [list tail [expr {-$pair_w / 5.0}]] {inn bottom} [list pre_p [expr {$pair_w / 5.0}]]
    } else {
        transistor pfet_01v8 $pair_w $pair_l -$x $yq [list pre_p [expr {0.3 * $pair_w}]] {inn bottom} [list tail [expr {-0.2 * $pair_w}]]
        transistor pfet_01v8 $pair_w $pair_l $x $yq [list tail [expr {-0.2 * $pair_w}]] {inp top} [list pre_n [expr {0.1 * $pair_w}]]
    }
    end_row $h
}
# both input trunks span the whole quad, so that each sees the same pre_p and pre_n
foreach net {inp inn} {lappend spans($net,$trunk($net)) $quad_top [expr {$y + 0.2}]}
tap_row n [next_row 0.2]; end_row 0.2

# StrongARM latch and SR latch, PMOS. The cross-coupled pairs of both latches sit
# on either side of the well's edge, which keeps the latch nodes short.
set h [extent pfet_01v8 2]
transistor pfet_01v8 2 0.15 0 [next_row $h] {vdda 0.6 both} {latch_clk top} {clk_b -0.6}
end_row $h
set h [extent pfet_01v8 4]
transistor pfet_01v8 4 0.15 0 [next_row $h] {vdda 1 both} {clk_b top} {sa_tail -1}
end_row $h
set h [extent pfet_01v8_lvt 12]
pair pfet_01v8_lvt 12 0.5 [next_row $h] {{side_p 2} {pre_n top} {sa_tail -2}} {{side_n 2} {pre_p top} {sa_tail -2}}
end_row $h
tap_row n [next_row 0.2]; end_row 0.2
set h [extent pfet_01v8 1]
pair pfet_01v8 1 0.15 [next_row $h] {{qb_mid 0.3} {outp top} {outn -0.3}} {{q_mid 0.3} {outn top} {outp -0.3}}
end_row $h
pair pfet_01v8 1 0.15 [next_row $h] {{vdda 0} {arm_p top} {qb_mid 0}} {{vdda 0} {arm_n top} {q_mid 0}}
end_row $h
set h [extent pfet_01v8 2]
pair pfet_01v8_lvt 2 0.5 [next_row $h] {{arm_p 0.5} {arm_n bottom} {side_p -0.5}} {{arm_n 0.5} {arm_p bottom} {side_n -0.5}}
end_row $h
tap_row n [next_row 0.2]; end_row 0.2
set bridge_y [expr {$y - 0.9}]
end_well

# Bridges of the latch outputs, which cross the centre line. Each has a neighbour of
# its own half on one side and its mirror partner's on the other, and the outer two
# are as far from the tap rows.
foreach net {outn arm_p arm_n outp} {
    bridge $net $bridge_y
    set y [expr {$bridge_y - 0.3}]
    set bridge_y [expr {$bridge_y - 0.75}]
}

# StrongARM latch and SR latch, NMOS
tap_row p [next_row 0.2]; end_row 0.2
set h [extent nfet_01v8 1]
pair nfet_01v8 1 0.5 [next_row $h] {{vssa 0} {arm_n top} {arm_p 0}} {{vssa 0} {arm_p top} {arm_n 0}}
end_row $h
set h [extent nfet_01v8 0.5]
pair nfet_01v8 0.5 0.15 [next_row $h] {{vssa 0} {clk_b top} {side_p 0}} {{vssa 0} {clk_b top} {side_n 0}}
end_row $h
pair nfet_01v8 0.5 0.15 [next_row $h] {{vssa 0} {clk_b top} {arm_p 0}} {{vssa 0} {clk_b top} {arm_n 0}}
end_row $h
pair nfet_01v8 0.5 0.15 [next_row $h] {{vssa 0} {arm_p top} {outn 0}} {{vssa 0} {arm_n top} {outp 0}}
end_row $h
pair nfet_01v8 0.5 0.15 [next_row $h] {{vssa 0} {outp top} {outn 0}} {{vssa 0} {outn top} {outp 0}}
end_row $h
# Too narrow for two vias in a row, so the source reaches the tap row below on metal1
# and the drain alone goes both ways, as in the tail switch driver.
set h [extent nfet_01v8 1]
set yc [next_row $h]
transistor nfet_01v8 1 0.15 0 $yc {} {latch_clk top} {clk_b 0}
end_row $h
tap_row p [next_row 0.2]; end_row 0.2
source_to_tap $yc

# Clock gate: the kit's and2_1 with a tap cell for its well, output pin X on the latch_clk trunk
set y [expr {$y - $gap - 3.0}]
set x0 [expr {[trunk_x latch_clk -1] - 2.07}]
box values [um $x0] [um $y] [um $x0] [um $y]
getcell sky130_fd_sc_hd__and2_1 child 0 0
box values [um [expr {$x0 + 2.30}]] [um $y] [um [expr {$x0 + 2.30}]] [um $y]
getcell sky130_fd_sc_hd__tapvpwrvgnd_1 child 0 0
set pin_y [expr {$y + 1.19}]
set trunk(clk) [expr {$x0 + 0.23}]
set trunk(en) [expr {$x0 + 1.15}]
foreach {net x} [list clk $trunk(clk) en $trunk(en) latch_clk [trunk_x latch_clk -1]] {
    box values [um [expr {$x - 0.085}]] [um [expr {$pin_y - 0.085}]] [um [expr {$x + 0.085}]] [um [expr {$pin_y + 0.085}]]
    sky130::mcon_draw
    via1 $x $pin_y
    via2 $x $pin_y
    lappend spans($net,$x) $pin_y
}
# the right latch_clk trunk runs as far down as the left one, which reaches the gate
lappend spans(latch_clk,[trunk_x latch_clk 1]) $pin_y
lappend spans(clk,$trunk(clk)) [expr {$y - 1.0}]
lappend spans(en,$trunk(en)) [expr {$y - 1.0}]
route vdda [expr {$x0 + 0.6}] [expr {$y + 2.72}]
route vssa [expr {$x0 + 1.4}] $y

# trunks
foreach key [array names spans] {
    lassign [split $key ,] net x
    set ys [lsort -real $spans($key)]
    rect m3 [expr {$x - 0.19}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.19}] [expr {[lindex $ys end] + 0.2}]
    set ends($net) [list $x [lindex $ys 0]]
}

# port labels on the trunks
foreach net {inp inn clk en tail_en ibias outp outn vdda vssa} {
    lassign $ends($net) x y0
    box values [um [expr {$x - 0.1}]] [um $y0] [um [expr {$x + 0.1}]] [um [expr {$y0 + 0.2}]]
    label $net center m3
}

# net names for the inner nodes that the benches probe
foreach net {pre_p pre_n arm_p arm_n latch_clk} {
    lassign $ends($net) x y0
    box values [um [expr {$x - 0.1}]] [um $y0] [um [expr {$x + 0.1}]] [um [expr {$y0 + 0.2}]]
    label $net center m3
}

file mkdir [file dirname $output]
gds write $output
quit -noprompt
