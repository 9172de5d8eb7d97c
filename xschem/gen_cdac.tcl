# NERCA capacitor array generator

set output [file join [file dirname [info script]] nerca_cdac.sch]
if {$argc > 0} {
    set output [lindex $argv 0]
}

# Unit capacitor, kit MIM
set unit_size 1.3

# Switch widths in um, one row a capacitor: units, COL, VREFP, VREFN, bottom-plate wire in fF
set capacitors {
    7   128 1.6  1.28 0.64 6
    6   64  0.8  0.64 0.42 4
    5   32  0.42 0.42 0.42 3
    4   16  0.42 0.42 0.42 2
    3   8   0.42 0.42 0.42 2
    2   4   0.42 0.42 0.42 2
    1   2   0.42 0.42 0.42 2
    0   1   0.42 0.42 0.42 2
    D   1   0.42 {}   0.42 2
}

# Switch and gate lengths
set col_length 0.35
set ref_length 0.15
set gate_length 0.15
set gate_nmos 0.42
set inverter_pmos 0.84
set nor_pmos 1.26

set ports {
    TOP iopin COL iopin VREFP iopin VREFN iopin BOT_G ipin BOT_LATE_G ipin
    D7 ipin D6 ipin D5 ipin D4 ipin D3 ipin D2 ipin D1 ipin D0 ipin
    VDD iopin VSS iopin
}

set lines {}
set label_count 0

proc emit {text} {
    lappend ::lines $text
}

proc label {x y net {flip 0}} {
    incr ::label_count
    emit "C {lab_pin.sym} $x $y 0 $flip {name=l$::label_count lab=$net}"
}

proc note {x y text {size 0.2}} {
    emit "T {$text} $x $y 0 0 $size $size {}"
}

# Place a MOSFET with a label on each of its four pins
proc mosfet {model name x y width length drain gate source body} {
    set area "ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0"
    emit "C {sky130_fd_pr/$model.sym} $x $y 0 0 {name=$name W=$width L=$length nf=1 mult=1 $area model=$model spiceprefix=X}"
    if {[string match pfet* $model]} {
        label [expr {$x + 20}] [expr {$y - 30}] $source 1
        label [expr {$x + 20}] [expr {$y + 30}] $drain 1
    } else {
        label [expr {$x + 20}] [expr {$y - 30}] $drain 1
        label [expr {$x + 20}] [expr {$y + 30}] $source 1
    }
    label [expr {$x - 20}] $y $gate
    label [expr {$x + 20}] $y $body 1
}

proc wire_estimate {name x y net value} {
    emit "C {capa.sym} $x $y 0 0 {name=$name m=1 value=$value footprint=1206 device=\"wire estimate\"}"
    label $x [expr {$y - 30}] $net 1
    label $x [expr {$y + 30}] VSS 1
}

proc unit_capacitor {name x y bottom} {
    emit "C {sky130_fd_pr/cap_mim_m3_1.sym} $x $y 0 0 {name=$name model=cap_mim_m3_1 W=$::unit_size L=$::unit_size MF=1 spiceprefix=X}"
    label $x [expr {$y - 30}] TOP 1
    label $x [expr {$y + 30}] $bottom 1
}

# Inverter, output low when the input is high
proc inverter {prefix x y input output} {
    mosfet pfet_01v8 ${prefix}P $x $y $::inverter_pmos $::gate_length $output $input VDD VDD
    mosfet nfet_01v8 ${prefix}N $x [expr {$y + 100}] $::gate_nmos $::gate_length $output $input VSS VSS
}

# Three-input NOR, series PMOS from VDD
proc nor3 {prefix x y inputs output} {
    set node VDD
    set index 0
    foreach input $inputs {
        incr index
        set next [expr {$index == 3 ? $output : "${prefix}_$index"}]
        mosfet pfet_01v8 ${prefix}P$index [expr {$x + ($index - 1) * 120}] $y \
            $::nor_pmos $::gate_length $next $input $node VDD
        mosfet nfet_01v8 ${prefix}N$index [expr {$x + ($index - 1) * 120}] [expr {$y + 100}] \
            $::gate_nmos $::gate_length $output $input VSS VSS
        set node $next
    }
}

# Write the header and title
emit "v {xschem version=3.4.5 file_version=1.2}"
foreach section {G K V S E} {
    emit "$section {}"
}
note 0 -640 "Binary capacitor array, one side" 0.4
note 0 -590 "Written by gen_cdac.tcl (make xschem/nerca_cdac.sch). Edit the generator, not this file."
note 0 -560 "Every unit is its own instance so each draws its own mismatch. MIM terminal c0 is the capm top plate,
the plate with the smaller parasitic, and goes to TOP. c1 is the met3 bottom plate."
note 0 -490 "Switch widths scale with the capacitor down to the 0.42 u minimum. The COL switches are L 0.35 u because
the LVT threshold falls with length: 0.24 V of overdrive with COL at 0.65 V at ss_cold, against 0.14 V at L 0.15 u."

# Place the ports
set y -500
foreach {net kind} $ports {
    set flip [expr {$kind eq "ipin" ? 0 : 1}]
    emit "C {$kind.sym} -300 $y 0 $flip {name=p[expr {($y + 500) / 30 + 1}] lab=$net}"
    incr y 30
}

# Place the shared wire estimates
note -300 40 "Wire estimates"
wire_estimate CWTOP -280 120 TOP 15f
note -250 90 "met4 top-plate grid over
about 50 x 50 um of array"
wire_estimate CWCOL -280 260 COL 5f
note -250 230 "column bus along the
COL switches"

# Place one switch cell and one group of units a capacitor
set x 0
foreach {bit units col_width refp_width refn_width bottom_wire} $capacitors {
    puts "gen_cdac: capacitor $bit, $units units"
    set bottom B$bit

    # Bottom-plate switches
    note $x -340 "Capacitor $bit, $units units" 0.3
    mosfet nfet_01v8_lvt M${bit}COL [expr {$x + 40}] -200 $col_width $col_length $bottom BOT_G COL VSS
    if {$bit eq "D"} {
        mosfet nfet_01v8_lvt MDREFN [expr {$x + 40}] -60 $refn_width $ref_length $bottom GDN VREFN VSS
        inverter IDL [expr {$x + 40}] 80 BOT_LATE_G GDN
        note [expr {$x + 140}] -250 "COL and VREFN switches at minimum size.
The dummy never goes to VREFP."
        note [expr {$x + 140}] 90 "Gate devices at minimum size,
a switch gate is a few fF."
    } else {
        mosfet nfet_01v8_lvt M${bit}REFP [expr {$x + 40}] -60 $refp_width $ref_length $bottom G${bit}P VREFP VSS
        mosfet nfet_01v8_lvt M${bit}REFN [expr {$x + 300}] -60 $refn_width $ref_length $bottom G${bit}N VREFN VSS
        if {$col_width > $::gate_nmos} {
            set col_reason "W $col_width u: 2 ns with $units units at ss_cold."
        } else {
            set col_reason "W $col_width u, minimum: 2 ns or less."
        }
        if {$refp_width > $::gate_nmos} {
            set refp_reason "VREFP W $refp_width u: 1 ns with $units units at ss_cold."
        } else {
            set refp_reason "VREFP W $refp_width u, minimum: 1 ns or less."
        }
        if {$refn_width > $::gate_nmos} {
            set refn_reason "VREFN W $refn_width u: full gate drive, half the VREFP width."
        } else {
            set refn_reason "VREFN W $refn_width u, minimum."
        }
        note [expr {$x + 140}] -250 $col_reason
        note [expr {$x + 100}] -20 "$refp_reason
$refn_reason"

        # Decode with non-overlapping reference gates
        inverter I${bit}D [expr {$x + 40}] 80 D$bit D${bit}B
        nor3 N${bit}P [expr {$x + 180}] 80 [list D${bit}B BOT_LATE_G G${bit}N] G${bit}P
        nor3 N${bit}N [expr {$x + 180}] 280 [list D$bit BOT_LATE_G G${bit}P] G${bit}N
        note [expr {$x + 40}] 420 "Cross-coupled NOR3 pair, so the VREFP and VREFN switches never
conduct together. BOT_LATE_G opens both. Gate devices at minimum size."
    }

    # Bottom-plate wire estimate
    wire_estimate CWB$bit [expr {$x + 560}] -200 $bottom ${bottom_wire}f
    note [expr {$x + 590}] -190 "met3 bottom-plate
strap, $units units"

    # Units in rows of eight
    for {set index 0} {$index < $units} {incr index} {
        set column [expr {$index % 8}]
        set row [expr {$index / 8}]
        unit_capacitor C${bit}_$index [expr {$x + 40 + $column * 80}] [expr {560 + $row * 100}] $bottom
    }

    incr x 800
}

# Write the schematic
set channel [open $output w]
puts $channel [join $lines \n]
close $channel
puts "gen_cdac: wrote $output with [llength $lines] lines"
