# Input resonator npf_input: Rin pair, four C1 paths with their switches and the four DAC1 drivers

# Sizes (um)
set rin_w 4.0
set rin_l 61.36
set rf_w 7.0
set rf_l 100.2
set c1_side 64.5
set cg_side 25.8
set dummy_depth 8.0
set switch_size {w 4 l 0.4 nf 4}
set kelvin_size {w 4 l 0.4 nf 4}
set up_size {w 4 l 0.26 nf 12}
set down_size {w 4 l 0.26 nf 6}
set inv_p_size {w 4 l 0.13 nf 6}
set inv_n_size {w 4 l 0.13 nf 3}
set nand_p_size {w 2 l 0.13 nf 1}
set nand_n_size {w 4 l 0.13 nf 1}
set nor_p_size {w 4 l 0.13 nf 1}
set nor_n_size {w 2 l 0.13 nf 1}

# Floorplan (um); x = 0 is the mirror axis, paths 1 and 4 (2 and 3) are mirror images
set cap_gap 3.0
set cap_pitch [expr {$c1_side + 1.2 + $cap_gap}]
set rf_pitch [expr {$rf_w + 2.0}]
set rin_pitch [expr {$rin_w + 2.0}]
set driver_x {-98.0 -33.0 33.0 98.0}
set frame_x 150.0

# Grid and transform helpers; a frame maps local (x, y) to the layout, mirrored by mx and my
# and, with turn set, rotated so that local +y runs along layout +x
proc fmt {v} { format %.3f [expr {round($v * 200.0) / 200.0}] }
proc frame {x y {mx 1} {my 1} {turn 0}} { set ::ox $x; set ::oy $y; set ::sx $mx; set ::sy $my; set ::turn $turn }
proc XY {x y} {
    if {$::turn} { return [list [expr {$::ox + $::sx * $y}] [expr {$::oy + $::sy * $x}]] }
    return [list [expr {$::ox + $::sx * $x}] [expr {$::oy + $::sy * $y}]]
}
frame 0 0

proc rect {layer x1 y1 x2 y2} {
    lassign [XY $x1 $y1] a c
    lassign [XY $x2 $y2] b d
    if {$a > $b} { lassign [list $b $a] a b }
    if {$c > $d} { lassign [list $d $c] c d }
    box values [fmt $a]um [fmt $c]um [fmt $b]um [fmt $d]um
    foreach l $layer { paint $l }
}

# Rectangle centered on (x, y)
proc crect {layer x y w h} { rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}] }

# Vertical and horizontal wires by centerline
proc vwire {layer x y1 y2 w} { rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2 }
proc hwire {layer y x1 x2 w} { rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}] }

# Via stack between two metal levels (1 to 7), as one contact area
proc stack {x y w h from to} {
    for {set m $from} {$m < $to} {incr m} { crect via$m $x $y $w $h }
}

# Metal4 riser at x with Via3 onto the Metal3 rows at ys, reaching on to the heights in reach
proc drop {x ys {w 0.8} {reach {}}} {
    set all [concat $ys $reach]
    set y1 [tcl::mathfunc::min {*}$all]
    set y2 [tcl::mathfunc::max {*}$all]
    if {$reach eq "" || $y1 in $ys} { set y1 [expr {$y1 - 0.5}] }
    if {$reach eq "" || $y2 in $ys} { set y2 [expr {$y2 + 0.5}] }
    vwire m4 $x $y1 $y2 $w
    foreach y $ys { crect via3 $x $y [expr {$w - 0.2}] 0.6 }
}

proc place {cell x y {flip 0}} {
    set fy [expr {$flip ? -$::sy : $::sy}]
    set orient [dict get {{1 1} 0 {-1 1} h {1 -1} v {-1 -1} 180} [list $::sx $fy]]
    lassign [XY $x $y] gx gy
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [fmt $gx]um [fmt $gy]um
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc tag {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

proc device {type size args} {
    return [magic::gencell_makecell sg13g2::$type {*}$size doports 0 {*}$args]
}

# Devices
set switch [device sg13_lv_nmos $switch_size botc 0 conn_gates 1]
set kelvin [device sg13_lv_nmos $kelvin_size botc 0 conn_gates 1]
set up [device sg13_lv_pmos $up_size botc 0 conn_gates 1]
set down [device sg13_lv_nmos $down_size botc 0 conn_gates 1]
set inv_p [device sg13_lv_pmos $inv_p_size botc 0 conn_gates 1]
set inv_n [device sg13_lv_nmos $inv_n_size botc 0 conn_gates 1]
set nand_p [device sg13_lv_pmos $nand_p_size botc 0]
set nand_n [device sg13_lv_nmos $nand_n_size botc 0]
set nor_p [device sg13_lv_pmos $nor_p_size botc 0]
set nor_n [device sg13_lv_nmos $nor_n_size botc 0]
set cap_size {wmax 75 lmax 75}
set c1 [device cap_cmim [list w $c1_side l $c1_side] {*}$cap_size]
set cg [device cap_cmim [list w $cg_side l $cg_side] {*}$cap_size]
set dummy_h [device cap_cmim [list w $c1_side l $dummy_depth] {*}$cap_size]
set dummy_v [device cap_cmim [list w $dummy_depth l $c1_side] {*}$cap_size]
set rin_half [expr {$rin_l / 2.0}]
set rf_half [expr {$rf_l / 2.0}]
set rin [device rppd [list w $rin_w l $rin_half] bar 0 guard 0]
set rf [device rppd [list w $rf_w l $rf_half] bar 0 guard 0]
load npf_input

# MOS strip geometry in the generator's frame: source/drain Metal2 strips at a pitch of l + 0.38,
# even strips are drains; with botc 0 the strips span [-w/2 + 0.04, w/2 - 0.23] and the
# gate row is Metal2 at [w/2 + 0.025, w/2 + 0.225].
proc strips {size x parity} {
    dict with size {}
    set pitch [expr {$l + 0.38}]
    set out {}
    for {set k $parity} {$k <= $nf} {incr k 2} { lappend out [expr {$x + ($k - $nf / 2.0) * $pitch}] }
    return $out
}

# Metal3 strap over the strips of one parity, in band "in" (toward the gate row) or "out",
# with Via2 on every strip; y0 is the device origin and dir is +1 with the gate row up
proc strap {size x y0 dir parity band {x1 {}} {x2 {}}} {
    dict with size {}
    set pitch [expr {$l + 0.38}]
    if {$band eq "in"} {
        set lo 0.0; set hi [expr {$w / 2.0 - 0.28}]
    } else {
        set lo [expr {-$w / 2.0 + 0.09}]; set hi -0.3
    }
    set ya [expr {$y0 + $dir * $lo}]; set yb [expr {$y0 + $dir * $hi}]
    set half [expr {$nf * $pitch / 2.0 + 0.15}]
    if {$x1 eq ""} { set x1 [expr {$x - $half}] }
    if {$x2 eq ""} { set x2 [expr {$x + $half}] }
    rect m3 $x1 $ya $x2 $yb
    foreach sx [strips $size $x $parity] {
        rect via2 [expr {$sx - 0.1}] [expr {$y0 + $dir * ($lo + 0.05)}] [expr {$sx + 0.1}] [expr {$y0 + $dir * ($hi - 0.05)}]
    }
    return [list [expr {($ya + $yb) / 2.0}] $ya $yb]
}

# Capacitor plate tabs. Each cap is drawn in a frame whose origin is the middle of its Metal5
# plate edge and whose +y points away from the plate. The top plate is taken up to TopMetal2
# and down again beside the cap, because TopMetal1 must keep 0.6 um from the MIM edge.
proc top_tab {u {to_plate 0}} {
    stack $u -2.3 2.0 2.0 6 7
    rect m7 [expr {$u - 1.5}] -3.3 [expr {$u + 1.5}] 6.5
    stack $u 5.5 2.0 2.0 6 7
    rect m6 [expr {$u - 1.5}] 1.5 [expr {$u + 1.5}] 6.5
    crect via5 $u 2.33 1.88 1.02
    if {$to_plate} {
        rect m5 [expr {$u - 1.5}] -1.0 [expr {$u + 1.5}] 4.0
    } else {
        rect m5 [expr {$u - 1.5}] 1.5 [expr {$u + 1.5}] 4.0
        stack $u 3.45 1.6 0.9 4 5
        rect m4 [expr {$u - 1.0}] 2.9 [expr {$u + 1.0}] 4.0
    }
}

proc bottom_tab {u} {
    rect m5 [expr {$u - 1.5}] -1.0 [expr {$u + 1.5}] 4.0
    stack $u 3.45 1.6 0.9 4 5
    rect m4 [expr {$u - 1.0}] 2.9 [expr {$u + 1.0}] 4.0
}

# Channel rows, relative to the switch row at y = 0
set y_if {-5.5 -8.0 -10.5 -13.0}
set y_sense {-15.0 -17.0}
set y_bus0 -19.5
set y_p {4.5 7.0}
set y_clr 9.0
set y_vss 11.0
set plate_half [expr {$c1_side / 2.0 + 0.6}]
set cg_half [expr {$cg_side / 2.0 + 0.6}]
set dummy_half [expr {$dummy_depth / 2.0 + 0.6}]
set y_b_edge -37.0
set y_cg_edge 16.0
set y_a_edge 52.0
set y_b [expr {$y_b_edge - $plate_half}]
set y_a [expr {$y_a_edge + $plate_half}]
proc col_x {c} { expr {($c - 1.5) * $::cap_pitch} }

# Track order of the bus that joins each B cap to its path's switches
set bus_track {c1p1 0 c1n1 1 c1p2 2 c1n2 3 c1n3 4 c1p3 5 c1n4 6 c1p4 7}
proc bus_y {net} { expr {$::y_bus0 - 2.0 * [dict get $::bus_track $net]} }

# Path switches, Kelvin switches, clear switch and the small plate caps of path i,
# drawn in the frame of the path's column with its p side toward local -x
proc switch_group {i xg s} {
    global switch kelvin switch_size kelvin_size cg y_if y_sense y_p y_clr y_vss y_cg_edge cg_half
    frame $xg 0 $s
    place $switch -9.5 0
    place $kelvin -5.5 0
    place $switch 0.0 0
    place $kelvin 5.5 0
    place $switch 9.5 0

    # plate bands
    rect m3 -32.0 -1.91 1.71 -0.3
    rect m3 2.4 -1.91 32.0 -0.3
    strap $switch_size -9.5 0 1 1 out
    strap $kelvin_size -5.5 0 1 0 out
    strap $switch_size 0.0 0 1 0 out
    strap $kelvin_size 5.5 0 1 0 out
    strap $switch_size 9.5 0 1 1 out

    # IF1, sense and clear-switch straps
    strap $switch_size -9.5 0 1 0 in
    strap $kelvin_size -5.5 0 1 1 in
    strap $switch_size 0.0 0 1 1 in {} 3.2
    strap $kelvin_size 5.5 0 1 1 in
    strap $switch_size 9.5 0 1 0 in
    drop 2.8 {1.2 -1.3} 0.7
    drop -9.5 [list 1.0 [lindex $y_if 0]]
    drop 9.5 [list 1.0 [lindex $y_if 1]]
    drop -5.5 [list 1.0 [lindex $y_sense 0]]
    drop 5.5 [list 1.0 [lindex $y_sense 1]]

    # gates: p_i on both pairs, a riser each, clr on the middle switch
    # The p_i line stays off the clear switch, whose c1n strap would couple to it alone.
    rect m2 -11.06 2.025 -3.94 2.225
    rect m2 3.94 2.025 11.06 2.225
    rect m3 -13.6 2.0 -3.94 2.45
    rect m3 3.94 2.0 13.6 2.45
    crect via2 -9.5 2.125 0.2 0.2
    crect via2 9.5 2.125 0.2 0.2
    drop -13.2 [list 2.225 [lindex $y_p 0]] 0.6
    drop 13.2 [list 2.225 [lindex $y_p 0]] 0.6
    vwire m2 0.0 2.1 [expr {$y_clr + 0.5}] 1.1
    crect via2 0.0 $y_clr 0.3 0.6

    # substrate ring, tied to vss
    rect {} -12.5 -3.3 12.5 3.3
    sg13g2::subconn_guard_draw
    crect m1 10.0 3.3 0.5 0.5
    crect via1 10.0 3.3 0.3 0.3
    vwire m2 10.0 3.0 [expr {$y_vss + 0.5}] 0.3
    crect via2 10.0 $y_vss 0.3 0.8

    # small plate caps above, tabs down
    set yc [expr {$y_cg_edge + $cg_half}]
    place $cg -15.5 $yc
    place $cg 15.5 $yc
    frame $xg $y_cg_edge $s -1
    top_tab -21.5
    bottom_tab -9.5
    top_tab 21.5
    bottom_tab 9.5
    frame $xg 0 $s
    foreach u {-21.5 21.5} { drop $u -1.1 2.0 [expr {$y_cg_edge - 2.9}] }
    foreach u {-9.5 9.5} { drop $u $y_vss 2.0 [expr {$y_cg_edge - 2.9}] }
}

# A and B caps of path i with their tabs and the wires to the plate bands and bus
proc path_caps {i s} {
    global c1 y_a y_b y_a_edge y_b_edge
    set xa [col_x [expr {$i - 1}]]
    set xb [col_x [expr {4 - $i}]]

    frame $xa $y_a $s
    place $c1 0 0
    frame $xa $y_a_edge $s -1
    top_tab -31.0
    bottom_tab 31.0
    frame $xa 0 $s
    foreach u {-31.0 31.0} { drop $u -1.1 2.0 [expr {$y_a_edge - 2.9}] }

    frame $xb $y_b $s
    place $c1 0 0
    frame $xb $y_b_edge $s 1
    bottom_tab -31.0
    top_tab 31.0
    frame $xb 0 $s
    drop -31.0 [bus_y c1p$i] 2.0 [expr {$y_b_edge + 2.9}]
    drop 31.0 [bus_y c1n$i] 2.0 [expr {$y_b_edge + 2.9}]

    # switch side of the bus
    frame $xa 0 $s
    drop -21.5 [list [bus_y c1p$i] -1.1] 2.0
    drop 21.5 [list [bus_y c1n$i] -1.1] 2.0
}

# Cap array with its dummies and the vss ring on Metal5
set half_array [expr {2 * $cap_pitch - $cap_gap / 2.0}]
foreach i {1 2 3 4} s {1 1 -1 -1} {
    switch_group $i [col_x [expr {$i - 1}]] $s
    path_caps $i $s
}
frame 0 0
set y_top_dummy [expr {$y_a_edge + 2 * $plate_half + $cap_gap + $dummy_half}]
set y_bottom_dummy [expr {$y_b_edge - 2 * $plate_half - $cap_gap - $dummy_half}]
set x_side_dummy [expr {$half_array + $cap_gap + $dummy_half}]
set ring_top [expr {$y_top_dummy + $dummy_half}]
set ring_bottom [expr {$y_bottom_dummy - $dummy_half}]
set ring_side [expr {$x_side_dummy + $dummy_half}]
foreach c {0 1 2 3} {
    frame [col_x $c] $y_top_dummy
    place $dummy_h 0 0
    frame [col_x $c] $ring_top 1 1
    top_tab 0 1
    frame [col_x $c] $y_bottom_dummy
    place $dummy_h 0 0
    frame [col_x $c] $ring_bottom 1 -1
    top_tab 0 1
}
foreach s {1 -1} {
    foreach y [list $y_a $y_b] {
        frame [expr {$s * $x_side_dummy}] $y $s
        place $dummy_v 0 0
        frame [expr {$s * $ring_side}] $y $s 1 1
        top_tab 0 1
    }
}
frame 0 0
rect m5 [expr {-$ring_side - 4.0}] [expr {$ring_top - 1.0}] [expr {$ring_side + 4.0}] [expr {$ring_top + 4.0}]
rect m5 [expr {-$ring_side - 4.0}] [expr {$ring_bottom - 4.0}] [expr {$ring_side + 4.0}] [expr {$ring_bottom + 1.0}]
foreach s {1 -1} {
    rect m5 [expr {$s * ($ring_side - 1.0)}] [expr {$ring_bottom - 4.0}] [expr {$s * ($ring_side + 4.0)}] [expr {$ring_top + 4.0}]
}

# Channel wiring: IF1 trees with equal branches from the trunk at x = 0, sense, bus, gate lines
set x_pair [expr {([col_x 0] + [col_x 1]) / 2.0}]
foreach s {1 -1} {
    frame 0 0 $s
    hwire m3 [lindex $y_if 0] [expr {[col_x 0] - 9.9}] [expr {[col_x 1] - 9.1}] 1.5
    hwire m3 [lindex $y_if 1] [expr {[col_x 0] + 9.1}] [expr {[col_x 1] + 9.9}] 1.5
    foreach dx {-9.5 9.5} from [lrange $y_if 0 1] to [lrange $y_if 2 3] {
        set x [expr {$x_pair + $dx}]
        drop $x [list $from $to]
    }
}
frame 0 0
hwire m3 [lindex $y_if 2] [expr {$x_pair - 9.9}] [expr {-$x_pair + 9.9}] 1.5
hwire m3 [lindex $y_if 3] [expr {$x_pair + 9.1}] [expr {-$x_pair - 9.1}] 1.5
set x_edge [expr {$frame_x - 3.0}]
set x_bus [expr {$frame_x - 10.0}]
hwire m3 [lindex $y_sense 0] -$x_edge $x_edge 1.0
hwire m3 [lindex $y_sense 1] -$x_edge $x_edge 1.0
foreach net [dict keys $bus_track] { hwire m3 [bus_y $net] -$x_bus $x_bus 1.0 }
hwire m3 $y_clr -$x_edge $x_edge 1.0
hwire m3 $y_vss [expr {-$frame_x - 1.5}] [expr {$frame_x + 1.5}] 1.5

# Gate lines: the two lines of a side run to the axis, on the lower track over their own column and
# on the upper one over the other, so every gate crosses the p and n risers of its own path and of
# one neighbour alike. They swap tracks on Metal2 in the gap between the columns, clear of the risers.
# A vss shield runs between the two tracks. Without it, the closing edges of paths 1 and 3 alone
# were followed by a coupled opening edge, which shifted their windows against those of 2 and 4.
# The swap is then the only place where the two lines still meet, so its jogs are kept 2 um apart.
set x_gate_end [expr {[col_x 1] + 32.5}]
set x_swap [expr {([col_x 0] + [col_x 1]) / 2.0}]
lassign $y_p y_own y_other
set y_under [expr {$y_own - 2.0}]
foreach s {1 -1} {
    frame 0 0 $s

    # outer path
    hwire m3 $y_own -$x_edge [expr {$x_swap + 0.4}] 1.0
    foreach y [list $y_own $y_other] { crect via2 $x_swap $y 0.3 0.3 }
    vwire m2 $x_swap [expr {$y_own - 0.25}] [expr {$y_other + 0.25}] 0.5
    hwire m3 $y_other [expr {$x_swap - 0.4}] $x_gate_end 1.0

    # inner path, under the outer one
    hwire m3 $y_other -$x_edge [expr {$x_swap - 1.7}] 1.0
    crect via2 [expr {$x_swap - 2.0}] $y_other 0.3 0.3
    vwire m2 [expr {$x_swap - 2.0}] [expr {$y_under - 0.25}] [expr {$y_other + 0.25}] 0.5
    hwire m2 $y_under [expr {$x_swap - 2.25}] [expr {$x_swap + 2.25}] 0.5
    vwire m2 [expr {$x_swap + 2.0}] [expr {$y_under - 0.25}] [expr {$y_own + 0.25}] 0.5
    crect via2 [expr {$x_swap + 2.0}] $y_own 0.3 0.3
    hwire m3 $y_own [expr {$x_swap + 1.7}] $x_gate_end 1.0
}
frame 0 0

# shield between the tracks, tied to the Metal4 frame
set y_gate_shield [expr {($y_own + $y_other) / 2.0}]
hwire m3 $y_gate_shield [expr {-$frame_x - 1.5}] [expr {$frame_x + 1.5}] 0.5
foreach s {1 -1} {
    rect m3 [expr {$s * ($frame_x - 2.0)}] [expr {$y_gate_shield - 0.5}] [expr {$s * ($frame_x + 1.5)}] [expr {$y_gate_shield + 0.5}]
    crect via3 [expr {$s * $frame_x}] $y_gate_shield 2.4 0.6
}

# vss shields 0.3 um from the bus: above the first pair, between the pairs of different paths and
# under the last, so that every plate sees one shield and its partner and senn sees no plate. The
# first one is thin and kept away from senn, whose load then stays close to that of senp.
set shields [list [list [expr {$y_bus0 + 0.9}] 0.2]]
foreach track {1.5 3.5 5.5 7.5} { lappend shields [list [expr {$y_bus0 - 2.0 * $track}] 0.4] }
foreach shield $shields {
    lassign $shield y width
    hwire m3 $y [expr {-$frame_x - 1.5}] [expr {$frame_x + 1.5}] $width
    foreach s {1 -1} {
        rect m3 [expr {$s * ($frame_x - 2.0)}] [expr {$y - 0.5}] [expr {$s * ($frame_x + 1.5)}] [expr {$y + 0.5}]
        crect via3 [expr {$s * $frame_x}] $y 2.4 0.6
    }
}
frame 0 0
pin senp m3 -$x_edge [expr {[lindex $y_sense 0] - 0.5}] [expr {-$x_edge + 1.0}] [expr {[lindex $y_sense 0] + 0.5}]
pin senn m3 -$x_edge [expr {[lindex $y_sense 1] - 0.5}] [expr {-$x_edge + 1.0}] [expr {[lindex $y_sense 1] + 0.5}]
pin clr m3 -$x_edge [expr {$y_clr - 0.5}] [expr {-$x_edge + 1.0}] [expr {$y_clr + 0.5}]
foreach name {p1 p2 p4 p3} y [concat $y_p $y_p] s {-1 -1 1 1} {
    pin $name m3 [expr {$s * $x_edge}] [expr {$y - 0.5}] [expr {$s * ($x_edge - 1.0)}] [expr {$y + 0.5}]
}

# Resistor rows below the cap array
set y_rin_track {-125.0 -127.5}
set y_rf_tree {-131.0 -133.5 -136.0}
set rf_head [expr {$rf_half / 2.0}]
set y_rf_top [expr {[lindex $y_rf_tree 2] - 4.625 - $rf_head}]
set rin_head [expr {$rin_half / 2.0}]
set y_rf_bottom [expr {$y_rf_top - $rf_half - 1.62}]
set y_rf_ring [list [expr {$y_rf_bottom - $rf_head - 2.1}] [expr {[lindex $y_rf_tree 2] - 2.5}]]
set y_rf_pad [expr {[lindex $y_rf_ring 0] - 2.0}]
set y_fan [lmap dy {2.155 5.155 8.155 11.155} { expr {$y_rf_pad - $dy} }]
set y_shield [lmap dy {3.655 6.655 9.655} { expr {$y_rf_pad - $dy} }]
set y_driver [expr {$y_rf_pad - 25.155}]
proc rf_x {c} { expr {($c - 4.5) * $::rf_pitch} }

# Rf1: two series segments per resistor stacked in one column, columns in the order below so
# that both mirror pairs of paths and the p and n halves of each path are symmetric about x = 0
set rf_order {dummy 1p 2p 2n 1n 4n 3n 3p 4p dummy}
set hw [expr {$rf_w / 2.0}]
foreach net $rf_order c {0 1 2 3 4 5 6 7 8 9} {
    set x [rf_x $c]
    place $rf $x $y_rf_top
    place $rf $x $y_rf_bottom
    set ya [expr {$y_rf_bottom + $rf_head}]
    set yb [expr {$y_rf_top - $rf_head}]
    rect m1 [expr {$x - $hw + 0.02}] [expr {$ya + 0.095}] [expr {$x + $hw - 0.02}] [expr {$yb - 0.095}]
    rect m2 [expr {$x - $hw + 0.07}] [expr {$ya + 0.055}] [expr {$x + $hw - 0.07}] [expr {$yb - 0.055}]
    set top [expr {$y_rf_top + $rf_head}]
    set bottom [expr {$y_rf_bottom - $rf_head}]
    if {$net eq "dummy"} {
        rect m1 [expr {$x - $hw + 0.02}] [expr {$top + 0.095}] [expr {$x + $hw - 0.02}] [lindex $y_rf_ring 1]
        rect m1 [expr {$x - $hw + 0.02}] [lindex $y_rf_ring 0] [expr {$x + $hw - 0.02}] [expr {$bottom - 0.095}]
        continue
    }
    vwire m2 $x [expr {$top + 0.2}] [expr {[lindex $y_rf_tree 2] + 0.6}] 1.6
    crect via2 $x [lindex $y_rf_tree 2] 1.2 0.8
    vwire m2 $x [expr {$y_rf_pad - 0.6}] [expr {$bottom - 0.2}] 1.6
    crect via2 $x $y_rf_pad 1.2 0.8
    crect m3 $x $y_rf_pad 1.6 1.2
    crect via3 $x $y_rf_pad 1.2 0.8
}
box values [fmt [expr {[rf_x 0] - $hw - 1.9}]]um [fmt [lindex $y_rf_ring 0]]um [fmt [expr {[rf_x 9] + $hw + 1.9}]]um [fmt [lindex $y_rf_ring 1]]um
sg13g2::subconn_guard_draw
foreach pair {{1 2} {3 4} {5 6} {7 8}} tree {0 1 1 0} {
    lassign $pair c1 c2
    hwire m3 [lindex $y_rf_tree 2] [expr {[rf_x $c1] - 0.8}] [expr {[rf_x $c2] + 0.8}] 1.5
    set x [expr {([rf_x $c1] + [rf_x $c2]) / 2.0}]
    set y [lindex $y_rf_tree $tree]
    drop $x [list [lindex $y_rf_tree 2] $y]
}
hwire m3 [lindex $y_rf_tree 0] [expr {[rf_x 1.5] - 0.4}] [expr {[rf_x 7.5] + 0.4}] 1.5
hwire m3 [lindex $y_rf_tree 1] [expr {[rf_x 3.5] - 0.4}] [expr {[rf_x 5.5] + 0.4}] 1.5

# Rin: two series segments per resistor in one row, dummy pA nA nB pB dummy, joined at the bottom
set rin_x0 -90.0
set y_rin -150.0
set hw [expr {$rin_w / 2.0}]
proc rin_x {k} { expr {$::rin_x0 + $k * $::rin_pitch} }
set top [expr {$y_rin + $rin_head}]
set bottom [expr {$y_rin - $rin_head}]
set y_join [expr {$bottom - 2.0}]
set y_rin_ring [list [expr {$y_join - 1.5}] [expr {$top + 0.61 + 1.5}]]
foreach k {0 1 2 3 4 5} { place $rin [rin_x $k] $y_rin }
rect {m1 m2} [expr {[rin_x 2] - $hw + 0.07}] [expr {$bottom - 0.385}] [expr {[rin_x 3] + $hw - 0.07}] [expr {$bottom - 0.095}]
foreach k {1 4} { vwire m2 [rin_x $k] [expr {$y_join - 0.5}] [expr {$bottom - 0.2}] 1.6 }
hwire m2 $y_join [expr {[rin_x 1] - 0.8}] [expr {[rin_x 4] + 0.8}] 1.0
foreach k {0 5} {
    set x [rin_x $k]
    rect m1 [expr {$x - $hw + 0.02}] [expr {$top + 0.095}] [expr {$x + $hw - 0.02}] [lindex $y_rin_ring 1]
    rect m1 [expr {$x - $hw + 0.02}] [lindex $y_rin_ring 0] [expr {$x + $hw - 0.02}] [expr {$bottom - 0.095}]
}
foreach k {1 2 3 4} track {0 1 1 0} {
    set y [lindex $y_rin_track $track]
    vwire m2 [rin_x $k] [expr {$top + 0.2}] [expr {$y + 0.6}] 1.6
    crect via2 [rin_x $k] $y 1.2 0.8
}
box values [fmt [expr {[rin_x 0] - $hw - 1.9}]]um [fmt [lindex $y_rin_ring 0]]um [fmt [expr {[rin_x 5] + $hw + 1.9}]]um [fmt [lindex $y_rin_ring 1]]um
sg13g2::subconn_guard_draw
hwire m3 [lindex $y_rin_track 0] -$x_edge [expr {[rin_x 1] + 0.8}] 1.0
hwire m3 [lindex $y_rin_track 1] -$x_edge [expr {[rin_x 2] + 0.8}] 1.0
hwire m3 [lindex $y_rin_track 0] [expr {[rin_x 4] - 0.8}] 0.75 1.0
hwire m3 [lindex $y_rin_track 1] [expr {[rin_x 3] - 0.8}] 0.75 1.0
pin inp m3 -$x_edge [expr {[lindex $y_rin_track 0] - 0.5}] [expr {-$x_edge + 1.0}] [expr {[lindex $y_rin_track 0] + 0.5}]
pin inn m3 -$x_edge [expr {[lindex $y_rin_track 1] - 0.5}] [expr {-$x_edge + 1.0}] [expr {[lindex $y_rin_track 1] + 0.5}]
pin ifp m3 -10.0 [expr {[lindex $y_rin_track 0] - 0.5}] -9.0 [expr {[lindex $y_rin_track 0] + 0.5}]
pin ifn m3 -10.0 [expr {[lindex $y_rin_track 1] - 0.5}] -9.0 [expr {[lindex $y_rin_track 1] + 0.5}]

# IF1 trunk on the mirror axis: ifp on Metal4 over ifn on Metal2
vwire m4 0 [expr {[lindex $y_rf_tree 0] - 0.6}] [expr {[lindex $y_if 2] + 0.6}] 1.5
foreach y [list [lindex $y_if 2] [lindex $y_rin_track 0] [lindex $y_rf_tree 0]] { crect via3 0 $y 1.2 0.8 }
vwire m2 0 [expr {[lindex $y_rf_tree 1] - 0.6}] [expr {[lindex $y_if 3] + 0.6}] 1.5
foreach y [list [lindex $y_if 3] [lindex $y_rin_track 1] [lindex $y_rf_tree 1]] { crect via2 0 $y 1.2 0.8 }

# DAC1 driver of path i. Each half holds one tri-state stack (A on the rail, B on the output)
# and, in the columns c1 to c4 outboard of A, the NOR and NAND that gate its decision. The p half
# takes qb_i and the n half q_i. The enable inverter sits on the axis between the two B columns.
# PMOS face down onto the gate channel at 4.0 um, NMOS face up onto it at 0.
set x_stack {-17.1 -7.0}
set x_logic {-28.0 -26.0 -24.0 -22.0}
set driver_edge 30.5
set t_high 2.85
set t_mid 1.85
set yp4 6.225
set yp2 5.225
set yn4 -2.025
set yn2 -1.025

proc driver_half {x s decision} {
    global up down nand_p nand_n nor_p nor_n y_driver x_stack x_logic t_high t_mid yp4 yp2 yn4 yn2
    global up_size down_size nand_p_size nand_n_size nor_p_size nor_n_size
    frame $x $y_driver $s
    lassign $x_stack xa xb
    lassign $x_logic c1 c2 c3 c4

    # stack: rail side, series node, output
    foreach xx [list $xa $xb] {
        place $up $xx $yp4 1
        place $down $xx $yn4
    }
    foreach {size yy dir rail} [list $up_size $yp4 -1 10.6 $down_size $yn4 1 -6.6] {
        set band [strap $size $xa $yy $dir 1 out]
        rect m3 [expr {$xa - 3.99}] [lindex $band 1] [expr {$xa + 3.99}] $rail
        strap $size $xa $yy $dir 0 in {} $xb
        strap $size $xb $yy $dir 1 in
    }
    set top [strap $up_size $xb $yp4 -1 0 out]
    set bottom [strap $down_size $xb $yn4 1 0 out]
    drop $xb [list [lindex $bottom 0] [lindex $top 0]] 0.8 12.0

    # split stack gates: PMOS on the upper track, NMOS on the middle one
    foreach xx [list $xa $xb] {
        vwire m2 $xx 2.6 4.2 0.94
        crect via2 $xx $t_high 0.3 0.4
        vwire m2 $xx 0.0 2.1 0.94
        crect via2 $xx $t_mid 0.3 0.4
    }

    # NOR (c1 clr, c2 decision) and NAND (c3 decision, c4 run)
    place $nor_p $c1 $yp4 1
    place $nor_p $c2 $yp4 1
    place $nand_p $c3 $yp2 1
    place $nand_p $c4 $yp2 1
    place $nor_n $c1 $yn2
    place $nor_n $c2 $yn2
    place $nand_n $c3 $yn4
    place $nand_n $c4 $yn4
    foreach {size xx yy dir rail} [list $nor_p_size $c2 $yp4 -1 10.6 $nand_p_size $c3 $yp2 -1 10.6 \
            $nand_p_size $c4 $yp2 -1 10.6 $nor_n_size $c1 $yn2 1 -6.6 $nor_n_size $c2 $yn2 1 -6.6 \
            $nand_n_size $c4 $yn4 1 -6.6] {
        set band [strap $size $xx $yy $dir 1 out]
        rect m3 [expr {$xx - 0.405}] [lindex $band 1] [expr {$xx + 0.405}] $rail
    }
    strap $nor_p_size $c1 $yp4 -1 1 in {} $c2
    strap $nor_p_size $c2 $yp4 -1 0 in
    set nor_p_out [strap $nor_p_size $c1 $yp4 -1 0 out]
    set nor_n_out [strap $nor_n_size $c1 $yn2 1 0 in {} $c2]
    strap $nor_n_size $c2 $yn2 1 0 in
    set nand_p_out [strap $nand_p_size $c3 $yp2 -1 0 in {} $c4]
    strap $nand_p_size $c4 $yp2 -1 0 in
    set nand_n_out [strap $nand_n_size $c3 $yn4 1 0 out]
    strap $nand_n_size $c3 $yn4 1 1 in {} $c4
    strap $nand_n_size $c4 $yn4 1 0 in

    # NOR output to the NMOS gate of A, NAND output to its PMOS gate
    drop $c1 [list [lindex $nor_n_out 0] $t_mid [lindex $nor_p_out 0]]
    drop $c3 [list [lindex $nand_n_out 0] $t_high [lindex $nand_p_out 0]]
    hwire m3 $t_mid [expr {$c1 - 0.4}] [expr {$xa + 0.47}] 0.5
    hwire m3 $t_high [expr {$c3 - 0.4}] [expr {$xa + 0.47}] 0.5

    # logic gates: decision pin between c2 and c3, run rail below, clr rail above
    foreach xx $x_logic { vwire m2 $xx 0.0 4.2 0.3 }
    rect m2 $c2 0.0 $c3 0.2
    set x_in [expr {($c2 + $c3) / 2.0}]
    vwire m2 $x_in -9.0 0.2 0.3
    pin $decision m2 [expr {$x_in - 0.15}] -9.0 [expr {$x_in + 0.15}] -8.6
    set x_run [expr {$c4 + 1.0}]
    rect m2 $c4 0.0 $x_run 0.2
    vwire m2 $x_run -8.5 0.2 0.3
    crect via2 $x_run -8.0 0.3 0.6
    set x_clr [expr {$c1 - 1.0}]
    rect m2 $x_clr 4.0 $c1 4.2
    vwire m2 $x_clr 4.0 11.8 0.3
    crect via2 $x_clr 11.3 0.3 0.6
}

# Enable inverter on the driver's axis, with ph_i entering beside it and enb_i kept to one
# short track between the two B columns
proc driver {i x s} {
    global inv_p inv_n inv_p_size inv_n_size y_driver x_stack t_high t_mid yp4 yn4 driver_edge
    driver_half $x $s qb$i
    driver_half $x [expr {-$s}] q$i
    frame $x $y_driver $s
    set xb [lindex $x_stack 1]

    place $inv_p 0.0 $yp4 1
    place $inv_n 0.0 $yn4
    set band [strap $inv_p_size 0.0 $yp4 -1 0 out]
    rect m3 -1.68 [lindex $band 1] 1.68 10.6
    set band [strap $inv_n_size 0.0 $yn4 1 1 out]
    rect m3 -0.915 [lindex $band 1] 0.915 -6.6
    set enb_p [strap $inv_p_size 0.0 $yp4 -1 1 in]
    set enb_n [strap $inv_n_size 0.0 $yn4 1 0 in]
    drop 0.0 [list [lindex $enb_n 0] $t_high [lindex $enb_p 0]]
    hwire m3 $t_high [expr {$xb - 0.47}] [expr {-$xb + 0.47}] 0.5
    tag enb$i m3 -0.5 [expr {$t_high - 0.25}] 0.5 [expr {$t_high + 0.25}]

    vwire m2 0.0 0.0 4.2 0.38
    crect via2 0.0 $t_mid 0.3 0.4
    hwire m3 $t_mid [expr {$xb - 0.47}] [expr {-$xb + 0.47}] 0.5
    set x_ph -3.0
    vwire m2 $x_ph -9.0 [expr {$t_mid + 0.3}] 0.3
    crect via2 $x_ph $t_mid 0.3 0.4
    pin ph$i m2 [expr {$x_ph - 0.15}] -9.0 [expr {$x_ph + 0.15}] -8.6

    # wells and taps
    rect {} -$driver_edge -5.0 $driver_edge 0.8
    sg13g2::subconn_guard_draw
    rect {} -$driver_edge 1.6 $driver_edge 9.0
    sg13g2::nwell_draw
    foreach xx {-19.0 19.0} {
        crect m1 $xx -5.0 0.6 0.6
        stack $xx -5.0 0.4 0.4 1 3
        rect m3 [expr {$xx - 0.3}] -6.6 [expr {$xx + 0.3}] -4.7
        crect m1 $xx 9.0 0.6 0.6
        stack $xx 9.0 0.4 0.4 1 3
        rect m3 [expr {$xx - 0.3}] 8.7 [expr {$xx + 0.3}] 10.6
    }
}

foreach i {1 2 3 4} x $driver_x s {1 -1 1 -1} { driver $i $x $s }
frame 0 0
set y_vss_rail [expr {$y_driver - 6.1}]
set y_vdd_rail [expr {$y_driver + 10.1}]
set y_run [expr {$y_driver - 8.0}]
set y_clr_rail [expr {$y_driver + 11.3}]
set x_rail [expr {[lindex $driver_x end] + $driver_edge + 1.0}]
set x_clr_riser [expr {-$frame_x + 4.5}]
hwire m3 $y_vss_rail [expr {-$frame_x - 1.5}] [expr {$frame_x + 1.5}] 1.0
hwire m3 $y_vdd_rail -$x_rail $x_rail 1.0
hwire m3 $y_run -$x_rail $x_rail 1.0
pin vdd m3 -$x_rail [expr {$y_vdd_rail - 0.5}] [expr {-$x_rail + 1.0}] [expr {$y_vdd_rail + 0.5}]
pin vss m3 -140.0 [expr {$y_vss_rail - 0.5}] -139.0 [expr {$y_vss_rail + 0.5}]
pin run m3 -$x_rail [expr {$y_run - 0.5}] [expr {-$x_rail + 1.0}] [expr {$y_run + 0.5}]

# clr reaches the drivers' NOR gates from the switch row along the left side
hwire m3 $y_clr_rail [expr {$x_clr_riser - 0.4}] $x_rail 0.6
drop $x_clr_riser [list $y_clr_rail $y_clr]

# Rf1 far ends to the drivers, one row per mirror pair of sides with vss between rows, because
# a fraction of a femtofarad between two paths' outputs already shows in the image. The outer
# rows go first so that only the inner paths' risers cross another path's row.
set y_top_out [expr {$y_driver + 12.0}]
foreach y $y_shield { hwire m3 $y [expr {-$frame_x - 1.5}] [expr {$frame_x + 1.5}] 1.0 }
lassign $driver_x x1 x2
set xb [expr {-[lindex $x_stack 1]}]
foreach s {1 -1} {
    frame 0 0 $s
    foreach col {4 1 3 2} row {0 1 2 3} xd [list [expr {$x1 + $xb}] [expr {$x1 - $xb}] [expr {$x2 - $xb}] [expr {$x2 + $xb}]] {
        set y [lindex $y_fan $row]
        drop [rf_x $col] [list $y_rf_pad $y]
        hwire m3 $y [expr {[rf_x $col] + 0.4}] [expr {$xd - 0.4}] 1.0
        drop $xd $y 0.8 $y_top_out
    }
}

# Plates and enables named for the characterization deck
frame 0 0
foreach net [dict keys $bus_track] {
    tag $net m3 -1.0 [expr {[bus_y $net] - 0.5}] 1.0 [expr {[bus_y $net] + 0.5}]
}

# vss: Metal4 frame at both sides, Metal5 taps of the resistor rings and the cap ring
frame 0 0
set y_low [expr {$y_driver - 9.0}]
foreach s {1 -1} {
    vwire m4 [expr {$s * $frame_x}] $y_low [expr {$ring_top + 4.0}] 3.0
    crect via4 [expr {$s * $frame_x}] [expr {($ring_bottom + $ring_top) / 2.0}] 2.4 [expr {$ring_top - $ring_bottom}]
    foreach y [concat $y_vss $y_vss_rail $y_shield] { crect via3 [expr {$s * $frame_x}] $y 2.4 0.8 }
    set x [expr {$s * ([rf_x 9] + $rf_w / 2.0 + 1.9)}]
    set y [lindex $y_rf_ring 0]
    crect m1 $x $y 1.0 1.0
    stack $x $y 0.8 0.8 1 5
    hwire m5 $y $x [expr {$s * ($frame_x + 1.5)}] 1.5
    crect via4 [expr {$s * $frame_x}] $y 2.4 1.0
}
set x [expr {[rin_x 0] - $rin_w / 2.0 - 1.9}]
set y [lindex $y_rin_ring 0]
crect m1 $x $y 1.0 1.0
stack $x $y 0.8 0.8 1 5
hwire m5 $y [expr {-$frame_x - 1.5}] $x 1.5
crect via4 -$frame_x $y 2.4 1.0

gds write npf_input.gds
quit -noprompt
