# NERCA comparator layout

drc off
units microns
snap internal
load nerca_comp

source [file join [file dirname [info script]] draw.tcl]

# set the rows by diffusion centre
set yTail 1.0
set yPair 4.1
set yN 7.5
set yP 10.35
set yQ 12.7
set yR 15.4

puts "nerca_comp: placing devices"

# place the tail and the ABBA input pair between two dummies
device MTAIL nfet_01v8 0 $yTail top w 0.42 l 4
foreach {name x} {DUMMYL -6.395 M1A -3.87 M2A -1.29 M2B 1.29 M1B 3.87 DUMMYR 6.395} {
    set fingers [expr {[string match DUMMY* $name] ? 1 : 2}]
    device $name nfet_01v8_lvt $x $yPair both w 3 l 1 nf $fingers
}

# place the latch halves, left device at -x and its partner at +x
foreach {left right type x y gate w l} [list \
        M3 M4 nfet_01v8_lvt 1.7 $yN top 1 0.5 \
        M14 M12 nfet_01v8 3.9 $yN top 0.42 0.15 \
        M9 M10 pfet_01v8 2.7 $yP top 1 0.15 \
        M5 M6 pfet_01v8 1.7 $yP bottom 1 0.15 \
        M7 M8 pfet_01v8 0.7 $yP top 1 0.15 \
        M13 M11 pfet_01v8 3.9 $yP bottom 0.84 0.15] {
    device $left $type -$x $y $gate w $w l $l
    device $right $type $x $y $gate w $w l $l
}

# place the two NOR gates of the SR latch
foreach {name x} {M15 -2.1 M16 -1.0 M20 1.0 M19 2.1} {
    device $name pfet_01v8 $x $yQ top w 0.84 l 0.15
}
foreach {name x w} {M17 -2.1 0.42 M18 -1.0 0.84 M22 1.0 0.42 M21 2.1 0.42} {
    device $name nfet_01v8 $x $yR bottom w $w l 0.15
}

# place the capacitors over the PMOS rows, CIN mirrored
place CIN cap_mim_m3_1 -4.0 12.5 h w 3.5 l 3.5
place CIP cap_mim_m3_1 4.0 12.5 {} w 3.5 l 3.5

puts "nerca_comp: drawing rails and taps"

# draw the VSS rails with substrate taps, joined at both edges
foreach y {0.25 6.5 16.35} {
    tap ps -7.0 7.0 $y
    rect metal1 -7.455 [expr {$y - 0.25}] 7.455 [expr {$y + 0.25}]
}
rect metal1 -7.455 0 -7.155 16.6
rect metal1 7.155 0 7.455 16.6

# draw the n-well and its VDD rail
rect nwell -4.7 9.2 4.7 13.8
tap ns -4.3 4.3 11.75
rect metal1 -4.5 11.5 4.5 12.0

puts "nerca_comp: wiring"

# tie each dummy to VSS
# With gate, source and drain on one net a dummy is a shorted device, which LVS drops.
rect metal1 -7.155 0.5 -5.635 2.8
rect metal1 5.635 0.5 7.155 2.8

# join the pair gates, INP below and INN above
rect metal1 -4.995 1.84 4.995 2.07
rect metal1 -4.995 1.84 -2.745 2.44
rect metal1 2.745 1.84 4.995 2.44
rect metal1 -2.415 5.76 2.415 5.99

# run FP, TAIL and FN across the pair
# FN is as long as FP and both sit 0.8 um from TAIL, so that the two drains see the same wire.
rect metal2 -4.0 3.15 4.0 3.45
rect metal2 -5.29 3.95 5.29 4.25
rect metal2 -4.0 4.75 4.0 5.05
foreach x {-3.87 3.87} { via via1 $x 3.3 h }
foreach x {-5.16 -2.58 0 2.58 5.16} { via via1 $x 4.1 h }
foreach x {-1.29 1.29} { via via1 $x 4.9 h }

# join the tail drain to the outer TAIL strip, past the end of FP
via via1 2.145 $yTail
rect metal2 5.03 0.87 5.29 4.1
rect metal2 2.015 0.87 5.29 1.13

# tie the tail source to VSS
via via1 -2.145 $yTail
via via1 -2.145 0.25
rect metal2 -2.275 0.12 -2.015 1.13

# raise CLK from the tail gate to the precharge gates
# CLK changes to metal4 above the pair. On metal3 it would pass just over the LP and LN crossover
# and load one side of the latch more than the other.
via via1 0 1.485 h
via via2 0 1.485
rect metal3 -0.17 1.32 0.17 6.3
via via3 0 6.1
rect metal4 -0.2 5.9 0.2 11.4
rect metal1 -2.845 11.055 2.845 11.355
via via1 0 11.205 h
via via2 0 11.205
rect metal3 -0.165 10.84 0.165 11.57
via via3 0 11.205

# raise FP and FN on metal3 to M3 and M4
# FN's riser also starts at the FP track, as a dead end that crosses the same tracks as FP's riser.
foreach {side y} {-1 3.3 1 4.9} {
    set x [expr {$side * 2.095}]
    via via2 $x $y h
    via via1 $x $yN
    via via2 $x $yN
    rect metal3 [expr {$x - 0.17}] 3.135 [expr {$x + 0.17}] [expr {$yN + 0.165}]
}

# wire the latch halves, LP and FP on the left, LN and FN on the right
foreach side {-1 1} {
    # join M3 source to M9 drain
    via via1 [expr {$side * 2.48}] $yP
    rect metal2 [expr {$side * 2.61}] 7.3 [expr {$side * 1.955}] 9.9
    rect metal2 [expr {$side * 2.61}] 9.9 [expr {$side * 2.35}] 10.48

    # join the drains of M3, M5 and M7
    via via1 [expr {$side * 1.305}] $yN
    via via1 [expr {$side * 1.48}] $yP
    via via1 [expr {$side * 0.92}] $yP
    rect metal2 [expr {$side * 1.435}] 7.37 [expr {$side * 1.175}] 9.25
    rect metal2 [expr {$side * 1.61}] 8.99 [expr {$side * 1.35}] 10.48
    rect metal2 [expr {$side * 1.61}] 10.22 [expr {$side * 0.79}] 10.48

    # join the gates of M3 and M5
    rect metal1 [expr {$side * 1.845}] 8.2 [expr {$side * 1.555}] 9.6

    # join the inverter gates
    rect metal1 [expr {$side * 4.045}] 7.9 [expr {$side * 3.755}] 9.7

    # raise the inverter output to the SR latch
    via via1 [expr {$side * 3.68}] $yN
    via via1 [expr {$side * 3.68}] $yP
    via via1 [expr {$side * 3.68}] 13.845 h
    rect metal2 [expr {$side * 3.81}] 7.37 [expr {$side * 3.55}] 13.975

    # tie the inverter NMOS source to VSS
    via via1 [expr {$side * 4.12}] $yN
    via via1 [expr {$side * 4.12}] 6.5
    rect metal2 [expr {$side * 4.25}] 6.37 [expr {$side * 3.99}] 7.63

    # tie the PMOS sources to VDD
    foreach x {0.48 1.92 2.92 4.12} {
        via via1 [expr {$side * $x}] $yP
        via via1 [expr {$side * $x}] 11.75
        rect metal2 [expr {$side * $x - 0.13}] 10.22 [expr {$side * $x + 0.13}] 11.88
    }
}

# cross-couple the latch on two tracks, twisted at the centre
# LN takes the lower track on the left and LP the lower track on the right. Each then runs the same
# length beside the clock poly of the PMOS row. LN crosses LP on a metal2 bridge.
rect metal1 -4.045 8.53 -0.39 8.83
rect metal1 -0.14 8.53 4.045 8.83
rect metal1 -0.14 8.53 0.14 9.27
rect metal1 -1.23 8.97 0.14 9.27
rect metal1 0.39 8.97 1.23 9.27
via via1 -0.55 8.68 h
via via1 0.55 9.12 h
rect metal2 -0.68 8.55 -0.42 9.25
rect metal2 -0.68 8.99 0.68 9.25
foreach side {-1 1} {
    via via1 [expr {$side * 1.1}] 9.12 h
    rect metal2 [expr {$side * 1.61}] 8.99 [expr {$side * 0.97}] 9.25
}

# connect the top plates, LN to CIN and LP to CIP
# The metal3 landings sit down in the channel because capm must clear unrelated metal3 by 1.34 um.
foreach side {-1 1} {
    set x [expr {$side * 3.0}]
    set y 8.68
    via via1 $x $y h
    via via2 $x $y
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via via3 $x $y
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] 11.1
}

# tie the bottom plates to the top VSS rail
foreach side {-1 1} {
    set x [expr {$side * 4.7}]
    rect metal3 [expr {$x - 0.3}] 14.3 [expr {$x + 0.3}] 16.55
    via via2 $x 16.35
    via via1 $x 16.35
}

# wire the SR latch, OUT on the left and QB on the right
foreach side {-1 1} {
    # tie the sources to the rails
    via via1 [expr {$side * 2.32}] $yQ
    via via1 [expr {$side * 2.32}] 11.75
    rect metal2 [expr {$side * 2.45}] 11.62 [expr {$side * 2.19}] 12.83
    foreach x {1.22 2.32} {
        via via1 [expr {$side * $x}] $yR
        via via1 [expr {$side * $x}] 16.35
        rect metal2 [expr {$side * $x - 0.13}] 15.27 [expr {$side * $x + 0.13}] 16.48
    }

    # join the PMOS stack
    via via1 [expr {$side * 1.88}] $yQ
    via via1 [expr {$side * 1.22}] $yQ
    rect metal2 [expr {$side * 2.01}] 12.57 [expr {$side * 1.09}] 12.83

    # join the NOR output drains
    via via1 [expr {$side * 0.78}] $yQ
    via via1 [expr {$side * 0.78}] $yR
    via via1 [expr {$side * 1.88}] $yR
    rect metal2 [expr {$side * 0.91}] 12.57 [expr {$side * 0.65}] 15.53
    rect metal2 [expr {$side * 2.01}] 14.5 [expr {$side * 1.75}] 15.53
    rect metal2 [expr {$side * 2.01}] 14.5 [expr {$side * 0.65}] 14.76

    # join the NOR gates
    rect metal1 [expr {$side * 2.245}] 13.35 [expr {$side * 1.955}] 15.0
    rect metal1 [expr {$side * 1.145}] 13.35 [expr {$side * 0.855}] 14.8

    # bring in RESET and SET
    rect metal1 [expr {$side * 3.81}] 13.695 [expr {$side * 1.955}] 13.995
}

# cross-couple the NOR gates, OUT on the lower track and QB on the upper
rect metal1 -0.68 13.695 1.145 13.995
via via1 -0.55 13.845 h
rect metal2 -0.91 13.715 -0.42 13.975
rect metal1 -1.145 14.135 0.68 14.435
via via1 0.55 14.285 h
rect metal2 0.42 14.155 0.91 14.415

puts "nerca_comp: labelling"

# label the ports
foreach {name x y} {INP 0 1.955 INN 0 5.875 CLK 1.5 11.205 OUT 0.2 13.845 VDD 0 11.95 VSS 0 0.45} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c metal1
    port make
}

# label the inner nets that benches probe
foreach {name x y layer} {
        LP 2.5 8.68 metal1 LN -2.5 8.68 metal1 FP -3.0 3.3 metal2 FN 3.0 4.9 metal2
        TAIL 1.3 4.1 metal2 SET 3.0 13.845 metal1 RESET -3.0 13.845 metal1 QB 0 14.285 metal1} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

puts "nerca_comp: writing nerca_comp.gds"
select top cell
gds write nerca_comp
quit -noprompt
