current_design dasla_cal

# CLOCK
create_clock -name clk -period 100.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_input_delay -clock clk -max 20.0 [get_ports {rst_n cal_en}]
set_input_delay -clock clk -min 2.0 [get_ports {rst_n cal_en}]

# The latch only resolves after latch_clk rises at the falling clock edge and
# holds comp through its reset, so comp is timed from that edge.
set_input_delay -clock clk -clock_fall -max 10.0 [get_ports comp]
set_input_delay -clock clk -clock_fall -min 0.5 [get_ports comp]

# OUTPUTS
set_load 0.05 [all_outputs]
set_output_delay -clock clk -max 20.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
