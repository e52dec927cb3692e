* Macro bench parts with the sequencer from the flow, at transistor level.
* Each deck gives the sources src_vdd, src_v9, src_v7, src_v4, src_v5, src_v2,
* src_clk, src_rst, src_en and src_fire.

* RAIL FEEDS
xfeed_vdd src_vdd vdd logic_feed
xfeed_v9 src_v9 v9 rail_feed
xfeed_v7 src_v7 v7 rail_feed
xfeed_v4 src_v4 v4 rail_feed
xfeed_v5 src_v5 v5 rail_feed
xfeed_v2 src_v2 v2 rail_feed

* INPUTS
rclk src_clk clk 50
rrst src_rst rst_n 50
ren src_en en 50
rfire src_fire fire 50

* MACRO
xana clk rst_n en fire ready outa outb vdd 0 v9 v7 v4 v5 v2
+ gclk wake seq_a_hi_set seq_a_hi_clr seq_a_lo_set seq_a_lo_clr seq_b_hi_on seq_b_lo_on
+ seq_bias_en seq_ready seq_wake_clear ps_analog
xseq gclk rst_n wake en fire seq_a_hi_set seq_a_hi_clr seq_a_lo_set seq_a_lo_clr
+ seq_b_hi_on seq_b_lo_on seq_bias_en seq_ready seq_wake_clear vdd_seq 0 ps_seq_gates
* The sequencer's own supply current, read apart from the rest of the macro
vseq vdd vdd_seq 0
xload outa outb transducer
cready ready 0 5f
