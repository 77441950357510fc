# the calibration clock runs at 1 Hz; timing is closed at 10 MHz so the netlist has wide margin
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty 0.5 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# cmp settles half a clock before the edge that reads it
set_input_delay 50 -clock clk [get_ports cmp]

# rst_n asserts asynchronously and its release passes a two-stage synchroniser
set_false_path -from [get_ports rst_n]

set_output_delay 10 -clock clk [get_ports {init cal code[*] done cmp_clk}]
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
