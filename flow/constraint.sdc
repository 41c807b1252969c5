current_design sar_ctrl

# 16 MHz, both edges used
set period 62.5
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# 5% derate, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# comparator latch, 20 ns after rising edge
set_input_delay -clock clk -max 20.0 [get_ports decision]
set_input_delay -clock clk -min 1.0 [get_ports decision]

# trim and test settings, a fifth of the period
set settings [get_ports {test_* trim_*}]
set_input_delay -clock clk -max [expr {0.2 * $period}] $settings
set_input_delay -clock clk -min 1.0 $settings

# asynchronous reset, synchronised inside
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# dac drivers and result
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
