# V_b1 search constraints
set period 100.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]

# sequencer inputs and outputs on the master clock
set synchronous [get_ports {row_strobe start mode mask_shift mask_data}]
set_input_delay -clock clk -max 20.0 $synchronous
set_input_delay -clock clk -min 1.0 $synchronous
set_output_delay -clock clk -max 20.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# the flag lines reach two-stage synchronisers, so only their wire is bounded
set_max_delay 20.0 -ignore_clock_latency -from [get_ports {lo hi}]
set_false_path -hold -from [get_ports {lo hi}]

# the reset asserts at once and is released through its own synchroniser
set_false_path -from [get_ports rst_n]
