# stage1: the stage-1 core, its four drawn leaves placed and wired as spice/stage1.spice

crashbackups stop
foreach leaf {comp cap_s1 ota_s1 sw_s1} {
    gds read build/layout/$leaf.gds
}
load stage1
select top cell
edit

set ports {vinp vinn resp resn vcm vrefp vrefn th tl ib b1 b0 ps psb pse pseb pa pab cclk vdda vss}

proc f {v} { return [format %.3f $v] }

proc rect {layer x1 y1 x2 y2} {
    box [f [expr {min($x1,$x2)}]]um [f [expr {min($y1,$y2)}]]um \
        [f [expr {max($x1,$x2)}]]um [f [expr {max($y1,$y2)}]]um
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect metal2 [expr {$x-0.185}] [expr {$y-0.16}] [expr {$x+0.185}] [expr {$y+0.16}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x-0.185}] [expr {$y-0.15}] [expr {$x+0.185}] [expr {$y+0.15}]
    rect metal3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect metal4 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}

proc via4 {x y} {
    rect metal4 [expr {$x-0.7}] [expr {$y-0.7}] [expr {$x+0.7}] [expr {$y+0.7}]
    rect metal5 [expr {$x-0.8}] [expr {$y-0.8}] [expr {$x+0.8}] [expr {$y+0.8}]
    rect via4 [expr {$x-0.6}] [expr {$y-0.6}] [expr {$x+0.6}] [expr {$y+0.6}]
}

# stacked contacts from metal1 up to metal4 or metal5, with pads large enough for the area rules
proc stack {x y top} {
    via1 $x $y
    rect metal2 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
    via2 $x $y
    via3 $x $y
    rect metal3 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
    if {$top eq "metal5"} { via4 $x $y }
}

# wires from centre to centre: metal2 tracks 0.3 wide, metal3 tracks 0.4 wide
proc hwire {layer y x1 x2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1,$x2)-0.2}] [expr {$y-$h}] [expr {max($x1,$x2)+0.2}] [expr {$y+$h}]
}
proc vwire {layer x y1 y2 {w 0.4}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x-$h}] [expr {min($y1,$y2)-0.2}] [expr {$x+$h}] [expr {max($y1,$y2)+0.2}]
}

proc name {net layer x y} {
    box [f [expr {$x-0.1}]]um [f [expr {$y-0.1}]]um [f [expr {$x+0.1}]]um [f [expr {$y+0.1}]]um
    label $net FreeSans 0.2 0 0 0 c $layer
}

proc terminal {net layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $net FreeSans 0.2 0 0 0 c $layer
    port make [expr {[lsearch $::ports $net] + 1}]
}

# a leaf with its own origin at (x, y); orientation as Magic's getcell takes it
proc place {leaf inst x y orient} {
    array set bbox {
        comp   {-6.465 -5.6 6.465 16.105}
        cap_s1 {-2.205 -8.805 72.21 78.81}
        ota_s1 {-68.16 0 68.16 158.705}
        sw_s1  {0 0 157.79 44.1}
    }
    lassign $bbox($leaf) x1 y1 x2 y2
    switch $orient {
        0   { set llx [expr {$x + $x1}]; set lly [expr {$y + $y1}] }
        v   { set llx [expr {$x + $x1}]; set lly [expr {$y - $y2}] }
        180 { set llx [expr {$x - $x2}]; set lly [expr {$y - $y2}] }
    }
    box [f $llx]um [f $lly]um [f $llx]um [f $lly]um
    if {$orient eq "0"} { getcell $leaf } else { getcell $leaf $orient }
    identify $inst
}

# floorplan
# The switch strip runs along the bottom with the array above its bottom-plate feeders and the
# OTA above its right end. A vertical channel between array and OTA and a horizontal one between
# strip and OTA carry the summing nodes, outputs and the OTA's controls. The comparators sit
# below the strip's left end, turned so that their inputs face it, mirror images of each other.
set cap_x 40.0
set cap_y 56.0
set ota_x 192.66
set ota_y 56.0
set comp_y -19.6
set high_x 10.0
set low_x 26.1
place sw_s1 xsw 0 0 0
place cap_s1 xcap $cap_x $cap_y 0
place ota_s1 xota $ota_x $ota_y 0
place comp xhigh $high_x $comp_y 180
place comp xlow $low_x $comp_y v
select clear

set bottom -49.0
set west -13.0
set east 269.0
set top 226.0

# bottom plates: each feeder climbs on metal4 over the other bars to its own
foreach {net x bar} {sp_bot 73.2 -1.6 fp_bot 75.0 -3.2 sn_bot 84.39 -4.8 fn_bot 86.19 -6.4} {
    set y [expr {$cap_y + $bar}]
    vwire metal3 $x 44.0 44.8
    via3 $x 44.7
    vwire metal4 $x 44.7 $y 0.5
    via3 $x $y
    name $net metal4 $x [expr {$y - 1.0}]
}

# summing nodes and outputs: vertical channel tracks, then the horizontal channel to the strip
# VCM runs between the two summing nodes, because their mutual coupling counts twice in the
# feedback factor and VCM's once. A grounded track separates them from the outputs, since 0.2 fF
# from a summing node to an output already costs 0.04 % of gain.
set order {sump vcm sumn shield outp outn ps pa psb pab ib}
foreach net $order {
    set vx($net) [expr {113.5 + [lsearch $order $net]}]
    set my($net) [expr {45.5 + [lsearch $order $net]}]
}

# ports of the strip's top edge and of the OTA's left edge, by net
array set strip_top {sump 143.285 sumn 153.855 outp 131.325 outn 132.965}
array set ota_left {inp 31.04 inn 32.04 outp 95.99 outn 97.49 vcm 9.85 ib 56.78 ps 12.34 psb 20.27 pa 12.84 pab 20.77}
set ota_edge [expr {$ota_x - 68.16}]
set ota_net {sump inn sumn inp outp outp outn outn vcm vcm ps ps pa pa psb psb pab pab ib ib}

# array top plates to the summing-node tracks
set jump(sump) [expr {$cap_y + 39.0}]
set jump(sumn) [expr {$cap_y + 41.0}]
foreach {net plates} {sump {65.12 66.72} sumn {69.52 71.12}} {
    set x0 [expr {$cap_x + [lindex $plates 0]}]
    hwire metal2 $jump($net) $x0 $vx($net)
    foreach plate $plates { via2 [expr {$cap_x + $plate}] $jump($net) }
    via2 $vx($net) $jump($net)
}

# OTA ports into the vertical channel
foreach {net port} $ota_net {
    set y [expr {$ota_y + $ota_left($port)}]
    rect metal2 [expr {$vx($net) - 0.2}] [expr {$y - 0.14}] [expr {$ota_edge + 0.1}] [expr {$y + 0.14}]
    via2 $vx($net) $y
}

# vertical channel
vwire metal3 $vx(sump) $my(sump) $jump(sump)
vwire metal3 $vx(sumn) $my(sumn) $jump(sumn)
foreach net {outp outn vcm ps pa psb pab} {
    vwire metal3 $vx($net) $my($net) [expr {$ota_y + $ota_left($net)}]
}
vwire metal3 $vx(shield) $my(shield) [expr {$ota_y + 100.0}]
vwire metal3 $vx(ib) [expr {$ota_y + $ota_left(ib)}] $top
name sump metal3 $vx(sump) 70.0
name sumn metal3 $vx(sumn) 70.0

# horizontal channel to the strip's summing-node and output ports
foreach net {sump sumn outp outn} {
    hwire metal2 $my($net) $vx($net) $strip_top($net)
    via2 $vx($net) $my($net)
    vwire metal3 $strip_top($net) 43.9 $my($net)
    via2 $strip_top($net) $my($net)
}
hwire metal2 $my(shield) $vx(shield) 153.5
via2 $vx(shield) $my(shield)

# shield to the OTA's vss strip
set shield_y [expr {$ota_y + 100.0}]
hwire metal2 $shield_y $vx(shield) [expr {$ota_x - 67.5}]
via2 $vx(shield) $shield_y
via2 [expr {$ota_x - 67.5}] $shield_y

# OTA outputs to the east edge
foreach {net port} {resp outp resn outn} {
    set y [expr {$ota_y + $ota_left($port)}]
    rect metal2 [expr {$ota_x + 68.1}] [expr {$y - 0.14}] $east [expr {$y + 0.14}]
    terminal $net metal2 [expr {$east - 1.0}] [expr {$y - 0.14}] $east [expr {$y + 0.14}]
}
terminal ib metal3 [expr {$vx(ib) - 0.2}] [expr {$top - 1.0}] [expr {$vx(ib) + 0.2}] $top

# the OTA's controls: under the strip, up its east end, then into the horizontal channel
array set strip_bottom {vinp 39.65 vinn 67.85 vcm 155.69 vrefp 81.82 vrefn 73.4 cinp 23.0
    h 88.19 l 93.3 b1 96.23 b0 101.34 ps 44.82 psb 71.2 pse 149.77 pseb 148.57 pa 123.89 pab 126.09}
set ty(ps) -1.5
set ty(psb) -2.5
set ty(pa) -3.5
set ty(pab) -4.5
set ty(vcm) -5.5
set rx(vcm) 159.5
set rx(ps) 160.5
set rx(pa) 161.5
set rx(psb) 162.5
set rx(pab) 163.5
foreach net {ps psb pa pab vcm} {
    hwire metal2 $ty($net) $strip_bottom($net) $rx($net)
    via2 $strip_bottom($net) $ty($net)
    via2 $rx($net) $ty($net)
    vwire metal3 $rx($net) $ty($net) $my($net)
    via2 $rx($net) $my($net)
    hwire metal2 $my($net) $vx($net) $rx($net)
    via2 $vx($net) $my($net)
}

# strip ports that leave the core at the bottom edge
foreach net {vinp vinn vcm vrefp vrefn b1 b0 ps psb pse pseb pa pab} {
    set x $strip_bottom($net)
    vwire metal3 $x 0.1 [expr {$bottom + 0.2}]
    terminal $net metal3 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] [expr {$bottom + 1.0}]
}

# comparators: ports face the strip, each on metal1, then a riser on metal3 to its track
set ty(h) -6.5
set ty(l) -7.5
set ty(cinp) -8.5
set ty(cinn) -9.5
set ty(th) -10.5
set ty(tl) -11.5
set ty(cclk) -12.5
set riser_y -13.5
set comp_edge [expr {$comp_y + 5.6}]
foreach {inst x0 sign} [list xhigh $high_x -1 xlow $low_x 1] {
    if {$inst eq "xhigh"} {
        set nets {inp cinp tp th clk cclk tn tl inn cinn}
    } else {
        set nets {inp cinp tp tl clk cclk tn th inn cinn}
    }
    foreach {port dx} {inp -3.1 tp -1.7 clk 0 tn 1.7 inn 3.1} {
        set x [expr {$x0 + $sign * $dx}]
        set net [dict get $nets $port]
        rect metal1 [expr {$x - 0.23}] [expr {$comp_edge - 0.3}] [expr {$x + 0.23}] [expr {$riser_y + 0.3}]
        via1 $x $riser_y
        via2 $x $riser_y
        if {$net eq "cinp" && $inst eq "xlow"} {
            # the strip's cinp port lies straight above
            vwire metal3 $x $riser_y 0.1
        } else {
            vwire metal3 $x $riser_y $ty($net)
        }
        via2 $x $ty($net)
    }
}
set xs(cinp) [list [expr {$high_x + 3.1}] $strip_bottom(cinp)]
set xs(cinn) [list [expr {$high_x - 3.1}] [expr {$low_x + 3.1}]]
set xs(th) [list $west [expr {$low_x + 1.7}]]
set xs(tl) [list $west [expr {$low_x - 1.7}]]
set xs(cclk) [list $west $low_x]
foreach net {cinp cinn th tl cclk} {
    hwire metal2 $ty($net) {*}$xs($net)
}
foreach net {th tl cclk} {
    terminal $net metal2 $west [expr {$ty($net) - 0.15}] [expr {$west + 1.0}] [expr {$ty($net) + 0.15}]
}
name cinp metal3 $strip_bottom(cinp) -4.0
name cinn metal2 [expr {$high_x + 1.0}] $ty(cinn)

# the strip's cinn is its metal4 replica plate: a metal4 stub down to the track
set cinn_x 10.0
vwire metal4 $cinn_x 0.3 $ty(cinn) 0.5
via3 $cinn_x $ty(cinn)
via2 $cinn_x $ty(cinn)

# latch outputs: out of each comparator's far end on metal3, up the gap between them
set q_y [expr {$comp_y - 14.6}]
foreach {net xq xg} [list h [expr {$high_x + 2.475}] 17.3 l [expr {$low_x - 2.475}] 18.7] {
    via2 $xq $q_y
    hwire metal3 $q_y $xq $xg 0.4
    vwire metal3 $xg $q_y $ty($net)
    via2 $xg $ty($net)
    hwire metal2 $ty($net) $xg $strip_bottom($net)
    via2 $strip_bottom($net) $ty($net)
    vwire metal3 $strip_bottom($net) 0.1 $ty($net)
    name $net metal3 $xg -20.0
}

# the latches' other outputs keep the schematic's names
foreach {net x} [list hb [expr {$high_x - 2.475}] lb [expr {$low_x + 2.475}]] {
    rect metal2 [expr {$x - 0.1}] [expr {$q_y - 0.14}] [expr {$x + 0.1}] [expr {$q_y + 0.14}]
    name $net metal2 $x $q_y
}

# rings: vss on metal4 over a substrate tap ring, vdda on metal5 inside it
set vss_ring {-10.0 -46.0 266.0 223.0}
set vdda_ring {-6.0 -42.0 262.0 219.0}
proc ring {layer box w} {
    lassign $box x1 y1 x2 y2
    rect $layer $x1 $y1 $x2 [expr {$y1 + $w}]
    rect $layer $x1 [expr {$y2 - $w}] $x2 $y2
    rect $layer $x1 $y1 [expr {$x1 + $w}] $y2
    rect $layer [expr {$x2 - $w}] $y1 $x2 $y2
}
ring metal4 $vss_ring 2.0
ring metal5 $vdda_ring 2.0
lassign $vss_ring x1 y1 x2 y2
set tx1 [expr {$x1 + 1.0}]
set ty1 [expr {$y1 + 1.0}]
set tx2 [expr {$x2 - 1.0}]
set ty2 [expr {$y2 - 1.0}]
box [f $tx1]um [f $ty1]um [f $tx2]um [f $ty2]um
sky130::subconn_guard_draw
foreach x [list $tx1 $tx2] {
    rect metal1 [expr {$x - 0.2}] $ty1 [expr {$x + 0.2}] $ty2
    rect viali [expr {$x - 0.085}] [expr {$ty1 + 0.35}] [expr {$x + 0.085}] [expr {$ty2 - 0.35}]
}
foreach y [list $ty1 $ty2] {
    rect metal1 $tx1 [expr {$y - 0.2}] $tx2 [expr {$y + 0.2}]
    rect viali [expr {$tx1 + 0.35}] [expr {$y - 0.085}] [expr {$tx2 - 0.35}] [expr {$y + 0.085}]
}
foreach x [list $tx1 $tx2] {
    foreach y [list $ty1 $ty2] { stack $x $y metal4 }
}
terminal vss metal4 $x1 [expr {$y1 + 20.0}] [expr {$x1 + 2.0}] [expr {$y1 + 22.0}]
lassign $vdda_ring x1 y1 x2 y2
terminal vdda metal5 $x1 [expr {$y1 + 20.0}] [expr {$x1 + 2.0}] [expr {$y1 + 22.0}]

# supplies of the strip: its metal1 rails run out of its east end
rect metal1 156.3 1.95 158.0 2.45
rect metal1 157.5 1.2 171.0 3.2
stack 170.0 2.2 metal4
rect metal4 170.0 1.2 266.0 3.2
rect metal1 156.3 35.19 158.0 35.69
rect metal1 157.5 34.44 171.0 36.44
stack 170.0 35.44 metal5
rect metal5 170.0 34.64 262.0 36.24

# supplies of the OTA: its vss and vdda strips along the west edge
set ota_vss_x [expr {$ota_x - 67.5}]
set ota_vdda_x [expr {$ota_x - 66.5}]
via3 $ota_vss_x 175.0
rect metal4 -10.0 174.0 [expr {$ota_vss_x + 0.25}] 176.0
via3 $ota_vdda_x 140.0
via4 $ota_vdda_x 140.0
rect metal5 -6.0 139.2 $ota_vdda_x 140.8

# vss of the array: its metal3 strap at the west edge
set cap_strap [expr {$cap_y + 38.48}]
rect metal3 30.5 [expr {$cap_strap - 0.5}] [expr {$cap_x - 1.5}] [expr {$cap_strap + 0.5}]
via3 31.0 $cap_strap
rect metal4 -10.0 [expr {$cap_strap - 1.0}] 31.25 [expr {$cap_strap + 1.0}]

# supplies of the comparators: vss joined across the gap and taken below them, vdda at the outer edges
rect metal1 16.0 -24.75 20.1 -22.75
rect metal1 17.5 -38.5 18.5 -22.75
rect metal1 17.0 -39.0 19.0 -37.0
stack 18.0 -38.0 metal4
rect metal4 17.0 -46.0 19.0 -37.3
set vdda_y [expr {$comp_y - 9.5}]
rect metal1 -1.0 [expr {$vdda_y - 1.0}] [expr {$high_x - 6.0}] [expr {$vdda_y + 1.0}]
stack -0.4 $vdda_y metal5
rect metal5 -6.0 [expr {$vdda_y - 0.8}] -0.4 [expr {$vdda_y + 0.8}]
rect metal1 [expr {$low_x + 6.0}] [expr {$vdda_y - 1.0}] 36.5 [expr {$vdda_y + 1.0}]
stack 35.5 $vdda_y metal5
rect metal5 34.7 -42.0 36.3 $vdda_y

select top cell
gds write build/layout/stage1.gds
quit -noprompt
