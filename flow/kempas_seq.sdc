# Sequencer constraints, 160 MHz

set period 6.25
create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# Derate on every cell and wire
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Inputs
# The comparator's latch output is taken at the falling edge, so CMPP and
# CMPN are given 2.0 ns of the 3.125 ns high phase (slowest decision 1.96 ns).
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]
set_input_delay -max 2.0 -clock clk [get_ports {CMPP CMPN}]
set_input_delay -min 0.5 -clock clk [get_ports {CMPP CMPN}]
set_input_delay -max 1.25 -clock clk [get_ports {RST_N PD}]
set_input_delay -min 0.0 -clock clk [get_ports {RST_N PD}]

# Outputs
# Every output drives an input inverter of the analog blocks and its wire.
set_load 0.02 [all_outputs]
set_output_delay -max 1.25 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
