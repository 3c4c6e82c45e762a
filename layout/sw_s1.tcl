# sw_s1: stage-1 switch strip under the capacitor array, replica capacitors at the left end

load sw_s1
select top cell
edit

set ports {vinp vinn sp_bot fp_bot sn_bot fn_bot sump sumn outp outn vcm vrefp vrefn cinp cinn
           h l b1 b0 ps psb pse pseb pa pab vdda vss}

set pitch 0.6
array set device_gap {N 1.45 P 1.1}
array set corridor {N 2.2 P 1.8}

proc rect {layer x1 y1 x2 y2} {
    box [expr {round(min($x1,$x2) * 200)}]i [expr {round(min($y1,$y2) * 200)}]i \
        [expr {round(max($x1,$x2) * 200)}]i [expr {round(max($y1,$y2) * 200)}]i
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
    rect metal2 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

# on a met1 column, which is narrower than the via
proc colvia {x y} {
    rect metal1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    rect metal2 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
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

proc terminal {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.2 0 0 0 c $layer
    port make [expr {[lsearch $::ports $name] + 1}]
}

# tap strip under a met1 rail
proc rail {kind x1 x2 y1 y2} {
    set yc [expr {($y1 + $y2) / 2.0}]
    rect ${kind}sd $x1 [expr {$yc-0.2}] $x2 [expr {$yc+0.2}]
    rect ${kind}sc [expr {$x1+0.2}] [expr {$yc-0.085}] [expr {$x2-0.2}] [expr {$yc+0.085}]
    rect locali [expr {$x1+0.1}] [expr {$yc-0.165}] [expr {$x2-0.1}] [expr {$yc+0.165}]
    rect viali [expr {$x1+0.3}] [expr {$yc-0.085}] [expr {$x2-0.3}] [expr {$yc+0.085}]
    rect metal1 $x1 $y1 $x2 $y2
}

# devices, left to right; each row is band, name, generator, finger width, fingers, units,
# gate pads (top or bot), then the nets of the even columns, the odd columns and the gate, and m
# for the mirror image, whose columns count from the right.
# A supply net on the even columns goes straight to the band's rail on met1.
# The switches face their gates outwards, so that no clock runs in the middle channel.
set plan {
    space cinp_lane 0.9
    dev P MP12 pfet_01v8_lvt 9 5 1 bot replica_p cinp vss
    dev P MP10 pfet_01v8_lvt 15 4 1 top vinp replica_p psb
    dev P MP11 pfet_01v8_lvt 15 4 1 top vinn replica_n psb m
    dev P MP13 pfet_01v8_lvt 9 5 1 bot replica_n cinn vss m
    dev N MN12 nfet_01v8_lvt 5 1 3 top replica_p cinp vdda
    dev N MN10 nfet_01v8_lvt 5 1 2 bot vinp replica_p ps
    dev N MN11 nfet_01v8_lvt 5 1 2 bot vinn replica_n ps m
    dev N MN13 nfet_01v8_lvt 5 1 3 top replica_n cinn vdda m
    nspace vinp_port
    pspace vdda_tap
    sync
    dev P MP1 pfet_01v8_lvt 15 8 1 top vinp sp_bot psb
    dev P MP2 pfet_01v8_lvt 15 8 1 top vinp fp_bot psb
    dev P MP4 pfet_01v8_lvt 15 8 1 top vinn fn_bot psb m
    dev P MP3 pfet_01v8_lvt 15 8 1 top vinn sn_bot psb m
    nspace ps_port
    dev N MN1 nfet_01v8_lvt 5 1 4 bot vinp sp_bot ps
    dev N MN2 nfet_01v8_lvt 5 1 4 bot vinp fp_bot ps
    dev N MN4 nfet_01v8_lvt 5 1 4 bot vinn fn_bot ps m
    dev N MN3 nfet_01v8_lvt 5 1 4 bot vinn sn_bot ps m
    nspace vinn_port
    space psb_port
    pspace sp_bot_port
    pspace fp_bot_port
    dev P MP14 pfet_01v8 8 1 1 bot vrefp sp_bot upb
    dev P MP16 pfet_01v8_lvt 10 4 1 bot sp_bot sn_bot zrb
    dev P MP15 pfet_01v8 8 1 1 bot vrefp sn_bot dnb m
    pspace sn_bot_port
    pspace fn_bot_port
    nspace vrefn_port
    dev N MN15 nfet_01v8 4 1 1 top vrefn sp_bot dn
    dev N MN16 nfet_01v8_lvt 5 1 2 top sp_bot sn_bot zr
    dev N MN14 nfet_01v8 4 1 1 top vrefn sn_bot up m
    nspace vrefp_port
    nspace vss_tap
    sync
    nspace h_port
    dev P MP20 pfet_01v8 2 1 1 bot vdda hb h
    dev P MP21 pfet_01v8 4 1 1 bot vdda b1 hb
    dev P MP22 pfet_01v8 2 1 1 bot vdda lb l
    dev P MP23 pfet_01v8 8 1 1 bot vdda b0x h
    dev P MP24 pfet_01v8 8 1 1 bot b0x b0 lb
    dev P MP26 pfet_01v8 2 1 1 bot vdda upb b1
    dev P MP25 pfet_01v8 2 1 1 bot vdda upb pa
    dev P MP27 pfet_01v8 2 1 1 bot vdda up upb
    dev P MP28 pfet_01v8 6 1 1 bot vdda dx1 pab
    dev P MP29 pfet_01v8 6 1 1 bot dx1 dx2 b1
    dev P MP30 pfet_01v8 6 1 1 bot dx2 dn b0
    dev P MP31 pfet_01v8 2 1 1 bot vdda dnb dn
    dev P MP33 pfet_01v8 2 1 1 bot vdda zrb b0
    dev P MP32 pfet_01v8 2 1 1 bot vdda zrb pa
    dev P MP34 pfet_01v8 2 1 1 bot vdda zr zrb
    dev N MN20 nfet_01v8 1 1 1 top vss hb h
    dev N MN21 nfet_01v8 2 1 1 top vss b1 hb
    nspace l_port
    dev N MN22 nfet_01v8 1 1 1 top vss lb l
    nspace b1_port
    dev N MN23 nfet_01v8 2 1 1 top vss b0 h
    dev N MN24 nfet_01v8 2 1 1 top vss b0 lb
    nspace b0_port
    dev N MN26 nfet_01v8 2 1 1 top vss ux b1
    dev N MN25 nfet_01v8 2 1 1 top ux upb pa
    dev N MN27 nfet_01v8 1 1 1 top vss up upb
    dev N MN28 nfet_01v8 1 1 1 top vss dn pab
    dev N MN29 nfet_01v8 1 1 1 top vss dn b1
    dev N MN30 nfet_01v8 1 1 1 top vss dn b0
    dev N MN31 nfet_01v8 1 1 1 top vss dnb dn
    dev N MN33 nfet_01v8 2 1 1 top vss zx b0
    dev N MN32 nfet_01v8 2 1 1 top zx zrb pa
    dev N MN34 nfet_01v8 1 1 1 top vss zr zrb
    nspace pa_port
    space pab_port
    dev P MP8 pfet_01v8_lvt 10 4 1 top fp_bot outp pab
    dev P MP7 pfet_01v8_lvt 8 1 1 top outp outn psb
    dev P MP9 pfet_01v8_lvt 10 4 1 top fn_bot outn pab m
    dev N MN8 nfet_01v8_lvt 5 1 2 bot fp_bot outp pa
    dev N MN7 nfet_01v8_lvt 4 1 1 bot outp outn ps
    dev N MN9 nfet_01v8_lvt 5 1 2 bot fn_bot outn pa m
    space flip_reset 4.0
    pspace reset_pad 2.36
    dev P MP5 pfet_01v8_lvt 15 4 1 top sump vcm pseb
    dev N MN5 nfet_01v8_lvt 5 1 4 bot sump vcm pse
    space reset_axis 3.8
    dev P MP6 pfet_01v8_lvt 15 4 1 top sumn vcm pseb m
    dev N MN6 nfet_01v8_lvt 5 1 4 bot sumn vcm pse m
    nspace vcm_port
    pspace reset_tail 2.36
    sync
}

# where the wires that pass through the bands go: net, corridor, channels joined, end
set links {
    vinp vinp_port {C1} bottom
    vinn vinn_port {C1} bottom
    ps ps_port {C0} bottom
    psb psb_port {C2} bottom
    vrefn vrefn_port {C1} bottom
    vrefp vrefp_port {C1} bottom
    h h_port {C1} bottom
    l l_port {C1} bottom
    b1 b1_port {C1} bottom
    b0 b0_port {C1} bottom
    pa pa_port {C0 C1} bottom
    pab pab_port {C1 C2} bottom
    vcm vcm_port {C1} bottom
    pseb reset_axis {C2} bottom
    pse pse_left {C0} bottom
    pse pse_right {C0} bottom
    sp_bot sp_bot_port {C1} top
    fp_bot fp_bot_port {C1} top
    sn_bot sn_bot_port {C1} top
    fn_bot fn_bot_port {C1} top
    vdda vdda_tap {C1} prail
    vss vss_tap {C1} nrail
}

# replica capacitors, stacked at the left end: bottom plates on vcm, top plates out on met4
set cap_w 21.46
set cap_h 20.0
set cap_gap 1.4
set cap_y0 1.2
set cinn_x 22.2
set cinp_x 23.0
set x_start 23.6

# geometry of the generated devices, from their bounding boxes
proc margin {kind} { expr {[string match n* $kind] ? 0.145 : 0.325} }
proc pad_band {kind} { expr {[string match n* $kind] ? 0.44 : 0.5} }
proc bare_band {kind} { expr {[string match n* $kind] ? 0.13 : 0.31} }
proc pad_inset {kind} { expr {[string match n* $kind] ? 0.165 : 0.18} }
proc unit_width {kind l nf} {
    set p [expr {$l > 0.2 ? $l + 0.29 : ($nf == 1 ? 0.44 : $l + 0.33)}]
    expr {2 * [margin $kind] + $nf * $p}
}
proc length {kind} { expr {[string match pfet_01v8_lvt $kind] ? 0.35 : 0.15} }

# placement along x
set cursor(N) $x_start
set cursor(P) $x_start
set devices {}
foreach line [split $plan "\n"] {
    set line [string trim $line]
    if {$line eq ""} continue
    set op [lindex $line 0]
    switch $op {
        sync {
            set x [expr {max($cursor(N), $cursor(P))}]
            set cursor(N) $x
            set cursor(P) $x
        }
        space - nspace - pspace {
            set name [lindex $line 1]
            set width [expr {[llength $line] > 2 ? [lindex $line 2] : $corridor([expr {$op eq "pspace" ? "P" : "N"}])}]
            if {$op eq "space"} {
                set x [expr {max($cursor(N), $cursor(P))}]
                set cursor(N) $x
                set cursor(P) $x
                set bands {N P}
            } elseif {$op eq "nspace"} {
                set bands N
            } else {
                set bands P
            }
            set band [lindex $bands 0]
            set lane($name) [expr {$cursor($band) + $width / 2.0}]
            foreach band $bands { set cursor($band) [expr {$cursor($band) + $width}] }
            foreach band $bands { set fresh($band) 1 }
        }
        dev {
            lassign $line - band name kind w nf units pads a b g mirror
            set mirror [expr {$mirror eq "m"}]
            set l [length $kind]
            set uw [unit_width $kind $l $nf]
            if {![info exists fresh($band)] || !$fresh($band)} {
                set cursor($band) [expr {$cursor($band) + $device_gap($band)}]
            }
            set fresh($band) 0
            set x0 $cursor($band)
            set dev($name) [list $band $kind $w $l $nf $units $pads $a $b $g $x0 $uw $mirror]
            lappend devices $name
            set cursor($band) [expr {$x0 + $units * $uw + ($units - 1) * 0.4}]
        }
    }
}
set right_edge [expr {max($cursor(N), $cursor(P)) + 0.6}]

# the reset switches' enable enters on both sides of the axis, so the two summing nodes see alike
set lane(pse_left) [expr {$lane(reset_axis) - 1.2}]
set lane(pse_right) [expr {$lane(reset_axis) + 1.2}]

# column and pad positions of a device
proc columns {name} {
    lassign $::dev($name) band kind w l nf units pads a b g x0 uw mirror
    set m [margin $kind]
    set p [expr {$nf == 1 ? $uw - 2 * $m : ($uw - 2 * $m) / $nf}]
    set even {}
    set odd {}
    set gates {}
    for {set u 0} {$u < $units} {incr u} {
        set bx [expr {$x0 + $u * ($uw + 0.4)}]
        for {set i 0} {$i <= $nf} {incr i} {
            set x [expr {$bx + $m + $i * $p}]
            if {($mirror ? $nf - $i : $i) % 2 == 0} { lappend even $x } else { lappend odd $x }
            if {$i < $nf} { lappend gates [expr {$x + $p / 2.0}] }
        }
    }
    list $even $odd $gates
}

# pins: the channel each terminal reaches and where; strap heights come later
proc channel_of {band side} {
    if {$band eq "N"} { return [expr {$side eq "top" ? "C1" : "C0"}] }
    return [expr {$side eq "top" ? "C2" : "C1"}]
}
set ext 0.5
set pins {}
proc pin_x {name which} {
    lassign $::dev($name) band kind w l nf units pads a b g x0 uw mirror
    lassign [columns $name] even odd
    if {$which eq "a"} {
        return [expr {$mirror ? [lindex $even end] + $::ext : [lindex $even 0] - $::ext}]
    }
    expr {$mirror ? [lindex $odd 0] - $::ext : [lindex $odd end] + $::ext}
}
foreach name $devices {
    lassign $dev($name) band kind w l nf units pads a b g x0 uw mirror
    lassign [columns $name] even odd gates
    set toward [channel_of $band [expr {$band eq "N" ? "top" : "bot"}]]
    set supply [expr {$band eq "N" ? "vss" : "vdda"}]
    if {$a ne $supply} {
        lappend pins [list $a $toward [pin_x $name a] $name a]
    }
    lappend pins [list $b $toward [pin_x $name b] $name b]
    set gx [expr {([lindex $gates 0] + [lindex $gates end]) / 2.0}]
    lappend pins [list $g [channel_of $band $pads] $gx $name g]
}

# which side of a channel a wire enters from
set order {C0 C1 C2}
proc side_in {channel band} {
    if {$channel eq "C0"} { return top }
    if {$channel eq "C2"} { return bottom }
    return [expr {$band eq "N" ? "bottom" : "top"}]
}

foreach channel $order { set reach($channel) {} }
foreach entry $pins {
    lassign $entry net channel x name
    set band [lindex $dev($name) 0]
    lappend reach($channel) [list $net $x [side_in $channel $band]]
}
foreach {net lanename channels end} $links {
    set x $lane($lanename)
    set ci {}
    foreach c $channels { lappend ci [lsearch $order $c] }
    set lo [tcl::mathfunc::min {*}$ci]
    set hi [tcl::mathfunc::max {*}$ci]
    if {$end in {bottom nrail}} { set lo -1 }
    if {$end in {top prail}} { set hi 3 }
    foreach c $channels {
        set i [lsearch $order $c]
        if {$i > $lo} { lappend reach($c) [list $net $x bottom] }
        if {$i < $hi} { lappend reach($c) [list $net $x top] }
    }
}
lappend reach(C1) [list cinp $cinp_x top] [list cinp $cinp_x bottom] [list cinn $cinn_x bottom] \
    [list vcm [expr {$cap_w - 0.26}] bottom]

# tracks: left-edge packing from the top down, a net coming from above kept over one leaving
# below at the same place. In the middle channel wires from above drop on met1 and those from
# below rise on met3, so there the order is free.
proc assign {channel} {
    set spans [dict create]
    foreach r $::reach($channel) {
        lassign $r net x side
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] lo hi
            dict set spans $net [list [expr {min($lo,$x)}] [expr {max($hi,$x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    set above [dict create]
    foreach net [dict keys $spans] { dict set above $net {} }
    foreach r1 [expr {$channel eq "C1" ? {} : $::reach($channel)}] {
        lassign $r1 n1 x1 s1
        if {$s1 ne "top"} continue
        foreach r2 $::reach($channel) {
            lassign $r2 n2 x2 s2
            if {$s2 ne "bottom" || $n1 eq $n2 || abs($x1 - $x2) >= 0.75} continue
            dict lappend above $n2 $n1
        }
    }
    set left [lsort -command {apply {{p q} {
        expr {[lindex $p 1] < [lindex $q 1] ? -1 : 1}}}} [lmap n [dict keys $spans] {
        list $n [lindex [dict get $spans $n] 0]}]]
    set left [lmap e $left { lindex $e 0 }]
    set level 0
    set done {}
    set result [dict create]
    while {[llength $left]} {
        set last -1e9
        set now {}
        set rest {}
        foreach net $left {
            lassign [dict get $spans $net] lo hi
            set ready 1
            foreach up [dict get $above $net] { if {$up ni $done} { set ready 0 } }
            if {$ready && $lo - 0.8 >= $last} {
                dict set result $net [list $level $lo $hi]
                lappend now $net
                set last $hi
            } else {
                lappend rest $net
            }
        }
        if {![llength $now]} { error "$channel: no track order for $rest" }
        lappend done {*}$now
        set left $rest
        incr level
    }
    list $level $result
}
foreach c $order {
    lassign [assign $c] count($c) tracks($c)
}

# heights, bottom up
set tall(N) 0
set tall(P) 0
foreach name $devices {
    lassign $dev($name) band kind w l nf units pads
    set top [expr {$w + ($pads eq "top" ? [pad_band $kind] : [bare_band $kind])}]
    set tall($band) [expr {max($tall($band), $top)}]
}
set y 0.9
set base(C0) $y
set y [expr {$y + ($count(C0) - 1) * $pitch + 0.45}]
set nrail [list $y [expr {$y + 0.5}]]
set ndiff [expr {$y + 0.5 + 0.6}]
set y [expr {$ndiff + $tall(N) + 0.75}]
set base(C1) $y
set handover [expr {$y + ($count(C1) - 1) * $pitch + 0.55}]
set y [expr {$handover + 0.45}]
set well_bottom $y
set pdiff [expr {$y + 0.9 + 0.5}]
set y [expr {$pdiff + $tall(P) + 0.25}]
set prail [list $y [expr {$y + 0.5}]]
set well_top [expr {$y + 0.85}]
set base(C2) [expr {$well_top + 0.6}]
set y [expr {$base(C2) + ($count(C2) - 1) * $pitch}]
set top_edge [expr {max($y + 0.9, $cap_y0 + 2 * $cap_h + $cap_gap + 1.5)}]
proc track_y {channel net} {
    lassign [dict get $::tracks($channel) $net] level
    expr {$::base($channel) + ($::count($channel) - 1 - $level) * $::pitch}
}

# verticals for the check at the end: layer net x y1 y2
set verticals {}
proc vertical {net x y1 y2 {layer metal3}} {
    set hw [expr {$layer eq "metal3" ? 0.2 : 0.13}]
    rect $layer [expr {$x-$hw}] [expr {min($y1,$y2)-$hw}] [expr {$x+$hw}] [expr {max($y1,$y2)+$hw}]
    lappend ::verticals [list $layer $net $x [expr {min($y1,$y2)}] [expr {max($y1,$y2)}]]
}

# a wire from y down or up to a track; in the middle channel one from above hands over to met1
proc drop {net x y channel} {
    set ty [track_y $channel $net]
    if {$channel eq "C1" && $y > $ty} {
        vertical $net $x $y $::handover
        via2 $x $::handover
        via1 $x $::handover
        vertical $net $x $::handover $ty metal1
        via1 $x $ty
    } else {
        vertical $net $x $y $ty
        via2 $x $ty
    }
}

# devices
foreach name $devices {
    lassign $dev($name) band kind w l nf units pads a b g x0 uw mirror
    set dbot [expr {$band eq "N" ? $ndiff : $pdiff}]
    set below [expr {$pads eq "bot" ? [pad_band $kind] : [bare_band $kind]}]
    set above [expr {$pads eq "top" ? [pad_band $kind] : [bare_band $kind]}]
    set height [expr {$w + $below + $above}]
    for {set u 0} {$u < $units} {incr u} {
        set bx [expr {$x0 + $u * ($uw + 0.4)}]
        set by [expr {$dbot - $below}]
        set cell [expr {$units > 1 ? "${name}_$u" : $name}]
        box [expr {round($bx * 200)}]i [expr {round($by * 200)}]i [expr {round($bx * 200)}]i [expr {round($by * 200)}]i
        magic::gencell sky130::sky130_fd_pr__$kind $cell w $w l $l nf $nf guard 0 \
            topc [expr {$pads eq "top"}] botc [expr {$pads eq "bot"}]
        select cell $cell
        lassign [box values] gx1 gy1 gx2 gy2
        select clear
        if {abs($gx1 * 0.005 - $bx) > 0.006 || abs($gy1 * 0.005 - $by) > 0.006 ||
            abs(($gx2 - $gx1) * 0.005 - $uw) > 0.006 || abs(($gy2 - $gy1) * 0.005 - $height) > 0.006} {
            error "$cell landed at [box values], meant $bx $by $uw $height"
        }
    }
    lassign [columns $name] even odd gates
    set dtop [expr {$dbot + $w}]
    set ya [expr {$dbot + 0.2}]
    set yb [expr {$dtop - 0.2}]
    set supply [expr {$band eq "N" ? "vss" : "vdda"}]

    # even columns: a strap, or each column to the rail
    if {$a eq $supply} {
        foreach x $even {
            if {$band eq "N"} {
                rect metal1 [expr {$x-0.115}] [lindex $nrail 1] [expr {$x+0.115}] $dbot
            } else {
                rect metal1 [expr {$x-0.115}] $dtop [expr {$x+0.115}] [lindex $prail 0]
            }
        }
    } else {
        foreach x $even { colvia $x $ya }
        set xa [pin_x $name a]
        rect metal2 [expr {min($xa-0.185, [lindex $even 0]-0.16)}] [expr {$ya-0.16}] \
            [expr {max($xa+0.185, [lindex $even end]+0.16)}] [expr {$ya+0.16}]
        via2 $xa $ya
        set pin($name,a) [list $xa $ya]
    }

    # odd columns
    foreach x $odd { colvia $x $yb }
    set xb [pin_x $name b]
    rect metal2 [expr {min($xb-0.185, [lindex $odd 0]-0.16)}] [expr {$yb-0.16}] \
        [expr {max($xb+0.185, [lindex $odd end]+0.16)}] [expr {$yb+0.16}]
    via2 $xb $yb
    set pin($name,b) [list $xb $yb]

    # gate pads joined on met1, one via stack at the middle
    set by [expr {$dbot - $below}]
    set yg [expr {$pads eq "top" ? $by + $height - [pad_inset $kind] : $by + [pad_inset $kind]}]
    set gx [expr {([lindex $gates 0] + [lindex $gates end]) / 2.0}]
    rect metal1 [expr {[lindex $gates 0]-0.145}] [expr {$yg-0.115}] [expr {[lindex $gates end]+0.145}] [expr {$yg+0.115}]
    via1 $gx $yg
    via2 $gx $yg
    set pin($name,g) [list $gx $yg]
}

# pins to their tracks
foreach p $pins {
    lassign $p net channel x name which
    lassign $pin($name,$which) px py
    drop $net $px $py $channel
}

# corridors: from the edge or rail to the farthest channel, joining each channel on the way
foreach {net lanename channels end} $links {
    set x $lane($lanename)
    switch $end {
        bottom { set y 0.2 }
        top { set y [expr {$top_edge - 0.2}] }
        nrail { set y [expr {[lindex $nrail 0] + 0.25}] }
        prail { set y [expr {[lindex $prail 0] + 0.25}] }
    }
    set corridor_end($net) [list $x $y]
    if {$end in {nrail prail}} {
        via2 $x $y
        via1 $x $y
    }
    set from $y
    foreach c [expr {$end in {top prail} ? [lreverse $channels] : $channels}] {
        drop $net $x $from $c
        set from [track_y $c $net]
    }
}

# trunks
foreach c $order {
    dict for {net span} $tracks($c) {
        lassign $span level lo hi
        set ty [track_y $c $net]
        rect metal2 [expr {$lo-0.2}] [expr {$ty-0.15}] [expr {$hi+0.2}] [expr {$ty+0.15}]
    }
}

# capacitors, bottom plates joined on their met4 landings
set y1 $cap_y0
set y2 [expr {$cap_y0 + $cap_h + $cap_gap}]
foreach {cell y} [list XC2 $y1 XC1 $y2] {
    box 0i [expr {round($y * 200)}]i 0i [expr {round($y * 200)}]i
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $cell w 19.6 l 19.6
}
rect metal4 20.96 [expr {$y1 + $cap_h - 1.0}] 21.44 [expr {$y2 + 1.0}]
via2 [expr {$cap_w - 0.26}] [track_y C1 vcm]

# cinn: top plate out at the bottom, then up to the middle channel
rect metal4 9.0 0 11.0 [expr {$y1 + 1.0}]
rect metal4 9.0 0 [expr {$cinn_x + 0.2}] 0.5
via3 $cinn_x 0.3
drop cinn $cinn_x 0.3 C1

# cinp: top plate out at the top, then down past the middle channel to the bottom edge
set yt [expr {$y2 + $cap_h}]
rect metal4 9.0 [expr {$yt - 1.0}] 11.0 [expr {$yt + 0.9}]
rect metal4 9.0 [expr {$yt + 0.4}] [expr {$cinp_x + 0.2}] [expr {$yt + 0.9}]
via3 $cinp_x [expr {$yt + 0.65}]
drop cinp $cinp_x [expr {$yt + 0.65}] C1
drop cinp $cinp_x 0.2 C1

# rails and taps, n-well over the p band
rail p $x_start $right_edge {*}$nrail
rail n $x_start $right_edge {*}$prail
rect nwell [expr {$x_start - 0.4}] $well_bottom [expr {$right_edge + 0.4}] $well_top

# second row of n-taps at the foot of the tall p devices, joined through the well
set yc [expr {$well_bottom + 0.4}]
rect nsd $x_start [expr {$yc-0.2}] $right_edge [expr {$yc+0.2}]
rect nsc [expr {$x_start+0.2}] [expr {$yc-0.085}] [expr {$right_edge-0.2}] [expr {$yc+0.085}]
rect locali [expr {$x_start+0.1}] [expr {$yc-0.165}] [expr {$right_edge-0.1}] [expr {$yc+0.165}]

# summing nodes and outputs straight up from their switches
set risers {sump MP5 a sumn MP6 a outp MP7 a outn MP7 b}
foreach {net name which} $risers {
    lassign $pin($name,$which) x y
    vertical $net $x $y [expr {$top_edge - 0.2}]
}

# overlapping verticals of different nets would short on met3
set clash {}
foreach v1 $verticals {
    lassign $v1 k1 n1 x1 lo1 hi1
    set room [expr {$k1 eq "metal3" ? 0.7 : 0.4}]
    foreach v2 $verticals {
        lassign $v2 k2 n2 x2 lo2 hi2
        if {$k1 ne $k2 || abs($x1 - $x2) >= $room || !($lo1 - $room < $hi2 && $lo2 - $room < $hi1)} continue
        if {$n1 eq $n2} {
            # two ends of one net side by side: fill between them rather than leave a notch
            if {$k1 eq "metal3" && $x1 < $x2} {
                set ylo [expr {min($hi1, $hi2, max($lo1, $lo2)) - 0.2}]
                set yhi [expr {max($lo1, $lo2, min($hi1, $hi2)) + 0.2}]
                rect metal3 [expr {$x1 - 0.2}] $ylo [expr {$x2 + 0.2}] $yhi
            }
        } elseif {[string compare $n1 $n2] < 0} {
            lappend clash "$k1 $n1@$x1/$n2@$x2"
        }
    }
}
if {[llength $clash]} { error "met3 clashes: $clash" }

# ports
set labelled {}
foreach {net lanename channels end} $links {
    if {$end ni {top bottom} || $net in $labelled} continue
    lappend labelled $net
    lassign $corridor_end($net) x y
    terminal $net metal3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
}
foreach {net name which} $risers {
    lassign $pin($name,$which) x y
    terminal $net metal3 [expr {$x-0.2}] [expr {$top_edge-0.4}] [expr {$x+0.2}] $top_edge
}
terminal cinp metal3 [expr {$cinp_x-0.2}] 0 [expr {$cinp_x+0.2}] 0.4
terminal cinn metal4 9.0 0 11.0 0.5
terminal vdda metal1 $x_start [lindex $prail 0] [expr {$x_start + 1.0}] [lindex $prail 1]
terminal vss metal1 $x_start [lindex $nrail 0] [expr {$x_start + 1.0}] [lindex $nrail 1]

puts "sw_s1: [format %.2f $right_edge] x [format %.2f $top_edge] um, tracks C0 $count(C0) C1 $count(C1) C2 $count(C2)"
select top cell
gds write build/layout/sw_s1.gds
quit -noprompt
