load comp
select top cell
edit

proc f {v} { return [format %.3f $v] }

proc rect {layer x1 y1 x2 y2} {
    box [f [expr {min($x1,$x2)}]]um [f [expr {min($y1,$y2)}]]um \
        [f [expr {max($x1,$x2)}]]um [f [expr {max($y1,$y2)}]]um
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    rect metal2 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x-0.185}] [expr {$y-0.14}] [expr {$x+0.185}] [expr {$y+0.14}]
    rect metal3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}

# one device centred on x with its diffusion from yb to yb + w
# gate contact on one side only (top or bot), so the source and drain columns can leave on the other
proc mos {name kind w l x yb gate} {
    global pin
    if {$kind eq "nfet"} {
        set bw [expr {$l + 0.58}]
        set below [expr {$gate eq "bot" ? 0.44 : 0.13}]
        set above [expr {$gate eq "bot" ? 0.13 : 0.44}]
        set pad 0.165
    } else {
        set bw [expr {$l + 0.94}]
        set below [expr {$gate eq "bot" ? 0.5 : 0.31}]
        set above [expr {$gate eq "bot" ? 0.31 : 0.5}]
        set pad 0.18
    }
    set x0 [expr {$x - $bw / 2.0}]
    set y0 [expr {$yb - $below}]
    box [f $x0]um [f $y0]um [f $x0]um [f $y0]um
    magic::gencell sky130::sky130_fd_pr__${kind}_01v8 $name w $w l $l nf 1 guard 0 \
        topc [expr {$gate eq "top"}] botc [expr {$gate eq "bot"}]
    select cell $name
    set got [box values]
    select clear
    if {abs([lindex $got 0] * 0.005 - $x0) > 0.006 || abs([lindex $got 1] * 0.005 - $y0) > 0.006} {
        error "$name landed at $got"
    }
    set off [expr {$l / 2.0 + 0.145}]
    set yt [expr {$yb + $w}]
    set pin($name,l) [list [expr {$x - $off}] $yb $yt]
    set pin($name,r) [list [expr {$x + $off}] $yb $yt]
    if {$gate eq "bot"} {
        set pin($name,g) [list $x [expr {$y0 + $pad}]]
    } else {
        set pin($name,g) [list $x [expr {$y0 + $w + $below + $above - $pad}]]
    }
}

# source or drain column to a level: a via onto a met2 track, or a plain met1 stub onto a strap
proc col {name side y {via 1}} {
    global pin
    lassign $pin($name,$side) x yb yt
    set from [expr {$y > $yt ? $yt : $yb}]
    rect metal1 [expr {$x-0.115}] $from [expr {$x+0.115}] $y
    if {$via} { via1 $x $y }
}

proc gate {name y} {
    global pin
    lassign $pin($name,g) x yg
    rect metal1 [expr {$x-0.145}] $yg [expr {$x+0.145}] $y
    via1 $x $y
}

# n and p gates of one column on a single met1 strip
proc tie {nname pname} {
    global pin
    lassign $pin($nname,g) x y1
    lassign $pin($pname,g) x y2
    rect metal1 [expr {$x-0.145}] $y1 [expr {$x+0.145}] $y2
}

# dummy: drain, source and gate shorted on met1, then a stub to the rail
proc dummy {name y {via 1}} {
    global pin
    lassign $pin($name,l) xl yb yt
    lassign $pin($name,r) xr
    lassign $pin($name,g) x yg
    set lo [expr {min($yb, $yg - 0.115)}]
    set hi [expr {max($yt, $yg + 0.115)}]
    rect metal1 [expr {$xl-0.115}] $lo [expr {$xr+0.115}] $hi
    rect metal1 [expr {$x-0.115}] [expr {$y > $hi ? $hi : $lo}] [expr {$x+0.115}] $y
    if {$via} { via1 $x $y }
}

proc track {y xs} {
    set xs [lsort -real $xs]
    rect metal2 [expr {[lindex $xs 0]-0.16}] [expr {$y-0.13}] [expr {[lindex $xs end]+0.16}] [expr {$y+0.13}]
}

proc riser {x y1 y2} {
    rect metal3 [expr {$x-0.2}] $y1 [expr {$x+0.2}] $y2
}

proc terminal {name layer x1 y1 x2 y2 index} {
    box [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    label $name FreeSans 0.2 0 0 0 c $layer
    port make $index
}

# floorplan: input row A (gates down), nmos row B (gates up), pmos row C (gates down)
set edge 10.2
set ya 0.0
set yb 5.9
set yc 9.6

# input row: each branch has one device either side of the axis, dummies at the ends
foreach {name w l x} {da1 2.4 0.5 -4.5  m1 2.4 0.5 -3.0  m3 2.4 0.5 -1.5  m5 4 0.15 0
                      m2 2.4 0.5 1.5  m4 2.4 0.5 3.0  da2 2.4 0.5 4.5} {
    mos $name nfet $w $l $x [expr {$ya - $w}] bot
}

# rows B and C, mirrored about the axis; columns share one gate net
set pitch 1.2
foreach {col nl nr nw nlen pl pr pw plen} {
    1 m6 m7 2 0.3  m8 m9 2 0.3
    2 db1 db2 2 0.3  m10 m11 1 0.15
    3 {} {} 0 0  m12 m13 1 0.15
    4 m15 m17 0.42 0.15  m14 m16 0.42 0.15
    5 m24 m20 0.42 0.15  m22 m18 0.84 0.15
    6 m25 m21 0.42 0.15  m23 m19 0.84 0.15
    7 m27 m29 0.5 0.15  m26 m28 1 0.15
    8 db3 db4 0.5 0.15  dc1 dc2 1 0.15} {
    set x [expr {$col * $pitch - 0.4}]
    if {$nl ne ""} {
        mos $nl nfet $nw $nlen -$x [expr {$yb - $nw}] top
        mos $nr nfet $nw $nlen $x [expr {$yb - $nw}] top
    }
    mos $pl pfet $pw $plen -$x $yc bot
    mos $pr pfet $pw $plen $x $yc bot
}

# rings: substrate taps around rows A and B, n-well and its taps around row C
box -${edge}um -4.95um ${edge}um 6.85um
sky130::subconn_guard_draw
box -${edge}um 8.6um ${edge}um 13.1um
sky130::nwell_draw
foreach x [list -$edge $edge] {
    rect metal1 [expr {$x-0.2}] -4.95 [expr {$x+0.2}] 6.85
    rect viali [expr {$x-0.085}] -4.6 [expr {$x+0.085}] 6.5
}
rect metal1 [expr {-$edge-0.2}] 12.9 [expr {$edge+0.2}] 13.3
rect viali [expr {-$edge+0.35}] 13.015 [expr {$edge-0.35}] 13.185

# channel between rows A and B, lower half: row A
col m5 r 0.45
dummy da1 0.45
dummy da2 0.45
via1 -$edge 0.45
via1 $edge 0.45
track 0.45 [list -$edge $edge]
# xa on the inner columns of the outer pair, xb on the outer columns of the inner pair.
# The xb stubs are longer, so the xa track runs 0.2 um past its last via: without that
# trim the extracted comparator showed -3.3 mV of offset, with it about -0.1 mV (tt).
col m1 r 0.9
col m4 l 0.9
track 0.9 {-2.8 2.8}
foreach {n s} {m1 l m3 r m5 l m2 l m4 r} { col $n $s 1.35 }
track 1.35 {-3.395 3.395}
col m3 l 1.8
col m2 r 1.8
track 1.8 {-2.605 2.605}

# channel between rows A and B, upper half: row B
foreach {n s} {m15 l m17 r m24 r m20 l m25 l m21 r m27 r m29 l} { col $n $s 2.3 }
foreach n {db1 db2 db3 db4} { dummy $n 2.3 }
via1 -$edge 2.3
via1 $edge 2.3
track 2.3 [list -$edge $edge]
col m6 r 2.75
col m7 l 2.75
col m15 r 2.75
col m17 l 2.75
track 2.75 {-0.505 -1.5}
track 2.75 {0.505 1.5}
track 2.75 {-4.18 -4.9}
track 2.75 {4.18 4.9}
col m6 l 3.2
col m7 r 3.2
col m27 l 3.2
col m29 r 3.2
track 3.2 {-1.095 -2.6}
track 3.2 {1.095 2.6}
track 3.2 {-8.22 -8.6}
track 3.2 {8.22 8.6}
foreach {n s} {m24 l m25 r m20 r m21 l} { col $n $s 3.65 }
track 3.65 {-5.82 -6.58 -6.2}
track 3.65 {5.82 6.58 6.2}

# channel between rows B and C: gate nets
foreach {n p} {m6 m8 m7 m9 m15 m14 m17 m16 m24 m22 m20 m18 m25 m23 m21 m19 m27 m26 m29 m28} {
    tie $n $p
}
# sq and sqb swing in opposite directions, so other nets run between their tracks
foreach {n y} {m25 6.6 m29 6.6  m15 7.05 m7 7.05  m24 7.5 m20 7.5  m6 7.95 m17 7.95
               m27 8.4 m21 8.4  m10 8.85 m11 8.85 m12 8.85 m13 8.85} {
    gate $n $y
}
track 6.6 {-6.8 8.0 6.2}
track 7.05 {-4.4 0.8 -2.6}
track 7.5 {-5.6 -4.9}
track 7.5 {5.6 4.9}
track 7.95 {-0.8 4.4 2.6}
track 8.4 {-8.0 6.8 -6.2}
track 8.85 {-3.2 3.2 0}

# channel above row C, and vdda on the top strap
foreach {n s} {m8 l m9 r m10 l m11 r m12 l m13 r m14 l m16 r m22 r m18 l m26 r m28 l} {
    col $n $s 13.1 0
}
foreach n {dc1 dc2} { dummy $n 13.1 0 }
foreach {n s} {m8 r m9 l m10 r m11 l m14 r m16 l m22 l m18 r m23 r m19 l m26 l m28 r} {
    col $n $s 12.05
}
track 12.05 {-0.505 -1.78 -2.6}
track 12.05 {0.505 1.78 2.6}
track 12.05 {-4.18 -4.9}
track 12.05 {4.18 4.9}
track 12.05 {-5.82 -6.58}
track 12.05 {5.82 6.58}
track 12.05 {-8.22 -8.6}
track 12.05 {8.22 8.6}
foreach {n s} {m12 r m13 l m23 l m19 r} { col $n $s 12.5 }
track 12.5 {-2.98 -1.5}
track 12.5 {2.98 1.5}
track 12.5 {-7.02 -6.2}
track 12.5 {7.02 6.2}

# met3 risers between the channels, one per net, mirrored
foreach {x y1 y2 levels} {
    1.5 0.9 12.5 {1.8 2.75 12.5}
    2.6 3.2 12.05 {3.2 7.95 12.05}
    4.9 2.75 12.05 {2.75 7.5 12.05}
    6.2 3.65 12.5 {3.65 6.6 12.5}
    8.6 3.2 13.6 {3.2 12.05}} {
    riser $x $y1 $y2
    foreach y $levels { via2 $x $y }
}
foreach {x y1 y2 levels} {
    -1.5 0.9 12.5 {0.9 2.75 12.5}
    -2.6 3.2 12.05 {3.2 7.05 12.05}
    -4.9 2.75 12.05 {2.75 7.5 12.05}
    -6.2 3.65 12.5 {3.65 8.4 12.5}
    -8.6 3.2 13.6 {3.2 12.05}} {
    riser $x $y1 $y2
    foreach y $levels { via2 $x $y }
}

# inputs and clock leave at the bottom edge; clk climbs to the reset gates at x = 0
foreach n {m1 m2 m3 m4 m5} {
    lassign $pin($n,g) x y
    rect metal1 [expr {$x-0.145}] -5.6 [expr {$x+0.145}] $y
}
via1 0 -5.2
via2 0 -5.2
riser 0 -5.2 8.85
via2 0 8.85

# ports, in the schematic's order
set i 1
foreach {name x} {inp -3.0 inn 1.5 tp -1.5 tn 3.0 clk 0} {
    terminal $name metal1 [expr {$x-0.145}] -5.6 [expr {$x+0.145}] -5.3 $i
    incr i
}
terminal q metal3 -8.8 13.2 -8.4 13.6 6
terminal qb metal3 8.4 13.2 8.8 13.6 7
terminal vdda metal1 -0.5 12.9 0.5 13.3 8
terminal vss metal1 [expr {-$edge-0.2}] 0 [expr {-$edge+0.2}] 1 9

select top cell
gds write build/layout/comp.gds
quit -noprompt
