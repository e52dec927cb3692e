current_design ps_seq
create_clock -name clk -period 5.0000 [get_ports {clk}]
set_clock_uncertainty 0.1000 clk
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
