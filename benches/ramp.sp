plate-swing wake after a joint ramp of the high rails
.include $ROOT/spice/ps_analog.spice
.include $ROOT/benches/common.spice
.include $ROOT/benches/seq_cosim.spice

* SUPPLIES
* The high rails ramp together from 0 in 10 us with vdd already up.
vvdd src_vdd 0 {vdd}
vv9 src_v9 0 pwl(0 0 10u {v9})
vv7 src_v7 0 pwl(0 0 10u {v9-d7})
vv4 src_v4 0 pwl(0 0 10u {v9-d4})
vv5 src_v5 0 pwl(0 0 10u {v5})
vv2 src_v2 0 pwl(0 0 10u {v2})
xfeed_vdd src_vdd vdd rail_feed
xfeed_v9 src_v9 v9 rail_feed
xfeed_v7 src_v7 v7 rail_feed
xfeed_v4 src_v4 v4 rail_feed
xfeed_v5 src_v5 v5 rail_feed
xfeed_v2 src_v2 v2 rail_feed

* INPUTS
* The clock runs through the reset and the sleep order, stops for the ramp to save
* time steps, and runs again before en and fire rise at 10.5 us.
vclk_reset src_clk clk_mid pulse(0 {vdd} 0.1n 0.2n 0.2n 2.3n 5n 200)
vclk_wake clk_mid 0 pulse(0 {vdd} 10.4001u 0.2n 0.2n 2.3n 5n)
vrst src_rst 0 pwl(0 0 50n 0 50.2n {vdd})
ven src_en 0 pwl(0 0 10.5u 0 10.5002u {vdd})
vfire src_fire 0 pwl(0 0 10.5u 0 10.5002u {vdd})
rclk src_clk clk 50
rrst src_rst rst_n 50
ren src_en en 50
rfire src_fire fire 50

* MACRO
xana clk rst_n en fire ready outa outb vdd 0 v9 v7 v4 v5 v2
+ gclk wake seq_a_hi_set seq_a_hi_clr seq_a_lo_set seq_a_lo_clr seq_b_hi_on seq_b_lo_on
+ seq_bias_en seq_ready seq_wake_keep ps_analog
xseq gclk rst_n wake en fire seq_a_hi_set seq_a_hi_clr seq_a_lo_set seq_a_lo_clr
+ seq_b_hi_on seq_b_lo_on seq_bias_en seq_ready seq_wake_keep vdd 0 ps_seq_cosim
xload outa outb transducer
cready ready 0 5f

.control
save v(outa) v(outb) v(v9) v(v7) v(v4) v(en)
+ v(xana.gate_a_hi) v(xana.gate_a_lo)
+ @r.xana.rstrap_a_hi[i] @r.xana.rstrap_a_lo[i] @r.xana.rstrap_b_hi[i] @r.xana.rstrap_b_lo[i]
tran 0.1n 11.6u
let i_a_hi = @r.xana.rstrap_a_hi[i]
let i_a_lo = @r.xana.rstrap_a_lo[i]
let i_b_hi = @r.xana.rstrap_b_hi[i]
let i_b_lo = @r.xana.rstrap_b_lo[i]
write ramp.raw v(outa) v(outb) v(v9) v(v7) v(v4) v(en) v(xana.gate_a_hi) v(xana.gate_a_lo)
+ i_a_hi i_a_lo i_b_hi i_b_lo
.endc
.end
