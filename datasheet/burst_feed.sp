plate-swing burst from sleep, every rail through 1 Ohm and 2 nH
.include $ROOT/spice/ps_analog.spice
.include $ROOT/benches/common.spice
.include $ROOT/benches/seq_cosim.spice
.include $ROOT/benches/macro.spice

* SUPPLIES
vvdd src_vdd 0 {vdd}
vv9 src_v9 0 {v9}
vv7 src_v7 0 {v9-d7}
vv4 src_v4 0 {v9-d4}
vv5 src_v5 0 {v5}
vv2 src_v2 0 {v2}

* INPUTS
* Clock edges cross 50 % at 0.2 ns + 5 ns k. The other inputs move in the low phase.
* A reset wakes the macro, which sleeps again with en low from 513 ns, then en and fire rise
* together 410 ns later, so the 300 ns of sleep that the average power reads begin 110 ns
* after the wake latch clears. en falls during the burst, so the macro sleeps once the burst
* is over, 895 ns after en rose, and the record keeps 50 ns of that sleep.
vclk src_clk 0 pulse(0 {vdd} 0.1n 0.2n 0.2n 2.3n 5n)
vrst src_rst 0 pwl(0 0 53.4n 0 53.6n {vdd})
ven src_en 0 pwl(0 0 923.4n 0 923.6n {vdd} 1423.4n {vdd} 1423.6n 0)
vfire src_fire 0 pwl(0 0 923.4n 0 923.6n {vdd})

* LATCH STATE
* The state that the preset reaches through a rail ramp (see the ramp bench): A_HI off, A_LO on.
* burst_flipped starts from the other state.
.ic v(xana.xls_a_hi.qb)={v9} v(xana.xls_a_hi.q)={v9-d4}
.ic v(xana.xls_a_lo.qb)={v9-d4} v(xana.xls_a_lo.q)={v9}

.control
listing e > devices.txt
listing l > deck.txt
* SOFTER FEED
* Each rail's feed has twice the benches' resistance and inductance, for the datasheet's
* v9 - v4 rating against the supply impedance that a board gives.
alter @r.xfeed_vdd.rfeed[resistance] = 1
alter @l.xfeed_vdd.lfeed[inductance] = 2n
alter @r.xfeed_v9.rfeed[resistance] = 1
alter @l.xfeed_v9.lfeed[inductance] = 2n
alter @r.xfeed_v7.rfeed[resistance] = 1
alter @l.xfeed_v7.lfeed[inductance] = 2n
alter @r.xfeed_v4.rfeed[resistance] = 1
alter @l.xfeed_v4.lfeed[inductance] = 2n
alter @r.xfeed_v5.rfeed[resistance] = 1
alter @l.xfeed_v5.lfeed[inductance] = 2n
alter @r.xfeed_v2.rfeed[resistance] = 1
alter @l.xfeed_v2.lfeed[inductance] = 2n
save all @r.xana.rstrap_a_hi[i] @r.xana.rstrap_a_lo[i] @r.xana.rstrap_b_hi[i] @r.xana.rstrap_b_lo[i]
tran 0.1n 1.87u
let i_a_hi = @r.xana.rstrap_a_hi[i]
let i_a_lo = @r.xana.rstrap_a_lo[i]
let i_b_hi = @r.xana.rstrap_b_hi[i]
let i_b_lo = @r.xana.rstrap_b_lo[i]
write burst.raw v(outa) v(outb) v(v9) v(v7) v(v4) v(v2) v(en) v(src_clk) v(xload.motion_c)
+ v(src_vdd) v(src_v9) v(src_v7) v(src_v4) v(src_v5) v(src_v2)
+ i(vvdd) i(vv9) i(vv7) i(vv4) i(vv5) i(vv2)
+ v(xana.gate_a_hi) v(xana.gate_a_lo) v(xana.gate_b_hi) v(xana.gate_b_lo)
+ i_a_hi i_a_lo i_b_hi i_b_lo
linearize
write stress.raw
.endc
.end
