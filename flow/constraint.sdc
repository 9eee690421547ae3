current_design dowsecv_loop

# adc strobe
create_clock -name ready -period 1000 [get_ports ready]
set_clock_uncertainty -setup 0.2 [get_clocks ready]
set_clock_uncertainty -hold 0.05 [get_clocks ready]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# code and enable settle 200 ns ahead of the strobe and hold for 20 ns after it
set_input_delay -max 800 -clock ready [get_ports {code[*] enable}]
set_input_delay -min 20 -clock ready [get_ports {code[*] enable}]

# reset is asserted at any time, so its release is bounded in place of recovery and removal checks
set_input_delay 0 -clock ready [get_ports reset]
set_max_delay 20 -ignore_clock_latency -from [get_ports reset]
set_false_path -hold -from [get_ports reset]

# level shifters, settled within half a period
set_output_delay -max 500 -clock ready [all_outputs]
set_output_delay -min 0 -clock ready [all_outputs]
set_load 0.01 [all_outputs]
