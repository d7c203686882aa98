# PLL logic constraints

current_design pll_logic

# Clocks
create_clock -name ref_clk -period 16.0 [get_ports ref_clk]

# div is the divided oscillator at the reference rate but from another source, so its phase is free
create_clock -name div -period 16.0 [get_ports div]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Derate every cell and net by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Register port and output budgets
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay -clock ref_clk -max 4.0 $register_inputs
set_input_delay -clock ref_clk -min 0.5 $register_inputs
set_output_delay -clock ref_clk -max 4.0 [all_outputs]
set_output_delay -clock ref_clk -min 0.0 [all_outputs]

# The Gray count crosses from div to the falling-edge capture one bit at a time. Bound it to a
# quarter period so the bits arrive together, and drop hold because the clocks have no phase.
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks div] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks div] -to [get_clocks ref_clk]

# The synchronised reset releases the div counter at any phase of div, which only delays lock.
# Keep a bound on it and drop removal for the same reason as above.
set_max_delay 8.0 -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks div]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks div]

# The lockdet sample is asynchronous and meets the first stage of its two-flop synchroniser
set_false_path -from [get_ports sample]

# fcount_q is read four cycles after the gate closes, when the ripple count has settled
set_false_path -from [get_ports {fcount_q[*]}]

# rst_n asserts asynchronously and is released through the reset synchroniser
set_false_path -from [get_ports rst_n]
