# cap_s1: stage-1 capacitor array, 4 x 4 common-centroid core in a ring of dummies

# rows from the top; the lower half mirrors the upper half with the sides swapped
set plan {
    {CD1  CD2  CD3  CD4  CD5  CD6}
    {CD7  Csp1 Cfp1 Cfn1 Csn1 CD8}
    {CD9  Cfp2 Csp2 Csn2 Cfn2 CD10}
    {CD11 Cfn3 Csn3 Csp3 Cfp3 CD12}
    {CD13 Csn4 Cfn4 Cfp4 Csp4 CD14}
    {CD15 CD16 CD17 CD18 CD19 CD20}
}

# unit cell and pitch, um
set unit_w 9.62
set unit_h 8.16
set gap_x 1.2
set channel 5.6
set pitch_x [expr {$unit_w + $gap_x}]
set pitch_y [expr {$unit_h + $channel}]
set array_w [expr {6 * $unit_w + 5 * $gap_x}]

# top-plate bars at the right edge, each side's pair side by side and the two pairs a track
# apart, since SUMP to SUMN coupling counts twice in the feedback factor
set bar_order {sp fp sn fn}
array set bar_offset {sp 0.0 fp 1.6 sn 4.4 fn 6.0}
set bus_order {sp fp sn fn}
set ports {sp_top sp_bot fp_top fp_bot sn_top sn_bot fn_top fn_bot vss}

proc rect {layer x1 y1 x2 y2} {
    box [expr {round($x1 * 200)}]i [expr {round($y1 * 200)}]i [expr {round($x2 * 200)}]i [expr {round($y2 * 200)}]i
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.4 0 0 0 c $layer
    port make [expr {[lsearch $::ports $name] + 1}]
}

proc unit_x {column} { expr {$column * $::pitch_x} }
proc unit_y {row} { expr {(5 - $row) * $::pitch_y} }

# channel below row n, and one of its four track slots; each channel holds two tracks of each
# summing node, so the middle gap between the pairs is made wide
proc channel_y {row} { expr {[unit_y [expr {$row + 1}]] + $::unit_h} }
proc slot_y {row slot} { expr {[channel_y $row] + [lindex {0.5 1.5 3.7 4.7} $slot]} }
proc bar_x {net} { expr {$::array_w + 1.0 + $::bar_offset($net)} }
proc bus_y {net} { expr {-2.0 - 1.6 * [lsearch $::bus_order $net]} }

load cap_s1
select top cell
edit

# units
for {set row 0} {$row < 6} {incr row} {
    for {set column 0} {$column < 6} {incr column} {
        set x [expr {round([unit_x $column] * 200)}]
        set y [expr {round([unit_y $row] * 200)}]
        box ${x}i ${y}i ${x}i ${y}i
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 [lindex $plan $row $column] w 7.755 l 7.755
    }
}

for {set row 0} {$row < 6} {incr row} {
    for {set column 0} {$column < 6} {incr column} {
        set name [lindex $plan $row $column]
        set x [unit_x $column]
        set y [unit_y $row]

        # dummy: top plate onto the bottom-plate landing, bottom plate onto the dummies below and
        # to the right; paint in this cell joins a unit's only where it overlaps, so bridges reach in
        if {[string match CD* $name]} {
            rect m4 [expr {$x + 0.395}] [expr {$y + 0.395}] [expr {$x + 9.6}] [expr {$y + 7.765}]
            if {[string match CD* [lindex $plan [expr {$row + 1}] $column]]} {
                rect m3 [expr {$x + 0.5}] [expr {[unit_y [expr {$row + 1}]] + $unit_h - 0.1}] [expr {$x + 1.5}] [expr {$y + 0.1}]
            }
            if {[string match CD* [lindex $plan $row [expr {$column + 1}]]]} {
                rect m3 [expr {$x + $unit_w - 0.1}] [expr {$y + 3.58}] [expr {$x + $pitch_x + 0.1}] [expr {$y + 4.58}]
            }
            continue
        }
        set net [string tolower [string range $name 1 2]]

        # top plate: rows 1 and 2 go up to the channel above, rows 3 and 4 down to the one below,
        # the leftmost unit on the outermost slot so that no stub crosses a track
        if {$row <= 2} {
            set track [slot_y [expr {$row - 1}] [expr {4 - $column}]]
            rect m4 [expr {$x + 3.68}] [expr {$y + 7.0}] [expr {$x + 4.48}] [expr {$track + 0.4}]
        } else {
            set track [slot_y $row [expr {$column - 1}]]
            rect m4 [expr {$x + 3.68}] $track [expr {$x + 4.48}] [expr {$y + 1.16}]
        }
        set bar [bar_x $net]
        rect m4 [expr {$x + 3.68}] $track [expr {$bar + 0.8}] [expr {$track + 0.4}]
        rect via3 [expr {$bar + 0.24}] [expr {$track + 0.04}] [expr {$bar + 0.56}] [expr {$track + 0.36}]

        # bottom plate: via2 in the margin right of the mim cap, then metal2 down under the column
        set feeder [expr {$x + 1.0 + 1.8 * ($row - 1)}]
        set bus [bus_y $net]
        rect m2 $feeder [expr {$y + 3.93}] [expr {$x + 8.55}] [expr {$y + 4.23}]
        rect via2 [expr {$x + 8.2}] [expr {$y + 3.94}] [expr {$x + 8.48}] [expr {$y + 4.22}]
        rect m2 $feeder [expr {$bus + 0.3}] [expr {$feeder + 0.3}] [expr {$y + 4.23}]
        rect via2 [expr {$feeder + 0.01}] [expr {$bus + 0.4}] [expr {$feeder + 0.29}] [expr {$bus + 0.68}]
    }
}

# ports: top-plate bars at the right, bottom-plate buses below, vss on a dummy bridge
set top [expr {[slot_y 0 3] + 0.4}]
set bottom [slot_y 4 0]
foreach net $bar_order {
    set x [bar_x $net]
    rect m3 $x $bottom [expr {$x + 0.8}] $top
    pin ${net}_top m3 $x [expr {$top - 0.8}] [expr {$x + 0.8}] $top
}
foreach net $bus_order {
    set y [bus_y $net]
    rect m3 [unit_x 1] $y [expr {[unit_x 4] + $unit_w}] [expr {$y + 0.8}]
    pin ${net}_bot m3 [unit_x 1] $y [expr {[unit_x 1] + 0.8}] [expr {$y + 0.8}]
}
set y [unit_y 2]
pin vss m3 0.5 [expr {$y - 1.2}] 1.5 [expr {$y - 0.2}]

# substrate tap ring outside the dummies, strapped to the dummy bridge that carries vss
set ring_l -2.0
set ring_r 72.0
set ring_b -8.6
set ring_t 78.6
box [expr {round($ring_l * 200)}]i [expr {round($ring_b * 200)}]i [expr {round($ring_r * 200)}]i [expr {round($ring_t * 200)}]i
sky130::subconn_guard_draw
foreach x [list $ring_l $ring_r] {
    rect m1 [expr {$x - 0.2}] $ring_b [expr {$x + 0.2}] $ring_t
    rect viali [expr {$x - 0.085}] [expr {$ring_b + 0.35}] [expr {$x + 0.085}] [expr {$ring_t - 0.35}]
}
set strap [expr {$y - 2.8}]
rect m1 [expr {$ring_l - 0.13}] [expr {$strap - 0.16}] [expr {$ring_l + 0.13}] [expr {$strap + 0.16}]
rect m2 [expr {$ring_l - 0.2}] [expr {$strap - 0.2}] [expr {$ring_l + 0.2}] [expr {$strap + 0.2}]
rect via1 [expr {$ring_l - 0.13}] [expr {$strap - 0.13}] [expr {$ring_l + 0.13}] [expr {$strap + 0.13}]
rect via2 [expr {$ring_l - 0.14}] [expr {$strap - 0.14}] [expr {$ring_l + 0.14}] [expr {$strap + 0.14}]
rect m3 [expr {$ring_l - 0.2}] [expr {$strap - 0.5}] 1.5 [expr {$strap + 0.5}]

gds write build/layout/cap_s1.gds
quit -noprompt
