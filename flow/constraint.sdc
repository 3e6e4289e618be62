current_design notis_ctrl

# CLOCK
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_output_delay -clock clk -max 200 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# ASYNCHRONOUS INPUTS
# WARN, SHDN and VALID come from the macro and rst_n from the host, all asynchronous to clk.
# The flags end on the first stage of a synchroniser, and rst_n and VALID, through one
# gate, on the reset synchroniser's reset pins.
# Their wires are bounded to 20 ns instead of being timed against the clock, and the
# hold and removal checks there are dropped.
set asynchronous_inputs [get_ports {warn shdn valid rst_n}]
set_input_delay -clock clk 0 $asynchronous_inputs
set_max_delay -ignore_clock_latency 20 -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05
