# lna_core: gain stage of dholna, drawn with the kit's device generators

# sizes, as in the schematic
set finger_w 4.0
set unit_l 0.15
set unit_fingers 6
set load_w 2.85
set load_l 4.0
set rb_l 6.0
set pad_w 11.5
set pad_l 11.5
set cc_w 22.0
set cc_l 22.0
set cc_nx 4
set cc_ny 4
set decap_w 30.0
set decap_l 30.0
set fc_finger_w 4.0
set fc_fingers 2

# row order, outside in mirror symmetry: A is M1 or M3, B is M2 or M4, D a dummy
set row_order {D B A B B A B B A B B A B B A B D}
set load_order {D B A B B A B D}

# floorplan
set pitch 6.0
set row_a 0.0
set row_b 9.0
set load_y 18.0
set gate_bus 3.5
set tracks {-1.6 -0.8 0.0 0.8 1.6}
set row_a_nets {rfin vss {} d2 d1}
set row_b_nets {d1 d2 outp vss outn}
set bus_w 0.5
set island_gap 0.3
set ring_w 1.5

# unit geometry as the generator draws it, about the unit's centre
set finger_pitch [expr {$unit_l + 0.33}]
set half_w [expr {$finger_w / 2.0}]
set tap_x 2.095
set ring_x [expr {$tap_x - 0.085}]
set tap_y [expr {$half_w + 0.87}]
set pad_y [expr {$half_w + 0.16}]
set link_x 1.75

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc cut {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    erase $layer
}

# vias centred on a point, with the directional surround on every side
proc via1 {x y {wx 0.26} {wy 0.26}} {
    set hx [expr {$wx / 2.0}]
    set hy [expr {$wy / 2.0}]
    rect m1 [expr {$x - $hx - 0.03}] [expr {$y - $hy - 0.03}] [expr {$x + $hx + 0.03}] [expr {$y + $hy + 0.03}]
    rect m2 [expr {$x - $hx - 0.03}] [expr {$y - $hy - 0.03}] [expr {$x + $hx + 0.03}] [expr {$y + $hy + 0.03}]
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

proc device {name generator params} {
    fresh $name
    sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] $params]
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
device core_unit sky130_fd_pr__nfet_01v8 [list w $finger_w l $unit_l nf $unit_fingers]
device core_fc sky130_fd_pr__nfet_01v8 [list w $fc_finger_w l $unit_l nf $fc_fingers]
device core_load sky130_fd_pr__res_high_po_2p85 [list w $load_w l $load_l nx [llength $load_order]]
device core_rb sky130_fd_pr__res_high_po_0p35 [list l $rb_l]
device core_cc sky130_fd_pr__cap_mim_m3_1 [list w $cc_w l $cc_l nx $cc_nx ny $cc_ny]
device core_decap_vcas sky130_fd_pr__cap_mim_m3_1 [list w $decap_w l $decap_l]
device core_decap_vg sky130_fd_pr__cap_mim_m3_1 [list w $decap_w l $decap_l]
device core_pad sky130_fd_pr__cap_mim_m3_1 [list w $pad_w l $pad_l]

fresh lna_core

# bus tracks run across the fingers of a row, one net each
proc track {row net} {
    global tracks row_a row_b row_a_nets row_b_nets
    set index [lsearch -exact [set row_${row}_nets] $net]
    return [expr {[set row_$row] + [lindex $tracks $index]}]
}

# one transistor unit: source, drain and body on their tracks, gate up, down or tied off
proc unit {cx row source drain body gate {gate_y 0}} {
    global unit_fingers finger_pitch pad_y tap_y ring_x link_x row_a row_b
    set cy [set row_$row]
    place core_unit $cx $cy
    for {set k 0} {$k <= $unit_fingers} {incr k} {
        set x [expr {$cx + ($k - $unit_fingers / 2.0) * $finger_pitch}]
        via1 $x [track $row [expr {$k % 2 ? $drain : $source}]]
    }
    set body_y [track $row $body]
    mcon [expr {$cx - $ring_x}] $body_y
    via1 [expr {$cx - $ring_x}] $body_y

    set first_bottom [expr {$cx - ($unit_fingers - 1) / 2.0 * $finger_pitch - 0.145}]
    set first_top [expr {$first_bottom + $finger_pitch}]
    set right [expr {$cx + $link_x + 0.28}]
    rect m1 $first_top [expr {$cy + $pad_y}] $right [expr {$cy + $pad_y + 0.23}]
    rect m1 $first_bottom [expr {$cy - $pad_y - 0.23}] $right [expr {$cy - $pad_y}]
    if {$gate eq "off"} {
        set x [expr {$cx + 0.5 * $finger_pitch}]
        rect li [expr {$x - 0.085}] [expr {$cy + $pad_y + 0.03}] [expr {$x + 0.085}] [expr {$cy + $tap_y}]
        rect li [expr {-$x + 2 * $cx - 0.085}] [expr {$cy - $tap_y}] [expr {-$x + 2 * $cx + 0.085}] [expr {$cy - $pad_y - 0.03}]
        return
    }
    set low [expr {min($cy - $pad_y - 0.23, $gate_y)}]
    set high [expr {max($cy + $pad_y + 0.23, $gate_y)}]
    rect m1 [expr {$cx + $link_x}] $low $right $high
    via1 [expr {$cx + $link_x + 0.14}] $gate_y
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
set row_left -2.3
set row_right [expr {($columns - 1) * $pitch + 2.3}]
set row_a_gate_top [expr {$row_a + $gate_bus}]
set row_a_gate_bottom [expr {$row_a - $gate_bus}]
set row_b_gate [expr {$row_b + $gate_bus}]

# one row of units in the order A (M1 or M3), B (M2 or M4), D (dummy)
proc unit_row {row a b} {
    global row_order pitch
    set index 0
    foreach kind $row_order {
        set cx [expr {$index * $pitch}]
        switch $kind {
            A {unit $cx $row {*}$a}
            B {unit $cx $row {*}$b}
            D {unit $cx $row vss vss vss off}
        }
        incr index
    }
}

# row A: M1 on rfin wells, M2 and the dummies on vss wells
unit_row a [list rfin d1 rfin top $row_a_gate_top] [list vss d2 vss bottom $row_a_gate_bottom]

# isolated p-wells: one deep n-well, an n-well ring and strips between the units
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

# row B: cascodes in the plain substrate
unit_row b [list d1 outp vss top $row_b_gate] [list d2 outn vss top $row_b_gate]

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

# buses of row B
bus [track b d1] [expr {$first_a - 2.3}] [expr {$last_a + 2.3}]
bus [track b d2] [expr {$first_b - 2.3}] [expr {$last_b + 2.3}]
bus [track b vss] $row_left $row_right
bus [track b outp] [expr {$first_a - 2.3}] [expr {$last_a + 2.3}]
bus [track b outn] [expr {$first_b - 2.3}] [expr {$last_b + 2.3}]
bus $row_b_gate [expr {min($first_a, $first_b) - 2.3}] [expr {max($last_a, $last_b) + 2.3}] 0.4

# d1, d2 and vss between the rows
foreach cx [column A] {jumper [expr {$cx + 1.85}] [track a d1] [track b d1]}
foreach cx [column B] {jumper [expr {$cx + 1.85}] [track a d2] [track b d2]}
foreach cx [column D] {jumper [expr {$cx + 1.85}] [track a vss] [track b vss]}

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

# decoupling and padding MIMs in a row above the loads, with their tails drawn in
# their own cells as for Cc, and the bottom plates joined on vss below them
set mim_base [expr {$load_y + $load_l / 2.0 + 5.0}]
set mim_tail [expr {$mim_base - 3.2}]
proc mim {cell w l x net_x net_y} {
    global mim_base mim_tail
    set y [expr {$mim_base + $l / 2.0 + 0.2}]
    load $cell
    rect m4 [expr {$net_x - $x - 0.2}] [expr {1.0 - $l / 2.0}] [expr {$net_x - $x + 0.2}] [expr {$mim_tail - $y}]
    rect m3 -0.3 [expr {-0.1 - $l / 2.0}] 0.3 [expr {$mim_tail - $y}]
    save $cell
    load lna_core
    place $cell $x $y
    rect m4 [expr {$net_x - 0.2}] $net_y [expr {$net_x + 0.2}] [expr {$mim_tail + 0.5}]
    via2 $net_x $net_y
    via3 $net_x $net_y
}
set cdc_x [expr {$decap_w / 2.0 - 3.0}]
set cdg_x [expr {($columns - 1) * $pitch - $decap_w / 2.0 + 3.0}]
set pad_x [expr {$cdg_x - $decap_w / 2.0 - $pad_w / 2.0 - 4.0}]
mim core_decap_vcas $decap_w $decap_l $cdc_x [expr {$cdc_x + 8.0}] $row_b_gate
mim core_decap_vg $decap_w $decap_l $cdg_x [expr {$cdg_x - 13.0}] $row_a_gate_top
mim core_pad $pad_w $pad_l $pad_x [expr {$pad_x - 1.0}] $outn_y
bus $outn_y $load_right [expr {$pad_x - 0.5}] 0.6
rect m3 [expr {$cdc_x - 0.3}] [expr {$mim_tail - 0.1}] [expr {$cdg_x + 0.3}] [expr {$mim_tail + 0.5}]
foreach x [list [expr {$load_x - 18.0}] [expr {$cdg_x - 14.0}]] {
    via2 $x [track b vss]
    rect m3 [expr {$x - 0.3}] [track b vss] [expr {$x + 0.3}] [expr {$mim_tail + 0.3}]
}

# ports in the order of the subcircuit, then the probed inner nets
set port_index 0
foreach {name layer x y} [list \
    rfin m2 [expr {$first_a - 1.5}] [track a rfin] \
    outp m2 [expr {$first_a - 1.5}] [track b outp] \
    outn m2 [expr {$first_b - 1.5}] [track b outn] \
    lp1 m2 [expr {$load_left + 0.5}] $lp1_y \
    lp2 m2 [expr {$load_left + 0.5}] $lp2_y \
    vg m2 [expr {$fc_x - 0.9}] $row_a_gate_top \
    vcas m2 [expr {$first_a - 1.5}] $row_b_gate \
    fc m1 [expr {$fc_link + 0.14}] $row_a \
    vdd m1 $vdd_x $row_a \
    vss m2 $row_left [track b vss]] {
    incr port_index
    pin $name $layer $x $y $port_index
}
pin g2 m2 [expr {$first_b - 1.5}] $row_a_gate_bottom 0
pin d1 m2 [expr {$first_a - 1.5}] [track a d1] 0
pin d2 m2 [expr {$first_b - 1.5}] [track a d2] 0

select top cell
save lna_core
gds write lna_core
quit -noprompt
