# comp: strong-arm comparator with a signal and a threshold pair, then an SR latch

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

# minimum-width wires from centre to centre, squared off at the ends
proc hline {layer y x1 x2 {hw 0.07}} {
    rect $layer [expr {min($x1,$x2)-0.07}] [expr {$y-$hw}] [expr {max($x1,$x2)+0.07}] [expr {$y+$hw}]
}
proc vline {layer x y1 y2} {
    rect $layer [expr {$x-0.07}] [expr {min($y1,$y2)-0.07}] [expr {$x+0.07}] [expr {max($y1,$y2)+0.07}]
}

# one device centred on x with its diffusion from yb to yb + w, gate contact on one end only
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
    set pin($name,gate) $gate
    if {$gate eq "bot"} {
        set pin($name,g) [list $x [expr {$y0 + $pad}]]
    } else {
        set pin($name,g) [list $x [expr {$y0 + $w + $below + $above - $pad}]]
    }
}

# column of a device in half s (-1 left, 1 right) that faces the axis (in) or the edge (out)
proc side {s which} {
    if {($which eq "in") == ($s < 0)} { return r }
    return l
}

proc colx {name side} {
    global pin
    return [lindex $pin($name,$side) 0]
}

# column out of the non-gate end to y, on met1, with a via at y
proc col {name side y {via 1}} {
    global pin
    lassign $pin($name,$side) x yb yt
    set from [expr {$y > $yt ? $yt : $yb}]
    rect metal1 [expr {$x-0.115}] $from [expr {$x+0.115}] $y
    if {$via} { via1 $x $y }
}

# column out of the non-gate end to y on li, for a source that lands on a tap ring
proc licol {name side y} {
    global pin
    lassign $pin($name,$side) x yb yt
    set from [expr {$y > $yt ? $yt : $yb}]
    rect locali [expr {$x-0.085}] $from [expr {$x+0.085}] $y
}

# via at the gate end of a column, so the net can leave past the gate contact on met2
proc endvia {name side} {
    global pin
    lassign $pin($name,$side) x yb yt
    set y [expr {$pin($name,gate) eq "top" ? $yt - 0.16 : $yb + 0.16}]
    via1 $x $y
    return $y
}

# drains of two stacked devices joined by one straight met2 line, set off by dx from the
# columns so that it does not run along the gate tie; returns its x
proc joint {lower upper side {dx 0}} {
    set x [colx $lower $side]
    set y1 [endvia $lower $side]
    set y2 [endvia $upper $side]
    set xj [expr {$x + $dx}]
    hline metal2 $y1 $x $xj 0.13
    hline metal2 $y2 $x $xj 0.13
    vline metal2 $xj $y1 $y2
    return $xj
}

# two mirrored nets that cross the axis: each runs on yhi on its own side and on ylo beyond
# the axis, one bridging on met1 and the other dropping straight down the axis. lh and rh are
# the ends on the own side, la and ra the ends beyond the axis; k = -1 lets the right net bridge.
proc twist {yhi ylo w lh la rh ra {k 1}} {
    if {$k < 0} { lassign [list [expr {-$rh}] [expr {-$ra}] [expr {-$lh}] [expr {-$la}]] lh la rh ra }
    set ym [expr {($yhi + $ylo) / 2.0}]
    set w [expr {$k * $w}]
    hline metal2 $yhi [expr {$k * $lh}] [expr {-$w}]
    vline metal2 [expr {-$w}] $ym $yhi
    via1 [expr {-$w}] $ym
    hline metal1 $ym [expr {-$w}] $w
    via1 $w $ym
    vline metal2 $w $ylo $ym
    hline metal2 $ylo $w [expr {$k * $la}]
    hline metal2 $yhi 0 [expr {$k * $rh}]
    vline metal2 0 $ylo $yhi
    hline metal2 $ylo [expr {$k * $ra}] 0
}

# gate pads of two stacked devices joined by a narrow met1 line
proc tie {lower upper} {
    global pin
    lassign $pin($lower,g) x y1
    lassign $pin($upper,g) x y2
    vline metal1 $x $y1 $y2
}

proc padvia {name} {
    global pin
    lassign $pin($name,g) x y
    via1 $x $y
}

# gate line reached from a via at xv on its own level y
proc gatestub {name xv y} {
    global pin
    via1 $xv $y
    rect metal1 [lindex $pin($name,g) 0] [expr {$y-0.07}] $xv [expr {$y+0.07}]
}

# dummy: drain, source and gate shorted on met1, then a stub to a rail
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

proc terminal {name layer x1 y1 x2 y2 index} {
    box [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    label $name FreeSans 0.2 0 0 0 c $layer
    port make $index
}

# floorplan, bottom to top: input row A, latch nmos row B, pmos row C (latch, resets, inverters),
# logic pmos row D, logic nmos row E. B and C face each other with their gates, and so do D and
# E, so the gates of a column meet on a met1 tie and its drains on a met2 joint beside it.
set edge 6.2
set ya 0.0
set yb 2.4
set yc 7.4
set yd 11.6
set ye 15.0

foreach s {-1 1} names {
    {in1 m1 in2 m3 latn m6 latp m8 rsto m10 rstx m12 invn m15 invp m14
     gp m22 gn m24 sp m23 sn m25 op m26 on m27 tail m5a da da1 db db1 dc dc1 dd dd1 de de1}
    {in1 m2 in2 m4 latn m7 latp m9 rsto m11 rstx m13 invn m17 invp m16
     gp m18 gn m20 sp m19 sn m21 op m28 on m29 tail m5b da da2 db db2 dc dc2 dd dd2 de de2}} {
    foreach {key name} $names { set d($s,$key) $name }
}

foreach s {-1 1} {
    # input row: signal pair outside, threshold pair inside, so each branch has a device on
    # each side and each pair sits symmetric about the axis
    foreach {key x} {da 4.5 in1 3.1 in2 1.7} {
        mos $d($s,$key) nfet 2.4 0.5 [expr {$s * $x}] [expr {$ya - 2.4}] bot
    }
    # the tail switch drawn as two halves, so that the row stays symmetric
    mos $d($s,tail) nfet 2 0.15 [expr {$s * 0.5}] [expr {$ya - 2}] bot
    # row B, gates up, tops aligned
    mos $d($s,latn) nfet 2 0.3 [expr {$s * 1.65}] $yb top
    mos $d($s,invn) nfet 0.42 0.15 [expr {$s * 3.85}] [expr {$yb + 1.58}] top
    mos $d($s,db) nfet 0.42 0.15 [expr {$s * 4.95}] [expr {$yb + 1.58}] top
    # row C, bottoms aligned, with the reset gates up where clk runs
    mos $d($s,rstx) pfet 1 0.15 [expr {$s * 0.55}] $yc top
    mos $d($s,latp) pfet 2 0.3 [expr {$s * 1.65}] $yc bot
    mos $d($s,rsto) pfet 1 0.15 [expr {$s * 2.75}] $yc top
    mos $d($s,invp) pfet 0.42 0.15 [expr {$s * 3.85}] $yc bot
    mos $d($s,dc) pfet 0.42 0.15 [expr {$s * 4.95}] $yc bot
    # rows D and E
    foreach {key w x} {sp 0.84 1.0 op 1 2.2 gp 0.84 3.6 dd 0.84 4.9} {
        mos $d($s,$key) pfet $w 0.15 [expr {$s * $x}] [expr {$yd - $w}] top
    }
    foreach {key w x} {sn 0.42 1.0 on 0.5 2.2 gn 0.42 3.6 de 0.42 4.9} {
        mos $d($s,$key) nfet $w 0.15 [expr {$s * $x}] $ye bot
    }
}

# rings: substrate taps around rows A and B and around row E, n-well and its taps around C and D
box -${edge}um -4.95um ${edge}um 5.15um
sky130::subconn_guard_draw
box -${edge}um 6.7um ${edge}um 12.3um
sky130::nwell_draw
box -${edge}um 14.3um ${edge}um 15.9um
sky130::subconn_guard_draw
foreach x [list -$edge $edge] {
    foreach {y1 y2} {-4.95 5.15 6.7 12.3 14.3 15.9} {
        rect metal1 [expr {$x-0.2}] $y1 [expr {$x+0.2}] $y2
        rect viali [expr {$x-0.085}] [expr {$y1+0.35}] [expr {$x+0.085}] [expr {$y2-0.35}]
    }
    # the two substrate rings joined over the n-well ring
    via1 $x 4.6
    via1 $x 14.8
    vline metal2 $x 4.6 14.8
}
rect metal1 [expr {-$edge-0.2}] 15.7 [expr {$edge+0.2}] 16.1
rect viali [expr {-$edge+0.35}] 15.815 [expr {$edge-0.35}] 15.985

# channel between rows A and B: tail, vss, then xa and xb crossing the axis
foreach x [list -$edge $edge] { via1 $x 0.9 }
hline metal2 0.9 -$edge $edge 0.13
foreach s {-1 1} {
    col $d($s,tail) [side $s in] 0.4
    col $d($s,tail) [side $s out] 0.9
    dummy $d($s,da) 0.9
    dummy $d($s,db) 0.9
    col $d($s,invn) [side $s in] 0.9
    col $d($s,in1) [side $s out] 0.4
    col $d($s,in2) [side $s out] 0.4
    col $d($s,in1) [side $s in] 2.1
    col $d($s,latn) [side $s in] 2.1
    col $d($s,in2) [side $s in] 1.4
}
hline metal2 0.4 [colx m1 l] [colx m2 r]
twist 2.1 1.4 0.4 [colx m1 r] [colx m4 l] [colx m2 l] [colx m3 r]

# channel between rows B and C
foreach s {-1 1} {
    set o [expr {-$s}]
    tie $d($s,latn) $d($s,latp)
    tie $d($s,invn) $d($s,invp)
    set joint($s,o) [joint $d($s,latn) $d($s,latp) [side $s out] [expr {$s * 0.2}]]
    set joint($s,i) [joint $d($s,invn) $d($s,invp) [side $s out] [expr {$s * 0.28}]]

    # xa to its reset device over row B
    set x [colx $d($s,latn) [side $s in]]
    set top [endvia $d($s,latn) [side $s in]]
    vline metal2 $x $top 5.35
    col $d($s,rstx) [side $s out] 5.35
    hline metal2 5.35 $x [colx $d($s,rstx) [side $s out]]

    # oa to the inverter, its reset and the far half of the latch
    gatestub $d($s,invn) [expr {$s * 3.45}] 6.45
    gatestub $d($o,latn) [expr {$o * 1.3}] 5.75
    col $d($s,rsto) [side $s in] 6.45

    licol $d($s,rstx) [side $s in] 6.7
    licol $d($s,rsto) [side $s out] 6.7
    foreach key {latp invp} { col $d($s,$key) [side $s in] 9.85 0 }
    dummy $d($s,dc) 9.85 0
    foreach key {rstx rsto} { padvia $d($s,$key) }
}
twist 6.45 5.75 0.385 -3.45 1.3 3.45 -1.3

# clk: up the axis from the bottom edge to the reset gates above row C
lassign $pin(m10,g) x yclk
hline metal2 $yclk [colx m10 l] [colx m11 r]
foreach n {m1 m2 m3 m4} {
    lassign $pin($n,g) x y
    rect metal1 [expr {$x-0.145}] -5.6 [expr {$x+0.145}] $y
}
lassign $pin(m5a,g) x y
rect metal1 -0.145 -5.6 0.145 [expr {$y+0.115}]
rect metal1 $x [expr {$y-0.115}] [expr {-$x}] [expr {$y+0.115}]
via1 0 -5.2
via2 0 -5.2
rect metal3 -0.2 -5.2 0.2 $yclk
via2 0 $yclk

# vdda strap between rows C and D
rect metal1 -$edge 9.75 $edge 9.95

# rows D and E
foreach s {-1 1} {
    set o [expr {-$s}]
    foreach {p n} {sp sn op on gp gn} {
        tie $d($s,$p) $d($s,$n)
    }
    set joint($s,s) [joint $d($s,sp) $d($s,sn) [side $s out] [expr {$s * 0.28}]]
    set joint($s,q) [joint $d($s,op) $d($s,on) [side $s out] [expr {$s * 0.2}]]

    # pb between the two series pmos, under row D
    foreach key {sp gp} { col $d($s,$key) [side $s in] 10.3 }
    hline metal2 10.3 [colx $d($s,sp) [side $s in]] [colx $d($s,gp) [side $s in]]

    # rails
    foreach {key which} {op in gp out} { col $d($s,$key) [side $s $which] 9.85 0 }
    foreach {key which} {sn in on in gn out} { col $d($s,$key) [side $s $which] 15.9 0 }
    dummy $d($s,dd) 9.85 0
    dummy $d($s,de) 15.9 0

    # sqb to the second pull-down and the q inverter's gate
    set pull [colx $d($s,gn) [side $s in]]
    set y [endvia $d($s,gn) [side $s in]]
    vline metal2 $pull $y 13.05
    set a [expr {$s * 1.7}]
    set b [expr {$s * 3.15}]
    hline metal2 13.05 $joint($s,s) $a
    hline metal2 13.05 $pull $b
    via1 $a 13.05
    via1 $b 13.05
    hline metal1 13.05 $a $b
    gatestub $d($o,sp) [expr {$o * 0.9}] 13.35

    # ia from the inverter joint, on met3 over rows C and D
    set x $joint($s,i)
    set xv [expr {$s * 4.15}]
    via2 $x 6.0
    rect metal3 [expr {$x-0.2}] 6.0 [expr {$x+0.2}] 12.8
    rect metal3 [expr {min($x,$xv)-0.2}] 12.4 [expr {max($x,$xv)+0.2}] 12.8
    via2 $xv 12.6
    gatestub $d($s,gp) $xv 12.6
}
twist 14.05 13.35 0.45 $joint(-1,s) 0.9 $joint(1,s) -0.9

# ports, in the schematic's order
set i 1
foreach {name x} {inp -3.1 inn 3.1 tp -1.7 tn 1.7 clk 0} {
    terminal $name metal1 [expr {$x-0.145}] -5.6 [expr {$x+0.145}] -5.3 $i
    incr i
}
foreach {name s} {q -1 qb 1} {
    set x $joint($s,q)
    terminal $name metal2 [expr {$x-0.07}] 13.1 [expr {$x+0.07}] 13.4 $i
    incr i
}
terminal vdda metal1 -0.5 9.75 0.5 9.95 8
terminal vss metal1 [expr {-$edge-0.2}] 0 [expr {-$edge+0.2}] 1 9

select top cell
gds write build/layout/comp.gds
quit -noprompt
