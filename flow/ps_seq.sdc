current_design ps_seq

# CLOCK
create_clock -name clk -period 5.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# BOUNDARY
set inputs [get_ports {rst_n wake en fire}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__and2_1 -pin X [get_ports clk]
set_input_delay 0.0 -clock clk $inputs
set_load 0.005 [all_outputs]
set_output_delay 1.0 -clock clk [get_ports {a_hi_set a_hi_clr a_lo_set a_lo_clr b_hi_on b_lo_on bias_en ready}]

# wake_clear leaves on the falling edge and must clear the wake latch (an inverter and
# the a21o) before clk rises again, or the clock gate cuts a pulse short.
set_output_delay 0.6 -clock clk [get_ports wake_clear]

# The inputs come from pins and the wake latch with no clock, and each is synchronised
# inside (rst_n and wake release the core reset through two registers). Their paths get a
# bound of one period and no hold check.
set_max_delay 5.0 -ignore_clock_latency -from $inputs
set_false_path -hold -from $inputs
