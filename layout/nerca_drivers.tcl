# NERCA gate drivers layout

drc off
units microns
snap internal
load nerca_drivers

source [file join [file dirname [info script]] draw.tcl]

# Rows, from the VSS rail up: NMOS hung from their diffusion tops, the channel with the
# gate inputs and the long tracks, PMOS standing on their diffusion bottoms, the VDD rail.
set nTop 2.9
set yIn 3.62
set pBottom 6.65
set railN 0.24
set railP 11.15
set top 11.6
set gap 0.45

# Place one column, NMOS below and PMOS above, gates joined, the input coming in at x - 0.4.
# Columns are laid out from left to right, each clear of the last by the diffusion gap.
set edge 0.5
proc column {key nName nW nL pName pW pL} {
    global nTop pBottom yIn edge gap at
    set half [expr {max($nL, $pL) / 2.0 + 0.29}]
    set x [expr {$edge + $half}]
    set edge [expr {$x + $half + $gap}]
    set at($key) [list $x $nW $nL $pW $pL]
    device $nName nfet_01v8 $x [expr {$nTop - $nW / 2.0}] top w $nW l $nL
    device $pName pfet_01v8 $x [expr {$pBottom + $pW / 2.0}] bottom w $pW l $pL
    rect metal1 [expr {$x - 0.145}] [expr {$nTop + 0.16}] [expr {$x + 0.145}] [expr {$pBottom - 0.205}]
    rect metal1 [expr {$x - 0.53}] [expr {$yIn - 0.16}] $x [expr {$yIn + 0.16}]
    via via1 [expr {$x - 0.4}] $yIn
}

# centre of a source or drain strip, side -1 or 1, row n or p
proc strip {key row side} {
    lassign $::at($key) x - nL - pL
    set length [expr {$row eq "n" ? $nL : $pL}]
    expr {$x + $side * ($length / 2.0 + 0.145)}
}

# centre height of a device's diffusion
proc middle {key row} {
    lassign $::at($key) - nW nL pW pL
    expr {$row eq "n" ? $::nTop - $nW / 2.0 : $::pBottom + $pW / 2.0}
}

# input lane of a column
proc lane {key} {
    expr {[lindex $::at($key) 0] - 0.4}
}

# draw a metal2 line between two centres, as wide as a via
proc line {x1 y1 x2 y2} {
    rect metal2 [expr {min($x1, $x2) - 0.13}] [expr {min($y1, $y2) - 0.13}] \
        [expr {max($x1, $x2) + 0.13}] [expr {max($y1, $y2) + 0.13}]
}

# tie a source strip to its rail
proc tie {key row side} {
    lassign $::at($key) - nW nL pW pL
    set xs [strip $key $row $side]
    if {$row eq "n"} {
        rect metal1 [expr {$xs - 0.115}] [expr {$::railN + 0.2}] [expr {$xs + 0.115}] [expr {$::nTop - $nW + 0.1}]
    } else {
        rect metal1 [expr {$xs - 0.115}] [expr {$::pBottom + $pW - 0.1}] [expr {$xs + 0.115}] [expr {$::railP - 0.2}]
    }
}

# join two facing strips of a row on metal1
proc bridge {left right row} {
    set y [middle $left $row]
    rect metal1 [strip $left $row 1] [expr {$y - 0.115}] [strip $right $row -1] [expr {$y + 0.115}]
}

# join the right-hand drains on metal2, turning at the input height where they are offset
proc output {key} {
    set xn [strip $key n 1]
    set xp [strip $key p 1]
    via via1 $xn [middle $key n]
    via via1 $xp [middle $key p]
    line $xn [middle $key n] $xn $::yIn
    line $xn $::yIn $xp $::yIn
    line $xp $::yIn $xp [middle $key p]
}

# feed one column's output to the next column's input
proc feed {from to} {
    line [strip $from p 1] $::yIn [lane $to] $::yIn
}

# run an output along a metal3 track to the inputs of distant columns
proc track {y from args} {
    set xs [strip $from p 1]
    via via2 $xs $y
    set xMin $xs
    set xMax $xs
    foreach to $args {
        set x [lane $to]
        line $x $::yIn $x $y
        via via2 $x $y
        set xMin [expr {min($xMin, $x)}]
        set xMax [expr {max($xMax, $x)}]
    }
    rect metal3 [expr {$xMin - 0.17}] [expr {$y - 0.17}] [expr {$xMax + 0.17}] [expr {$y + 0.17}]
}

# bring a controller line up from the bottom edge, and a gate line out at the top edge
proc input {name key} {
    set x [lane $key]
    line $x 0.13 $x $::yIn
    box values [um $x] [um 0.2] [um $x] [um 0.2]
    label $name c metal2
    port make
}
proc gateline {name key} {
    set x [strip $key p 1]
    line $x [middle $key p] $x [expr {$::top - 0.13}]
    box values [um $x] [um [expr {$::top - 0.2}]] [um $x] [um [expr {$::top - 0.2}]]
    label $name c metal2
    port make
}

# tie an inverter's sources to the rails and join its drains
proc inverter {key} {
    tie $key n -1
    tie $key p -1
    output $key
}

puts "nerca_drivers: placing devices"

# place the long-channel delay stages at the left end
foreach side {P N} {
    column b${side}1 MNB${side}1 0.42 1 MPB${side}1 0.42 3
    column b${side}2 MNB${side}2 0.42 2 MPB${side}2 0.42 1
    column b${side}3 MNB${side}3 0.42 2 MPB${side}3 0.42 1
}
column sel1 MNSL2 0.42 12 MPSL2 0.42 2

# place the output stages: the select, BOT_G (NOR) and BOT_LATE_G (NAND) of each array,
# the column reset, pixel reset, samplers and comparator clock
column sel2 MNASL3 1 0.15 MPASL3 1.5 0.2
foreach side {N P} {
    column nor${side}a MNAB${side}4 1 0.15 MPAB${side}4 3 0.2
    column nor${side}b MNBB${side}4 1 0.15 MPBB${side}4 3 0.2
    column nand${side}b MNBB${side}5 2 0.15 MPBB${side}5 1.5 0.2
    column nand${side}a MNAB${side}5 2 0.15 MPAB${side}5 1.5 0.2
}
column cr1 MNCR1 0.42 0.15 MPCR1 1 0.2
column cr2 MNCR2 1 0.15 MPCR2 2.5 0.2
column pr MNPR1 0.42 0.15 MPPR1 1 0.2
column sp MNSP 1 0.15 MPSP 2.5 0.2
column sn MNSN 1 0.15 MPSN 2.5 0.2
column ck1 MNCK1 0.42 0.15 MPCK1 1 0.2
column ck2 MNCK2 1.5 0.15 MPCK2 4 0.2
set width [expr {$edge - $gap + 0.5}]

puts "nerca_drivers: drawing rails and taps"

# draw the rails with their taps, and the n-well over the PMOS row
tap ps 0.25 [expr {$width - 0.25}] $railN
tap ns 0.25 [expr {$width - 0.25}] $railP
rect metal1 0 [expr {$railN - 0.24}] $width [expr {$railN + 0.24}]
rect metal1 0 [expr {$railP - 0.24}] $width [expr {$railP + 0.24}]
rect nwell 0 [expr {$pBottom - 0.5}] $width $top

puts "nerca_drivers: wiring"

# wire the inverters and chain the delay stages
foreach key {bP1 bP2 bP3 bN1 bN2 bN3 sel1 sel2 cr1 cr2 pr sp sn ck1 ck2} {
    inverter $key
}
foreach {from to} {bP1 bP2 bP2 bP3 bN1 bN2 bN2 bN3 sel1 sel2 cr1 cr2 ck1 ck2} {
    feed $from $to
}

foreach side {N P} {
    # BOT_G: series PMOS, parallel NMOS, out on the B column
    tie nor${side}a n -1
    tie nor${side}b n -1
    tie nor${side}a p -1
    bridge nor${side}a nor${side}b p
    output nor${side}b
    set y [middle nor${side}a n]
    via via1 [strip nor${side}a n 1] $y
    line [strip nor${side}a n 1] $y [strip nor${side}b n 1] $y

    # BOT_LATE_G: parallel PMOS joined at the top of the row, series NMOS, out on the A column
    tie nand${side}b n -1
    bridge nand${side}b nand${side}a n
    tie nand${side}b p -1
    tie nand${side}a p -1
    output nand${side}a
    set y [expr {$pBottom + [lindex $at(nand${side}a) 3] - 0.16}]
    via via1 [strip nand${side}b p 1] $y
    via via1 [strip nand${side}a p 1] $y
    line [strip nand${side}b p 1] $y [strip nand${side}a p 1] $y
}

# run the first and third delay outputs to the gates of each array
track 4.22 bP1 norPa nandPa
track 4.92 bP3 norPb nandPb
track 5.62 bN1 norNa nandNa
track 6.32 bN3 norNb nandNb

puts "nerca_drivers: labelling"

# label the ports in the schematic's order
foreach {name key} {COL_RST cr1 SEL sel1 PIX_RST pr SAMP_P sp SAMP_N sn BOT_P bP1 BOT_N bN1 CMP_CLK ck1} {
    input $name $key
}
foreach {name key} {COL_RST_G cr2 SEL_G sel2 RST_GB pr SAMP_P_GB sp SAMP_N_GB sn BOT_P_G norPb
        BOT_LATE_P_G nandPa BOT_N_G norNb BOT_LATE_N_G nandNa CMP_CLK_G ck2} {
    gateline $name $key
}
foreach {name y} [list VDD $railP VSS $railN] {
    box values [um 0.3] [um $y] [um 0.3] [um $y]
    label $name c metal1
    port make
}

puts "nerca_drivers: writing nerca_drivers.gds"
select top cell
gds write nerca_drivers
quit -noprompt
