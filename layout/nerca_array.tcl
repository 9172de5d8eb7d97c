# NERCA capacitor array grid

drc off
units microns
snap internal

source [file join [file dirname [info script]] draw.tcl]

# Land via2 and via3 all round, because the array's metal3 lines are no wider than a landing.
set viaspec(via2) {0.28 metal2 0.045 metal3 {0.025 0.025}}
set viaspec(via3) {0.32 metal3 0.03 metal4 {0.005 0.005}}

# label a port at a point of the top cell's own metal
proc pin {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}

# stack vias from metal1 up to metal3
proc stack {x y {along v}} {
    via via1 $x $y $along
    via via2 $x $y $along
}

# Unit grid
# A generated unit is a 3.16 x 1.7 um metal3 plate with the capacitor at one end and its own
# bottom-plate contact at the other. Columns alternate in orientation, so that each channel of
# bottom-plate tracks lies between the contact ends of two columns and each gap between the
# capacitor ends of two. A metal3 shape of another net must clear a capacitor by 1.34 um.
set plate 3.16
set gap 1.14
set pitch 2.84
set columns 8
set rows 32
set groups {7 6 5 4 3 2 1 0 D}
set track_slots 9
set track_pitch 0.64
set channel [expr {0.3 + $track_slots * $track_pitch}]

# Decode columns and switch slices, one slice a group
set slice_pitch 1.1
set slice_columns {7 7 7 7 7 7 7 7 3}

# Heights from the cell's bottom edge
set y_blg 0.8
set y_vss 1.6
set y_nrow 2.45
set y_gate {3.35 4.0 4.65 5.3}
set y_prow 6.65
set y_vdd 7.9
set y_jog 8.65
set y_rail {COL 10.8 VREFP 10.1 VREFN 9.4}
set y_tap 11.6
set y_switch_top 14.0
set y_bot_g 14.275
set y_bline 15.1
set y_bus0 15.9
set bus_pitch 0.7
set y_bar [expr {$y_bus0 + [llength $groups] * $bus_pitch + 0.4}]
set y_row0 [expr {$y_bar + 1.2}]

# left edge of each slice
set slice_left {}
set x 0.0
foreach n $slice_columns {
    lappend slice_left $x
    set x [expr {$x + $n * $slice_pitch}]
}
set width $x

# centre of each grid column, the dummy columns included
set x_column {}
set x [expr {($width - ($columns + 2) * $plate - $columns / 2 * $channel - ($columns / 2 + 1) * $gap) / 2 + $plate / 2}]
for {set i 0} {$i <= $columns + 1} {incr i} {
    lappend x_column $x
    set x [expr {$x + $plate + ($i % 2 ? $channel : $gap)}]
}

proc column_x {i} { lindex $::x_column $i }
proc row_y {r} { expr {$::y_row0 + $r * $::pitch} }

# +1 where the capacitor lies left of the plate's centre
proc column_side {i} { expr {$i % 2 ? 1 : -1} }

# Common-centroid map of the active grid, column c and row a from the bottom left
# Group 7 takes one colour of a checkerboard. Of the other colour, group 6 takes the first and last
# row of every four rows, group 5 what is left in the fours 0, 3, 4 and 7, group 4 in the fours 1
# and 6, and groups 3 to 0 and the dummy share the fours 2 and 5. Each group is point-symmetric
# about the centre, except groups 0 and D, which mirror each other.
proc group_at {c a} {
    if {($c + $a) % 2 == 0} { return 7 }
    set four [expr {$a / 4}]
    if {$a % 4 == 0 || $a % 4 == 3} { return 6 }
    if {$four in {0 3 4 7}} { return 5 }
    if {$four in {1 6}} { return 4 }
    set c [expr {$four == 2 ? $c : 7 - $c}]
    set g [lindex {3 3 3 3 2 2 1 0} $c]
    expr {$four == 5 && $g eq "0" ? "D" : $g}
}

# Every channel takes the groups of its two columns in the same order, between two VSS guard tracks
# that keep each bottom-plate track away from the capacitor edges beside the channel.
proc channel_tracks {pair} {
    set present {{}}
    foreach g $::groups {
        for {set c [expr {2 * $pair}]} {$c <= 2 * $pair + 1} {incr c} {
            for {set a 0} {$a < $::rows} {incr a} {
                if {[group_at $c $a] eq $g} { set found 1 }
            }
        }
        if {[info exists found]} { lappend present $g; unset found }
    }
    return $present
}

proc track_x {pair slot} {
    expr {[column_x [expr {2 * $pair + 1}]] + $::plate / 2 + 0.47 + $slot * $::track_pitch}
}

# Units and the top plate
# The straps run over the capacitor ends of the columns and cross the top dummy row, which is
# turned round so that the strap passes over its contact end. Every active unit then sees the
# same strap above and below it.
proc draw_units {} {
    units internal
    set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 1.3 l 1.3 wmin 1.0 lmin 1.0 bconnect 0]
    units microns
    set top [expr {$::rows + 1}]
    for {set r 0} {$r <= $top} {incr r} {
        for {set i 0} {$i <= $::columns + 1} {incr i} {
            set turned [expr {$r == $top && $i > 0 && $i <= $::columns}]
            set orient [expr {([column_side $i] < 0) != $turned ? "h" : ""}]
            box values [um [column_x $i]] [um [row_y $r]] [um [column_x $i]] [um [row_y $r]]
            getcell $unit {*}$orient child 0 0
            if {$r == 0 || $r == $top || $i == 0 || $i > $::columns} {
                identify CR_${i}_$r
            } else {
                identify C_${i}_$r
            }
        }
    }

    # strap each active column to the bar above the top dummy row
    set bar [expr {[row_y $top] + 1.1}]
    for {set i 1} {$i <= $::columns} {incr i} {
        set x [column_x $i]
        set s [column_side $i]
        rect metal4 [expr {$x - $s * 0.78}] [expr {[row_y 0] + 0.755}] [expr {$x - $s * 0.275}] [expr {$bar + 0.5}]
    }
    rect metal4 [expr {[column_x 0] - $::plate / 2}] $bar [expr {[column_x end] + $::plate / 2}] [expr {$bar + 0.5}]
    return [expr {$bar + 0.25}]
}

# Dummy ring, both plates on VSS
# The side and bottom dummies short their capacitor to their own plate contact on metal4. The top
# row ties its capacitor into the metal3 it shares with the side columns, beside the channel. The
# bottom row is joined across the gaps on metal3 and across the channels by a metal4 bar, which
# only lies over bottom-plate tracks.
proc draw_ring {} {
    set top [expr {$::rows + 1}]
    set left [expr {[column_x 0] - $::plate / 2}]
    set right [expr {[column_x end] + $::plate / 2}]
    for {set r 0} {$r <= $top} {incr r} {
        for {set i 0} {$i <= $::columns + 1} {incr i} {
            set side [expr {$i == 0 || $i > $::columns}]
            if {!$side && $r > 0 && $r < $top} continue
            set x [column_x $i]
            set y [row_y $r]
            set s [column_side $i]
            if {$r == $top && !$side} {
                rect metal4 [expr {$x + $s * 1.0}] [expr {$y - 0.3}] [expr {$x + $s * 2.2}] [expr {$y + 0.3}]
                via via3 [expr {$x + $s * 1.98}] $y
            } else {
                rect metal4 [expr {$x - $s * 0.5}] [expr {$y - 0.3}] [expr {$x + $s * 1.2}] [expr {$y + 0.3}]
            }
        }
    }
    rect metal3 $left [expr {[row_y $top] - 0.85}] $right [expr {[row_y $top] + 0.85}]
    foreach i [list 0 [expr {$::columns + 1}]] {
        rect metal3 [expr {[column_x $i] - $::plate / 2}] [expr {[row_y 0] - 0.85}] [expr {[column_x $i] + $::plate / 2}] [row_y $top]
    }
    for {set i 0} {$i <= $::columns} {incr i 2} {
        rect metal3 [expr {[column_x $i] - $::plate / 2}] [expr {[row_y 0] - 0.85}] [expr {[column_x [expr {$i + 1}]] + $::plate / 2}] [expr {[row_y 0] + 0.85}]
    }
    for {set i 0} {$i <= $::columns + 1} {incr i} {
        set x [column_x $i]
        set s [column_side $i]
        rect metal4 [expr {$x + $s * 1.08}] [expr {[row_y 0] - 0.79}] [expr {$x + $s * 1.56}] [expr {$::y_bar + 0.3}]
    }
    rect metal4 -1.3 $::y_bar $right [expr {$::y_bar + 0.3}]

    # Guard each channel with a VSS track at both sides and shield it on metal4. Without them the
    # tracks next to the plates coupled to the capacitors beside the channel, and the small groups,
    # whose tracks are long for their few units, came out up to 8% heavier a unit than group 7.
    for {set pair 0} {$pair < $::columns / 2} {incr pair} {
        set i [expr {2 * $pair + 1}]
        foreach slot [list 0 [expr {$::track_slots - 1}]] {
            set t [track_x $pair $slot]
            rect metal3 [expr {$t - 0.17}] [expr {$::y_bar - 0.2}] [expr {$t + 0.17}] [row_y $top]
        }
        rect metal4 [expr {[column_x $i] + 1.96}] $::y_bar [expr {[column_x [expr {$i + 1}]] - 1.96}] [row_y $top]
    }
}

# Bottom-plate tracks
# Each unit drops from its contact end to metal2 and runs under the channel to its group's track,
# the left column of a pair on the upper lane and the right column on the lower. Each track ends
# at its group's highest unit in the channel and at its group's bus below the array.
proc draw_tracks {} {
    foreach g $::groups { set ::bus_span($g) {} }
    for {set pair 0} {$pair < $::columns / 2} {incr pair} {
        set order [channel_tracks $pair]
        foreach g [lrange $order 1 end] { set reach($g) $::y_bar }
        for {set c [expr {2 * $pair}]} {$c <= 2 * $pair + 1} {incr c} {
            set i [expr {$c + 1}]
            set s [column_side $i]
            set x [expr {[column_x $i] + $s * 0.7}]
            for {set a 0} {$a < $::rows} {incr a} {
                set g [group_at $c $a]
                set y [expr {[row_y [expr {$a + 1}]] + $s * 0.4}]
                set t [track_x $pair [lsearch $order $g]]
                via via2 $x $y h
                rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
                rect metal2 $x [expr {$y - 0.14}] $t [expr {$y + 0.14}]
                via via2 $t $y
                set reach($g) [expr {max($reach($g), $y)}]
            }
        }
        foreach g [lrange $order 1 end] {
            set t [track_x $pair [lsearch $order $g]]
            set y [bus_y $g]
            rect metal3 [expr {$t - 0.17}] [expr {$y - 0.165}] [expr {$t + 0.17}] [expr {$reach($g) + 0.165}]
            via via2 $t $y h
            lappend ::bus_span($g) $t
        }
    }
}

proc bus_y {g} {
    expr {$::y_bus0 + ([llength $::groups] - 1 - [lsearch $::groups $g]) * $::bus_pitch}
}

# Switch slices
# A slice holds its group's COL, VREFP and VREFN switches above its decode. Each switch has its
# bottom plate on the left contact, which rises on metal2 to the slice's bottom-plate line, and
# its reference on the right, which falls to its rail on metal3.
proc slice_x {slice j} {
    expr {[lindex $::slice_left $slice] + ($j + 0.5) * $::slice_pitch}
}

# where each switch stands and its sizes: x, name, type, gate, w, l and rail
proc slice_switches {g} {
    set slice [lsearch $::groups $g]
    set wide [expr {$g eq "7" ? 2 : $g eq "6" ? 1 : 0}]
    set col [list M${g}COL nfet_01v8_lvt top [lindex {0.42 0.8 1.6} $wide] 0.35 COL]
    set refp [list M${g}REFP nfet_01v8_lvt bottom [lindex {0.42 0.64 1.28} $wide] 0.15 VREFP]
    set refn [list M${g}REFN nfet_01v8_lvt bottom [expr {$g eq "7" ? 0.64 : 0.42}] 0.15 VREFN]
    if {$g eq "D"} {
        return [list [list [slice_x $slice 0] {*}$col] [list [slice_x $slice 2] {*}$refn]]
    }
    list [list [expr {[slice_x $slice 1] + 0.55}] {*}$refp] \
        [list [expr {[slice_x $slice 3] + 0.55}] {*}$col] \
        [list [expr {[slice_x $slice 5] + 0.55}] {*}$refn]
}

# the x where a switch's gate lane runs, left of its gate
proc lane_x {g rail} {
    foreach switch [slice_switches $g] {
        if {[lindex $switch end] eq $rail} { return [expr {[lindex $switch 0] - 0.45}] }
    }
}

# a riser x inside the slice and clear of every channel
proc riser_x {slice} {
    set left [expr {[lindex $::slice_left $slice] + 0.4}]
    set right [expr {$left + [lindex $::slice_columns $slice] * $::slice_pitch - 0.8}]
    set best {}
    for {set x $left} {$x <= $right} {set x [expr {$x + 0.05}]} {
        set clear 1
        for {set pair 0} {$pair < $::columns / 2} {incr pair} {
            set edge [expr {[column_x [expr {2 * $pair + 1}]] + $::plate / 2}]
            if {$x > $edge - 0.5 && $x < $edge + $::channel + 0.5} { set clear 0 }
        }
        set centre [expr {($left + $right) / 2}]
        if {$clear && ($best eq "" || abs($x - $centre) < abs($best - $centre))} { set best $x }
    }
    return $best
}

proc draw_switches {} {
    foreach g $::groups {
        set slice [lsearch $::groups $g]
        set xs {}
        foreach switch [slice_switches $g] {
            lassign $switch x name type gate w l rail
            set half [expr {$l > 0.2 ? 0.32 : 0.22}]
            device $name $type $x [expr {$::y_switch_top - $w / 2}] $gate w $w l $l

            # raise the bottom plate to its line
            set y [expr {$::y_switch_top - 0.2}]
            via via1 [expr {$x - $half}] $y
            rect metal2 [expr {$x - $half - 0.13}] $y [expr {$x - $half + 0.13}] $::y_bline
            lappend xs [expr {$x - $half}]

            # drop the reference to its rail
            set y [expr {$::y_switch_top - $w + 0.2}]
            set y_r [dict get $::y_rail $rail]
            via via1 [expr {$x + $half}] $y
            rect metal2 [expr {$x + $half - 0.13}] $y [expr {$x + $half + 0.13}] $y_r
            via via2 [expr {$x + $half}] $y_r

            # extend a bottom gate contact left to its lane
            if {$gate eq "bottom"} {
                set y [expr {$::y_switch_top - $w - 0.275}]
                rect metal1 [expr {$x - 0.61}] [expr {$y - 0.13}] [expr {$x + 0.145}] [expr {$y + 0.13}]
                via via1 [expr {$x - 0.45}] $y h
            }
        }

        # join the bottom plates and bring the group's bus down to them
        set riser [riser_x $slice]
        lappend xs $riser
        rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.13}] [expr {$::y_bline - 0.14}] [expr {[tcl::mathfunc::max {*}$xs] + 0.13}] [expr {$::y_bline + 0.14}]
        via via2 $riser $::y_bline h
        rect metal3 [expr {$riser - 0.17}] $::y_bline [expr {$riser + 0.17}] [bus_y $g]
        via via2 $riser [bus_y $g] h
        lappend ::bus_span($g) $riser
        set y [bus_y $g]
        rect metal2 [expr {[tcl::mathfunc::min {*}$::bus_span($g)] - 0.185}] [expr {$y - 0.14}] [expr {[tcl::mathfunc::max {*}$::bus_span($g)] + 0.185}] [expr {$y + 0.14}]
    }

    # run the gate line, the rails and the substrate tap across the slices
    rect metal1 -0.3 [expr {$::y_bot_g - 0.115}] $::width [expr {$::y_bot_g + 0.115}]
    foreach {rail y} $::y_rail {
        rect metal3 -0.3 [expr {$y - 0.2}] $::width [expr {$y + 0.2}]
    }
    tap ps 0 $::width $::y_tap
    rect metal1 -1.3 [expr {$::y_tap - 0.25}] $::width [expr {$::y_tap + 0.25}]
}

# Supply rails of the decode rows, the n-well from x on, with the VSS column that ties them and
# the ring together
proc draw_supplies {{x 0}} {
    tap ps 0 $::width $::y_vss
    rect metal1 -1.3 [expr {$::y_vss - 0.25}] $::width [expr {$::y_vss + 0.25}]
    tap ns $x $::width $::y_vdd
    rect metal1 $x [expr {$::y_vdd - 0.25}] $::width [expr {$::y_vdd + 0.25}]
    rect nwell [expr {$x - 0.2}] [expr {$::y_prow - 1.15}] [expr {$::width + 0.2}] [expr {$::y_vdd + 0.45}]
    foreach y [list $::y_vss $::y_tap] { stack -1.0 $y }
    rect metal3 -1.17 [expr {$::y_vss - 0.17}] -0.83 $::y_bar
    via via3 -1.0 [expr {$::y_bar + 0.15}]
    rect metal2 0 [expr {$::y_blg - 0.15}] $::width [expr {$::y_blg + 0.15}]
}

# join a gate column's contacts, bottom of the PMOS to top of the NMOS
proc gate_link {x w} {
    rect metal1 [expr {$x - 0.115}] [expr {$::y_nrow + 0.4}] [expr {$x + 0.115}] [expr {$::y_prow - $w / 2 - 0.32}]
}

# raise a gate net from the decode rows to the jog level and over to its switch's lane
proc jog {g rail x} {
    set lane [lane_x $g $rail]
    rect metal2 [expr {$x - 0.14}] [expr {$::y_nrow - 0.16}] [expr {$x + 0.14}] [expr {$::y_jog + 0.14}]
    rect metal2 [expr {$x - 0.14}] [expr {$::y_jog - 0.14}] [expr {$lane + 0.13}] [expr {$::y_jog + 0.14}]
}

# Inverter of BOT_LATE_G in the dummy slice, its output taken to the dummy unit's VREFN lane
proc draw_inverter {pname nname} {
    set x [slice_x [lsearch $::groups D] 1]
    set y1 [lindex $::y_gate 0]
    device $pname pfet_01v8 $x $::y_prow bottom w 0.84 l 0.2
    device $nname nfet_01v8 $x $::y_nrow top w 0.42 l 0.15
    rect metal1 [expr {$x - 0.36}] $::y_prow [expr {$x - 0.13}] $::y_vdd
    rect metal1 [expr {$x - 0.335}] $::y_vss [expr {$x - 0.105}] $::y_nrow
    gate_link $x 0.84
    via via1 [expr {$x + 0.245}] $::y_prow
    via via1 [expr {$x + 0.22}] $::y_nrow
    jog D VREFN [expr {$x + 0.235}]
    rect metal1 [expr {$x - 0.45}] [expr {$y1 - 0.13}] $x [expr {$y1 + 0.13}]
    via via1 [expr {$x - 0.45}] $y1 h
    rect metal2 [expr {$x - 0.59}] $::y_blg [expr {$x - 0.31}] $y1
    return [expr {$x + 0.235}]
}

# label the ports in the schematics' order, the decode's inputs where given
proc label_ports {bar {inputs {}}} {
    pin TOP metal4 [column_x 1] $bar
    foreach rail {COL VREFP VREFN} { pin $rail metal3 0.1 [dict get $::y_rail $rail] }
    pin BOT_G metal1 0.1 $::y_bot_g
    pin BOT_LATE_G metal2 0.1 $::y_blg
    foreach {name x} $inputs { pin $name metal3 $x 0.15 }
    pin VDD metal1 [expr {$::width - 0.1}] $::y_vdd
    pin VSS metal1 -1.2 $::y_vss
}
