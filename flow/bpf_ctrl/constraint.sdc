current_design bpf_ctrl

set clk_period 1000.0
# the clock starts at the gate's output, so that no clock-tree buffer sits in front of the gate
# and toggles in power-down; clk reaches only the gate's NOR and AND
create_clock -name clk -period $clk_period [get_pins gate_and/X]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 % on every cell and net, early and late
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# rst_n and pd are asynchronous and only their release reaches the counter through the
# synchroniser, so their paths keep a bound against the period but no hold check
set_input_delay 0.0 -clock clk [get_ports {rst_n pd}]
set_max_delay 100.0 -from [get_ports {rst_n pd}] -ignore_clock_latency
set_false_path -hold -from [get_ports {rst_n pd}]

# rst_n_sync goes to the clock generator in the same macro
set_output_delay -max 100.0 -clock clk [get_ports rst_n_sync]
set_output_delay -min 0.0 -clock clk [get_ports rst_n_sync]
