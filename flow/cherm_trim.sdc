# Cherm trim register constraints

# Shift clock
# 50 MHz is a usual rate for a serial trim port, and a 20-bit frame then loads in under half a microsecond
create_clock -name SCLK -period 20.0 [get_ports SCLK]
set_clock_uncertainty -setup 0.2 [get_clocks SCLK]
set_clock_uncertainty -hold 0.05 [get_clocks SCLK]

# Drivers and loads
# Loads of 20 fF stand for the trim switches and the divider's reset input with their wiring
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Serial port
# Budgets count from the SCLK pin because the master sends SDATA and SLOAD along with SCLK. They are taken
# from its rising edge, which is the harder case for hold.
set_input_delay -clock SCLK -max 5.0 [get_ports {SDATA SLOAD}]
set_input_delay -clock SCLK -min 0.5 [get_ports {SDATA SLOAD}]

# Trim and divider reset outputs
# The outputs are static between loads, so their budgets only keep the paths short
set_output_delay -clock SCLK -max 5.0 [all_outputs]
set_output_delay -clock SCLK -min 0.0 [all_outputs]

# Asynchronous reset
# RESET_N is asynchronous to SCLK, so its paths keep a bound of half a period and no hold check
set_max_delay 10.0 -ignore_clock_latency -from [get_ports RESET_N]
set_false_path -hold -from [get_ports RESET_N]
