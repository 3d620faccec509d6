current_design lo_cal

# CLOCK
create_clock -name clk -period 10 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# COMPARATOR INPUT
set_input_delay -clock clk -max 2.0 [get_ports cmp]
set_input_delay -clock clk -min 0.1 [get_ports cmp]

# ASYNCHRONOUS INPUTS
set asynchronous [get_ports {en rst_n band[*]}]
set_input_delay -clock clk 0 $asynchronous

# band only reaches its synchroniser. en and rst_n clear the flops at once, and every flop
# but a synchroniser's first stage leaves the clear with D at its cleared value, so they
# keep a bound and no hold check.
set_max_delay 5.0 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# OUTPUTS
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
