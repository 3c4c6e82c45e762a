# ota_s1: stage-1 two-stage Miller OTA, rows of devices mirrored about x = 0 with channel wiring

load ota_s1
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

proc via3 {x y} {
    rect metal3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect metal4 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}

# tap line on its centre line, drawn as the kit's guard rings draw one side
proc tapline {kind x1 y1 x2 y2} {
    lassign [expr {$kind eq "n" ? {nsc nsd} : {psc psd}}] contact diffusion
    if {$y1 == $y2} {
        rect locali $x1 [expr {$y1-0.085}] $x2 [expr {$y1+0.085}]
        rect $contact [expr {$x1+0.3}] [expr {$y1-0.085}] [expr {$x2-0.3}] [expr {$y1+0.085}]
        rect $diffusion $x1 [expr {$y1-0.085}] $x2 [expr {$y1+0.085}]
    } else {
        rect locali [expr {$x1-0.085}] $y1 [expr {$x1+0.085}] $y2
        rect $contact [expr {$x1-0.085}] [expr {$y1+0.3}] [expr {$x1+0.085}] [expr {$y2-0.3}]
        rect $diffusion [expr {$x1-0.085}] $y1 [expr {$x1+0.085}] $y2
    }
}

proc terminal {name layer x1 y1 x2 y2 index} {
    box [f [expr {min($x1,$x2)}]]um [f [expr {min($y1,$y2)}]]um \
        [f [expr {max($x1,$x2)}]]um [f [expr {max($y1,$y2)}]]um
    label $name FreeSans 0.2 0 0 0 c $layer
    if {$index > 0} { port make $index }
}

# devices: name, generator, finger width, length, fingers, then the nets
# (mos: source gate drain; resistor: bottom top; mim: top plate, bottom plate)
proc kind {gen} {
    if {[string match *fet* $gen]} { return mos }
    if {[string match res* $gen]} { return res }
    return mim
}

proc width {gen w l nf} {
    switch -glob $gen {
        nfet* { return [expr {$nf * ($l + 0.29) + 0.29}] }
        pfet* { return [expr {$nf * ($l + 0.29) + 0.65}] }
        res* { return 3.07 }
        default { return [expr {$w + 1.86}] }
    }
}

proc height {gen w l} {
    switch -glob $gen {
        nfet* { return [expr {$w + 0.57}] }
        pfet* { return [expr {$w + 0.81}] }
        res* { return [expr {$l + 5.82}] }
        default { return [expr {$l + 0.4}] }
    }
}

# place a row centred on x = 0 with its bounding boxes' bottoms on y; gather its pins.
# A pin is {x y net layer side}: side "down" ends in the channel below, "up" in the one above.
proc place {row y gap} {
    set total [expr {-$gap}]
    foreach device $row {
        lassign $device name gen w l nf
        set total [expr {$total + [width $gen $w $l $nf] + $gap}]
    }
    set x0 [expr {-$total / 2.0}]
    set top $y
    set found {}
    foreach device $row {
        lassign $device name gen w l nf n1 n2 n3
        set dx [width $gen $w $l $nf]
        set dy [height $gen $w $l]
        box [f $x0]um [f $y]um [f $x0]um [f $y]um
        switch [kind $gen] {
            mos { magic::gencell sky130::sky130_fd_pr__$gen $name w $w l $l nf $nf guard 0 topc 1 botc 0 }
            res { magic::gencell sky130::sky130_fd_pr__$gen $name w $w l $l guard 1 }
            mim { magic::gencell sky130::sky130_fd_pr__$gen $name w $w l $l }
        }
        select cell $name
        set got [box values]
        select clear
        if {abs(([lindex $got 2] - [lindex $got 0]) * 0.005 - $dx) > 0.006 ||
            abs(([lindex $got 3] - [lindex $got 1]) * 0.005 - $dy) > 0.006} {
            error "$name landed at $got"
        }
        # the resistor lands a little off the box, so pins follow where each device is
        set xc [expr {[lindex $got 0] * 0.005 + $dx / 2.0}]
        set yd [expr {[lindex $got 1] * 0.005}]
        switch [kind $gen] {
            mos {
                set pitch [expr {$l + 0.29}]
                set yb [expr {$yd + ([string match nfet* $gen] ? 0.13 : 0.31)}]
                set yt [expr {$yb + $w}]
                for {set i 0} {$i <= $nf} {incr i} {
                    set xs [expr {$xc + ($i - $nf / 2.0) * $pitch}]
                    lappend found [list $xs $yb [expr {$i % 2 ? $n3 : $n1}] metal1 down]
                }
                # gate contacts joined by one bar, left from its middle
                set pad [expr {[string match nfet* $gen] ? 0.275 : 0.32}]
                set yg [expr {$yt + $pad}]
                set xa [expr {$xc - ($nf / 2.0 - 0.5) * $pitch}]
                rect metal1 [expr {$xa-0.23}] [expr {$yg-0.115}] [expr {2*$xc-$xa+0.23}] [expr {$yg+0.115}]
                lappend found [list $xc [expr {$yg + 0.115}] $n2 metal1 up]
            }
            res {
                lappend found [list $xc [expr {$yd + 0.86}] $n1 metal1 down]
                lappend found [list $xc [expr {$yd + $dy - 0.86}] $n2 metal1 up]
            }
            mim {
                set half [expr {$w / 2.0}]
                set side [expr {$n3 eq "" ? "down" : $n3}]
                if {$side eq "down"} {
                    lappend found [list [expr {$xc - 0.6}] [expr {$yd + 0.7}] $n1 metal4 down]
                    lappend found [list [expr {$xc + $half + 0.55}] $yd $n2 metal3 down]
                } else {
                    lappend found [list [expr {$xc - 0.6}] [expr {$yd + $dy - 0.7}] $n1 metal4 up]
                    lappend found [list [expr {$xc + $half + 0.55}] [expr {$yd + $dy}] $n2 metal3 up]
                }
            }
        }
        set top [expr {max($top, $yd + $dy)}]
        set x0 [expr {$x0 + $dx + $gap}]
    }
    set ::placed $found
    return $top
}

# rows, bottom to top; the right half of a row mirrors its left half, with the p and n nets
# swapped where each side has its own devices
proc mirror {left {swap {}}} {
    set right {}
    foreach device [lreverse $left] {
        set nets [string map $swap [lrange $device 5 end]]
        lappend right [concat [lindex $device 0]_r [lrange $device 1 4] $nets]
    }
    return [concat $left $right]
}

set swap {firstp firstn yp yn xp xn zp zn outp outn rtp rtn rbp rbn inp inn}

proc units {name count device} {
    set out {}
    for {set i 1} {$i <= $count} {incr i} { lappend out [concat ${name}_$i $device] }
    return $out
}

set cmfb {}
foreach {kind index} {S 1 R 1 S 2 R 2 R 3 S 3 R 4 S 4} {
    if {$kind eq "S"} {
        lappend cmfb [list CS_$index cap_mim_m3_1 3.5 3.5 1 outp cmc up]
    } else {
        lappend cmfb [list CR_$index cap_mim_m3_1 3.5 3.5 1 rtp rbp up]
    }
}

set rows [list \
    mim p 1.5 [mirror $cmfb $swap] \
    n n 1.5 [mirror {
        {MS1 nfet_01v8_lvt 0.42 0.15 1 vcm ps rtp}
        {MS2 nfet_01v8_lvt 0.42 0.15 1 outp pa rtp}
        {MS3 nfet_01v8_lvt 0.42 0.15 1 sense ps rbp}
        {MS4 nfet_01v8_lvt 0.42 0.15 1 cmc pa rbp}} $swap] \
    p p 1.5 [mirror {
        {MT1 pfet_01v8_lvt 0.42 0.35 1 vcm psb rtp}
        {MT2 pfet_01v8_lvt 0.42 0.35 1 outp pab rtp}
        {MT3 pfet_01v8_lvt 0.42 0.35 1 sense psb rbp}
        {MT4 pfet_01v8_lvt 0.42 0.35 1 cmc pab rbp}} $swap] \
    n p 0.5 {
        {DQ1 nfet_01v8_lvt 6 0.18 1 vss vss vss}
        {M1P_1 nfet_01v8_lvt 6 0.18 1 tail inp yp}
        {M1N_1 nfet_01v8_lvt 6 0.18 1 tail inn yn}
        {M1N_2 nfet_01v8_lvt 6 0.18 1 tail inn yn}
        {M1P_2 nfet_01v8_lvt 6 0.18 1 tail inp yp}
        {DQ2 nfet_01v8_lvt 6 0.18 1 vss vss vss}} \
    n p 0.5 {
        {DQ3 nfet_01v8_lvt 6 0.18 1 vss vss vss}
        {M1N_3 nfet_01v8_lvt 6 0.18 1 tail inn yn}
        {M1P_3 nfet_01v8_lvt 6 0.18 1 tail inp yp}
        {M1P_4 nfet_01v8_lvt 6 0.18 1 tail inp yp}
        {M1N_4 nfet_01v8_lvt 6 0.18 1 tail inn yn}
        {DQ4 nfet_01v8_lvt 6 0.18 1 vss vss vss}} \
    n p 0.5 [mirror {
        {DN1 nfet_01v8 5 0.25 1 vss vss vss}
        {M2P_1 nfet_01v8 5 0.25 1 yp vcn firstp}
        {M2N_1 nfet_01v8 5 0.25 1 yn vcn firstn}
        {M2N_2 nfet_01v8 5 0.25 1 yn vcn firstn}
        {M2P_2 nfet_01v8 5 0.25 1 yp vcn firstp}}] \
    n p 0.5 [concat [lrange [mirror {
        {DN2 nfet_01v8 4 0.5 1 vss vss vss}
        {M10_1 nfet_01v8 2 0.5 2 vss sense pl}
        {M9A_1 nfet_01v8 4 0.5 1 vss ib sense}
        {M9B_1 nfet_01v8 4 0.5 1 vss sense sense}
        {M0_1 nfet_01v8 4 0.5 5 vss ib tail}
        {M9A_2 nfet_01v8 4 0.5 1 vss ib sense}
        {M0_2 nfet_01v8 4 0.5 5 vss ib tail}
        {M9B_2 nfet_01v8 4 0.5 1 vss sense sense}
        {M10_2 nfet_01v8 2 0.5 2 vss sense pl}
        {MB1 nfet_01v8 4 0.5 1 vss ib ib}}] 0 9] {
        {MB5 nfet_01v8 0.42 2.4 1 tail vcn vcn}
        {MB2 nfet_01v8 2 0.5 1 vss ib vcp}} [lrange [mirror {
        {DN2 nfet_01v8 4 0.5 1 vss vss vss}
        {M10_1 nfet_01v8 2 0.5 2 vss sense pl}
        {M9A_1 nfet_01v8 4 0.5 1 vss ib sense}
        {M9B_1 nfet_01v8 4 0.5 1 vss sense sense}
        {M0_1 nfet_01v8 4 0.5 5 vss ib tail}
        {M9A_2 nfet_01v8 4 0.5 1 vss ib sense}
        {M0_2 nfet_01v8 4 0.5 5 vss ib tail}
        {M9B_2 nfet_01v8 4 0.5 1 vss sense sense}
        {M10_2 nfet_01v8 2 0.5 2 vss sense pl}
        {MB1 nfet_01v8 4 0.5 1 vss ib ib}}] 11 end]] \
    n p 0.5 [mirror {
        {DN3 nfet_01v8 4 0.5 1 vss vss vss}
        {M6P_1 nfet_01v8 4 0.5 4 vss ib outp}
        {M7P_1 nfet_01v8 4 0.5 4 vss cmc outp}
        {M6P_2 nfet_01v8 4 0.5 4 vss ib outp}
        {M7P_2 nfet_01v8 4 0.5 4 vss cmc outp}
        {M7P_3 nfet_01v8 4 0.5 4 vss cmc outp}
        {M6P_3 nfet_01v8 4 0.5 4 vss ib outp}
        {M7P_4 nfet_01v8 4 0.5 4 vss cmc outp}
        {M6P_4 nfet_01v8 4 0.5 4 vss ib outp}} $swap] \
    p n 0.5 [mirror {
        {DP1 pfet_01v8_lvt 3.75 0.5 1 vdda vdda vdda}
        {M4P_1 pfet_01v8_lvt 3.75 0.5 8 xp vcp firstp}
        {M4N_1 pfet_01v8_lvt 3.75 0.5 8 xn vcp firstn}
        {M4N_2 pfet_01v8_lvt 3.75 0.5 8 xn vcp firstn}
        {M4P_2 pfet_01v8_lvt 3.75 0.5 8 xp vcp firstp}}] \
    p n 0.5 [concat {
        {DP2 pfet_01v8_lvt 6.4 1 1 vdda vdda vdda}
        {M11_1 pfet_01v8_lvt 6.4 1 2 vdda pl pl}
        {M3P_1 pfet_01v8_lvt 6.4 1 5 vdda pl xp}
        {M3N_1 pfet_01v8_lvt 6.4 1 5 vdda pl xn}
        {M11_2 pfet_01v8_lvt 6.4 1 2 vdda pl pl}
        {M3N_2 pfet_01v8_lvt 6.4 1 5 vdda pl xn}
        {M3P_2 pfet_01v8_lvt 6.4 1 5 vdda pl xp}
        {MB4 pfet_01v8_lvt 6.4 1 1 vdda pl vcn}
        {MB3 pfet_01v8_lvt 2.5 1 1 vdda vcp vcp}
        {MB6 pfet_01v8_lvt 0.42 2 1 vdda vcp vcn}
        {M3P_3 pfet_01v8_lvt 6.4 1 5 vdda pl xp}
        {M3N_3 pfet_01v8_lvt 6.4 1 5 vdda pl xn}
        {M11_3 pfet_01v8_lvt 6.4 1 2 vdda pl pl}
        {M3N_4 pfet_01v8_lvt 6.4 1 5 vdda pl xn}
        {M3P_4 pfet_01v8_lvt 6.4 1 5 vdda pl xp}
        {M11_4 pfet_01v8_lvt 6.4 1 2 vdda pl pl}
        {DP3 pfet_01v8_lvt 6.4 1 1 vdda vdda vdda}}] \
    p n 0.5 [mirror {
        {DP4 pfet_01v8_lvt 2.9 0.9 1 vdda vdda vdda}
        {M5P_1 pfet_01v8_lvt 2.9 0.9 8 vdda firstp outp}
        {M8P_1 pfet_01v8_lvt 2.9 0.9 1 vdda firstp sense}
        {M5P_2 pfet_01v8_lvt 2.9 0.9 8 vdda firstp outp}
        {M8P_2 pfet_01v8_lvt 2.9 0.9 1 vdda firstp sense}
        {M8P_3 pfet_01v8_lvt 2.9 0.9 1 vdda firstp sense}
        {M5P_3 pfet_01v8_lvt 2.9 0.9 8 vdda firstp outp}
        {M8P_4 pfet_01v8_lvt 2.9 0.9 1 vdda firstp sense}
        {M5P_4 pfet_01v8_lvt 2.9 0.9 8 vdda firstp outp}} $swap] \
    res p 0.6 [mirror [units RZ 4 {res_high_po_1p41 1.41 30 1 firstp zp}] $swap] \
    mim - 1.5 [mirror [units CC 4 {cap_mim_m3_1 13 13 1 zp outp}] $swap] \
]

# nets each row brings into the channel below (down) and above (up)
proc rownets {row side} {
    set nets {}
    foreach device $row {
        lassign $device name gen w l nf n1 n2 n3
        switch [kind $gen] {
            mos { set these [expr {$side eq "down" ? [list $n1 $n3] : [list $n2]}] }
            res { set these [expr {$side eq "down" ? [list $n1] : [list $n2]}] }
            mim { set these [expr {($n3 eq "up") == ($side eq "up") ? [list $n1 $n2] : {}}] }
        }
        foreach net $these {
            if {$side eq "up" && $net in {vss vdda}} { set net $net^ }
            if {$net ni $nets} { lappend nets $net }
        }
    }
    return $nets
}

# tracks of a group in mirror order, p nets, then the shared ones with cmc in the middle,
# then the n nets, so that each of a pair sees the same neighbours
proc symmetric {nets} {
    global swap
    set p {}
    set n {}
    set shared {}
    foreach net $nets {
        set i [lsearch -exact $swap $net]
        if {$i < 0} {
            if {$net ne "cmc"} { lappend shared $net }
        } elseif {$i % 2 == 0} {
            lappend p $net
        }
    }
    foreach net $p {
        set partner [lindex $swap [expr {[lsearch -exact $swap $net] + 1}]]
        if {$partner ni $nets} { error "$net has no partner in its channel" }
        set n [linsert $n 0 $partner]
    }
    if {[llength $p] + [llength $n] + [llength $shared] + ("cmc" in $nets) != [llength $nets]} {
        error "unpaired nets in $nets"
    }
    if {"cmc" in $nets} { set shared [linsert $shared [expr {[llength $shared] / 2}] cmc] }
    return [concat $p $shared $n]
}

# stack the rows; each channel holds, from the bottom, the tracks of nets from below only,
# those shared, the tap line and those from above only, at a pitch of 0.5
set pitch 0.5
set count [expr {[llength $rows] / 4}]
set y 0
for {set k 0} {$k < $count} {incr k} {
    lassign [lrange $rows [expr {4*$k}] [expr {4*$k+3}]] type($k) strip($k) gap row($k)
    if {$k > 0} {
        set below [rownets $row([expr {$k-1}]) up]
        set above [rownets $row($k) down]
        set order {}
        foreach net $below { if {$net ni $above} { lappend low $net } else { lappend both $net } }
        foreach net $above { if {$net ni $below} { lappend high $net } }
        foreach group {low both high} {
            if {[info exists $group]} { lappend order {*}[symmetric [set $group]] }
            unset -nocomplain $group
            if {$group eq "both"} { lappend order | }
        }
        set y [expr {$top([expr {$k-1}]) + 0.45}]
        # metal3 of another net keeps 1.34 um from a mim plate
        if {$type([expr {$k-1}]) eq "mim"} { set y [expr {$y + 1.3}] }
        foreach net $order {
            if {$net eq "|"} {
                set s $strip([expr {$k-1}])
                if {$s ne "-"} {
                    set y [expr {$y + 0.1}]
                    set tap($k) [list $s $y]
                    set y [expr {$y + 0.6}]
                    if {$s eq "n" && $type($k) ne "p"} { set y [expr {$y + 0.8}] }
                }
                continue
            }
            set track($k,$net) $y
            set y [expr {$y + $pitch}]
        }
        set y [expr {$y + 0.05}]
        if {$type($k) eq "mim"} { set y [expr {$y + 1.3}] }
    }
    set base($k) $y
    set top($k) [place $row($k) $y $gap]
    set pins($k) $placed
}

# stubs from each pin to its track, and the extent of every track
set obstacles {}
for {set k 0} {$k < $count} {incr k} {
    foreach pin $pins($k) {
        lassign $pin x yp net layer side
        set c [expr {$side eq "down" ? $k : $k + 1}]
        # rails keep one track for each side of a channel, so that no stub crosses another
        if {$side eq "up" && $net in {vss vdda}} { set net $net^ }
        set yt $track($c,$net)
        lappend span($c,$net) $x
        switch $layer {
            metal1 {
                rect metal1 [expr {$x-0.115}] $yt [expr {$x+0.115}] $yp
                via1 $x $yt
            }
            metal3 {
                rect metal3 [expr {$x-0.2}] $yt [expr {$x+0.2}] $yp
                via2 $x $yt
                lappend obstacles [list [expr {$x-0.2}] [expr {min($yt,$yp)-0.2}] [expr {$x+0.2}] [expr {max($yt,$yp)+0.2}]]
            }
            metal4 {
                rect metal4 [expr {$x-0.25}] $yt [expr {$x+0.25}] $yp
                via3 $x $yt
                via2 $x $yt
                lappend obstacles [list [expr {$x-0.25}] [expr {$yt-0.25}] [expr {$x+0.25}] [expr {$yt+0.25}]]
            }
        }
    }
}

# metal3 columns join a net's tracks in different channels; a p net's column mirrors its
# n partner's, and a shared net has one column on each side
set reach 0
for {set k 0} {$k < $count} {incr k} {
    foreach pin $pins($k) { set reach [expr {max($reach, abs([lindex $pin 0]))}] }
}
set edge [expr {ceil($reach) + 3.0}]

foreach key [array names track] {
    lassign [split $key ,] c net
    lappend levels([string trimright $net ^]) $track($key)
}
foreach k [array names tap] {
    lassign $tap($k) s yt
    lappend levels([expr {$s eq "n" ? "vdda" : "vss"}]) $yt
}

proc clear {x y1 y2} {
    global obstacles edge
    if {abs($x) > $edge - 2.1 || abs($x) < 0.5} { return 0 }
    foreach r $obstacles {
        lassign $r a b c d
        if {$x + 0.5 > $a && $x - 0.5 < $c && $y2 + 0.5 > $b && $y1 - 0.5 < $d} { return 0 }
    }
    return 1
}

proc column {net x} {
    global levels obstacles span track
    set y1 [expr {[tcl::mathfunc::min {*}$levels($net)] - 0.2}]
    set y2 [expr {[tcl::mathfunc::max {*}$levels($net)] + 0.2}]
    rect metal3 [expr {$x-0.2}] $y1 [expr {$x+0.2}] $y2
    lappend obstacles [list [expr {$x-0.2}] $y1 [expr {$x+0.2}] $y2]
    foreach key [concat [array names track *,$net] [array names track *,$net^]] {
        via2 $x $track($key)
        lappend span($key) $x
    }
}

foreach s {-1 1} {
    column vss [expr {$s * ($edge - 0.5)}]
    column vdda [expr {$s * ($edge - 1.5)}]
}
set pairs {outp outn firstp firstn zp zn rtp rtn rbp rbn yp yn xp xn inp inn}
foreach net {outp firstp rtp rbp yp xp inp cmc sense tail vcn pl ib vcp vcm} {
    if {[llength [lsort -unique $levels($net)]] < 2} continue
    set total 0
    set n 0
    foreach key [array names span *,$net] {
        foreach x $span($key) { set total [expr {$total + abs($x)}]; incr n }
    }
    set want [expr {-$total / $n}]
    set y1 [expr {[tcl::mathfunc::min {*}$levels($net)] - 0.2}]
    set y2 [expr {[tcl::mathfunc::max {*}$levels($net)] + 0.2}]
    set partner [expr {[dict exists $pairs $net] ? [dict get $pairs $net] : $net}]
    if {$partner ne $net} {
        foreach y $levels($partner) {
            set y1 [expr {min($y1, $y - 0.2)}]
            set y2 [expr {max($y2, $y + 0.2)}]
        }
    }
    set found 0
    for {set i 0} {$i < 800} {incr i} {
        set x [expr {$want + ($i % 2 ? 1 : -1) * 0.1 * (($i + 1) / 2)}]
        if {[clear $x $y1 $y2] && [clear [expr {-$x}] $y1 $y2]} { set found 1; break }
    }
    if {!$found} { error "no room for the column of $net" }
    column $net $x
    column $partner [expr {-$x}]
}

# ports leave on their tracks: inputs and controls at the left edge, outputs at the right
foreach {net c} {inp 4 inn 4 vcm 1 ib 6 ps 2 pa 2 psb 3 pab 3} {
    lappend span($c,$net) [expr {-$edge}]
}
foreach net {outp outn} {
    lappend span(10,$net) [expr {-$edge}] $edge
}

foreach key [array names track] {
    set y $track($key)
    set xs $span($key)
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs]-0.16}] [expr {$y-0.13}] \
        [expr {[tcl::mathfunc::max {*}$xs]+0.16}] [expr {$y+0.13}]
}

# tap lines across every channel that has one, joined to the rail columns
foreach k [array names tap] {
    lassign $tap($k) s yt
    tapline $s [expr {-$edge + 0.4}] $yt [expr {$edge - 0.4}] $yt
    foreach x [list [expr {$edge - 0.5}] [expr {-$edge + 0.5}] [expr {$edge - 1.5}] [expr {-$edge + 1.5}]] {
        if {(abs($x) > $edge - 1) != ($s eq "p")} continue
        rect viali [expr {$x-0.085}] [expr {$yt-0.085}] [expr {$x+0.085}] [expr {$yt+0.085}]
        rect metal1 [expr {$x-0.145}] [expr {$yt-0.115}] [expr {$x+0.145}] [expr {$yt+0.115}]
        via1 $x $yt
        via2 $x $yt
    }
}

# guard ring of the input quad: the tap lines below and above it, joined by two sides
set quad 0
foreach pin $pins(4) { set quad [expr {max($quad, abs([lindex $pin 0]))}] }
foreach s {-1 1} {
    tapline p [expr {$s * ($quad + 0.9)}] [lindex $tap(3) 1] [expr {$s * ($quad + 0.9)}] [lindex $tap(5) 1]
}

# n-well over the pmos rows, down to an n tap line below and up to one above
for {set k 0} {$k < $count} {incr k} {
    if {$type($k) ne "p"} continue
    set lo [expr {[info exists tap($k)] && [lindex $tap($k) 0] eq "n" ? [lindex $tap($k) 1] - 0.5 : $base($k)}]
    set next [expr {$k + 1}]
    set hi [expr {[info exists tap($next)] && [lindex $tap($next) 0] eq "n" ? [lindex $tap($next) 1] + 0.5 : $top($k) + 0.3}]
    rect nwell [expr {-$edge + 0.1}] $lo [expr {$edge - 0.1}] $hi
}

# labels in the schematic's port order, and cmc, which benches set and read by name
set i 1
foreach net {inp inn outp outn vcm ib ps psb pa pab} {
    set c [expr {$net in {outp outn} ? 10 : [lindex [lsort -integer [lmap key [array names track *,$net] {lindex [split $key ,] 0}]] 0]}]
    set y $track($c,$net)
    set x [expr {$net in {outp outn} ? $edge - 0.5 : -$edge + 0.5}]
    terminal $net metal2 $x [expr {$y-0.13}] [expr {$x + ($net in {outp outn} ? 0.5 : -0.5) + 0.16 * ($net in {outp outn} ? 1 : -1)}] [expr {$y+0.13}] $i
    incr i
}
foreach {net x} [list vdda [expr {-$edge + 1.5}] vss [expr {-$edge + 0.5}]] {
    set y [lindex $tap(3) 1]
    terminal $net metal3 [expr {$x-0.2}] [expr {$y+1}] [expr {$x+0.2}] [expr {$y+1.5}] $i
    incr i
}
set y $track(8,cmc)
set x [lindex $span(8,cmc) 0]
terminal cmc metal2 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}] 0

select top cell
drc check
drc catchup
puts "drc count: [drc list count total]"
gds write build/layout/ota_s1.gds
quit -noprompt
