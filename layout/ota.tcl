# Layout of the shared OTA: two halves mirrored about x = 0, coupling capacitors common-centroid

# device sizes from xschem/ota.sch
# MOS: type, total width, length, fingers (um)
set size(MNP)  {nmos 18 0.13 20}
set size(MNCP) {nmos 12 0.13 20}
set size(MPP)  {pmos 24 0.13 20}
set size(MPCP) {pmos 18 0.13 20}
set size(MHNP) {nmos 1 0.13 1}
set size(MHPP) {pmos 2 0.13 1}
set size(MHNP2) {pmos 2 0.13 1}
set size(MHPP2) {nmos 1 0.13 1}
set size(MRN)  {nmos 0.9 0.13 1}
set size(MRNC) {nmos 0.6 0.13 1}
set size(MBS)  {nmos 0.45 0.13 1}
set size(MBSC) {nmos 8 0.13 2}
set size(MPW)  {pmos 16 1 4}
set size(MBN)  {pmos 16 1 4}
set size(MPW2) {pmos 16 1 4}
set size(MNW)  {nmos 8 1 2}
set size(MBP)  {nmos 8 1 2}
set size(MCP)  {pmos 0.6 0.13 1}
set size(MCN)  {nmos 0.45 0.13 1}
set size(MET)  {nmos 1.8 0.13 2}
set size(ME1)  {nmos 16 0.5 4}
set size(ML1)  {pmos 0.8 0.13 1}
set size(MLC1) {pmos 0.6 0.13 1}
set size(MX1)  {pmos 0.4 0.26 1}
foreach {left right} {MNP MNN MNCP MNCN MPP MPN MPCP MPCN MHNP MHNN MHPP MHPN MHNP2 MHNN2 MHPP2 MHPN2 ME1 ME2 ML1 ML2 MLC1 MLC2 MX1 MX2} {
    set size($right) $size($left)
}

# resistors: type, width, length (um); long ones are split into equal straight segments in series
set size(RNP) {rhigh 0.5 88}
set size(RPP) {rhigh 0.5 24}
set size(RSP) {rppd 0.5 21}
set size(RCP) {rppd 0.5 190}
set size(RRT) {rhigh 0.5 88}
foreach {left right} {RNP RNN RPP RPN RSP RSN RCP RCN RRT RRB} {
    set size($right) $size($left)
}
set segments(rhigh) 4
foreach name {RSP RSN} {set segments($name) 1}
foreach name {RPP RPN} {set segments($name) 2}
foreach name {RCP RCN} {set segments($name) 8}

# MIM capacitors: width, length (um)
set size(CNP) {26 26}
set size(CPP) {32 32}
set size(CNN) $size(CNP)
set size(CPN) $size(CPP)
set size(CR)  {15 15}

# drawing helpers, all in um

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Wires run between centre points and include half their width at the ends.
proc hwire {layer y x1 x2 {width 0.3}} {
    set h [expr {$width/2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set h [expr {$width/2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# A stack of vias, e.g. "via {1 2 3} x y" runs from metal1 to metal4. Each landing is
# 0.38 um square, so that a pad on its own meets the minimum metal area.
proc via {levels x y} {
    foreach level $levels {
        foreach metal [list m$level m[expr {$level + 1}]] {
            rect $metal [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
        }
        rect via$level [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
}

# Generate a device and place its origin at (x, y), mirrored left to right when flip is set.
proc place {name generator parameters x y flip} {
    box 0 0 0 0
    magic::gencell sg13g2::$generator scratch {*}$parameters
    set def [instance list celldef scratch]
    select cell scratch
    delete
    getcell $def [expr {$flip ? "h" : "0"}] child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}

proc mos {name x y {flip 0}} {
    lassign $::size($name) type width length fingers
    set finger [expr {double($width)/$fingers}]
    place $name sg13_lv_$type [list w $finger l $length nf $fingers m 1 guard 0 \
        conn_gates 1 viagate 0 topc 1 botc 1] $x $y $flip
    set ::dev($name) [list $x $y $finger $length $fingers [expr {$flip ? -1 : 1}]]

    # Both gate bars run 0.3 um past the end gates, and narrow contacts get taller metal1,
    # so that no piece falls under the minimum metal1 area.
    set reach [expr {($fingers - 1)/2.0*($length + 0.38) + 0.3}]
    foreach side {1 -1} {
        set ybar [expr {$y + $side*($finger/2 + 0.22)}]
        rect m1 [expr {$x - $reach}] [expr {$ybar - 0.08}] [expr {$x + $reach}] [expr {$ybar + 0.08}]
    }
    set h [expr {$finger/2 - 0.04}]
    for {set k 0} {$k <= $fingers} {incr k} {
        set xk [contact_x $name $k]
        rect m1 [expr {$xk - 0.15}] [expr {$y - $h}] [expr {$xk + 0.15}] [expr {$y + $h}]
    }
}

# x of source/drain contact k, counted from the drain at the unflipped left end
proc contact_x {name k} {
    lassign $::dev($name) x y finger length fingers sign
    return [expr {$x + $sign*($k - $fingers/2.0)*($length + 0.38)}]
}

# Join every drain (D) or source (S) contact to a metal2 bus above (up) or below (down) the device.
proc sd {name kind side {ybus ""}} {
    lassign $::dev($name) x y finger length fingers
    if {$ybus eq ""} {
        set ybus [expr {$side eq "up" ? $y + $finger/2 + 0.4 : $y - $finger/2 - 0.4}]
    }
    set xs {}
    for {set k [expr {$kind eq "D" ? 0 : 1}]} {$k <= $fingers} {incr k 2} {
        set xk [contact_x $name $k]
        vwire m2 $xk $y $ybus 0.2
        lappend xs $xk
    }
    hwire m2 $ybus [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    return $ybus
}

# Run the top or bottom gate bar out past the left or right end and drop a via1 there.
proc gate {name bar end {past 0.6}} {
    lassign $::dev($name) x y finger length fingers
    set pitch [expr {$length + 0.38}]
    set ybar [expr {$bar eq "top" ? $y + $finger/2 + 0.22 : $y - $finger/2 - 0.22}]
    set dir [expr {$end eq "right" ? 1 : -1}]
    set xgate [expr {$x + $dir*($fingers/2.0 - 0.5)*$pitch}]
    set xvia [expr {$x + $dir*($fingers/2.0*$pitch + $past)}]
    rect m1 $xgate [expr {$ybar - 0.08}] $xvia [expr {$ybar + 0.08}]
    via 1 $xvia $ybar
    return [list $xvia $ybar]
}

# Resistor of equal segments side by side, tops at ytop, joined in series by metal1 at alternate ends.
# Records both terminals, where metal2 is available for a via2.
proc res {name x ytop} {
    lassign $::size($name) type width length
    if {[info exists ::segments($name)]} {set n $::segments($name)} else {set n $::segments($type)}
    set seg [expr {double($length)/$n}]
    set yc [expr {$ytop - $seg/2 - 0.5}]
    place $name $type [list w $width l $seg nx $n bar 0 guard 0] $x $yc 0
    set pitch [expr {$width + 0.48}]
    set yend [expr {$seg/2 + 0.24}]
    for {set i 0} {$i < $n} {incr i} {
        set xi [expr {$x + ($i - ($n - 1)/2.0)*$pitch}]
        foreach side {1 -1} {
            set yi [expr {$yc + $side*$yend}]
            rect m2 [expr {$xi - 0.18}] [expr {$yi - 0.3}] [expr {$xi + 0.18}] [expr {$yi + 0.3}]
        }
    }
    for {set i 0} {$i < $n - 1} {incr i} {
        set x1 [expr {$x + ($i - ($n - 1)/2.0)*$pitch}]
        set yj [expr {$i % 2 == 0 ? $yc - $yend : $yc + $yend}]
        rect m1 [expr {$x1 - 0.2}] [expr {$yj - 0.1}] [expr {$x1 + $pitch + 0.2}] [expr {$yj + 0.1}]
    }
    set ::term($name,1) [list [expr {$x - ($n - 1)/2.0*$pitch}] [expr {$yc + $yend}]]
    set ::term($name,2) [list [expr {$x + ($n - 1)/2.0*$pitch}] \
        [expr {$n % 2 == 0 ? $yc + $yend : $yc - $yend}]]
}

proc cap {name x y} {
    lassign $::size($name) width length
    place $name cap_cmim [list w $width l $length wmax 0 lmax 0] $x $y 0
}

# substrate or well tap strip along y, from x1 to x2
proc tap {kind y x1 x2} {
    set contact [expr {$kind eq "n" ? "nsc" : "psc"}]
    set diffusion [expr {$kind eq "n" ? "nsd" : "psd"}]
    rect $diffusion [expr {$x1 - 0.07}] [expr {$y - 0.17}] [expr {$x2 + 0.07}] [expr {$y + 0.17}]
    rect $contact $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
}

# Drop from metal2 at a pin to a metal4 track at y, through a metal3 column.
proc drop {pin y} {
    lassign $pin x y0
    via 2 $x $y0
    vwire m3 $x $y0 $y
    via 3 $x $y
}

# Rise from metal2 at a pin to metal4 and run along it to a metal3 column at x.
proc jump {pin x} {
    lassign $pin x0 y
    via {2 3} $x0 $y
    hwire m4 $y $x0 $x
    via 3 $x $y
}

# metal3 column joining two metal2 points at one x
proc column {x y1 y2} {
    via 2 $x $y1
    vwire m3 $x $y1 $y2
    via 2 $x $y2
}

proc track {y x1 x2} {
    hwire m4 $y $x1 $x2
}

proc pin {name layer x y index} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make $index
}

# layout

# A failed run must leave no stale GDS behind for make to accept.
file delete -force ota.gds
drc off
snap internal
cellname rename (UNNAMED) ota
load ota

# floorplan (um): x = 0 is the mirror axis
set x_main   25.5
set x_hold   34.0
set x_hold_in  31.6
set x_hold_out 35.7
set x_cmfb    2.5
set x_cross   5.0
set y_p1     -3.0
set y_p2     -5.65
set y_pbias  -4.3
set y_n1     -8.7
set y_n2    -11.05
set y_e     -10.4
set y_met   [expr {$y_e - 4.05}]
set vdd_rail {-1.5 0}
set vss_rail {-17.5 -16.0}
set nwell    {-7.4 0.4}
set bank_top -23.6
set cap_pitch 34.0
set cap_row  18.1
set x_edge   38.0

# channel tracks below the vss rail, metal4
set track(out)   -18.0
set track(ibias) -18.6
set track(vcn)   -19.2
set track(vcp)   -19.8
set track(run)   -20.4
set track(cmi)   -21.0
set track(clr)   -21.6
set track(cm)    -22.2
set track(vref)  -22.8
set track(gp)    -22.2
set track(gn)    -22.8

# metal2 buses shared by stacked devices
set bus(dp)   -4.4
set bus(out)  -7.2
set bus(dn)   -9.8
set bus(l)    -4.35
set bus(e)    -8.0
set bus(et)  -13.2
set bus(rn)  -11.5

# tracks over the transistors, metal4
set track(vbp)   -2.08
set track(e1)    -5.0
set track(cmo)   -5.6
set track(vbn)   -9.0

# metal3 columns of the cap plates, outside the transistors
set x_gn 37.0
set x_gp 36.2

# supply rails with their taps
set vdd_mid [expr {([lindex $vdd_rail 0] + [lindex $vdd_rail 1])/2}]
set vss_mid [expr {([lindex $vss_rail 0] + [lindex $vss_rail 1])/2}]
rect m1 -$x_edge [lindex $vdd_rail 0] $x_edge [lindex $vdd_rail 1]
rect via1 -$x_edge [lindex $vdd_rail 0] $x_edge [expr {$vdd_mid - 0.05}]
tap n [expr {[lindex $vdd_rail 1] - 0.35}] [expr {-$x_edge + 0.3}] [expr {$x_edge - 0.3}]
rect nwell [expr {-$x_edge - 0.5}] [lindex $nwell 0] [expr {$x_edge + 0.5}] [lindex $nwell 1]
rect m1 -$x_edge [lindex $vss_rail 0] $x_edge [lindex $vss_rail 1]
rect via1 -$x_edge [expr {$vss_mid + 0.05}] $x_edge [lindex $vss_rail 1]
tap p [expr {[lindex $vss_rail 0] + 0.35}] [expr {-$x_edge + 0.3}] [expr {$x_edge - 0.3}]
set y_vdd [expr {[lindex $vdd_rail 0] + 0.35}]
set y_vss [expr {[lindex $vss_rail 1] - 0.35}]

# halves: P on the left, N mirrored on the right
foreach {side sign flip} {P -1 0 N 1 1} {
    set outer [expr {$sign < 0 ? "left" : "right"}]
    set inner [expr {$sign < 0 ? "right" : "left"}]
    set xm [expr {$sign*$x_main}]
    set xh [expr {$sign*$x_hold}]

    # cascoded inverter, stacked on shared metal2 buses
    mos MP$side  $xm $y_p1 $flip
    mos MPC$side $xm $y_p2 $flip
    mos MNC$side $xm $y_n1 $flip
    mos MN$side  $xm $y_n2 $flip
    sd MP$side S up $y_vdd
    sd MP$side D down $bus(dp)
    sd MPC$side S up $bus(dp)
    sd MPC$side D down $bus(out)
    sd MNC$side D up $bus(out)
    sd MNC$side S down $bus(dn)
    sd MN$side D up $bus(dn)
    sd MN$side S down $y_vss

    # hold switches
    mos MHP$side $xh $y_p2 $flip
    mos MHN$side $xh $y_n1 $flip
    set hold_gp [list [contact_x MHP$side 0] [sd MHP$side D up]]
    set hold_cmi [list [expr {$xh - $sign*1.5}] [sd MHP$side S down]]
    hwire m2 [lindex $hold_cmi 1] [contact_x MHP$side 1] [lindex $hold_cmi 0]
    set hold_gn [list [contact_x MHN$side 0] [sd MHN$side D up]]
    set hold_bias [list [contact_x MHN$side 1] [sd MHN$side S down]]
    set run [gate MHP$side top $inner]
    set clr [gate MHN$side top $outer]

    # PMOS half of the gn hold, inboard in the PMOS row
    # Its drain bus takes the height of the gn jump of MHN, so that both jumps share one metal4 wire.
    set pmos_hold MHN${side}2
    mos $pmos_hold [expr {$sign*$x_hold_in}] $y_p2 $flip
    hwire m1 [lindex $run 1] [expr {$sign*$x_hold_in}] [lindex $run 0] 0.16
    set hold_gn2 [list [contact_x $pmos_hold 0] [sd $pmos_hold D down [lindex $hold_gn 1]]]
    sd $pmos_hold S down [lindex $hold_bias 1]
    hwire m2 [lindex $hold_bias 1] [contact_x $pmos_hold 1] [lindex $hold_bias 0]

    # NMOS half of the gp hold, outboard in the NMOS row
    # The gn jump already runs at the upper bus height, so the drain bus goes below and meets the gp column
    # through a via2.
    set nmos_hold MHP${side}2
    mos $nmos_hold [expr {$sign*$x_hold_out}] $y_n1 $flip
    hwire m1 [lindex $clr 1] [expr {$sign*$x_hold_out}] [lindex $clr 0] 0.16
    sd $nmos_hold S up [lindex $hold_cmi 1]
    hwire m2 [lindex $hold_cmi 1] [contact_x $nmos_hold 1] [contact_x MHP$side 1]
    set y_gp2 [sd $nmos_hold D down]

    # gates: input pair outward to the cap columns, cascodes inward to the bias
    set xgp [expr {$sign*$x_gp}]
    set xgn [expr {$sign*$x_gn}]
    jump [gate MP$side top $outer] $xgp
    jump [gate MN$side bottom $outer] $xgn
    jump $hold_gp $xgp
    jump $hold_gn $xgn
    jump $hold_gn2 $xgn
    hwire m2 $y_gp2 [contact_x $nmos_hold 0] $xgp
    via 2 $xgp $y_gp2
    foreach {net pin} [list vcp [gate MPC$side bottom $inner] vcn [gate MNC$side top $inner 1.3] \
                           run $run clr $clr \
                           ibias $hold_bias cmi $hold_cmi] {
        drop $pin $track($net)
        set span($net) [expr {abs([lindex $pin 0])}]
    }

    # output down to its sense resistor
    set x_out($side) [contact_x MPC$side 6]
    drop [list $x_out($side) $bus(out)] $track(out)
}

# CMFB error amplifier: ME1 and ME2 mirrored about the axis on a shared tail MET
foreach {index sign flip} {1 -1 0 2 1 1} {
    set xc [expr {$sign*$x_cmfb}]
    set xx [expr {$sign*$x_cross}]
    set outer [expr {$sign < 0 ? "left" : "right"}]
    set inner [expr {$sign < 0 ? "right" : "left"}]
    mos ML$index  $xc $y_p1 $flip
    mos MLC$index $xc $y_p2 $flip
    mos ME$index  $xc $y_e $flip
    mos MX$index  $xx $y_p1 [expr {1 - $flip}]
    sd ML$index S up $y_vdd
    sd ML$index D down $bus(l)
    sd MLC$index S up $bus(l)
    hwire m2 $bus(l) [contact_x ML$index 0] [contact_x MLC$index 1]
    sd MLC$index D down $bus(e)
    sd ME$index D up $bus(e)
    sd ME$index S down $bus(et)
    sd MX$index S up $y_vdd
    set y_x [sd MX$index D down]

    # the load's gate and the cross device's drain share one bus
    set g [gate ML$index bottom $outer]
    hwire m2 $y_x [contact_x MX$index 0] [lindex $g 0]
    column [expr {$sign*4.0}] $y_x $bus(e)
    set node($index) [expr {$sign*4.0}]
    set cross($index) [gate MX$index bottom $outer]
    set cascode($index) [gate MLC$index top $inner]
}

# e1 and cmo cross to the other side's MX gate
via 3 $node(1) $track(e1)
track $track(e1) $node(1) [lindex $cross(2) 0]
drop $cross(2) $track(e1)
via 3 $node(2) $track(cmo)
track $track(cmo) $node(2) [lindex $cross(1) 0]
drop $cross(1) $track(cmo)
hwire m2 [lindex $cascode(1) 1] [lindex $cascode(1) 0] [lindex $cascode(2) 0]
drop [list -0.3 [lindex $cascode(1) 1]] $track(vcp)

# shared tail
mos MET 0 $y_met
sd MET D up $bus(et)
hwire m2 $bus(et) [contact_x ME1 1] [contact_x ME2 1]
sd MET S down $y_vss
drop [gate MET bottom right 1.3] $track(ibias)

# CMFB pair gates: ME1 senses cm, ME2 holds vref; both tracks reach both gates
set gate_me1 [gate ME1 bottom left]
set gate_me2 [gate ME2 bottom right]
drop $gate_me1 $track(cm)
drop $gate_me2 $track(vref)
set span(cm) [lindex $gate_me2 0]
set span(vref) $span(cm)

# bias: replica, cascode bias mirrors and the diode ends of RCP and RCN
mos MPW2 -16.2 $y_pbias
mos MPW   -9.3 $y_pbias
mos MBN    9.3 $y_pbias
mos MCP   15.5 $y_p1 1
mos MBSC  -8.5 $y_e
mos MBS   -8.5 [expr {$y_e - 3.825}]
mos MRNC -12.5 $y_e
mos MRN  -12.5 [expr {$y_e - 2.35}]
mos MCN  -15.5 -14.2
mos MNW    8.5 -13.0
mos MBP   12.0 -13.0
foreach name {MPW2 MPW MBN MCP} {
    sd $name S up $y_vdd
}
foreach name {MBS MRN MCN MNW MBP} {
    sd $name S down $y_vss
}
set y_mirror [sd MPW2 D down]
sd MPW D down
sd MBN D down
sd MBSC D up $bus(e)
sd MBSC S down $bus(et)
sd MBS D up $bus(et)
sd MRNC S down $bus(rn)
sd MRN D up $bus(rn)
hwire m2 $bus(rn) [contact_x MRN 0] [contact_x MRNC 1]
set rn_bias [list [contact_x MRNC 0] [sd MRNC D up]]
set y_wide [sd MNW D up]
sd MBP D up $y_wide

# vbp: replica diode MPW and the gates of the three wide mirrors
foreach {name end} {MPW2 left MPW left MBN right} {
    set mirror_gate($name) [gate $name top $end]
    via {2 3} {*}$mirror_gate($name)
}
track $track(vbp) [lindex $mirror_gate(MPW2) 0] [lindex $mirror_gate(MBN) 0]
set x_vbp [contact_x MBSC 0]
column $x_vbp $bus(e) $y_mirror
vwire m3 $x_vbp $y_mirror $track(vbp)
via 3 $x_vbp $track(vbp)

# vbn: MPW2 into the diode MNW and the gate of MBP
via 2 -14.0 $y_mirror
vwire m3 -14.0 $y_mirror $track(vbn)
via 3 -14.0 $track(vbn)
drop [list 8.0 $y_wide] $track(vbn)
drop [gate MNW top left] $track(vbn)
set g [gate MBP top right 1.0]
drop $g $track(vbn)
track $track(vbn) -14.0 [lindex $g 0]

# diodes closing RCP and RCN
set y_vcpd [sd MCP D down]
hwire m2 $y_vcpd [contact_x MCP 0] [lindex [gate MCP bottom right] 0]
set y_vcnd [sd MCN D up]
hwire m2 $y_vcnd [contact_x MCN 0] [lindex [gate MCN top left] 0]

# bias drops into the channel
drop [list 10.0 $y_mirror] $track(vcn)
drop [gate MRNC top left] $track(vcn)
drop [list 11.3 $y_wide] $track(vcp)
drop $rn_bias $track(ibias)
drop [gate MRN bottom right] $track(ibias)
drop [gate MBSC bottom left] $track(ibias)
drop [gate MBS bottom right] $track(ibias)

# resistor bank, terminals on top except the cm ends of RSP and RSN
foreach {left right x} {RPP RPN 28.5 RNP RNN 23.0 RCN RCP 12.325 RRT RRB 5.0 RSP RSN 1.0} {
    res $left [expr {-$x}] $bank_top
    res $right $x $bank_top
}
foreach {name end y} {RPP 1 gp RPN 2 gp RNP 1 gn RNN 2 gn RPP 2 cmi RPN 1 cmi RNP 2 ibias RNN 1 ibias
                      RCN 2 vcn RCP 1 vcp RRT 2 vref RRB 1 vref RSP 1 out RSN 1 out} {
    drop $term($name,$end) $track($y)
}
column [lindex $term(RCN,1) 0] $y_vcnd [lindex $term(RCN,1) 1]
column [lindex $term(RCP,2) 0] $y_vcpd [lindex $term(RCP,2) 1]
column [lindex $term(RRT,1) 0] [lindex $term(RRT,1) 1] $y_vdd
column [lindex $term(RRB,2) 0] [lindex $term(RRB,2) 1] $y_vss
set y_cm [lindex $term(RSP,2) 1]
hwire m2 $y_cm [lindex $term(RSP,2) 0] [lindex $term(RSN,2) 0]
drop [list 0 $y_cm] $track(cm)

# channel tracks
foreach net {ibias cmi vcn vcp clr run cm vref} {
    track $track($net) -$span($net) $span($net)
}
foreach sign {-1 1} {
    track $track(gp) [expr {$sign*$x_gp}] [lindex $term([expr {$sign < 0 ? "RPP,1" : "RPN,2"}]) 0]
    track $track(gn) [expr {$sign*$x_gn}] [lindex $term([expr {$sign < 0 ? "RNP,1" : "RNN,2"}]) 0]
    track $track(out) $x_out([expr {$sign < 0 ? "P" : "N"}]) [expr {$sign*1.0}]
}

# coupling capacitors: each half's pair on one column, the two pairs on crossed diagonals
set half [expr {$cap_pitch/2}]
set row_top [expr {$cap_row + $cap_pitch}]
cap CNP [expr {-$half}] $row_top
cap CPP [expr {-$half}] $cap_row
cap CPN $half $row_top
cap CNN $half $cap_row
foreach {name x y column} [list CNP -$half $row_top -$x_gn CPP -$half $cap_row -$x_gp \
                               CPN $half $row_top $x_gp CNN $half $cap_row $x_gn] {
    set edge [expr {$x + ($column > 0 ? 1 : -1)*([lindex $size($name) 0]/2.0 + 0.6)}]
    rect m5 $edge [expr {$y - 0.5}] $column [expr {$y + 0.5}]
    via {3 4} $column $y
    vwire m3 $column $y [expr {abs($column) > $x_gp + 0.1 ? $track(gn) : $track(gp)}]
    via 3 $column [expr {abs($column) > $x_gp + 0.1 ? $track(gn) : $track(gp)}]
}
foreach x [list -$half $half] {
    rect m6 [expr {$x - 1.5}] $cap_row [expr {$x + 1.5}] $row_top
}

# vref decoupling over the bank: bottom plate to the vss rail, top plate to RRB
set y_cr [expr {$bank_top - 13.5}]
cap CR 0 $y_cr
set cr_top [expr {$y_cr + [lindex $size(CR) 1]/2.0}]
rect m5 -3.0 [expr {$cr_top + 0.5}] -2.0 $y_vss
via {2 3 4} -2.5 $y_vss
set x_vref [lindex $term(RRB,1) 0]
rect m6 [expr {$x_vref - 0.82}] [expr {$cr_top - 0.3}] [expr {$x_vref + 0.82}] [expr {$cr_top + 4.8}]
rect m5 [expr {$x_vref - 0.6}] [expr {$cr_top + 2.8}] [expr {$x_vref + 0.6}] [expr {$cr_top + 4.4}]
rect via5 [expr {$x_vref - 0.31}] [expr {$cr_top + 2.9}] [expr {$x_vref + 0.31}] [expr {$cr_top + 3.52}]
via {3 4} $x_vref [expr {$cr_top + 4.0}]
vwire m3 $x_vref [expr {$cr_top + 4.0}] [lindex $term(RRB,1) 1]

# ports, in the schematic's order
pin inp   metal6 [expr {-$half}] [expr {$cap_row + $half}] 1
pin inn   metal6 $half [expr {$cap_row + $half}] 2
pin outp  metal3 $x_out(P) -12.0 3
pin outn  metal3 $x_out(N) -12.0 4
pin cmo   metal4 0 $track(cmo) 5
pin cmi   metal4 0 $track(cmi) 6
pin ibias metal4 0 $track(ibias) 7
pin clr   metal4 0 $track(clr) 8
pin run   metal4 0 $track(run) 9
pin vdd   metal2 0 $y_vdd 10
pin vss   metal2 0 $y_vss 11

select top cell
gds write ota.gds
quit -noprompt
