plate-swing sleep current
.include $ROOT/spice/ps_analog.spice
.include $ROOT/benches/common.spice
.include $ROOT/benches/seq_cosim.spice

* SUPPLIES
vvdd src_vdd 0 {vdd}
vv9 src_v9 0 {v9}
vv7 src_v7 0 {v9-d7}
vv4 src_v4 0 {v9-d4}
vv5 src_v5 0 {v5}
vv2 src_v2 0 {v2}
xfeed_vdd src_vdd vdd rail_feed
xfeed_v9 src_v9 v9 rail_feed
xfeed_v7 src_v7 v7 rail_feed
xfeed_v4 src_v4 v4 rail_feed
xfeed_v5 src_v5 v5 rail_feed
xfeed_v2 src_v2 v2 rail_feed

* INPUTS
* A reset wakes the macro, which refreshes its latches and sleeps with en low.
* The clock keeps running at the pin.
vclk src_clk 0 pulse(0 {vdd} 0.1n 0.2n 0.2n 2.3n 5n)
vrst src_rst 0 pwl(0 0 50n 0 50.2n {vdd})
ven src_en 0 0
vfire src_fire 0 0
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

* LATCH STATE
* The rails start up here, so the operating point is held in the state that the
* preset reaches through a rail ramp (see the ramp bench): A_HI off, A_LO on.
.ic v(xana.xls_a_hi.qb)={v9} v(xana.xls_a_hi.q)={v9-d4}
.ic v(xana.xls_a_lo.qb)={v9-d4} v(xana.xls_a_lo.q)={v9}

.control
save i(vvdd) i(vv9) i(vv7) i(vv4) i(vv5) i(vv2) v(outa) v(outb) v(wake)
tran 0.1n 3u
write sleep.raw i(vvdd) i(vv9) i(vv7) i(vv4) i(vv5) i(vv2) v(outa) v(outb) v(wake)
.endc
.end
