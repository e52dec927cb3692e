plate-swing pin reset as the second A_HI make starts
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
* en and fire are high when the power-up reset ends at 53.5 ns, so the first break of the
* burst comes at 490.2 ns and its clock 41, the second A_HI make, at 695.2 ns. The 20 ns reset
* falls 1.2 ns after that clock, 0.5 ns after the set pulse reaches its shifter, while side B
* is held by B_HI at 2 V. The cut pulse still flips the latch, and B_HI breaks at once, so
* side B floats while outa rises. fire stays high, so the release counts as a request.
vclk src_clk 0 pulse(0 {vdd} 0.1n 0.2n 0.2n 2.3n 5n)
vrst src_rst 0 pwl(0 0 53.4n 0 53.6n {vdd} 696.3n {vdd} 696.5n 0 716.3n 0 716.5n {vdd})
ven src_en 0 pwl(0 0 23.4n 0 23.6n {vdd} 1248.4n {vdd} 1248.6n 0)
vfire src_fire 0 pwl(0 0 23.4n 0 23.6n {vdd})

* LATCH STATE
* The preset state, A_HI off and A_LO on, or with flipped = 1 the other one. The wake
* refreshes both latches before the burst, so the reset finds the same state either way.
.param flipped = 0
.ic v(xana.xls_a_hi.qb)={flipped ? v9-d4 : v9} v(xana.xls_a_hi.q)={flipped ? v9 : v9-d4}
.ic v(xana.xls_a_lo.qb)={flipped ? v9 : v9-d4} v(xana.xls_a_lo.q)={flipped ? v9-d4 : v9}

.control
listing e > devices.txt
listing l > deck.txt
save all @r.xana.rstrap_a_hi[i] @r.xana.rstrap_a_lo[i] @r.xana.rstrap_b_hi[i] @r.xana.rstrap_b_lo[i]
tran 0.1n 1.8u
let i_a_hi = @r.xana.rstrap_a_hi[i]
let i_a_lo = @r.xana.rstrap_a_lo[i]
let i_b_hi = @r.xana.rstrap_b_hi[i]
let i_b_lo = @r.xana.rstrap_b_lo[i]
write reset.raw v(outa) v(outb) v(v9) v(v7) v(v4) v(v2) v(en) v(src_clk) v(src_rst) v(src_fire)
+ v(src_v9) v(src_v7) v(src_v4) v(src_v2)
+ v(xana.gate_a_hi) v(xana.gate_a_lo) v(xana.gate_b_hi) v(xana.gate_b_lo)
+ i_a_hi i_a_lo i_b_hi i_b_lo
linearize
write stress.raw
.endc
.end
