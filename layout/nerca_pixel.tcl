# NERCA pixel layout

# outline in um, from the axis and the bottom edge
set cell nerca_pixel
set half 0.68
set top 7.705

# Generate a device, then place it again by its own origin, because the
# generator places it by the corner of its bounding box.
proc device {name type x y orient args} {
    magic::gencell sky130::$type $name {*}$args
    select cell $name
    set def [instance list celldef $name]
    delete
    getcell $def $orient child 0 0 parent $x $y
    identify $name
}

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# Stretch via1's extra metal enclosure vertically, because the metal2
# tracks are too close for it sideways.
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc pin {name layer x1 y1 x2 y2 index} {
    box $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

drc off
units microns
cellname create $cell
load $cell

# The generator places nothing until a box has been drawn.
box 0 0 0 0

# place the devices
device MSEL sky130_fd_pr__nfet_01v8_lvt 0 1.89 0 w 2 l 0.5 nf 1 guard 0 topc 0 botc 1
device MSF sky130_fd_pr__nfet_01v8_lvt 0 4.68 0 w 2 l 0.5 nf 1 guard 0 topc 1 botc 0
device MRST sky130_fd_pr__pfet_01v8 0 7.105 0 w 0.55 l 0.15 nf 1 guard 0 topc 1 botc 0

# tap the substrate under the VSS rail
rect psd -0.405 0.15 0.405 0.45
rect locali -0.365 0.215 0.365 0.385
foreach x {-0.2 0.2} {
    rect psc [expr {$x - 0.085}] 0.215 [expr {$x + 0.085}] 0.385
    rect mcon [expr {$x - 0.085}] 0.215 [expr {$x + 0.085}] 0.385
}
rect metal1 -$half 0.14 $half 0.46

# draw the n-well and tie it to VDDPIX
rect nwell -$half 5.87 $half $top
rect nsd -0.25 6.08 0.25 6.38
rect nsc -0.085 6.145 0.085 6.315
rect locali -0.165 6.145 0.165 6.315
rect mcon -0.085 6.145 0.085 6.315
via1 0 6.23

# run SEL_G and RST_GB across on the gate contacts
rect metal1 -$half 0.655 $half 0.885
rect metal1 -$half 7.405 $half 7.635

# Run VPIX, VDDPIX and COL the full height on metal2, and the row lines the
# full width on metal1, so that pixels abut into a column or an array.
rect metal2 -0.41 0 -0.27 $top
rect metal2 -0.07 0 0.07 $top
rect metal2 0.27 0 0.41 $top

# tie COL to the select device
rect metal1 0.21 1.885 0.51 2.205
via1 0.34 2.045

# join the follower source to the select device
rect metal1 -0.51 3.045 -0.28 3.385
rect metal1 -0.51 3.185 0.51 3.385
rect metal1 0.28 3.185 0.51 3.525

# tie the follower drain to VDDPIX
rect metal1 -0.51 4.365 0.13 4.685
via1 0 4.525

# join the reset drain to the follower gate (PD)
rect metal1 0 5.685 0.5 5.915
rect metal1 0.3 5.685 0.5 7.2
rect metal1 0.105 6.65 0.5 7.2

# tie the reset source to VPIX
rect metal1 -0.47 6.765 -0.105 7.085
via1 -0.34 6.925

# label the ports in the schematic's order
pin VDDPIX metal2 -0.07 7.25 0.07 7.25 1
pin VPIX metal2 -0.41 7.25 -0.27 7.25 2
pin PD metal1 0.4 6.25 0.4 6.25 3
pin COL metal2 0.27 7.25 0.41 7.25 4
pin RST_GB metal1 -0.6 7.52 -0.6 7.52 5
pin SEL_G metal1 -0.6 0.77 -0.6 0.77 6
pin VSS metal1 -0.6 0.3 -0.6 0.3 7

# write the GDS
select top cell
gds write $cell
quit -noprompt
