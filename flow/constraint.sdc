# cal_seq constraints
current_design cal_seq

set clk_period 100.0
set clock_port [get_ports {in_bus[0]}]
set data_inputs [get_ports {in_bus[1] in_bus[2]}]

# Clock
create_clock -name clk -period $clk_period $clock_port
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Port budgets
# The inputs come from logic on this clock elsewhere on the chip, so they arrive between 1 ns and 30 % of a
# period after the edge. RST_N is timed alike (recovery and removal), which holds when the chip releases it
# from a register on this clock.
set_input_delay -max [expr {0.3 * $clk_period}] -clock clk $data_inputs
set_input_delay -min 1.0 -clock clk $data_inputs
set_output_delay -max [expr {0.3 * $clk_period}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
