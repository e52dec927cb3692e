plate-swing pin reset as a top set pulse of a burst starts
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

* CUT POINT
* cut is the burst clock of the make whose set pulse the reset cuts: 1 and 41 make A_HI (B_HI
* is on at 41), 61 makes A_LO. burst = 2 puts the reset in a second burst, which a fire edge
* during the first one requests and which breaks its first switch 87 clocks after the first's.
.param cut = 1 burst = 1
* after is the time in ns from the clock of the make to the reset.
.param after = 0.7

* INPUTS
* Clock edges cross 50 % at 0.2 ns + 5 ns k. The other inputs move in the low phase.
* en and fire are high when the power-up reset ends at 53.5 ns, so the first break of the
* first burst comes at 490.2 ns and clock k of it at 490.2 ns + 5 ns k. The 20 ns reset falls
* 0.7 ns after the clock of its make, as the set pulse's buffer output crosses 50 % (0.80 ns
* at tt, 0.67 ns at ff_cold), so the shifter sees a runt that leaves its latch as it was at tt.
* At ff_cold the runt still sets A_LO's latch, and after = 0.5 cuts it earlier.
* fire ends high, so the release counts as a request and a whole burst follows.
vclk src_clk 0 pulse(0 {vdd} 0.1n 0.2n 0.2n 2.3n 5n)
vrst src_rst 0 pwl(0 0 53.4n 0 53.6n {vdd}
+ {490.1n + 1n*after + 5n*cut + 435n*(burst - 1)} {vdd} {490.3n + 1n*after + 5n*cut + 435n*(burst - 1)} 0
+ {510.1n + 1n*after + 5n*cut + 435n*(burst - 1)} 0 {510.3n + 1n*after + 5n*cut + 435n*(burst - 1)} {vdd})
ven src_en 0 pwl(0 0 23.4n 0 23.6n {vdd}
+ {1043.4n + 5n*cut + 435n*(burst - 1)} {vdd} {1043.6n + 5n*cut + 435n*(burst - 1)} 0)
* For the second burst fire falls at clock 10 of the first and rises again at clock 30.
vfire src_fire 0 pwl(0 0 23.4n 0 23.6n {vdd} 543.4n {vdd} 543.6n {burst > 1 ? 0 : vdd}
+ 643.4n {burst > 1 ? 0 : vdd} 643.6n {vdd})

* LATCH STATE
* The preset state, A_HI off and A_LO on, or with flipped = 1 the other one. The wake
* refreshes both latches before the burst, so the reset finds the same state either way.
.param flipped = 0
.ic v(xana.xls_a_hi.qb)={flipped ? v9-d4 : v9} v(xana.xls_a_hi.q)={flipped ? v9 : v9-d4}
.ic v(xana.xls_a_lo.qb)={flipped ? v9 : v9-d4} v(xana.xls_a_lo.q)={flipped ? v9-d4 : v9}

* The record ends 1.1 us after the reset, 200 ns after the burst that its release requests.
.csparam tstop = {1.5909u + 5n*cut + 435n*(burst - 1)}

.control
listing e > devices.txt
listing l > deck.txt
save all @r.xana.rstrap_a_hi[i] @r.xana.rstrap_a_lo[i] @r.xana.rstrap_b_hi[i] @r.xana.rstrap_b_lo[i]
tran 0.1n $&tstop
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
