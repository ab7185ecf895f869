# lna_bias: four rows of kit devices, each over its own channel of met3 tracks, MIMs over the bottom row

# sizes from circuits/lna_bias.spice: total width, length and fingers
array set size {
    xmen_n {1 0.15 1}      xmen_p {2 0.15 1}
    xmbuf_n {1 0.15 1}     xmbuf_p {2 0.15 1}
    xmlp_n {1 0.15 1}      xmlp_p {2 0.15 1}
    xmn1 {4 0.15 1}        xmn4 {64 0.15 16}
    xmnm {32 2 8}          xmns {32 2 8}
    xmrs {96 0.15 24}
    xmsu_pull {0.42 8 1}   xmsu_sense {1 0.15 1}
    xmsu_off {0.42 0.15 1} xmsu_kick {1 0.15 1}
    xmrc {8 0.15 2}        xmr {8 0.15 2}
    xmvc {64 0.15 16}      xmvd {192 0.15 48}
    xmoff_p1 {1 0.15 1}    xmoff_p4 {1 0.15 1}
    xmoff_ng {1 0.15 1}    xmoff_nm {1 0.15 1}
    xmoff_vg {4 0.15 1}    xmoff_vcas {2 0.15 1}
    xmtc {1 0.35 1}        xmtc_lp {0.5 0.35 1}
    xmtsw {1 0.15 1}       xmtr {8 0.15 2}
    xmti1_n {0.42 0.5 1}   xmti1_p {0.42 0.5 1}
    xmti2_n {0.42 0.15 1}  xmti2_p {0.84 0.15 1}
    xmti3_n {1 0.15 1}     xmti3_p {2 0.15 1}
}
set mirror_unit {8 0.35 8}
set rb_l 15.7
set rp_l 14
set rx_l 8
set rtc_l 130
set rtc_pieces 5
set rtc_lp_l 260
set rtc_lp_pieces 10
set cng_side 32
set ct_side 28

# RB fingers from left to right, each as its top and bottom net
# The switched pairs f, g and h sit at the centre and near the quarters, so
# both groups share a centroid. Pair c straddles g and takes a track for its middle.
set rb_order {
    {src4 rb_a} {rb_a vss} {src4 rb_f} {rb_f rb_switch}
    {src4 rb_b} {rb_b vss} {src4 rb_c} {src4 rb_g}
    {rb_g rb_switch} {rb_c vss} {src4 rb_d} {rb_d vss}
    {src4 rb_h} {rb_h rb_switch} {src4 rb_e} {rb_e vss}
}

# channel tracks of each row, from the row down
# Row 1 keeps vss nearest, so that the MIM bottom plates reach it directly, and
# the ports at the bottom edge.
set channel(1) {vss en_b en_buf lp_b p1 p4 nm ng start timer stc_lp_top timer_inv timer_buf en lp vg vcas fc vdd}
set channel(2) {vss src4 rb_c rb_switch lp_b vg replica_drain vcas vcas_foot}
set channel(3) {vss vdd p1 p4 ng nm src4}
set channel(4) {vss vdd p1 p4 vg nm ng vcas}
set rows {1 2 3 4}

set grid 0.005
set track_pitch 0.9
set track_height 0.6
set channel_top 3.0
set local_depth 1.5
set row_gap 1.0
set strap_space 0.4
array set strap_width {vss 1.2 vdd 1.2}

proc on_grid {x} {
    global grid
    return [expr {round($x / $grid) * $grid}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

# Vias are centred on the grid first: a cut that rounds below its minimum size
# is dropped from the GDS without a DRC error. via1 has both metals stretched
# along y, so that it fits a 0.23 um contact strip.
proc via1 {x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

# a contact of half-width hx and half-height hy, drawn by the kit's own procedure
proc contact {draw hx hy x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    box values [on_grid [expr {$x - $hx}]]um [on_grid [expr {$y - $hy}]]um \
        [on_grid [expr {$x + $hx}]]um [on_grid [expr {$y + $hy}]]um
    sky130::${draw}_draw
}

proc via2 {x y} {contact via2 0.14 0.14 $x $y}
proc via3 {x y {hx 0.16}} {contact via3 $hx 0.16 $x $y}
proc mcon {x y} {contact mcon 0.085 0.085 $x $y}

# rectangles of one layer in a saved cell, in um
proc mag_rects {cell layer} {
    global grid cell_dir
    set file [open [file join $cell_dir $cell.mag]]
    set inside 0
    set found {}
    while {[gets $file line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> name]} {
            set inside [expr {$name eq $layer}]
        } elseif {$inside && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            lappend found [list [expr {$x1 * $grid}] [expr {$y1 * $grid}] \
                [expr {$x2 * $grid}] [expr {$y2 * $grid}]]
        }
    }
    close $file
    return $found
}

# one kit device in a cell of its own, drawn once for each size
proc device_cell {type params} {
    global cell_dir
    set name bias_[string map {sky130_fd_pr__ {}} $type]
    foreach key [lsort [dict keys $params]] {
        append name _${key}[string map {. p} [format %g [dict get $params $key]]]
    }
    if {[lsearch [cellname list allcells] $name] < 0} {
        load $name -silent
        box values 0 0 0 0
        sky130::${type}_draw [dict merge [sky130::${type}_defaults] $params]
        cellname filepath $name $cell_dir
        save
        load lna_bias
    }
    return $name
}

proc guard_box {cell} {
    global grid
    set values {}
    load $cell
    foreach v [property FIXED_BBOX] {lappend values [expr {$v * $grid}]}
    load lna_bias
    return $values
}

proc top_edge {} {
    global grid
    select top cell
    set top [expr {[lindex [box values] 3] * $grid}]
    select clear
    return $top
}

# A row's devices sit with their guard rings on y = row_y, and its channel of
# tracks lies below. Risers: each terminal drops a met2 line to its net's track.
set risers {}

proc start_row {index x} {
    global row row_y row_base cursor channel track_y track_x1 track_x2
    global track_pitch track_height channel_top row_gap
    set row $index
    if {$index == 1} {
        set row_y 0.0
    } else {
        set depth [expr {$channel_top + ([llength $channel($index)] - 1) * $track_pitch + 0.1 + $track_height / 2}]
        set row_y [expr {[top_edge] + $row_gap + $depth}]
    }
    set row_base($index) $row_y

    # The vss track joins wide plates, so the next track keeps 0.4 um.
    set number 0
    foreach net $channel($index) {
        set track_y($index,$net) [expr {$row_y - $channel_top - $number * $track_pitch - ($number > 0 ? 0.1 : 0)}]
        set track_x1($index,$net) 1e9
        set track_x2($index,$net) -1e9
        incr number
    }
    set cursor $x
}

proc riser {net x y} {
    global risers row
    lappend risers [list $row $net $x $y]
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [on_grid $x]um [on_grid $y]um
}

# A MOS with its guard ring bottom on the row. Gates are strapped in met1 on both
# contact rows, drains and sources in met2 bars, and the ring in met1 at its bottom.
proc mos_drawn {type w l nf drain gate source body} {
    global cursor row_y
    set params [dict create w $w l $l nf $nf viagb 100]
    set cell [device_cell sky130_fd_pr__${type}_01v8 $params]
    lassign [guard_box $cell] gx1 gy1 gx2 gy2
    set cx [expr {$cursor - $gx1}]
    set cy [expr {$row_y - $gy1}]
    place $cell $cx $cy
    set left [expr {$cx + $gx1}]
    set right [expr {$cx + $gx2}]
    set xg [expr {$left - 1.2}]
    set xd [expr {$left - 0.6}]
    set xs [expr {$right + 0.6}]

    # contact columns and gate contacts
    set columns {}
    set fingers {}
    foreach r [mag_rects $cell viali] {
        lassign $r x1 y1 x2 y2
        set yc [expr {($y1 + $y2) / 2.0}]
        if {abs($yc) < $w / 2.0} {
            lappend columns [expr {$cx + ($x1 + $x2) / 2.0}]
        } elseif {abs($yc) < $w / 2.0 + 0.6} {
            lappend fingers [expr {$cx + ($x1 + $x2) / 2.0}]
        }
    }
    set columns [lsort -real -unique $columns]
    set fingers [lsort -real -unique $fingers]

    # gate straps, top and bottom
    set gate_end [expr {[lindex $fingers end] + 0.145}]
    foreach side {1 -1} {
        set y1 [expr {$cy + $side * ($w / 2.0 + 0.205)}]
        set y2 [expr {$cy + $side * ($w / 2.0 + 0.39)}]
        rect m1 [expr {$xg - 0.13}] [expr {min($y1, $y2)}] $gate_end [expr {max($y1, $y2)}]
        via1 $xg [expr {($y1 + $y2) / 2.0}]
    }
    riser $gate $xg [expr {$cy + $w / 2.0 + 0.3}]

    # sources on the even columns, so they take both ends; a single finger has its drain on the left
    if {$nf == 1} {
        set yd $cy
        set ys $cy
    } else {
        set yd [expr {$cy + $w / 4.0}]
        set ys [expr {$cy - $w / 4.0}]
    }
    set drains {}
    set sources {}
    set index 0
    foreach x $columns {
        if {$index % 2 == 1} {lappend drains $x} else {lappend sources $x}
        incr index
    }
    if {$nf == 1} {
        set drains [lrange $columns 0 0]
        set sources [lrange $columns 1 1]
    }
    foreach x $drains {via1 $x $yd}
    foreach x $sources {via1 $x $ys}
    rect m2 [expr {$xd - 0.14}] [expr {$yd - 0.18}] [expr {[lindex $drains end] + 0.13}] [expr {$yd + 0.18}]
    rect m2 [expr {[lindex $sources 0] - 0.13}] [expr {$ys - 0.18}] [expr {$xs + 0.14}] [expr {$ys + 0.18}]
    riser $drain $xd $yd
    riser $source $xs $ys

    # body from the ring's bottom side
    via1 $cx $row_y
    riser $body $cx $row_y

    set cursor [expr {$right + 2.4}]
    return [list $left $right [expr {$gy2 - $gy1}]]
}

# A res_high_po with its top end to the left riser and its bottom end to the right one.
proc resistor {type l top bottom body} {
    global cursor row_y
    set cell [device_cell sky130_fd_pr__${type} [dict create l $l viagb 100]]
    lassign [guard_box $cell] gx1 gy1 gx2 gy2
    set cx [expr {$cursor - $gx1}]
    set cy [expr {$row_y - $gy1}]
    place $cell $cx $cy
    set left [expr {$cx + $gx1}]
    set right [expr {$cx + $gx2}]
    set xd [expr {$left - 0.6}]
    set xs [expr {$right + 0.6}]
    foreach r [mag_rects $cell viali] {
        lassign $r x1 y1 x2 y2
        set yc [expr {$cy + ($y1 + $y2) / 2.0}]
        if {abs($yc - $cy) > $gy2 - 0.3} continue
        if {$yc > $cy} {
            rect m1 [expr {$xd - 0.13}] [expr {$yc - 0.13}] [expr {$cx + $x2}] [expr {$yc + 0.13}]
            via1 $xd $yc
            riser $top $xd $yc
        } else {
            rect m1 [expr {$cx + $x1}] [expr {$yc - 0.13}] [expr {$xs + 0.13}] [expr {$yc + 0.13}]
            via1 $xs $yc
            riser $bottom $xs $yc
        }
    }
    via1 $cx $row_y
    riser $body $cx $row_y
    set cursor [expr {$right + 2.4}]
}

# a resistor drawn as equal pieces in series, the nodes between them named after its first end
proc pieces {l count first last} {
    set top $first
    for {set piece 1} {$piece <= $count} {incr piece} {
        set bottom [expr {$piece < $count ? "${first}_$piece" : $last}]
        resistor res_high_po_0p35 [expr {double($l) / $count}] $top $bottom vss
        set top $bottom
    }
}

# one instance of the netlist, or one of its parts when it is split for matching
proc mos {type instance drain gate source body {parts 1}} {
    global size
    lassign $size($instance) w l nf
    set w [expr {double($w) / $nf}]
    return [mos_drawn $type $w $l [expr {$nf / $parts}] $drain $gate $source $body]
}

# Nets with tracks in more than one row are joined by met4 straps at the left
# end of rows 1 to 3. The PMOS row, the widest, spans them, since they stop in
# its channel.
set straps {}
set strap_right 0.0
foreach index $rows {
    foreach net $channel($index) {
        if {[lsearch $straps $net] >= 0} continue
        set count 0
        foreach other $rows {incr count [expr {[lsearch $channel($other) $net] >= 0}]}
        if {$count < 2} continue
        set width [expr {[info exists strap_width($net)] ? $strap_width($net) : 0.4}]
        set strap_x($net) [expr {$strap_right + $strap_space + $width / 2}]
        set strap_right [expr {$strap_right + $strap_space + $width}]
        lappend straps $net
    }
}
set row_x [expr {$strap_right + 1.6}]

# Device cells go to a folder of this run only, because a parallel make may draw
# the same cells in this folder at the same time.
set cell_dir [file join [pwd] lna_bias.cells.[pid]]
file mkdir $cell_dir

# top cell
load lna_bias -silent
box values 0 0 0 0

# row 1: buffers, power-down, start-up and timer

start_row 1 $row_x

# enable and low-power buffers
mos nfet xmen_n en_b en vss vss
mos pfet xmen_p en_b en vdd vdd
mos nfet xmbuf_n en_buf en_b vss vss
mos pfet xmbuf_p en_buf en_b vdd vdd
mos nfet xmlp_n lp_b lp vss vss
mos pfet xmlp_p lp_b lp vdd vdd

# power-down
mos pfet xmoff_p1 p1 en_buf vdd vdd
mos pfet xmoff_p4 p4 en_buf vdd vdd
mos nfet xmoff_ng ng en_b vss vss
mos nfet xmoff_nm nm en_b vss vss
mos nfet xmoff_vg vg en_b vss vss
mos nfet xmoff_vcas vcas en_b vss vss

# start-up
mos pfet xmsu_pull start en_b vdd vdd
mos nfet xmsu_sense start ng vss vss
mos nfet xmsu_off start en_b vss vss
mos nfet xmsu_kick p4 start vss vss

# fast-charge timer, its low-power copy and the fc driver
# Each copy's source resistor is drawn as 26 um pieces in series. The switch's
# gate riser lies between it and the last piece, so stc_lp_top takes a track.
mos pfet xmtc timer p1 stc vdd
pieces $rtc_l $rtc_pieces stc vdd
mos pfet xmtc_lp timer p1 stc_lp vdd
pieces $rtc_lp_l $rtc_lp_pieces stc_lp stc_lp_top
mos pfet xmtsw stc_lp_top lp_b vdd vdd
mos nfet xmtr timer en_b vss vss
mos nfet xmti1_n timer_inv timer vss vss
mos pfet xmti1_p timer_inv timer vdd vdd
mos nfet xmti2_n timer_buf timer_inv vss vss
mos pfet xmti2_p timer_buf timer_inv vdd vdd
mos nfet xmti3_n fc timer_buf vss vss
mos pfet xmti3_p fc timer_buf vdd vdd

# MIMs over the buffers, bottom plates down to the vss track in met3 and top
# plates down to their own tracks in met4
# left, bottom and right edges of one layer in a saved cell
proc layer_extent {cell layer} {
    lassign {1e9 1e9 -1e9} left bottom right
    foreach r [mag_rects $cell $layer] {
        lassign $r x1 y1 x2 y2
        set left [expr {min($left, $x1)}]
        set bottom [expr {min($bottom, $y1)}]
        set right [expr {max($right, $x2)}]
    }
    return [list $left $bottom $right]
}

set cap_x $row_x
foreach {instance side net} [list xcng $cng_side ng xct $ct_side timer] {
    set cell [device_cell sky130_fd_pr__cap_mim_m3_1 [dict create w $side l $side]]
    lassign [layer_extent $cell metal3] plate_x1 plate_y1 plate_x2
    lassign [layer_extent $cell mimcapcontact] top_x1 top_y1 top_x2
    set cx [expr {$cap_x - $plate_x1}]
    set cy [expr {$track_y(1,vss) + $track_height / 2 + 1.0 - $plate_y1}]
    place $cell $cx $cy

    # A 1 um neck of met3 keeps the top plate clear of the vias on the vss track.
    rect m3 [expr {$cx + $plate_x1}] $track_y(1,vss) [expr {$cx + $plate_x2}] [expr {$cy + $plate_y1 + 0.5}]
    set strip_x [expr {$cx + ($top_x1 + $top_x2) / 2.0}]
    rect m4 [expr {$strip_x - 0.5}] [expr {$track_y(1,$net) - 0.3}] [expr {$strip_x + 0.5}] [expr {$cy + $top_y1 + 1.0}]
    via3 $strip_x $track_y(1,$net)
    lappend mim_strips [list $net $strip_x]
    lappend mim_plates [expr {$cx + $plate_x1}]
    set cap_x [expr {$cx + $plate_x2 + 2.0}]
}

# row 2: RB, its switch, vg replica and vcas generator

start_row 2 $row_x
foreach finger $rb_order {
    resistor res_high_po_2p85 $rb_l {*}$finger vss
}
mos nfet xmrs rb_switch lp_b vss vss

mos nfet xmr replica_drain vg vss vss
mos nfet xmrc vg vcas replica_drain vss

mos nfet xmvc vcas vcas vcas_foot vss
mos nfet xmvd vcas_foot vcas_foot vss vss
resistor res_high_po_0p35 $rx_l vcas_foot vss vss

# row 3: beta multiplier pair and current comparison mirror

start_row 3 $row_x

# beta multiplier pair
# Every unit has an isolated p-well of its own under one deep n-well, because
# fingers in one well share a body: mn1 (A) must sit on vss and mn4 (B) on src4.
# The dummy wells (D) are on vss.
lassign $size(xmn1) pair_w pair_l
set pair_order {D B B A B B B B A B B B B A B B B B A B B D}
array set pair_unit {
    A {1 p1 ng vss vss}
    B {4 p4 ng src4 src4}
    D {1 vss vss vss vss}
}
set cursor [expr {$cursor + 1.6}]
set well_left [expr {$cursor - 2.0}]
set islands {}
foreach kind $pair_order {
    lappend islands [mos_drawn nfet $pair_w $pair_l {*}$pair_unit($kind)]
}
set pair_height [lindex $islands 0 2]
set well_right [expr {$cursor - 2.4 + 2.0}]
set well_top [expr {$row_y + $pair_height + 2.0}]
box values [on_grid $well_left]um [on_grid [expr {$row_y - 2.0}]]um [on_grid $well_right]um [on_grid $well_top]um
sky130::deep_nwell_draw
set tap_x [expr {$well_left + 0.2}]
set tap_y [expr {$row_y - 2.03}]
mcon $tap_x $tap_y
via1 $tap_x $tap_y
riser vdd $tap_x $tap_y

# n-well strips between the islands, joined to the ring
foreach left [lrange $islands 0 end-1] right [lrange $islands 1 end] {
    set x [expr {([lindex $left 1] + [lindex $right 0]) / 2.0}]
    rect nwell [expr {$x - 0.6}] [expr {$row_y - 1.0}] [expr {$x + 0.6}] [expr {$row_y + $pair_height + 1.0}]
}

# Each island is bounded by its strips and by the ring, which reaches 1.03 um
# inside the deep n-well.
set index 0
foreach kind $pair_order unit $islands {
    lassign $unit left right
    set x1 [expr {$index == 0 ? $well_left + 1.03 : $left - 0.6}]
    set x2 [expr {$index == [llength $islands] - 1 ? $well_right - 1.03 : $right + 0.6}]
    set width [expr {$x2 - $x1}]
    set height [expr {$pair_height + 4.0 - 2.06}]
    puts [format "isolated p-well %d (%s): %.2f um2, perimeter %.2f um (%.2f by %.2f um)" \
        $index $kind [expr {$width * $height}] [expr {2 * ($width + $height)}] $width $height]
    incr index
}
set cursor [expr {$cursor + 1.6}]

# current comparison mirror, halves interleaved
foreach instance {xmnm xmns xmns xmnm} {
    set drain [expr {$instance eq "xmnm" ? "nm" : "ng"}]
    mos nfet $instance $drain nm vss vss 2
}

# row 4: PMOS mirror row
# Every mirror unit has its source resistor on its right, with the resistor's
# top riser on the unit's source riser. The p1 and p4 diodes and the two replica
# copies are placed symmetrically about the vcas copy, with the two comparison
# copies beside it.

start_row 4 1.4
set pmos_order {xmp1_a xmp4_a xmpr_a xmp1_b xmp4_b xmp1s xmpv xmp4s xmp4_c xmp1_c xmpr_b xmp4_d xmp1_d}
array set pmos_drain {xmp4s ng xmp1s nm xmpr_a vg xmpr_b vg xmpv vcas}
lassign $mirror_unit unit_finger unit_l unit_nf
mos_drawn pfet $unit_finger $unit_l 2 vdd vdd vdd vdd
foreach instance $pmos_order {
    set gate [expr {[string match xmp4* $instance] ? "p4" : "p1"}]
    if {[info exists pmos_drain($instance)]} {
        set drain $pmos_drain($instance)
    } else {
        set drain $gate
    }
    set source [string replace $instance 0 1 s]
    mos_drawn pfet $unit_finger $unit_l $unit_nf $drain $gate $source vdd
    set cursor [expr {$cursor - 1.2}]
    resistor res_high_po_2p85 $rp_l $source vdd vss
}
mos_drawn pfet $unit_finger $unit_l 2 vdd vdd vdd vdd

# risers, and local nets
# Nets with no track are local: a source or a node between resistor pieces,
# joined in met2 between its neighbouring risers under the row. A riser of
# another net between them would short, so the script stops there.
proc track_reach {index net x} {
    global track_x1 track_x2
    set track_x1($index,$net) [expr {min($track_x1($index,$net), $x)}]
    set track_x2($index,$net) [expr {max($track_x2($index,$net), $x)}]
}

foreach r $risers {
    lassign $r index net x y
    if {[info exists track_y($index,$net)]} {
        set yt $track_y($index,$net)
        rect m2 [expr {$x - 0.14}] [expr {$yt - 0.19}] [expr {$x + 0.14}] $y
        via2 $x $yt
        track_reach $index $net $x
    } else {
        set yl [expr {$row_base($index) - $local_depth}]
        rect m2 [expr {$x - 0.14}] [expr {$yl - 0.15}] [expr {$x + 0.14}] $y
        lappend local($index,$net) $x
    }
}
foreach key [array names local] {
    lassign [split $key ,] index net
    set reach [lsort -real $local($key)]
    set x1 [lindex $reach 0]
    set x2 [lindex $reach end]
    if {[llength $reach] < 2} {error "local net $net has one terminal"}
    foreach r $risers {
        lassign $r other_row other x
        if {$other_row == $index && $other ne $net && $x > $x1 - 0.5 && $x < $x2 + 0.5} {
            error "riser of $other crosses local net $net"
        }
    }
    set yl [expr {$row_base($index) - $local_depth}]
    rect m2 [expr {$x1 - 0.14}] [expr {$yl - 0.15}] [expr {$x2 + 0.14}] [expr {$yl + 0.15}]
}

# MIM strips and plates on row 1's tracks
foreach strip $mim_strips {track_reach 1 {*}$strip}
foreach x $mim_plates {track_reach 1 vss $x}

# straps, with a via3 on each of the net's tracks
foreach net $straps {
    set x $strap_x($net)
    set half [expr {[info exists strap_width($net)] ? $strap_width($net) / 2 : 0.2}]
    set ys {}
    foreach index $rows {
        if {![info exists track_y($index,$net)]} continue
        via3 $x $track_y($index,$net) [expr {max($half - 0.005, 0.16)}]
        track_reach $index $net [expr {$x - $half}]
        track_reach $index $net [expr {$x + $half}]
        lappend ys $track_y($index,$net)
    }
    set ys [lsort -real $ys]
    rect m4 [expr {$x - $half}] [expr {[lindex $ys 0] - 0.165}] [expr {$x + $half}] [expr {[lindex $ys end] + 0.165}]
}

foreach key [array names track_y] {
    lassign [split $key ,] index net
    if {$track_x1($key) > $track_x2($key)} {error "track $net of row $index has no terminal"}
    set y $track_y($key)
    rect m3 [expr {$track_x1($key) - 0.3}] [expr {$y - $track_height / 2}] \
        [expr {$track_x2($key) + 0.3}] [expr {$y + $track_height / 2}]
}

# labels: ports on the bottom channel in the order of the .subckt line, then
# the nets benches and the top level reach, each on its lowest track
proc label_track {net} {
    global rows track_y track_x1
    foreach index $rows {
        if {[info exists track_y($index,$net)]} break
    }
    set x [on_grid [expr {$track_x1($index,$net) - 0.25}]]
    set y [on_grid $track_y($index,$net)]
    box values ${x}um ${y}um ${x}um ${y}um
    label $net c metal3
}
set index 1
foreach net {en lp vg vcas fc vdd vss} {
    label_track $net
    port make $index
    incr index
}
foreach net {ng p1 p4 src4 timer rb_switch lp_b} {
    label_track $net
}

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "lna_bias: %.2f by %.2f um" [expr {($x2 - $x1) * $grid}] [expr {($y2 - $y1) * $grid}]]
gds write lna_bias
file delete -force $cell_dir
quit -noprompt
