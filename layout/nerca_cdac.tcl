# NERCA searched capacitor array layout

source [file join [file dirname [info script]] nerca_array.tcl]
cellname create nerca_cdac
load nerca_cdac

# The generator places nothing until a box has been drawn.
box 0 0 0 0

puts "nerca_cdac: placing units and tracks"
set bar [draw_units]
draw_ring
draw_tracks

puts "nerca_cdac: placing switches and decode"
draw_switches
draw_supplies

# run a switch's gate lane from the jog level up to its gate
proc lane_up {g rail} {
    foreach switch [slice_switches $g] {
        lassign $switch x name type gate w
        if {[lindex $switch end] eq $rail} { set top [expr {$::y_switch_top - $w - 0.275}] }
    }
    set lane [lane_x $g $rail]
    rect metal2 [expr {$lane - 0.13}] $::y_jog [expr {$lane + 0.13}] $top
}

# bring a met3 line down to a gate column through a stub at x
proc gate_stub {column x y} {
    rect metal1 $column [expr {$y - 0.13}] $x [expr {$y + 0.13}]
    stack $x $y h
}

# Decode of one group: an inverter and a cross-coupled NOR3 pair
# The PMOS row holds the inverter and the two series stacks, the NMOS row the inverter and the
# parallel pull-downs, each column one gate net: D, DB, BOT_LATE_G, GN, GP, BOT_LATE_G, D.
proc decode {g} {
    set slice [lsearch $::groups $g]
    for {set j 0} {$j < 7} {incr j} { set x($j) [slice_x $slice $j] }
    lassign $::y_gate y1 y2 y3 y4
    set yp $::y_prow
    set yn $::y_nrow

    # place both rows
    device MINVP_$g pfet_01v8 $x(0) $yp bottom w 0.84 l 0.2
    foreach {j name} {1 MPP1 2 MPP2 3 MPP3 4 MNP3 5 MNP2 6 MNP1} {
        device ${name}_$g pfet_01v8 $x($j) $yp bottom w 1.26 l 0.2
    }
    foreach {j name} {0 MINVN 1 MPN1 2 MPN2 3 MPN3 4 MNN3 5 MNN2 6 MNN1} {
        device ${name}_$g nfet_01v8 $x($j) $yn top w 0.42 l 0.15
    }

    # join the shared nodes of each row
    foreach j {1 2 4 5} {
        rect metal1 [expr {$x($j) + 0.13}] [expr {$yp - 0.3}] [expr {$x([expr {$j + 1}]) - 0.13}] [expr {$yp + 0.3}]
        rect metal1 [expr {$x($j) + 0.105}] [expr {$yn - 0.17}] [expr {$x([expr {$j + 1}]) - 0.105}] [expr {$yn + 0.17}]
    }

    # tie the supply strips to the rails
    foreach xs [list [expr {$x(0) - 0.245}] [expr {$x(1) - 0.245}] [expr {$x(6) + 0.245}]] {
        rect metal1 [expr {$xs - 0.115}] $yp [expr {$xs + 0.115}] $::y_vdd
    }
    foreach xs [list [expr {$x(0) - 0.22}] [expr {$x(1) - 0.22}] [expr {$x(2) + 0.22}] [expr {$x(4) + 0.22}] [expr {$x(6) + 0.22}]] {
        rect metal1 [expr {$xs - 0.115}] $::y_vss [expr {$xs + 0.115}] $yn
    }
    for {set j 0} {$j < 7} {incr j} { gate_link $x($j) [expr {$j ? 1.26 : 0.84}] }

    # take DB from the inverter to the next column
    via via1 [expr {$x(0) + 0.245}] $yp
    via via1 [expr {$x(0) + 0.22}] $yn
    rect metal2 [expr {$x(0) + 0.095}] $yn [expr {$x(0) + 0.375}] $yp
    rect metal2 [expr {$x(0) + 0.095}] [expr {$y1 - 0.14}] [expr {$x(1) + 0.13}] [expr {$y1 + 0.14}]
    via via1 $x(1) $y1

    # gather GP from both rows, feed it to the GN stack's gate and up to the VREFP switch
    via via1 [expr {$x(3) + 0.245}] $yp
    via via1 [expr {$x(3) + 0.22}] $yn
    jog $g VREFP [expr {$x(3) + 0.235}]
    lane_up $g VREFP
    stack [expr {$x(1) + 0.55}] $yn h
    rect metal3 [expr {$x(1) + 0.55}] [expr {$yn - 0.17}] [expr {$x(3) + 0.235}] [expr {$yn + 0.17}]
    via via2 [expr {$x(3) + 0.235}] $yn h
    via via2 [expr {$x(3) + 0.235}] $y2 h
    rect metal3 [expr {$x(3) + 0.235}] [expr {$y2 - 0.17}] [expr {$x(4) + 0.45}] [expr {$y2 + 0.17}]
    gate_stub $x(4) [expr {$x(4) + 0.45}] $y2

    # gather GN the same way, to the GP stack's gate and up to the VREFN switch
    via via1 [expr {$x(4) - 0.245}] $yp
    via via1 [expr {$x(4) - 0.22}] $yn
    jog $g VREFN [expr {$x(4) - 0.235}]
    lane_up $g VREFN
    stack [expr {$x(5) + 0.55}] $yn h
    rect metal3 [expr {$x(4) - 0.235}] [expr {$yn - 0.17}] [expr {$x(5) + 0.55}] [expr {$yn + 0.17}]
    via via2 [expr {$x(4) - 0.235}] $yn h
    via via2 [expr {$x(4) - 0.235}] $y3 h
    rect metal3 [expr {$x(3) - 0.45}] [expr {$y3 - 0.17}] [expr {$x(4) - 0.235}] [expr {$y3 + 0.17}]
    gate_stub $x(3) [expr {$x(3) - 0.45}] $y3

    # drop BOT_LATE_G to both of its columns
    foreach j {2 5} {
        via via1 $x($j) $y1
        rect metal2 [expr {$x($j) - 0.14}] $::y_blg [expr {$x($j) + 0.14}] $y1
    }

    # bring D up from the bottom edge to its two columns
    set lane [expr {$x(0) - 0.45}]
    rect metal3 [expr {$lane - 0.17}] 0 [expr {$lane + 0.17}] [expr {$y4 + 0.17}]
    gate_stub $x(0) $lane $y4
    rect metal3 $lane [expr {$y4 - 0.17}] [expr {$x(6) - 0.45}] [expr {$y4 + 0.17}]
    gate_stub $x(6) [expr {$x(6) - 0.45}] $y4
}

foreach g {7 6 5 4 3 2 1 0} { decode $g }
draw_inverter MDINVP MDINVN
lane_up D VREFN

puts "nerca_cdac: labelling"
set inputs {}
foreach g {7 6 5 4 3 2 1 0} {
    lappend inputs D$g [expr {[slice_x [lsearch $groups $g] 0] - 0.45}]
}
label_ports $bar $inputs

puts "nerca_cdac: writing nerca_cdac.gds"
select top cell
gds write nerca_cdac
quit -noprompt
