# the tester's clock, 1 MHz
current_design por_trim_sar
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 % on every cell and net delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# tester and macro pins: changed up to 200 ns after the edge, sampled 200 ns before the next
set inputs [all_inputs -no_clocks]
set_input_delay -max 200 -clock clk $inputs
set_input_delay -min 0 -clock clk $inputs
set_output_delay -max 200 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 [all_outputs]
