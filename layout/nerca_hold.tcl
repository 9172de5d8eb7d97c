# NERCA held capacitor array layout

source [file join [file dirname [info script]] nerca_array.tcl]
cellname create nerca_hold
load nerca_hold

# The generator places nothing until a box has been drawn.
box 0 0 0 0

puts "nerca_hold: placing units and tracks"
set bar [draw_units]
draw_ring
draw_tracks

puts "nerca_hold: placing switches"
draw_switches
draw_supplies [lindex $slice_left end]

# Tie each reference switch's gate: VSS on the switch row's tap rail, REF_G on its line below the rails.
# Group 3 goes to VREFP after sampling, every other group to VREFN.
rect metal1 0 [expr {$y_jog - 0.15}] $width [expr {$y_jog + 0.15}]
foreach g $groups {
    foreach switch [slice_switches $g] {
        lassign $switch x name type gate w l rail
        if {$rail eq "COL"} continue
        set y [expr {$y_switch_top - $w - 0.275}]
        set lane [expr {$x - 0.45}]
        set ref_gated [expr {($rail eq "VREFP") == ($g eq "3")}]
        set end [expr {$ref_gated ? $y_jog : $y_tap}]
        rect metal2 [expr {$lane - 0.13}] $end [expr {$lane + 0.13}] $y
        via via1 $lane $end h
    }
}

# invert BOT_LATE_G into REF_G
via via1 [draw_inverter MGP MGN] $y_jog h

puts "nerca_hold: labelling"
label_ports $bar

puts "nerca_hold: writing nerca_hold.gds"
select top cell
gds write nerca_hold
quit -noprompt
