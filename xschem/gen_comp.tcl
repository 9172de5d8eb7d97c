# NERCA comparator generator

source [file join [file dirname [info script]] schematic_writer.tcl]

set output [schematic::output_path nerca_comp.sch]

# Device sizes in um
set input_width 6
set input_length 1
set input_fingers 2
set tail_width 0.42
set tail_length 4
set cross_nmos_width 1
set cross_nmos_length 0.5
set cross_pmos_width 1
set cross_pmos_length 0.15
set precharge_width 1
set buffer_nmos_width 0.42
set buffer_pmos_width 0.84
set latch_nmos_width 0.42
set latch_pmos_width 0.84
set latch_skew_width 0.84
set integration_size 3.5

# Write the title and ports
schematic::begin gen_comp
schematic::text 0 -160 "StrongARM comparator with SR latch" 0.4
schematic::text 0 -110 "Written by gen_comp.tcl (make xschem/nerca_comp.sch). Edit the generator, not this file." 0.2
foreach {kind net} {ipin INP ipin INN ipin CLK opin OUT iopin VDD iopin VSS} {
    schematic::pin $kind $net
}

# Split the input pair into two units a side, ABBA
schematic::section "input pair, ABBA"
schematic::mosfet nfet_01v8_lvt M1A $input_width $input_length $input_fingers FP INP TAIL VSS \
    "weak inversion for 0.2 mV noise\nlow Vt for 0.7 V inputs\nunits of one pair, ABBA"
schematic::mosfet nfet_01v8_lvt M2A $input_width $input_length $input_fingers FN INN TAIL VSS ""
schematic::mosfet nfet_01v8_lvt M2B $input_width $input_length $input_fingers FN INN TAIL VSS ""
schematic::mosfet nfet_01v8_lvt M1B $input_width $input_length $input_fingers FP INP TAIL VSS ""
schematic::mosfet nfet_01v8 MTAIL $tail_width $tail_length 1 TAIL CLK VSS VSS \
    "long tail limits the current\n34 ns decision at ss_cold, 0.7 V"

# Add the cross-coupled pairs
schematic::section "regeneration"
schematic::mosfet nfet_01v8_lvt M3 $cross_nmos_width $cross_nmos_length 1 LP LN FP VSS \
    "low Vt keeps the pair\nsaturated at 1.35 V, 1.62 V"
schematic::mosfet nfet_01v8_lvt M4 $cross_nmos_width $cross_nmos_length 1 LN LP FN VSS ""
schematic::mosfet pfet_01v8 M5 $cross_pmos_width $cross_pmos_length 1 LP LN VDD VDD \
    "small PMOS pair keeps LP and LN light\nand only restores the rails\nafter the NMOS pair decides"
schematic::mosfet pfet_01v8 M6 $cross_pmos_width $cross_pmos_length 1 LN LP VDD VDD ""

# Precharge every internal node while CLK is low
schematic::section "precharge"
schematic::mosfet pfet_01v8 M7 $precharge_width 0.15 1 LP CLK VDD VDD "precharge under 1 ns\nat ss_cold"
schematic::mosfet pfet_01v8 M8 $precharge_width 0.15 1 LN CLK VDD VDD ""
schematic::mosfet pfet_01v8 M9 $precharge_width 0.15 1 FP CLK VDD VDD ""
schematic::mosfet pfet_01v8 M10 $precharge_width 0.15 1 FN CLK VDD VDD ""

# Add the integration capacitors
schematic::section "integration capacitors"
schematic::mim_capacitor CIP $integration_size $integration_size LP VSS \
    "about 27 fF\nsets the integrated charge\nfor 0.2 mV noise"
schematic::mim_capacitor CIN $integration_size $integration_size LN VSS ""

# Buffer the outputs into the latch
schematic::section "latch drive"
schematic::mosfet pfet_01v8 M11 $buffer_pmos_width 0.15 1 SET LP VDD VDD \
    "same load on LP and LN\nin either output state"
schematic::mosfet nfet_01v8 M12 $buffer_nmos_width 0.15 1 SET LP VSS VSS ""
schematic::mosfet pfet_01v8 M13 $buffer_pmos_width 0.15 1 RESET LN VDD VDD ""
schematic::mosfet nfet_01v8 M14 $buffer_nmos_width 0.15 1 RESET LN VSS VSS ""

# Hold OUT through the next precharge
schematic::section "SR latch"
schematic::mosfet pfet_01v8 M15 $latch_pmos_width 0.15 1 N1 RESET VDD VDD \
    "near-minimum NOR latch, it drives\nonly OUT and its 10 fF of wire"
schematic::mosfet pfet_01v8 M16 $latch_pmos_width 0.15 1 OUT QB N1 VDD ""
schematic::mosfet nfet_01v8 M17 $latch_nmos_width 0.15 1 OUT RESET VSS VSS ""
schematic::mosfet nfet_01v8 M18 $latch_skew_width 0.15 1 OUT QB VSS VSS \
    "wider, so neither a DC start\nnor a supply ramp leaves\nOUT at mid-rail"
schematic::mosfet pfet_01v8 M19 $latch_pmos_width 0.15 1 N2 SET VDD VDD ""
schematic::mosfet pfet_01v8 M20 $latch_pmos_width 0.15 1 QB OUT N2 VDD ""
schematic::mosfet nfet_01v8 M21 $latch_nmos_width 0.15 1 QB SET VSS VSS ""
schematic::mosfet nfet_01v8 M22 $latch_nmos_width 0.15 1 QB OUT VSS VSS ""

# Load the internal nodes and the output
schematic::section "wire estimates"
foreach {net value} {TAIL 2f FP 2f FN 2f LP 2f LN 2f} {
    schematic::wire_estimate CW$net $value $net VSS "wire estimate"
}
schematic::wire_estimate CWOUT 10f OUT VSS "wire estimate\nto the controller"

schematic::save $output
