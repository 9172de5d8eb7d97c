# NERCA gate driver generator

source [file join [file dirname [info script]] schematic_writer.tcl]

set output [schematic::output_path nerca_drivers.sch]

# Delay stage sizes in um
set delay_nmos_width 0.42
set delay_pmos_width 0.42
set delay_nmos_length 2
set delay_pmos_length 1

# Stages in each delay chain
set select_stages 4
set plate_stages 4
set late_stages 4

set ports {
    ipin COL_RST ipin SEL ipin PIX_RST ipin SAMP_P ipin SAMP_N ipin BOT_P ipin BOT_N ipin CMP_CLK
    ipin DAC7 ipin DAC6 ipin DAC5 ipin DAC4 ipin DAC3 ipin DAC2 ipin DAC1 ipin DAC0
    opin COL_RST_G opin SEL_G opin RST_GB opin SAMP_P_GB opin SAMP_N_GB
    opin BOT_P_G opin BOT_LATE_P_G opin BOT_N_G opin BOT_LATE_N_G opin CMP_CLK_G
    opin D7 opin D6 opin D5 opin D4 opin D3 opin D2 opin D1 opin D0
    iopin VDD iopin VSS
}

# Wire estimate on every output in fF
set output_wires {
    COL_RST_G 10 SEL_G 20 RST_GB 10 SAMP_P_GB 10 SAMP_N_GB 10
    BOT_P_G 15 BOT_LATE_P_G 15 BOT_N_G 15 BOT_LATE_N_G 15 CMP_CLK_G 10
    D7 5 D6 5 D5 5 D4 5 D3 5 D2 5 D1 5 D0 5
}

# Place an inverter, PMOS first
proc inverter {name input output nmos_width pmos_width reason {nmos_length 0.15} {pmos_length 0.15}} {
    schematic::mosfet pfet_01v8 MP$name $pmos_width $pmos_length 1 $output $input VDD VDD $reason
    schematic::mosfet nfet_01v8 MN$name $nmos_width $nmos_length 1 $output $input VSS VSS ""
}

# Place a two-input NAND, NMOS in series
proc nand2 {name a b output nmos_width pmos_width reason} {
    schematic::mosfet pfet_01v8 MPA$name $pmos_width 0.15 1 $output $a VDD VDD $reason
    schematic::mosfet pfet_01v8 MPB$name $pmos_width 0.15 1 $output $b VDD VDD ""
    schematic::mosfet nfet_01v8 MNA$name $nmos_width 0.15 1 $output $a ${output}_S VSS ""
    schematic::mosfet nfet_01v8 MNB$name $nmos_width 0.15 1 ${output}_S $b VSS VSS ""
}

# Place a two-input NOR, PMOS in series
proc nor2 {name a b output nmos_width pmos_width reason} {
    schematic::mosfet pfet_01v8 MPA$name $pmos_width 0.15 1 ${output}_S $a VDD VDD $reason
    schematic::mosfet pfet_01v8 MPB$name $pmos_width 0.15 1 $output $b ${output}_S VDD ""
    schematic::mosfet nfet_01v8 MNA$name $nmos_width 0.15 1 $output $a VSS VSS ""
    schematic::mosfet nfet_01v8 MNB$name $nmos_width 0.15 1 $output $b VSS VSS ""
}

# Chain slow inverters, an even count keeps the polarity
proc delay_chain {name input output stages reason} {
    set node $input
    for {set i 1} {$i <= $stages} {incr i} {
        set next [expr {$i == $stages ? $output : "${name}_$i"}]
        set stage_reason [expr {$i == 1 ? $reason : ""}]
        inverter $name$i $node $next $::delay_nmos_width $::delay_pmos_width $stage_reason \
            $::delay_nmos_length $::delay_pmos_length
        set node $next
    }
}

# Write the title and ports
schematic::begin gen_drivers
schematic::text 0 -160 "Channel gate drivers" 0.4
schematic::text 0 -110 "Written by gen_drivers.tcl (make xschem/nerca_drivers.sch). Edit the generator, not this file." 0.2
foreach {kind net} $ports {
    schematic::pin $kind $net
}

# Open the column reset ahead of the select
schematic::section "column reset"
inverter CR1 COL_RST COL_RST_B 0.42 1 "fast path, so the switch\nopens before SEL_G rises"
inverter CR2 COL_RST_B COL_RST_G 1 2.5 "reset switch gate\nand 10 fF of wire"

# Delay the select rise only
schematic::section "pixel select, rise delayed"
inverter SL1 SEL SEL_B 0.42 1 "small input\nfor the 1 kohm source"
inverter SL2 SEL_B SEL_A 0.42 1 ""
delay_chain SLD SEL_A SEL_D $select_stages "long channels, 2.7 ns\nat ff_hot, 4.6 ns at ss_cold"
nand2 SL3 SEL_A SEL_D SEL_N 0.84 1 "rise waits for the\ndelayed copy, fall does not"
inverter SL4 SEL_N SEL_G 1 2.5 "select gate and\n20 fF row line"

# Drive the pixel reset gate
schematic::section "pixel reset"
inverter PR1 PIX_RST RST_GB 0.42 1 "one stage\ninto a few fF"

foreach side {P N} {
    # Taper the sampler gate drive
    schematic::section "sampler $side"
    inverter S${side}1 SAMP_$side SAMP_${side}_1 0.42 1 "taper 1 : 2.5 : 6\nfor a sharp sampling edge"
    inverter S${side}2 SAMP_${side}_1 SAMP_${side}_2 1 2.5 ""
    inverter S${side}3 SAMP_${side}_2 SAMP_${side}_GB 2.5 6 ""

    # Split the bottom-plate control into BOT_G and BOT_LATE_G
    schematic::section "bottom plates $side"
    inverter B${side}1 BOT_$side BOT_${side}_B 0.42 1 "small input\nfor the 1 kohm source"
    inverter B${side}2 BOT_${side}_B BOT_${side}_0 0.42 1 ""
    delay_chain B${side}D1 BOT_${side}_0 BOT_${side}_1 $plate_stages \
        "plates leave the column\n4 ns after the sampler opens"
    delay_chain B${side}D2 BOT_${side}_1 BOT_${side}_2 $late_stages \
        "3.6 ns between BOT_G\nand BOT_LATE_G at tt"
    nand2 B${side}3 BOT_${side}_1 BOT_${side}_2 BOT_${side}_N 0.84 1 "BOT_G rises late\nand falls early"
    inverter B${side}4 BOT_${side}_N BOT_${side}_G 1 2.5 "nine column switches\nabout 30 fF"
    nor2 B${side}5 BOT_${side}_1 BOT_${side}_2 BOT_LATE_${side}_N 0.42 2 "BOT_LATE_G rises early\nand falls late"
    inverter B${side}6 BOT_LATE_${side}_N BOT_LATE_${side}_G 1 2.5 "nine decodes\nabout 20 fF"
}

# Buffer the comparator clock
schematic::section "comparator clock"
inverter CK1 CMP_CLK CMP_CLK_B 0.42 1 "small input\nfor the 1 kohm source"
inverter CK2 CMP_CLK_B CMP_CLK_G 1.5 4 "comparator tail and\nprecharge gates, 20 fF"

# Buffer the array code
schematic::section "array code"
for {set k 7} {$k >= 0} {incr k -1} {
    set reason [expr {$k == 7 ? "one decode input\nabout 5 fF" : ""}]
    inverter DA${k}1 DAC$k DAC${k}_B 0.42 1 $reason
    inverter DA${k}2 DAC${k}_B D$k 0.42 1 ""
}

# Load every output
schematic::section "wire estimates"
foreach {net value} $output_wires {
    set reason [expr {$net eq "SEL_G" ? "wire estimate\nrow line" : "wire estimate"}]
    schematic::wire_estimate CW_$net ${value}f $net VSS $reason
}

schematic::save $output
