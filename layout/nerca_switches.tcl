# NERCA column reset and sampling switches layout

# outline in um, from the axis and the bottom edge
set cell nerca_switches
set half 1.33
set top 4.31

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

# via1 with its extra enclosure above and below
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
device MRST sky130_fd_pr__nfet_01v8 0 1.09 0 w 0.42 l 0.3 nf 1 guard 0 topc 1 botc 0
device MSP sky130_fd_pr__pfet_01v8 -0.78 2.98 0 w 2 l 0.15 nf 1 guard 0 topc 1 botc 0

# Mirror MSP's own cell for MSN, because the generator places nothing when
# it is asked a second time for the same sizes.
getcell [instance list celldef MSP] h child 0 0 parent 0.78 2.98
identify MSN

# tap the substrate under the VSS rail
rect psd -0.805 0.15 0.805 0.45
rect locali -0.765 0.215 0.765 0.385
foreach x {-0.6 -0.2 0.2 0.6} {
    rect psc [expr {$x - 0.085}] 0.215 [expr {$x + 0.085}] 0.385
    rect mcon [expr {$x - 0.085}] 0.215 [expr {$x + 0.085}] 0.385
}
rect metal1 -$half 0.14 $half 0.46

# tie the reset source to the rail
rect metal1 0.18 0.46 0.41 0.725

# cover the reset drain and gate pad for their labels
rect metal1 -0.41 0.725 -0.18 1.145
rect metal1 -0.3 1.305 0.3 1.535

# draw the n-well and tie it to VDD on the axis
rect nwell -$half 1.49 $half $top
rect nsd -0.145 1.995 0.145 3.605
rect locali -0.085 2.035 0.085 3.565
foreach y {2.2 2.6 3.0 3.4} {
    rect nsc -0.085 [expr {$y - 0.085}] 0.085 [expr {$y + 0.085}]
    rect mcon -0.085 [expr {$y - 0.085}] 0.085 [expr {$y + 0.085}]
}
rect metal1 -0.115 2.055 0.115 3.545

# Draw every sampler wire with its mirror image about the axis, so that TOPP
# and TOPN see equal wiring and couple equally to the gates.

# join both samplers to VCM
rect metal1 -0.69 2.64 -0.43 2.96
rect metal1 0.43 2.64 0.69 2.96
via1 -0.56 2.8
via1 0.56 2.8
rect metal2 -0.69 2.72 0.69 2.88

# take TOPP and TOPN up to the top edge
rect metal1 -1.13 2.64 -0.87 2.96
rect metal1 0.87 2.64 1.13 2.96
via1 -1.0 2.8
via1 1.0 2.8
rect metal2 -1.07 2.8 -0.93 $top
rect metal2 0.93 2.8 1.07 $top

# take the sampler gates out to the side edges
rect metal1 -$half 4.005 -0.635 4.235
rect metal1 0.635 4.005 $half 4.235

# label the ports in the schematic's order
pin COL metal1 -0.295 0.935 -0.295 0.935 1
pin TOPP metal2 -1.07 4.2 -0.93 4.2 2
pin TOPN metal2 0.93 4.2 1.07 4.2 3
pin VCM metal2 0 2.8 0 2.8 4
pin COL_RST_G metal1 0 1.42 0 1.42 5
pin SAMP_P_GB metal1 -1.25 4.12 -1.25 4.12 6
pin SAMP_N_GB metal1 1.25 4.12 1.25 4.12 7
pin VDD metal1 0 2.4 0 2.4 8
pin VSS metal1 -1.25 0.3 -1.25 0.3 9

# write the GDS
select top cell
gds write $cell
quit -noprompt
