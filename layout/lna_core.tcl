# lna_core: gain stage of dholna, drawn with the kit's device generators

# sizes, as in the schematic
set finger_w 4.0
set unit_l 0.15
set unit_fingers 6
set load_w 2.85
set load_l 4.0
set rb_l 6.0
set pad_w 13.2
set pad_l 11.5
set cc_w 22.0
set cc_l 22.0
set cc_nx 4
set cc_ny 4
set decap_w 30.0
set decap_l 30.0
set vcas_decap_l 40.0
set fc_finger_w 4.0
set fc_fingers 2
set inverter_n_w 0.42
set inverter_p_w 0.84
set gate_finger_w 4.0
set gate_n_fingers 2
set gate_p_fingers 36
set slow_w 0.42
set slow_l 1.0
set pulldown_w 1.0

# row A order, outside in mirror symmetry: A is M1, B is M2, D a dummy
set row_order {D B A B B A B B A B B A B B A B D}
# Row B in the same order: capitals stay on vcas, lower case are steering units
# drawn with their dump unit as one twelve-finger device, dump fingers outside.
set cascode_order {D b a b b a b B A B b a b b a b D}
set load_order {D B A B B A B D}

# floorplan
set pitch 6.0
set row_a 0.0
set row_b 9.0
set load_y 18.8
set gate_bus 3.5
set tracks {-1.6 -0.8 0.0 0.8 1.6}
set row_a_nets {rfin vss {} d2 d1}
set row_b_nets {{d1 vss} d2 outp vdd outn}
set bus_w 0.5
set island_gap 0.3
set ring_w 1.5
set driver_x -66.4
set driver_y 19.7
set mim_tail 25.8
set mim_base [expr {$mim_tail + 3.2}]

# unit geometry as the generator draws it, about the unit's centre
set finger_pitch [expr {$unit_l + 0.33}]
set half_w [expr {$finger_w / 2.0}]
set tap_y [expr {$half_w + 0.87}]
set pad_y [expr {$half_w + 0.16}]

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc cut {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    erase $layer
}

# vias centred on a point; via1 stretches its metals along y only, so that two
# of them fit the 0.44 um between the contacts of a single finger
proc via1 {x y {wx 0.26} {wy 0.26}} {
    set hx [expr {$wx / 2.0}]
    set hy [expr {$wy / 2.0}]
    rect m1 [expr {$x - $hx}] [expr {$y - $hy - 0.03}] [expr {$x + $hx}] [expr {$y + $hy + 0.03}]
    rect m2 [expr {$x - $hx}] [expr {$y - $hy - 0.03}] [expr {$x + $hx}] [expr {$y + $hy + 0.03}]
    rect via1 [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Magic puts via3 cuts on a fixed grid, so a minimum via3 can come out with no cut at all
proc via3 {x y} {
    rect m3 [expr {$x - 0.45}] [expr {$y - 0.45}] [expr {$x + 0.45}] [expr {$y + 0.45}]
    rect m4 [expr {$x - 0.45}] [expr {$y - 0.45}] [expr {$x + 0.45}] [expr {$y + 0.45}]
    rect via3 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
}

proc mcon {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# A .mag left by an earlier run would be loaded and drawn over, so each cell
# starts from nothing.
proc fresh {name} {
    file delete -force $name.mag
    load $name -silent
}

# each device cell keeps its guard ring box, in um, for placing the drivers
proc device {name generator params} {
    global ring
    fresh $name
    sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] $params]
    set ring($name) {}
    foreach value [property FIXED_BBOX] {lappend ring($name) [expr {$value * 0.005}]}
    save $name
}

proc place {name x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $name child 0 0 parent ${x}um ${y}um
}

proc pin {name layer x y index} {
    box [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $name FreeSans 0.2 0 0 0 c $layer
    if {$index > 0} {
        port make $index
    }
}

# device cells
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
device core_unit $nfet [list w $finger_w l $unit_l nf $unit_fingers]
device core_pair $nfet [list w $finger_w l $unit_l nf [expr {2 * $unit_fingers}]]
device core_fc $nfet [list w $fc_finger_w l $unit_l nf $fc_fingers]
device core_inverter_n $nfet [list w $inverter_n_w l $unit_l botc 0]
device core_inverter_p $pfet [list w $inverter_p_w l $unit_l botc 0]
device core_gate_n $nfet [list w $gate_finger_w l $unit_l nf $gate_n_fingers botc 0]
device core_gate_p $pfet [list w $gate_finger_w l $unit_l nf $gate_p_fingers botc 0]
device core_slow_pd $nfet [list w $slow_w l $slow_l botc 0]
device core_pulldown $nfet [list w $pulldown_w l $unit_l botc 0]
device core_load sky130_fd_pr__res_high_po_2p85 [list w $load_w l $load_l nx [llength $load_order]]
device core_rb sky130_fd_pr__res_high_po_0p35 [list l $rb_l]
device core_cc sky130_fd_pr__cap_mim_m3_1 [list w $cc_w l $cc_l nx $cc_nx ny $cc_ny]
foreach name {vcas_a vcas_b vcas_c} {
    device core_decap_$name sky130_fd_pr__cap_mim_m3_1 [list w $decap_w l $vcas_decap_l]
}
device core_decap_vg sky130_fd_pr__cap_mim_m3_1 [list w $decap_w l $decap_l]
device core_pad sky130_fd_pr__cap_mim_m3_1 [list w $pad_w l $pad_l]

fresh lna_core

# bus tracks run across the fingers of a row, one net each
proc track {row net} {
    global tracks row_a row_b row_a_nets row_b_nets
    set index 0
    foreach names [set row_${row}_nets] {
        if {$net in $names} {
            return [expr {[set row_$row] + [lindex $tracks $index]}]
        }
        incr index
    }
    error "no track for $net in row $row"
}

# One unit of six fingers, or a steering unit and its dump unit as one device of
# twelve. Groups lists the drain and gate bus of each six fingers, left to right;
# sources take the even strips. A gate of "off" ties a dummy's gates to its ring.
proc unit {cx row source body groups} {
    global unit_fingers finger_pitch pad_y tap_y row_a row_b
    set count [llength $groups]
    set fingers [expr {$count * $unit_fingers}]
    set half [expr {$fingers * $finger_pitch / 2.0}]
    set cy [set row_$row]
    set off [expr {[lindex $groups 0 1] eq "off"}]
    place [lindex {- core_unit core_pair} $count] $cx $cy

    for {set k 0} {$k <= $fingers} {incr k} {
        set net [expr {$k % 2 ? [lindex $groups [expr {$k / $unit_fingers}] 0] : $source}]
        via1 [expr {$cx - $half + $k * $finger_pitch}] [track $row $net]
    }

    # body: on its track at the ring's left side in row A, and for dummies with
    # their strips; on the vss bus under the ring in row B
    set tie_x [expr {$cx - $half - 0.57}]
    if {$row eq "a" || $off} {
        set y [track $row $body]
        mcon $tie_x $y
        via1 $tie_x $y
        if {$off} {rect m2 $tie_x [expr {$y - 0.16}] [expr {$cx + $half}] [expr {$y + 0.16}]}
    }
    if {$row eq "b"} {
        mcon $cx [expr {$cy - $tap_y}]
        via1 $cx [expr {$cy - $tap_y}]
    }

    # gate contacts alternate, odd fingers below and even ones above; each group's
    # two rows are joined by a link on its outer side, right for the last group
    set top [expr {$cy + $pad_y}]
    set bottom [expr {$cy - $pad_y - 0.23}]
    set index 0
    foreach group $groups {
        set gate_y [lindex $group 1]
        set first [expr {$cx - $half + ($index * $unit_fingers + 0.5) * $finger_pitch}]
        set last [expr {$first + ($unit_fingers - 1) * $finger_pitch}]
        if {$index == $count - 1} {
            set link [expr {$cx + $half + 0.31}]
            set outer [expr {$link + 0.28}]
            rect m1 [expr {$first + $finger_pitch - 0.145}] $top $outer [expr {$top + 0.23}]
            rect m1 [expr {$first - 0.145}] $bottom $outer [expr {$bottom + 0.23}]
        } else {
            set link [expr {$cx - $half - 0.31}]
            set outer [expr {$link - 0.28}]
            rect m1 $outer $top [expr {$last + 0.145}] [expr {$top + 0.23}]
            rect m1 $outer $bottom [expr {$last - $finger_pitch + 0.145}] [expr {$bottom + 0.23}]
        }
        if {$off} break
        rect m1 $link [expr {min($bottom, $gate_y)}] $outer [expr {max($top + 0.23, $gate_y)}]
        via1 [expr {($link + $outer) / 2.0}] $gate_y
        incr index
    }
    if {$off} {
        set x [expr {$cx + 0.5 * $finger_pitch}]
        rect li [expr {$x - 0.085}] [expr {$top + 0.03}] [expr {$x + 0.085}] [expr {$cy + $tap_y}]
        rect li [expr {-$x + 2 * $cx - 0.085}] [expr {$cy - $tap_y}] [expr {-$x + 2 * $cx + 0.085}] [expr {$bottom + 0.2}]
    }
}

proc bus {y x1 x2 {width 0}} {
    global bus_w
    if {$width == 0} {set width $bus_w}
    rect m2 $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc jumper {x y1 y2} {
    via2 $x $y1
    via2 $x $y2
    rect m3 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.19}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.19}]
}

proc column {kind} {
    global row_order pitch
    set result {}
    set index 0
    foreach entry $row_order {
        if {$entry eq $kind} {lappend result [expr {$index * $pitch}]}
        incr index
    }
    return $result
}

set columns [llength $row_order]
set row_right [expr {($columns - 1) * $pitch + 2.3}]
set row_a_gate_top [expr {$row_a + $gate_bus}]
set row_a_gate_bottom [expr {$row_a - $gate_bus}]

# row A: M1 on rfin wells, M2 and the dummies on vss wells
set index 0
foreach kind $row_order {
    set cx [expr {$index * $pitch}]
    switch $kind {
        A {unit $cx a rfin rfin [list [list d1 $row_a_gate_top]]}
        B {unit $cx a vss vss [list [list d2 $row_a_gate_bottom]]}
        D {unit $cx a vss vss {{vss off}}}
    }
    incr index
}

# isolated p-wells: one deep n-well, an n-well ring and strips between the units
set tap_x [expr {($unit_fingers / 2.0) * $finger_pitch + 0.655}]
set island_x [expr {$tap_x + $island_gap}]
set island_y [expr {$tap_y + $island_gap}]
set well_left [expr {-$island_x - $ring_w}]
set well_right [expr {($columns - 1) * $pitch + $island_x + $ring_w}]
set well_bottom [expr {$row_a - $island_y - $ring_w}]
set well_top [expr {$row_a + $island_y + $ring_w}]
rect nwell $well_left $well_bottom $well_right $well_top
for {set index 0} {$index < $columns} {incr index} {
    set cx [expr {$index * $pitch}]
    cut nwell [expr {$cx - $island_x}] [expr {$row_a - $island_y}] [expr {$cx + $island_x}] [expr {$row_a + $island_y}]
}
rect dnwell [expr {$well_left + 0.4}] [expr {$well_bottom + 0.4}] [expr {$well_right - 0.4}] [expr {$well_top - 0.4}]
foreach x [list [expr {$well_left + $ring_w / 2.0}] [expr {$well_right - $ring_w / 2.0}]] {
    set y1 [expr {$row_a - $island_y + 0.2}]
    set y2 [expr {$row_a + $island_y - 0.2}]
    rect nsd [expr {$x - 0.205}] $y1 [expr {$x + 0.205}] $y2
    rect li [expr {$x - 0.085}] [expr {$y1 + 0.04}] [expr {$x + 0.085}] [expr {$y2 - 0.04}]
    rect nsc [expr {$x - 0.085}] [expr {$y1 + 0.12}] [expr {$x + 0.085}] [expr {$y2 - 0.12}]
    rect m1 [expr {$x - 0.145}] [expr {$y1 + 0.1}] [expr {$x + 0.145}] [expr {$y2 - 0.1}]
    rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.16}] [expr {$x + 0.085}] [expr {$y2 - 0.16}]
}
set vdd_x [expr {$well_left + $ring_w / 2.0}]

# row B: cascodes in the plain substrate, centred on row A, a pair being six
# fingers wider than a unit
set cascode {}
set row_b_width 0.0
foreach kind $cascode_order {
    set fingers [expr {$kind in {a b} ? 2 * $unit_fingers : $unit_fingers}]
    set slot [expr {$pitch + ($fingers - $unit_fingers) * $finger_pitch}]
    lappend cascode [list $kind [expr {$row_b_width + $slot / 2.0}] [expr {$fingers * $finger_pitch / 2.0}]]
    set row_b_width [expr {$row_b_width + $slot}]
}
set shift [expr {($columns - 1) * $pitch / 2.0 - $row_b_width / 2.0}]
set row_b_left [expr {$shift + 0.7}]
set row_b_right [expr {$shift + $row_b_width - 0.7}]
set hg_y [expr {$row_b + $gate_bus}]
set lg_y [expr {$hg_y + 0.7}]
set vcas_y [expr {$lg_y + 0.7}]
set cascode_vss [expr {$row_b - $tap_y}]

set index 0
foreach entry $cascode {
    lassign $entry kind cx
    set cx [expr {$cx + $shift}]
    switch $kind {
        A {unit $cx b d1 vss [list [list outp $vcas_y]]}
        B {unit $cx b d2 vss [list [list outn $vcas_y]]}
        a - b {
            set source [expr {$kind eq "a" ? "d1" : "d2"}]
            set output [expr {$kind eq "a" ? "outp" : "outn"}]
            set groups [list [list vdd $lg_y] [list $output $hg_y]]
            if {$index > [llength $cascode] / 2} {set groups [lreverse $groups]}
            unit $cx b $source vss $groups
        }
        D {unit $cx b vss vss {{vss off}}}
    }
    incr index
}

# x span of the devices of some kinds in row B, out to their rings
proc span {kinds} {
    global cascode shift
    set x1 1e9
    set x2 -1e9
    foreach entry $cascode {
        lassign $entry kind cx half
        if {$kind ni $kinds} continue
        set x1 [expr {min($x1, $cx + $shift - $half - 0.86)}]
        set x2 [expr {max($x2, $cx + $shift + $half + 0.86)}]
    }
    return [list $x1 $x2]
}

set first_a [lindex [column A] 0]
set last_a [lindex [column A] end]
set first_b [lindex [column B] 0]
set last_b [lindex [column B] end]

# fast-charge switch and Rb, left of the wells
set rb_x [expr {$well_left - 1.0 - 0.825}]
set fc_x [expr {$rb_x - 0.825 - 0.6 - 1.135}]
place core_rb $rb_x $row_a
set rb_end [expr {$rb_l / 2.0 + 1.0}]
via1 $rb_x [expr {$row_a + $rb_end}]
via1 $rb_x [expr {$row_a - $rb_end}]
rect m2 [expr {$rb_x - 0.2}] $row_a_gate_top [expr {$rb_x + 0.2}] [expr {$row_a + $rb_end}]
rect m2 [expr {$rb_x - 0.2}] [expr {$row_a - $rb_end}] [expr {$rb_x + 0.2}] $row_a_gate_bottom
mcon [expr {$rb_x + 0.74}] [track a vss]
via1 [expr {$rb_x + 0.74}] [track a vss]

place core_fc $fc_x $row_a
via1 [expr {$fc_x - $finger_pitch}] [expr {$row_a - 1.5}]
via1 [expr {$fc_x + $finger_pitch}] [expr {$row_a - 1.5}]
via1 $fc_x [expr {$row_a + 1.5}]
rect m2 [expr {$fc_x - 0.65}] [expr {$row_a - 1.7}] [expr {$fc_x + 1.1}] [expr {$row_a - 1.3}]
rect m2 [expr {$fc_x + 0.7}] [expr {$row_a_gate_bottom}] [expr {$fc_x + 1.1}] [expr {$row_a - 1.3}]
rect m2 [expr {$fc_x - 1.1}] [expr {$row_a + 1.3}] [expr {$fc_x + 0.2}] [expr {$row_a + 1.7}]
rect m2 [expr {$fc_x - 1.1}] [expr {$row_a + 1.3}] [expr {$fc_x - 0.7}] [expr {$row_a_gate_top}]
set fc_link [expr {$fc_x - 1.07}]
rect m1 $fc_link [expr {$row_a - $pad_y - 0.23}] [expr {$fc_x - 0.095}] [expr {$row_a - $pad_y}]
rect m1 $fc_link [expr {$row_a + $pad_y}] [expr {$fc_x + 0.385}] [expr {$row_a + $pad_y + 0.23}]
rect m1 $fc_link [expr {$row_a - $pad_y - 0.23}] [expr {$fc_x - 0.79}] [expr {$row_a + $pad_y + 0.23}]
mcon [expr {$fc_x + 1.05}] [track a vss]
via1 [expr {$fc_x + 1.05}] [track a vss]

# buses of row A
bus [track a rfin] [expr {$first_a - 2.3}] [expr {$last_a + 2.3}]
bus [track a vss] [expr {$fc_x + 0.85}] $row_right
bus [track a d2] [expr {$first_b - 2.3}] [expr {$last_b + 2.3}]
bus [track a d1] [expr {$first_a - 2.3}] [expr {$last_a + 2.3}]
bus $row_a_gate_top [expr {$fc_x - 1.1}] [expr {$last_a + 2.3}] 0.4
bus $row_a_gate_bottom [expr {$fc_x + 0.7}] [expr {$last_b + 2.3}] 0.4

# buses of row B, with vss under the rings and the three gate buses above
bus [track b d1] {*}[span {a A}]
bus [track b d2] {*}[span {b B}]
bus [track b outp] {*}[span {a A}]
bus [track b outn] {*}[span {b B}]
bus [track b vdd] {*}[span {a b}]
bus $cascode_vss $row_b_left $row_b_right
foreach y [list $hg_y $lg_y $vcas_y] {bus $y $row_b_left $row_b_right 0.4}

# d1, d2 and vss between the rows, vdd from the well ring
foreach cx [column A] {jumper [expr {$cx + 1.85}] [track a d1] [track b d1]}
foreach cx [column B] {jumper [expr {$cx + 1.85}] [track a d2] [track b d2]}
foreach cx [column D] {jumper [expr {$cx + 1.85}] [track a vss] $cascode_vss}
via1 $vdd_x [expr {$row_a + 1.2}]
jumper $vdd_x [expr {$row_a + 1.2}] [track b vdd]

# Cc under row A. Its rfin and g2 tails are drawn in the array's own cell, so that
# lna_core covers no plate and Magic does not redraw the plates' cut arrays here.
set cc_pitch_x [expr {$cc_w + 3.06}]
set cc_half_x [expr {$cc_nx * $cc_pitch_x / 2.0 - 0.6}]
set cc_half_y [expr {$cc_ny * ($cc_l + 1.6) / 2.0}]
set cc_x [expr {($columns - 1) * $pitch / 2.0}]
set cc_top [expr {$row_a - 5.6}]
set cc_y [expr {$cc_top - $cc_half_y}]
set tail_end [expr {$row_a_gate_bottom + 0.4}]
set g2_tails {}
set rfin_tails {}
for {set index 0} {$index < $cc_nx} {incr index} {
    set x [expr {$cc_x - $cc_half_x + $index * $cc_pitch_x + ($cc_w + 0.4) / 2.0}]
    lappend g2_tails [expr {$x - 1.0}]
    lappend rfin_tails [expr {$x + 1.5}]
}

load core_cc
foreach x $rfin_tails {
    set x [expr {$x - $cc_x}]
    rect m3 [expr {$x - 0.2}] [expr {$cc_half_y - 1.1}] [expr {$x + 0.2}] [expr {$tail_end - $cc_y}]
}
foreach x $g2_tails {
    set x [expr {$x - $cc_x}]
    rect m4 [expr {$x - 0.2}] [expr {$cc_half_y - 1.4}] [expr {$x + 0.2}] [expr {$tail_end - $cc_y}]
}
save core_cc
load lna_core
place core_cc $cc_x $cc_y

bus [track a rfin] [expr {[lindex $rfin_tails 0] - 0.5}] [expr {[lindex $rfin_tails end] + 0.5}]
foreach x $rfin_tails {
    via2 $x [track a rfin]
    rect m3 [expr {$x - 0.2}] [expr {$tail_end - 0.5}] [expr {$x + 0.2}] [track a rfin]
}
foreach x $g2_tails {
    via2 $x $row_a_gate_bottom
    via3 $x $row_a_gate_bottom
}

# loads above row B, RL2 outside and RL1 inside, dummies tied to the guard ring
set load_x [expr {($columns - 1) * $pitch / 2.0}]
set load_pitch [expr {$load_w + 0.48}]
set load_count [llength $load_order]
place core_load $load_x $load_y
set head_low [expr {$load_l / 2.0 + 2.02}]
set head_high [expr {$load_l / 2.0 - 0.025}]
set outp_y [expr {$load_y - $load_l / 2.0 - 1.5}]
set outn_y [expr {$load_y - $load_l / 2.0 - 0.5}]
set lp1_y [expr {$load_y + $load_l / 2.0 + 0.5}]
set lp2_y [expr {$load_y + $load_l / 2.0 + 1.5}]
set ring_inner [expr {$load_count * $load_pitch / 2.0 + 0.24}]
set index 0
foreach kind $load_order {
    set x [expr {$load_x + ($index - ($load_count - 1) / 2.0) * $load_pitch}]
    switch $kind {
        A {
            via1 $x $outp_y 2.0 0.3
            via1 $x $lp1_y 2.0 0.3
            jumper [expr {$x - 1.3}] [track b outp] $outp_y
        }
        B {
            via1 $x $outn_y 2.0 0.3
            via1 $x $lp2_y 2.0 0.3
            jumper [expr {$x - 1.3}] [track b outn] $outn_y
        }
        D {
            set edge [expr {$x < $load_x ? -1 : 1}]
            set x1 [expr {$x + $edge * ($load_w / 2.0 - 0.2)}]
            set x2 [expr {$load_x + $edge * ($ring_inner + 0.05)}]
            foreach sign {-1 1} {
                set y1 [expr {$load_y + $sign * $head_low}]
                set y2 [expr {$load_y + $sign * $head_high}]
                rect li [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
            }
        }
    }
    incr index
}
set load_left [expr {$load_x - ($load_count / 2.0 - 1) * $load_pitch}]
set load_right [expr {$load_x + ($load_count / 2.0 - 1) * $load_pitch}]
bus $outp_y [expr {$load_left - 1.6}] [expr {$load_right}] 0.6
bus $outn_y [expr {$load_left - 1.6}] [expr {$load_right}] 0.6
bus $lp1_y [expr {$load_left}] [expr {$load_right}] 0.6
bus $lp2_y [expr {$load_left}] [expr {$load_right}] 0.6

# Drivers of the steering gates, the en inverter and the pull-downs, left of the
# loads. Every terminal drops in met3 to a met2 track of its net: the gate buses
# of row B, or the tracks of a channel above them.
set channel [dict create vcas_hg $hg_y vcas_lg $lg_y vcas $vcas_y]
set index 1
foreach net {vdd vss lg lg_b lg_buf en en_b} {
    dict set channel $net [expr {$vcas_y + $index * 0.7}]
    set reach($net) {}
    incr index
}
set cursor $driver_x

proc riser {net x y} {
    global channel reach
    set track [dict get $channel $net]
    via2 $x $y
    via2 $x $track
    rect m3 [expr {$x - 0.15}] $track [expr {$x + 0.15}] $y
    lappend reach($net) $x
}

# the next device of the driver row, its ring's lower contact row on driver_y;
# returns its origin and its ring's left and right edges
proc driver_place {cell} {
    global cursor driver_y ring
    lassign $ring($cell) x1 y1 x2 y2
    set cx [expr {$cursor - $x1}]
    set cy [expr {$driver_y - $y1 + 0.085}]
    place $cell $cx $cy
    return [list $cx $cy [expr {$cx + $x1}] [expr {$cx + $x2}]]
}

# body tie on the ring's lower contact row, then room to the next device
proc driver_body {cx right body} {
    global cursor driver_y
    mcon $cx $driver_y
    via1 $cx $driver_y
    riser $body $cx $driver_y
    set cursor [expr {$right + 2.6}]
}

# one transistor with its ring's lower contact row on driver_y: gate strapped to
# the left, drain to the left and source to the right in met2
proc driver {cell w l drain gate source body} {
    global ring
    lassign $ring($cell) x1 y1
    lassign [driver_place $cell] cx cy left right

    # With no lower gate contact the generator draws the channel low in its ring.
    set mid [expr {$cy + $y1 + $w / 2.0 + 0.475}]
    set xg [expr {$left - 1.3}]
    set gate_y [expr {$mid + $w / 2.0 + 0.3}]
    rect m1 $xg [expr {$gate_y - 0.1}] [expr {$cx + 0.145}] [expr {$gate_y + 0.1}]
    via1 $xg $gate_y
    riser $gate $xg $gate_y

    set xd [expr {$left - 0.55}]
    set xs [expr {$right + 0.55}]
    set contact [expr {$l / 2.0 + 0.145}]
    via1 [expr {$cx - $contact}] $mid
    via1 [expr {$cx + $contact}] $mid
    rect m2 $xd [expr {$mid - 0.16}] [expr {$cx - $contact + 0.13}] [expr {$mid + 0.16}]
    rect m2 [expr {$cx + $contact - 0.13}] [expr {$mid - 0.16}] $xs [expr {$mid + 0.16}]
    riser $drain $xd $mid
    riser $source $xs $mid

    driver_body $cx $right $body
}

# rectangles of one layer in a saved device cell, in um about its origin
proc mag_rects {cell layer} {
    set file [open $cell.mag]
    set inside 0
    set found {}
    while {[gets $file line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> name]} {
            set inside [expr {$name eq $layer}]
        } elseif {$inside && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            lappend found [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] \
                [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
        }
    }
    close $file
    return $found
}

# A transistor of several fingers, placed as driver places one. The generator
# centres its channel and alternates the gate contacts above and below, so the
# gates are strapped in met1 on both sides and the straps joined in met2 at the
# left. Drains take the odd strips to a met2 bar on the left, sources the even
# ones to a bar on the right.
proc driver_fingers {cell w drain gate source body} {
    lassign [driver_place $cell] cx cy left right

    set columns {}
    set gates {}
    foreach r [mag_rects $cell viali] {
        lassign $r rx1 ry1 rx2 ry2
        set x [expr {$cx + ($rx1 + $rx2) / 2.0}]
        set y [expr {($ry1 + $ry2) / 2.0}]
        if {abs($y) < $w / 2.0} {
            lappend columns $x
        } elseif {abs($y) < $w / 2.0 + 0.6} {
            lappend gates $x
        }
    }
    set columns [lsort -real -unique $columns]
    set gate_end [expr {[lindex [lsort -real $gates] end] + 0.145}]

    set xg [expr {$left - 1.3}]
    foreach side {1 -1} {
        set ya [expr {$cy + $side * ($w / 2.0 + 0.205)}]
        set yb [expr {$cy + $side * ($w / 2.0 + 0.39)}]
        rect m1 [expr {$xg - 0.13}] $ya $gate_end $yb
        via1 $xg [expr {($ya + $yb) / 2.0}]
    }
    set gate_y [expr {$cy + $w / 2.0 + 0.3}]
    rect m2 [expr {$xg - 0.13}] [expr {$cy - $w / 2.0 - 0.3}] [expr {$xg + 0.13}] $gate_y
    riser $gate $xg $gate_y

    set xd [expr {$left - 0.55}]
    set xs [expr {$right + 0.55}]
    set yd [expr {$cy + $w / 4.0}]
    set ys [expr {$cy - $w / 4.0}]
    set drains {}
    set sources {}
    set index 0
    foreach x $columns {
        if {$index % 2} {lappend drains $x} else {lappend sources $x}
        incr index
    }
    foreach x $drains {via1 $x $yd}
    foreach x $sources {via1 $x $ys}
    rect m2 $xd [expr {$yd - 0.16}] [expr {[lindex $drains end] + 0.13}] [expr {$yd + 0.16}]
    rect m2 [expr {[lindex $sources 0] - 0.13}] [expr {$ys - 0.16}] $xs [expr {$ys + 0.16}]
    riser $drain $xd $yd
    riser $source $xs $ys

    driver_body $cx $right $body
}

# lg inverter and its complement
driver core_inverter_n $inverter_n_w $unit_l lg_b lg vss vss
driver core_inverter_p $inverter_p_w $unit_l lg_b lg vdd vdd
driver core_inverter_n $inverter_n_w $unit_l lg_buf lg_b vss vss
driver core_inverter_p $inverter_p_w $unit_l lg_buf lg_b vdd vdd

# transmission gates from vcas, the PMOS halves in n-wells on vcas, and the slow
# pull-downs
driver_fingers core_gate_n $gate_finger_w vcas_hg lg_b vcas vss
driver_fingers core_gate_p $gate_finger_w vcas_hg lg_buf vcas vcas

driver core_slow_pd $slow_w $slow_l vcas_hg lg_buf vss vss
driver core_slow_pd $slow_w $slow_l vcas_lg lg_b vss vss

# room for vdd's drop to row B, which must land over the steering units
set vdd_drop [expr {$cursor + 1.4}]
set cursor [expr {$cursor + 3.7}]
driver_fingers core_gate_p $gate_finger_w vcas_lg lg_b vcas vcas
driver_fingers core_gate_n $gate_finger_w vcas_lg lg_buf vcas vss

# en inverter and the pull-downs
driver core_inverter_n $inverter_n_w $unit_l en_b en vss vss
driver core_inverter_p $inverter_p_w $unit_l en_b en vdd vdd
driver core_pulldown $pulldown_w $unit_l vcas_hg en_b vss vss
driver core_pulldown $pulldown_w $unit_l vcas_lg en_b vss vss

# channel vdd down to row B's vdd track, vss out to the MIMs' vss drop
set vss_drop [expr {$cursor + 3.5}]
jumper $vdd_drop [dict get $channel vdd] [track b vdd]
lappend reach(vdd) $vdd_drop
via2 $vss_drop [dict get $channel vss]
lappend reach(vss) $vss_drop
foreach net [array names reach] {
    set xs [lsort -real $reach($net)]
    bus [dict get $channel $net] [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}] 0.4
}

# MIMs with their tails drawn in their own cells, as for Cc: the bottom plate in
# met3 to the vss bar at mim_tail, the top plate down in met4 to its net
proc mim {cell l x y net_x net_y} {
    global mim_tail
    set below [expr {-$l / 2.0 - 1.0}]
    set plate [expr {$mim_tail < $y ? -$l / 2.0 - 0.1 : $l / 2.0 + 0.1}]
    load $cell
    rect m4 [expr {$net_x - $x - 0.2}] [expr {1.0 - $l / 2.0}] [expr {$net_x - $x + 0.2}] $below
    rect m3 -0.3 $plate 0.3 [expr {$mim_tail - $y}]
    save $cell
    load lna_core
    place $cell $x $y
    rect m4 [expr {$net_x - 0.2}] $net_y [expr {$net_x + 0.2}] [expr {$y + $below + 0.2}]
    via2 $net_x $net_y
    via3 $net_x $net_y
}

# decoupling in a row over the drivers and loads, as wide as row B: three
# taller units on vcas and vg's; vg's tail comes down between two jumpers of row A
set decap_half [expr {$decap_w / 2.0 + 0.93}]
set decap_first [expr {$row_b_left - 0.7 + $decap_half}]
set decap_step [expr {($row_b_right - $row_b_left + 1.4 - 2 * $decap_half) / 3.0}]
set decap_x {}
foreach step {0 1 2 3} {lappend decap_x [expr {$decap_first + $step * $decap_step}]}
lassign $decap_x vcas_a_x vcas_b_x vg_x vcas_c_x
proc decap_y {l} {
    global mim_base
    return [expr {$mim_base + $l / 2.0 + 0.2}]
}
mim core_decap_vcas_a $vcas_decap_l $vcas_a_x [decap_y $vcas_decap_l] [expr {$vcas_a_x - 12.0}] $vcas_y
mim core_decap_vcas_b $vcas_decap_l $vcas_b_x [decap_y $vcas_decap_l] [expr {$vss_drop - 2.0}] $vcas_y
mim core_decap_vg $decap_l $vg_x [decap_y $decap_l] [expr {11 * $pitch + 4.85}] $row_a_gate_top
mim core_decap_vcas_c $vcas_decap_l $vcas_c_x [decap_y $vcas_decap_l] [expr {$vcas_c_x + 10.0}] $vcas_y

# outn padding under the row's right end, on row B's outn track. It hangs 1.5 um
# under the vss bar and keeps 1.34 um of MIM spacing to the via on the track, so
# pad_l can grow to about 11.8 um only; trim with pad_w.
set pad_x [expr {$last_b - 4.0}]
set padding_y [expr {$mim_tail - 1.6 - $pad_l / 2.0}]
mim core_pad $pad_l $pad_x $padding_y [expr {$pad_x - 1.0}] [track b outn]

# vss bar and its drops to row B's vss bus
set bar_right [expr {$vcas_c_x + 3.0}]
rect m3 [expr {$vcas_a_x - 0.3}] [expr {$mim_tail - 0.1}] $bar_right [expr {$mim_tail + 0.5}]
foreach x [list $vss_drop $bar_right] {
    via2 $x $cascode_vss
    rect m3 [expr {$x - 0.3}] $cascode_vss [expr {$x + 0.3}] [expr {$mim_tail + 0.3}]
}

# ports in the order of the subcircuit, then the probed inner nets
set port_index 0
foreach {name layer x y} [list \
    rfin m2 [expr {$first_a - 1.5}] [track a rfin] \
    outp m2 [expr {[lindex [span {a A}] 0] + 0.5}] [track b outp] \
    outn m2 [expr {[lindex [span {b B}] 0] + 0.5}] [track b outn] \
    lp1 m2 [expr {$load_left + 0.5}] $lp1_y \
    lp2 m2 [expr {$load_left + 0.5}] $lp2_y \
    vg m2 [expr {$fc_x - 0.9}] $row_a_gate_top \
    vcas m2 [expr {$row_b_left + 0.3}] $vcas_y \
    fc m1 [expr {$fc_link + 0.14}] $row_a \
    lg m2 [expr {[lindex [lsort -real $reach(lg)] 0] - 0.1}] [dict get $channel lg] \
    en m2 [expr {[lindex [lsort -real $reach(en)] 0] - 0.1}] [dict get $channel en] \
    vdd m1 $vdd_x $row_a \
    vss m2 [expr {$row_b_left + 0.3}] $cascode_vss] {
    incr port_index
    pin $name $layer $x $y $port_index
}
pin g2 m2 [expr {$first_b - 1.5}] $row_a_gate_bottom 0
pin d1 m2 [expr {$first_a - 1.5}] [track a d1] 0
pin d2 m2 [expr {$first_b - 1.5}] [track a d2] 0
pin vcas_hg m2 [expr {$row_b_left + 0.3}] $hg_y 0
pin vcas_lg m2 [expr {$row_b_left + 0.3}] $lg_y 0

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "lna_core: %.2f by %.2f um, %.0f um2" [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}] \
    [expr {($x2 - $x1) * ($y2 - $y1) * 0.005 * 0.005}]]
save lna_core
gds write lna_core
quit -noprompt
