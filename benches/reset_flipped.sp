plate-swing pin reset in the middle of a high half-period, top latches flipped at the start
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
* en and fire rise at 503.5 ns, in the sleep order, and the first break comes at 945.2 ns.
* The 20 ns reset falls 38 ns into the first high half-period, with A_HI on and B_LO on.
* fire stays high, so the release counts as a request and a second burst follows.
vclk src_clk 0 pulse(0 {vdd} 0.1n 0.2n 0.2n 2.3n 5n)
vrst src_rst 0 pwl(0 0 53.4n 0 53.6n {vdd} 988.4n {vdd} 988.6n 0 1008.4n 0 1008.6n {vdd})
ven src_en 0 pwl(0 0 503.4n 0 503.6n {vdd} 1503.4n {vdd} 1503.6n 0)
vfire src_fire 0 pwl(0 0 503.4n 0 503.6n {vdd})

* LATCH STATE
* The state opposite to the one that the preset reaches through a rail ramp: A_HI on, A_LO off.
* The reset bench starts from the preset state.
.ic v(xana.xls_a_hi.qb)={v9-d4} v(xana.xls_a_hi.q)={v9}
.ic v(xana.xls_a_lo.qb)={v9} v(xana.xls_a_lo.q)={v9-d4}

.control
listing e > devices.txt
listing l > deck.txt
save all @r.xana.rstrap_a_hi[i] @r.xana.rstrap_a_lo[i] @r.xana.rstrap_b_hi[i] @r.xana.rstrap_b_lo[i]
tran 0.1n 2.05u
let i_a_hi = @r.xana.rstrap_a_hi[i]
let i_a_lo = @r.xana.rstrap_a_lo[i]
let i_b_hi = @r.xana.rstrap_b_hi[i]
let i_b_lo = @r.xana.rstrap_b_lo[i]
write reset.raw v(outa) v(outb) v(v9) v(v7) v(v4) v(v2) v(en) v(src_clk) v(src_rst)
+ v(src_v9) v(src_v7) v(src_v4) v(src_v2)
+ v(xana.gate_a_hi) v(xana.gate_a_lo) v(xana.gate_b_hi) v(xana.gate_b_lo)
+ i_a_hi i_a_lo i_b_hi i_b_lo
linearize
write stress.raw
.endc
.end
