* ps_seq through d_cosim, built by Verilator from the RTL

.subckt ps_seq_cosim gclk rst_n wake en fire a_hi_set a_hi_clr a_lo_set a_lo_clr
+ b_hi_on b_lo_on bias_en ready wake_clear vdd vss

* Bridges add no delay of their own: the kit cells around them give the real delays.
.model seq_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model seq_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=150p t_fall=150p)
.model seq_rtl d_cosim(simulation="$ROOT/build/cosim/ps_seq_cosim.so" delay=1p)

ain [gclk rst_n wake en fire] [d_clk d_rst_n d_wake d_en d_fire] seq_in
aseq [d_clk d_rst_n d_wake d_en d_fire]
+ [d_a_hi_set d_a_hi_clr d_a_lo_set d_a_lo_clr d_b_hi_on d_b_lo_on d_bias_en d_ready d_wake_clear] seq_rtl
aout [d_a_hi_set d_a_hi_clr d_a_lo_set d_a_lo_clr d_b_hi_on d_b_lo_on d_bias_en d_ready d_wake_clear]
+ [a_hi_set a_hi_clr a_lo_set a_lo_clr b_hi_on b_lo_on bias_en ready wake_clear] seq_out

.ends ps_seq_cosim
