current_design pesca_cal

# clocks
create_clock -name clk -period 31.25 [get_ports clk]
create_clock -name div -period 5.5 [get_ports div]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
set_clock_uncertainty -setup 0.1 [get_clocks div]
set_clock_uncertainty -hold 0.05 [get_clocks div]

# The reference and the divided carrier are unrelated. Every crossing between
# them goes through a two-stage synchroniser, and the count is read only after
# the closed gate has come back, so no path between them is timed.
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks div]

# ports
set inputs [list [get_ports rst_n] [get_ports en] [get_ports data] [get_ports win*] [get_ports target*]]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_input_delay 6.25 -clock clk $inputs
set_output_delay 6.25 -clock clk [all_outputs]
set_load 0.01 [all_outputs]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
