# NERCA controller constraints

# Clock, 2 MHz from the bench
create_clock -name clk -period 500 [get_ports clk]

# Comparator clock from the sequencer
# The sequencer forms cmp_clk from a falling-edge and a rising-edge flop, so it rises on the
# falling edge of clk and falls on the next rising one. The comparator's clock gate in every
# column runs on it, and its latch would be untimed without this clock.
set cmp_clk_source [get_pins -of_objects [get_nets cmp_clk_shared] -filter "direction == output"]
create_generated_clock -name cmp_clk -source [get_ports clk] -edges {2 3 4} $cmp_clk_source

# Column register clocks
# The sequencer's clock gates pass clk to the columns' registers, so clk propagates through
# them and STA infers a gating check on each gate. These lines need no clock of their own.

# Propagate the clock once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Allow for the bench clock's jitter
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Derate every cell and net by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load
# The comparator's output stage is a near-minimum NOR SR latch. Every output drives a
# driver input or a readout gate over the column's wire, about 20 fF.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {clk rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__nor2_1 -pin Y [get_ports cmp_out]
set_load 0.02 [all_outputs]

# Reset, mode, threshold and stored code
# The bench and the frame memory move these in the low half of a cycle, so they are timed
# from the falling edge.
set slow_inputs [get_ports {rst_n motion th[*] ref_code[*]}]
set_input_delay -clock clk -clock_fall -min 10 $slow_inputs
set_input_delay -clock clk -clock_fall -max 200 $slow_inputs

# Decision from the comparator
# cmp_out moves only after cmp_clk rises on the falling edge. The late bound holds the
# controller's and the driver's clock delays and the comparator's 50 ns decision budget.
set_input_delay -clock clk -clock_fall -min 1 [get_ports cmp_out]
set_input_delay -clock clk -clock_fall -max 60 [get_ports cmp_out]

# Switch, DAC and code lines
# Lines leave on both clock edges (pix_rst and cmp_clk from a falling-edge flop), so each is
# held to both. Every line must settle within 10 ns of the edge that moves it, a small part
# of the half cycle in which the drivers and the arrays settle.
set outputs [all_outputs]
set_output_delay -clock clk -max 240 $outputs
set_output_delay -clock clk -min 0 $outputs
set_output_delay -clock clk -clock_fall -max 240 -add_delay $outputs
set_output_delay -clock clk -clock_fall -min 0 -add_delay $outputs

# Gating check of the comparator's clock gate
# STA infers a gating check only where the gated clock reaches a register, and the gated
# comparator clock leaves through a port, so the check is stated as a data check against
# the gate's clock pin. The multicycles pair the edges as an inferred check would: the
# enable settles before the next rise of cmp_clk and holds past the fall that opens the latch.
# The gate's clock pin shares its net with the latch's, and its other input is the enable,
# which a hold repair may have delayed.
set cmp_gate_clock_net [get_full_name [get_nets -of_objects [get_pins column/cmp_gate/*/GATE_N]]]
set cmp_gate_and [get_cells column/cmp_gate/* -filter "ref_name =~ *__and2_*"]
foreach pin [get_pins -of_objects $cmp_gate_and -filter "direction == input"] {
    if {[get_full_name [get_nets -of_objects $pin]] eq $cmp_gate_clock_net} {
        set cmp_gate_clock $pin
    } else {
        set cmp_gate_enable $pin
    }
}
set_data_check -rise_from $cmp_gate_clock -to $cmp_gate_enable -setup 0
set_data_check -fall_from $cmp_gate_clock -to $cmp_gate_enable -hold 0
set_multicycle_path 1 -setup -through $cmp_gate_enable -to [get_clocks cmp_clk]
set_multicycle_path -1 -hold -through $cmp_gate_enable -to [get_clocks cmp_clk]
