# Phacal comparator layout (magic -dnull -noconsole -rcfile sky130A.magicrc layout/comparator.tcl)

# preamplifier, W and L in um
set pair_w 8
set pair_l 1
set load_w 0.5
set load_l 8
set bias_w 1
set bias_l 1
set mirror_w 1
set mirror_l 1
set mirror_count 9
set switch_w 2
set switch_l 0.15
set enable_pw 1
set enable_nw 0.5
set enable_l 0.15

# StrongARM latch
set latch_input_w 5
set latch_input_l 0.5
set latch_tail_w 1
set latch_tail_l 0.15
set cross_pw 1
set cross_pl 0.5
set cross_nw 0.5
set cross_nl 0.5
set reset_w 0.42
set reset_l 0.15
set clock_pw 1
set clock_nw 0.84
set clock_l 0.15

# SR latch
set hold_pw 0.6
set hold_nw 0.42
set hold_l 0.15

# A wider device is split into equal parallel fingers. The quad keeps one finger a
# device up to 8 um, because two shorter ones had more wiring on pre_p, pre_n and the tail.
set finger_max 4
set quad_finger_max 8

set output build/gds/comparator.gds
file delete -force $output

# diffusion gaps between neighbours, across the centre line and beside an lvt device
set gap 0.6
set centre_gap 1.0
set lvt_gap 0.8

proc um {value} {return [format %.3fum $value]}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc via1 {x y} {
    box values [um [expr {$x - 0.13}]] [um [expr {$y - 0.13}]] [um [expr {$x + 0.13}]] [um [expr {$y + 0.13}]]
    sky130::via1_draw
}

proc via2 {x y} {
    box values [um [expr {$x - 0.14}]] [um [expr {$y - 0.14}]] [um [expr {$x + 0.14}]] [um [expr {$y + 0.14}]]
    sky130::via2_draw
}

proc mcon {x y} {
    box values [um [expr {$x - 0.085}]] [um [expr {$y - 0.085}]] [um [expr {$x + 0.085}]] [um [expr {$y + 0.085}]]
    sky130::mcon_draw
}

# via1 on a source or drain contact, whose metal1 runs vertically
proc contact_via {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc label_at {net layer x y} {
    box values [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $net center $layer
}

# device cells

# Splits a width into n equal fingers of at most finger_max, each on the 5 nm grid.
proc fingers {w {max {}}} {
    if {$max eq ""} {set max $::finger_max}
    set n [expr {max(1, int(ceil(double($w) / $max - 1e-9)))}]
    while {abs(round(double($w) / $n * 200) - double($w) / $n * 200) > 1e-6} {incr n}
    return [list $n [expr {round(double($w) / $n * 200) / 200.0}]]
}

# Draws a device cell once, with its gate contact on one side only or none, and
# measures where the generator put its diffusion and gate contact (or gate).
proc device_cell {type w l gate} {
    set name [string map {. p} "${type}_w${w}_l${l}_$gate"]
    if {![info exists ::shape($name)]} {
        load $name -silent
        set parameters [dict merge [sky130::sky130_fd_pr__${type}_defaults] \
            [list w $w l $l nf 1 m 1 guard 0 topc [expr {$gate eq "top"}] botc [expr {$gate eq "bottom"}]]]
        sky130::sky130_fd_pr__${type}_draw $parameters
        set diffusion [expr {[string match p* $type] ? "pdiff" : "ndiff"}]
        set found {}
        foreach layer [list $diffusion [expr {$gate eq "none" ? "poly" : "pc"}]] {
            select clear
            box values -100um -100um 100um 100um
            select area $layer
            lappend found {*}[lmap v [select bbox] {expr {$v * $::unit}}]
        }
        select clear
        set ::shape($name) $found
        load comparator -silent
    }
    return $name
}

# Places a device with its diffusion centred at (x, y) and records its terminals:
# the x of its left and right contacts, the y of its diffusion edges and its gate contact.
proc device {name type w l x y gate} {
    set cell [device_cell $type $w $l $gate]
    lassign $::shape($cell) dx1 dy1 dx2 dy2 gx1 gy1 gx2 gy2
    set ox [expr {$x - ($dx1 + $dx2) / 2.0}]
    set oy [expr {$y - ($dy1 + $dy2) / 2.0}]
    box values [um $ox] [um $oy] [um $ox] [um $oy]
    getcell $cell child 0 0
    set half [expr {($dx2 - $dx1) / 2.0}]
    set ::dev($name) [dict create x $x y $y w $w l $l \
        left [expr {$x - $half + 0.145}] right [expr {$x + $half - 0.145}] \
        top [expr {$y + $w / 2.0}] bottom [expr {$y - $w / 2.0}] \
        gx [expr {$ox + ($gx1 + $gx2) / 2.0}] gy [expr {$oy + ($gy1 + $gy2) / 2.0}] \
        gwidth [expr {$gx2 - $gx1}]]
    set ::extent [expr {max($::extent, abs($x) + $half + 0.2)}]
}

proc get {name key} {return [dict get $::dev($name) $key]}

# A short gate contact at x above a device drawn without one, returns its via1 pad.
# The generator's contact runs the whole gate length, which on the long load gates
# was 1.4 fF of wiring on each preamplifier output.
proc gate_head {name x} {
    set top [get $name top]
    set y [expr {$top + 0.275}]
    rect poly [expr {$x - 0.165}] $top [expr {$x + 0.165}] [expr {$top + 0.44}]
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    mcon $x $y
    via1 $x $y
    return [list $x $y]
}

# diffusion width of a device with a contact on each side
proc span {l} {return [expr {$l + 0.58}]}

# the contact on a side: left, right, inner (towards x = 0) or outer
proc side_x {name side} {
    switch $side {
        inner {set side [expr {[get $name x] < 0 ? "right" : "left"}]}
        outer {set side [expr {[get $name x] < 0 ? "left" : "right"}]}
    }
    return [get $name $side]
}

# via1 on a contact, returns the pad
proc pad {name side y} {
    set x [side_x $name $side]
    contact_via $x $y
    return [list $x $y]
}

# via1 on the gate contact, returns the pad
proc gate_pad {name} {
    set x [get $name gx]
    set y [get $name gy]
    via1 $x $y
    return [list $x $y]
}

# Gate contact on metal1 down or up to a routing track, with via1 there.
proc gate_track {name y} {
    set x [get $name gx]
    rect m1 [expr {$x - 0.13}] [get $name gy] [expr {$x + 0.13}] $y
    via1 $x $y
    return [list $x $y]
}

# contact metal1 continued from the diffusion edge to a supply rail
proc drop {name side y} {
    set x [side_x $name $side]
    set from [expr {$y > [get $name y] ? [get $name top] - 0.1 : [get $name bottom] + 0.1}]
    rect m1 [expr {$x - 0.115}] $from [expr {$x + 0.115}] $y
}

# metal1 across the diffusion gap between two contacts
proc contact_bar {first first_side second second_side y} {
    rect m1 [side_x $first $first_side] [expr {$y - 0.115}] [side_x $second $second_side] [expr {$y + 0.115}]
}

# metal1 joining the gate contacts of a row of fingers
proc gate_bar {names} {
    set xs [lmap name $names {get $name gx}]
    set y [get [lindex $names 0] gy]
    set half [expr {[get [lindex $names 0] gwidth] / 2.0}]
    set half [expr {max($half, 0.145)}]
    rect m1 [expr {[tcl::mathfunc::min {*}$xs] - $half}] [expr {$y - 0.115}] \
        [expr {[tcl::mathfunc::max {*}$xs] + $half}] [expr {$y + 0.115}]
}

# Joins pads on metal2 at their own height and, when they sit at several heights,
# through a metal3 riser at x. A short stub is drawn as tall as the via pads, since a
# thin one would leave a notch between them.
proc connect {net x pads} {
    foreach item $pads {
        lassign $item px py
        lappend at([format %.3f $py]) $px
    }
    set heights [lsort -real [array names at]]
    set several [expr {[llength $heights] > 1}]
    foreach y $heights {
        set xs $at($y)
        if {$several} {lappend xs $x}
        set lo [tcl::mathfunc::min {*}$xs]
        set hi [tcl::mathfunc::max {*}$xs]
        if {$hi - $lo > 0.001} {
            set half [expr {$hi - $lo < 0.8 ? 0.18 : 0.1}]
            rect m2 $lo [expr {$y - $half}] $hi [expr {$y + $half}]
        }
        if {$several} {via2 $x $y}
    }
    if {$several} {
        set lo [expr {[lindex $heights 0] - 0.2}]
        set hi [expr {[lindex $heights end] + 0.2}]
        if {$hi - $lo < 0.7} {set hi [expr {$lo + 0.7}]}
        rect m3 [expr {$x - 0.19}] $lo [expr {$x + 0.19}] $hi
    }
}

# tap rows and wells, drawn across the block once its width is known
proc tap_row {kind y} {lappend ::taps $kind $y}
proc well {top bottom} {lappend ::wells $top $bottom}

load comparator -silent
box values 0 0 1um 1um
set unit [expr {1.0 / [lindex [box values] 2]}]
box values 0 0 0 0
set extent 0

# Rows are placed from the top down. Each row's gate contacts face the routing that
# they need, and its supply contacts reach the tap row on the other side on metal1.

# enable inverter NMOS below the top substrate tap
set rail_a 0
tap_row p $rail_a
set top [expr {$rail_a - 0.7}]
set enable_x [expr {-([span $switch_l] / 2.0 + $gap + [span $enable_l] / 2.0)}]
device enable_n nfet_01v8 $enable_nw $enable_l $enable_x [expr {$top - $enable_nw / 2.0}] bottom
drop enable_n outer $rail_a

# Preamplifier bias row: tail switch on the centre line, enable PMOS on its left,
# gates at the top. The diode and the mirror fingers fill the row on both sides as
# far as the loads reach, and the rest go below the rail beside the upper quad row.
# The fingers are separate devices of one size, because a wider mirror finger against
# the narrow diode gives far less than the intended ratio.
set row_top [expr {[get enable_n gy] - 0.7 - 0.32}]
set well_top [expr {[get enable_n gy] - 0.2}]
device enable_p pfet_01v8 $enable_pw $enable_l $enable_x [expr {$row_top - $enable_pw / 2.0}] top
device switch pfet_01v8 $switch_w $switch_l 0 [expr {$row_top - $switch_w / 2.0}] top

# the loads set the half width of the block
set half_width [expr {$gap / 2.0 + [span $load_l]}]
set finger_span [expr {max([span $bias_l], [span $mirror_l])}]

# centres of fingers placed outward from an edge, up to the half width
proc outward {edge} {
    global gap finger_span half_width
    set xs {}
    set x [expr {$edge + $gap + $finger_span / 2.0}]
    while {$x + $finger_span / 2.0 <= $half_width + 1e-6} {
        lappend xs $x
        set x [expr {$x + $finger_span + $gap}]
    }
    return $xs
}

set left_slots [outward [expr {-$enable_x + [span $enable_l] / 2.0}]]
set right_slots [outward [expr {[span $switch_l] / 2.0}]]
device diode pfet_01v8 $bias_w $bias_l [lindex $right_slots 0] [expr {$row_top - $bias_w / 2.0}] top
set slots {}
for {set k 0} {$k < max([llength $left_slots], [llength $right_slots])} {incr k} {
    if {$k < [llength $left_slots]} {lappend slots l [expr {-[lindex $left_slots $k]}]}
    if {$k + 1 < [llength $right_slots]} {lappend slots r [lindex $right_slots [expr {$k + 1}]]}
}
set bias_group(l) {}
set bias_group(r) {diode}
set k 0
foreach {side x} $slots {
    if {$k == $mirror_count} break
    device mirror$k pfet_01v8 $mirror_w $mirror_l $x [expr {$row_top - $mirror_w / 2.0}] top
    lappend bias_group($side) mirror$k
    incr k
}
set row_bottom [expr {$row_top - max($enable_pw, $switch_w, $mirror_w, $bias_w)}]
set rail_b [expr {$row_bottom - 0.7}]
tap_row n $rail_b
drop enable_p outer $rail_b
drop diode inner $rail_b
foreach name [concat $bias_group(l) [lrange $bias_group(r) 1 end]] {drop $name outer $rail_b}

# tail_en on metal1 between the two inverter gates
set x [get enable_n gx]
rect m1 [expr {$x - 0.13}] [get enable_n gy] [expr {$x + 0.13}] [get enable_p gy]
label_at tail_en m1 $x [expr {([get enable_n gy] + [get enable_p gy]) / 2.0}]

set x [side_x enable_p inner]
connect enable_b $x [list [gate_pad switch] [pad enable_p inner [expr {$row_top - $enable_pw + 0.2}]] \
    [pad enable_n inner [get enable_n y]]]

# ibias: a gate bar on each side, joined on metal2 above the enable and switch gates
gate_bar $bias_group(l)
gate_bar $bias_group(r)
rect m1 [expr {[side_x diode outer] - 0.115}] [expr {[get diode top] - 0.1}] \
    [expr {[side_x diode outer] + 0.115}] [get diode gy]
label_at ibias m1 [get diode gx] [get diode gy]
set x1 [get [lindex $bias_group(l) 0] gx]
set x2 [get diode gx]
set y1 [get diode gy]
set y2 [expr {$y1 + 0.5}]
via1 $x1 $y1
via1 $x2 $y1
rect m2 [expr {$x1 - 0.13}] $y1 [expr {$x1 + 0.13}] [expr {$y2 + 0.13}]
rect m2 [expr {$x2 - 0.13}] $y1 [expr {$x2 + 0.13}] [expr {$y2 + 0.13}]
rect m2 [expr {$x1 - 0.13}] [expr {$y2 - 0.13}] [expr {$x2 + 0.13}] [expr {$y2 + 0.13}]

# tail_top on metal2 across the row, from the switch to the mirror drains
set tail_top_y [expr {$row_top - 0.3}]
set tail_top_pads [list [pad switch right $tail_top_y]]
foreach name [concat $bias_group(l) [lrange $bias_group(r) 1 end]] {
    lappend tail_top_pads [pad $name inner $tail_top_y]
}
set tail_pads [list [pad switch left [expr {$row_top - min(1.2, $switch_w / 2.0)}]]]

# Input quad: inp fingers (A) and inn fingers (B) crossed over two rows, A-B above
# and B-A below, with a dummy at each end of both rows. Each device of the schematic
# is one or more parallel fingers side by side. The gates of both rows face the
# channel between them, where inp and inn cross on metal2 and metal1.
lassign [fingers $pair_w $quad_finger_max] quad_n quad_f
set pitch [expr {[span $pair_l] + 0.82}]
proc quad_row {row left right gate y} {
    global quad_n quad_f pair_l pitch quad
    set quad($left$row) {}
    set quad($right$row) {}
    for {set k 0} {$k < $quad_n} {incr k} {
        set x [expr {$pitch / 2.0 + $k * $pitch}]
        device quad_$left${row}_$k pfet_01v8 $quad_f $pair_l -$x $y $gate
        device quad_$right${row}_$k pfet_01v8 $quad_f $pair_l $x $y $gate
        lappend quad($left$row) quad_$left${row}_$k
        lappend quad($right$row) quad_$right${row}_$k
    }
    set x [expr {$pitch / 2.0 + $quad_n * $pitch}]
    set dummy_gate [expr {$gate eq "top" ? "bottom" : "top"}]
    device dummy_l$row pfet_01v8 $quad_f $pair_l -$x $y $dummy_gate
    device dummy_r$row pfet_01v8 $quad_f $pair_l $x $y $dummy_gate
    foreach group [list $left$row $right$row] {gate_bar $quad($group)}
}
set quad_top [expr {$rail_b - 1.1}]
quad_row 1 a b bottom [expr {$quad_top - $quad_f / 2.0}]
set gate_upper [get quad_a1_0 gy]
set cross_y [expr {$gate_upper - 0.5}]
set gate_lower [expr {$cross_y - 0.5}]
quad_row 2 b a top [expr {$gate_lower - 0.32 - $quad_f / 2.0}]
set quad_bottom [get quad_a2_0 bottom]
set rail_q [expr {$quad_bottom - 0.32 - 0.75}]
tap_row n $rail_q
well $well_top [expr {$rail_q - 0.5}]

# Mirror fingers that did not fit in the bias row, beside the upper quad row with
# their gates at the bottom, sources up to the rail and drains to tail_top on a riser
set edge_x [expr {[get dummy_r1 x] + [span $pair_l] / 2.0}]
set side_slots {}
foreach x [outward $edge_x] {lappend side_slots l -$x r $x}
set side_group(l) {}
set side_group(r) {}
foreach {side x} $side_slots {
    if {$k == $mirror_count} break
    device mirror$k pfet_01v8 $mirror_w $mirror_l $x [expr {$rail_b - 0.7 - $mirror_w / 2.0}] bottom
    lappend side_group($side) mirror$k
    drop mirror$k outer $rail_b
    incr k
}
if {$k < $mirror_count} {error "no room for [expr {$mirror_count - $k}] mirror fingers"}
foreach side {l r} {
    set names $side_group($side)
    if {![llength $names]} continue
    # The riser's via2 lands beside a drain pad of the row, so the metal2 between
    # them is drawn as tall as the pads to leave no notch.
    set x [side_x [lindex $names 0] inner]
    set near [lindex [lsort -real -index 0 [lmap item $tail_top_pads {
        list [expr {abs([lindex $item 0] - $x)}] [lindex $item 0]}]] 0 1]
    rect m2 $x [expr {$tail_top_y - 0.18}] $near [expr {$tail_top_y + 0.18}]
    lappend tail_top_pads [list $x $tail_top_y]
    set pads [list [list $x $tail_top_y]]
    foreach name $names {lappend pads [pad $name inner [get $name y]]}
    connect tail_top $x $pads
    gate_bar $names
    set outer [lindex $names end]
    connect ibias [get $outer gx] [list [gate_pad [lindex $bias_group($side) end]] [gate_pad $outer]]
}
connect tail_top 0 $tail_top_pads

# dummies: gate, source and drain tied to vdda by one metal1 block
foreach {name rail} [list dummy_l1 $rail_b dummy_r1 $rail_b dummy_l2 $rail_q dummy_r2 $rail_q] {
    set from [expr {$rail > [get $name y] ? [get $name top] - 0.3 : [get $name bottom] + 0.3}]
    rect m1 [expr {[get $name left] - 0.115}] $from [expr {[get $name right] + 0.115}] $rail
}

# inp on metal2, inn on metal1
set x1 [get quad_a1_0 gx]
set x2 [get quad_a2_0 gx]
via1 $x1 $gate_upper
via1 $x2 $gate_lower
rect m2 [expr {$x1 - 0.13}] $gate_upper [expr {$x1 + 0.13}] [expr {$gate_lower - 0.13}]
rect m2 [expr {$x1 - 0.13}] [expr {$gate_lower - 0.13}] [expr {$x2 + 0.13}] [expr {$gate_lower + 0.13}]
set x1 [get quad_b1_0 gx]
set x2 [get quad_b2_0 gx]
rect m1 [expr {$x1 - 0.13}] [expr {$cross_y - 0.13}] [expr {$x1 + 0.13}] $gate_upper
rect m1 [expr {$x2 - 0.13}] [expr {$cross_y - 0.13}] [expr {$x1 + 0.13}] [expr {$cross_y + 0.13}]
rect m1 [expr {$x2 - 0.13}] $gate_lower [expr {$x2 + 0.13}] [expr {$cross_y + 0.13}]
label_at inp m2 0 $gate_lower
label_at inn m1 0 $cross_y

# The tail reaches the top of the upper row from the switch, and the source contacts
# of the upper row carry it down to a short riser across the channel to the lower row.
# A riser the height of the quad beside them only added wiring. Drains are at the
# bottom of each row, towards the loads.
set y1 [expr {[get quad_a1_0 bottom] + 0.3}]
set y2 [expr {$quad_bottom + 0.3}]
set channel_pads {}
foreach group {a1 b1} {
    foreach name $quad($group) {
        lappend tail_pads [pad $name inner [expr {[get $name top] - 0.3}]]
        lappend channel_pads [pad $name inner [expr {[get $name bottom] + 0.3}]]
    }
}
foreach group {a2 b2} {
    foreach name $quad($group) {lappend channel_pads [pad $name inner [expr {[get $name top] - 0.3}]]}
}
connect tail 0 $tail_pads
connect tail 0 $channel_pads
set pre_pads(pre_n,left) [lmap name $quad(a1) {pad $name outer $y1}]
set pre_pads(pre_p,right) [lmap name $quad(b1) {pad $name outer $y1}]
set pre_pads(pre_p,left) [lmap name $quad(b2) {pad $name outer $y2}]
set pre_pads(pre_n,right) [lmap name $quad(a2) {pad $name outer $y2}]

# Preamplifier loads, one a side, gate contacts at the top and sources to the tap row below
set y [expr {$rail_q - 1.275 - $load_w / 2.0}]
set x [expr {$gap / 2.0 + [span $load_l] / 2.0}]
device load_l nfet_01v8_lvt $load_w $load_l -$x $y none
device load_r nfet_01v8_lvt $load_w $load_l $x $y none
set rail_c [expr {[get load_l bottom] - 0.7}]
tap_row p $rail_c
drop load_l outer $rail_c
drop load_r outer $rail_c

# StrongARM input pair (gates at the top) and tail (gate at the bottom)
set rail_d1 [expr {$rail_c - 1.0}]
tap_row n $rail_d1
set row_top [expr {$rail_d1 - 0.75 - 0.32}]
lassign [fingers $latch_input_w] input_n input_f
set tail_f [expr {$latch_tail_w / 2.0}]
set height [expr {max($input_f, $tail_f)}]
set row_bottom [expr {$row_top - $height}]
set centre_x [expr {$centre_gap / 2.0 + [span $latch_tail_l] / 2.0}]
device tail_l pfet_01v8 $tail_f $latch_tail_l -$centre_x [expr {$row_bottom + $tail_f / 2.0}] bottom
device tail_r pfet_01v8 $tail_f $latch_tail_l $centre_x [expr {$row_bottom + $tail_f / 2.0}] bottom
set first_x [expr {$centre_x + [span $latch_tail_l] / 2.0 + $lvt_gap + [span $latch_input_l] / 2.0}]
foreach side {l r} sign {-1 1} {
    set input($side) {}
    for {set k 0} {$k < $input_n} {incr k} {
        set x [expr {$sign * ($first_x + $k * ([span $latch_input_l] + $gap))}]
        device input_$side$k pfet_01v8_lvt $input_f $latch_input_l $x [expr {$row_top - $input_f / 2.0}] top
        lappend input($side) input_$side$k
    }
    gate_bar $input($side)
}
set rail_d2 [expr {$row_bottom - 0.32 - 0.75}]
tap_row n $rail_d2
drop tail_l outer $rail_d1
drop tail_r outer $rail_d1

# sa_tail and the side nodes, on metal2 across the fingers
set overlap_top [expr {min($row_top, $row_bottom + $tail_f)}]
set overlap_bottom [expr {max($row_bottom, $row_top - $input_f)}]
set tail_y [expr {$overlap_bottom + 0.3}]
set side_y [expr {min($tail_y + 0.5, $row_top - 0.3)}]
set pads [list [pad tail_l inner $tail_y] [pad tail_r inner $tail_y]]
foreach name [concat $input(l) $input(r)] {lappend pads [pad $name inner $tail_y]}
connect sa_tail 0 $pads
foreach side {l r} net {side_p side_n} {
    set side_pads($net) [lmap name $input($side) {pad $name outer $side_y}]
}

# clock gate bar of the tail pair
gate_bar {tail_l tail_r}

# Latch row, PMOS: clock inverter, cross-coupled pair and SR latch pull-ups, gates at
# the bottom. Latch row, NMOS: clock inverter, resets, cross-coupled pair and SR latch
# pull-downs, gates at the top. Between them is a channel of six metal2 tracks.
set n_order {clock_n reset_arm cross_n reset_side hold_b hold_a}
set n_size [dict create clock_n [list [expr {$clock_nw / 2.0}] $clock_l] reset_arm [list $reset_w $reset_l] \
    cross_n [list $cross_nw $cross_nl] reset_side [list $reset_w $reset_l] \
    hold_b [list $hold_nw $hold_l] hold_a [list $hold_nw $hold_l]]
set x [expr {$centre_gap / 2.0}]
set previous {}
foreach name $n_order {
    lassign [dict get $n_size $name] w l
    if {$previous ne ""} {set x [expr {$x + $gap}]}
    set n_x($name) [expr {$x + [span $l] / 2.0}]
    set x [expr {$x + [span $l]}]
    set previous $name
}
# The PMOS gates sit between the NMOS gates, so that gate links never share an x.
set p_x(clock_p) $n_x(clock_n)
set p_x(cross_p) $n_x(cross_n)
set p_x(hold_pa) [expr {max(($n_x(reset_side) + $n_x(hold_b)) / 2.0, \
    $n_x(cross_n) + [span $cross_pl] / 2.0 + $lvt_gap + [span $hold_l] / 2.0)}]
set p_x(hold_pb) [expr {max(($n_x(hold_b) + $n_x(hold_a)) / 2.0, \
    $p_x(hold_pa) + [span $hold_l] + $gap)}]

set p_size [dict create clock_p [list [expr {$clock_pw / 2.0}] $clock_l pfet_01v8] \
    cross_p [list $cross_pw $cross_pl pfet_01v8_lvt] hold_pa [list $hold_pw $hold_l pfet_01v8] \
    hold_pb [list $hold_pw $hold_l pfet_01v8]]
set height 0
set low 100
foreach name [dict keys $p_size] {
    set height [expr {max($height, [lindex [dict get $p_size $name] 0])}]
    set low [expr {min($low, [lindex [dict get $p_size $name] 0])}]
}
set p_top [expr {$rail_d2 - 0.7}]
set p_bottom [expr {$p_top - $height}]
foreach name [dict keys $p_size] {
    lassign [dict get $p_size $name] w l type
    foreach side {l r} sign {-1 1} {
        device ${name}_$side $type $w $l [expr {$sign * $p_x($name)}] [expr {$p_bottom + $w / 2.0}] bottom
    }
}
set p_pad_y [expr {$p_bottom + $low / 2.0}]
well [expr {$rail_d1 + 0.5}] [expr {$p_bottom - 0.6}]

set track_1 [expr {$p_bottom - 0.32 - 0.6}]
for {set k 2} {$k <= 6} {incr k} {set track_$k [expr {$track_1 - ($k - 1) * 0.48}]}
set n_gate [expr {$track_6 - 0.6}]
set n_top [expr {$n_gate - 0.275}]
set height 0
set low 100
foreach name $n_order {
    set height [expr {max($height, [lindex [dict get $n_size $name] 0])}]
    set low [expr {min($low, [lindex [dict get $n_size $name] 0])}]
}
foreach name $n_order {
    lassign [dict get $n_size $name] w l
    foreach side {l r} sign {-1 1} {
        device ${name}_$side nfet_01v8 $w $l [expr {$sign * $n_x($name)}] [expr {$n_top - $w / 2.0}] top
    }
}
set n_pad_y [expr {$n_top - max($low / 2.0, 0.25)}]
set rail_e [expr {$n_top - $height - 0.7}]
tap_row p $rail_e

# supplies
foreach side {l r} {
    drop clock_p_$side outer $rail_d2
    drop hold_pa_$side inner $rail_d2
    foreach {name contact} {clock_n outer reset_arm inner cross_n outer reset_side inner hold_b inner hold_a outer} {
        drop ${name}_$side $contact $rail_e
    }
}

# SR latch series node and the joins of same-net neighbours
foreach side {l r} {
    contact_bar hold_pa_$side outer hold_pb_$side inner $p_pad_y
    contact_bar reset_arm_$side outer cross_n_$side inner $n_pad_y
    contact_bar hold_b_$side outer hold_a_$side inner $n_pad_y
}

# Clock: latch_clk joins the inverter gates on metal1 across the channel, clk_b runs
# on the centre line from the inverter drains to the tail gates. The reset gates take
# clk_b on metal2 right at their contacts, below the channel. On a channel track,
# their links crossed the tracks below it, and 0.16 fF more of clk_b on arm_n than on
# arm_p gave -1.9 mV of offset. clk_b reaches the reset gates at the height of the
# inverter drains, which leaves the NMOS gates free for the latch_clk risers. Risers
# up to the PMOS gates ran beside clk_b across the channel.
foreach side {l r} {
    set x [get clock_n_$side gx]
    rect m1 [expr {$x - 0.13}] [get clock_n_$side gy] [expr {$x + 0.13}] [get clock_p_$side gy]
}
label_at latch_clk m1 [get clock_n_l gx] $track_3
via1 0 [get tail_l gy]
set pads [list [list 0 [get tail_l gy]]]
foreach side {l r} {
    set x [get reset_arm_$side gx]
    set y [get reset_arm_$side gy]
    lappend pads [pad clock_p_$side inner $p_pad_y] [pad clock_n_$side inner $n_pad_y] [list $x $n_pad_y]
    gate_pad reset_arm_$side
    gate_pad reset_side_$side
    rect m2 [expr {$x - 0.13}] $n_pad_y [expr {$x + 0.13}] $y
    rect m2 $x [expr {$y - 0.1}] [get reset_side_$side gx] [expr {$y + 0.1}]
}
connect clk_b 0 $pads

# Latch nodes. Each side's column joins its PMOS and NMOS contacts through a metal3
# riser, and reaches the gates of the other side along its track, in the order
# outn, shield, arm_p, arm_n, shield, outp. The vssa shields are there because
# adjacent arm and output tracks gave 1.2 mV of offset at ff_1v98_85C: an output
# that flips while the arms still regenerate kicks them back, and which arm it
# kicks depends on the previous decision.
foreach side {l r} other {r l} arm {arm_p arm_n} out {outn outp} sign {-1 1} \
    arm_track [list $track_3 $track_4] out_track [list $track_1 $track_6] {
    set x [side_x cross_n_$side inner]
    set pads [list [pad cross_n_$side inner $n_pad_y] [pad cross_p_$side inner $p_pad_y] \
        [gate_track hold_pa_$side $arm_track] [gate_track hold_a_$side $arm_track]]
    set cx [get cross_p_$other gx]
    rect m1 [expr {$cx - 0.13}] [get cross_n_$other gy] [expr {$cx + 0.13}] [get cross_p_$other gy]
    lappend pads [gate_track cross_n_$other $arm_track]
    connect $arm $x $pads
    label_at $arm m3 $x [expr {($n_pad_y + $p_pad_y) / 2.0}]

    set x [side_x hold_b_$side outer]
    set pads [list [pad hold_b_$side outer $n_pad_y] [pad hold_pb_$side outer $p_pad_y] \
        [gate_track hold_pb_$other $out_track] [gate_track hold_b_$other $out_track]]
    connect $out $x $pads
    label_at $out m3 $x [expr {($n_pad_y + $p_pad_y) / 2.0}]
}

# side nodes: input pair drains, cross-coupled PMOS sources and resets
foreach side {l r} net {side_p side_n} {
    set x [expr {([side_x cross_n_$side outer] + [side_x reset_side_$side inner]) / 2.0}]
    lappend side_pads($net) [pad cross_p_$side outer $p_pad_y] [pad reset_side_$side outer $n_pad_y]
    connect $net $x $side_pads($net)
}

# Preamplifier outputs. Each has a riser outside the quad on its own side, from the
# drain of its upper quad finger down past its load to the StrongARM gates. The drain
# of its lower finger, on the other side, drops on a short stub to a track below the
# quad that crosses to the riser, pre_n on the upper track and pre_p on the lower one.
# Each stub reaches past both tracks, so both outputs cross the other's track once.
# The crossing is kept away from the StrongARM. Bridges just above its row put
# 0.05 fF more of sa_tail on one output, which gave 0.3 mV of offset.
set outer_x [get input_r0 gx]
set track_upper [expr {$quad_bottom - 0.3}]
set track_lower [expr {$track_upper - 0.45}]
foreach net {pre_n pre_p} side {l r} other {right left} sign {-1 1} track [list $track_upper $track_lower] {
    set x [expr {$sign * $outer_x}]
    set stub_x [lindex $pre_pads($net,$other) 0 0]
    set load load_$side
    set gx [expr {max([get $load gx] - [get $load gwidth] / 2.0 + 0.2, min($x, [get $load gx] + [get $load gwidth] / 2.0 - 0.2))}]
    set pads [concat $pre_pads($net,[expr {$side eq "l" ? "left" : "right"}]) [list [gate_head $load $gx] \
        [pad $load inner [get $load y]] [gate_pad input_${side}0] [list $stub_x $track]]]
    connect $net $x $pads
    connect $net $stub_x [concat $pre_pads($net,$other) [list [list $stub_x $track]]]
    rect m3 [expr {$stub_x - 0.19}] [expr {$track_lower - 0.2}] [expr {$stub_x + 0.19}] $track
    label_at $net m3 $x $track
}

# Clock gate: the kit's and2_1 with a tap cell for its well, output X on the centre
# line and latch_clk up to the inverter gates on a riser either side.
set gate_y [expr {$rail_e - 3.8}]
set x0 -2.07
box values [um $x0] [um $gate_y] [um $x0] [um $gate_y]
getcell sky130_fd_sc_hd__and2_1 child 0 0
box values [um [expr {$x0 + 2.30}]] [um $gate_y] [um [expr {$x0 + 2.30}]] [um $gate_y]
getcell sky130_fd_sc_hd__tapvpwrvgnd_1 child 0 0
set extent [expr {max($extent, 1.0)}]
set pin_y [expr {$gate_y + 1.19}]
foreach x [list [expr {$x0 + 0.23}] [expr {$x0 + 1.15}] 0] {
    mcon $x $pin_y
    rect m1 [expr {$x - 0.16}] [expr {$pin_y - 0.16}] [expr {$x + 0.16}] [expr {$pin_y + 0.16}]
}
label_at clk m1 [expr {$x0 + 0.23}] $pin_y
label_at en m1 [expr {$x0 + 1.15}] $pin_y
via1 0 $pin_y
foreach side {l r} {
    set x [get clock_n_$side gx]
    via1 $x [get clock_n_$side gy]
    connect latch_clk $x [list [list 0 $pin_y] [list $x [get clock_n_$side gy]]]
}

# Supply rails and wells across the block, and the straps at both edges that join
# the rails of each supply.
set edge [expr {$extent + 0.8}]
lappend rails(vdda) [expr {$gate_y + 2.72}]
lappend rails(vssa) $gate_y
foreach y [list $gate_y [expr {$gate_y + 2.72}]] {
    rect m1 [expr {-$edge - 0.3}] [expr {$y - 0.24}] [expr {$edge + 0.3}] [expr {$y + 0.24}]
}
foreach {kind y} $taps {
    set x1 [expr {-$edge - 0.3}]
    set x2 [expr {$edge + 0.3}]
    rect ${kind}sd $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect ${kind}sc [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    box values [um [expr {$x1 + 0.2}]] [um [expr {$y - 0.085}]] [um [expr {$x2 - 0.2}]] [um [expr {$y + 0.085}]]
    sky130::mcon_draw
    rect m1 [expr {$x1 + 0.1}] [expr {$y - 0.15}] [expr {$x2 - 0.1}] [expr {$y + 0.15}]
    lappend rails([expr {$kind eq "n" ? "vdda" : "vssa"}]) $y
}
foreach y [list $track_2 $track_5] {
    rect m2 [expr {-$edge + 0.8}] [expr {$y - 0.1}] [expr {$edge - 0.8}] [expr {$y + 0.1}]
    foreach sign {-1 1} {via2 [expr {$sign * ($edge - 0.8)}] $y}
}
foreach {top bottom} $wells {
    rect nwell [expr {-$edge - 0.6}] $bottom [expr {$edge + 0.6}] $top
}
foreach net {vdda vssa} x [list $edge [expr {$edge - 0.8}]] {
    set ys [lsort -real $rails($net)]
    foreach sign {-1 1} {
        foreach y $ys {
            via1 [expr {$sign * $x}] $y
            via2 [expr {$sign * $x}] $y
        }
        rect m3 [expr {$sign * $x - 0.19}] [expr {[lindex $ys 0] - 0.2}] \
            [expr {$sign * $x + 0.19}] [expr {[lindex $ys end] + 0.2}]
    }
    label_at $net m1 0 [lindex $rails($net) 0]
}

file mkdir [file dirname $output]
gds write $output
quit -noprompt
