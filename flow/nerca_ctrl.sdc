# NERCA controller constraints

# Clock, 2 MHz from the bench
create_clock -name clk -period 500 [get_ports clk]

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

# Reset from the bench
# The bench releases rst_n in the low half of a cycle, so it is timed from the falling edge.
set_input_delay -clock clk -clock_fall -min 10 [get_ports rst_n]
set_input_delay -clock clk -clock_fall -max 200 [get_ports rst_n]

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
