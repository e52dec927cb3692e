* ps_seq through d_cosim, with its outputs taken from the vdd node

.subckt ps_seq_cosim gclk rst_n wake en fire a_hi_set a_hi_clr a_lo_set a_lo_clr
+ b_hi_on b_lo_on bias_en ready wake_clear vdd vss

* The bridges drive a fixed {vdd}, so each output is scaled by the vdd node here.
* Otherwise a register would drive 1.8 V into the kit buffers while vdd is still off.
.model seq_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model seq_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=150p t_fall=150p)
.model seq_rtl d_cosim(simulation="$ROOT/build/cosim/ps_seq_cosim.so" delay=1p)

ain [gclk rst_n wake en fire] [d_clk d_rst_n d_wake d_en d_fire] seq_in
aseq [d_clk d_rst_n d_wake d_en d_fire]
+ [d_a_hi_set d_a_hi_clr d_a_lo_set d_a_lo_clr d_b_hi_on d_b_lo_on d_bias_en d_ready d_wake_clear] seq_rtl
aout [d_a_hi_set d_a_hi_clr d_a_lo_set d_a_lo_clr d_b_hi_on d_b_lo_on d_bias_en d_ready d_wake_clear]
+ [r_a_hi_set r_a_hi_clr r_a_lo_set r_a_lo_clr r_b_hi_on r_b_lo_on r_bias_en r_ready r_wake_clear] seq_out

* SUPPLIED OUTPUTS
bs_a_hi_set a_hi_set vss v=v(r_a_hi_set)*max(v(vdd,vss),0)/{vdd}
bs_a_hi_clr a_hi_clr vss v=v(r_a_hi_clr)*max(v(vdd,vss),0)/{vdd}
bs_a_lo_set a_lo_set vss v=v(r_a_lo_set)*max(v(vdd,vss),0)/{vdd}
bs_a_lo_clr a_lo_clr vss v=v(r_a_lo_clr)*max(v(vdd,vss),0)/{vdd}
bs_b_hi_on b_hi_on vss v=v(r_b_hi_on)*max(v(vdd,vss),0)/{vdd}
bs_b_lo_on b_lo_on vss v=v(r_b_lo_on)*max(v(vdd,vss),0)/{vdd}
bs_bias_en bias_en vss v=v(r_bias_en)*max(v(vdd,vss),0)/{vdd}
bs_ready ready vss v=v(r_ready)*max(v(vdd,vss),0)/{vdd}
bs_wake_clear wake_clear vss v=v(r_wake_clear)*max(v(vdd,vss),0)/{vdd}

.ends ps_seq_cosim
