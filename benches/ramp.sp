plate-swing wake after a joint ramp of the high rails
.include $ROOT/spice/ps_analog.spice
.include $ROOT/benches/common.spice
.include $ROOT/benches/seq_cosim.spice
.include $ROOT/benches/macro.spice

* SUPPLIES
* The high rails ramp together from 0 in 10 us with vdd already up.
vvdd src_vdd 0 {vdd}
vv9 src_v9 0 pwl(0 0 10u {v9})
vv7 src_v7 0 pwl(0 0 10u {v9-d7})
vv4 src_v4 0 pwl(0 0 10u {v9-d4})
vv5 src_v5 0 pwl(0 0 10u {v5})
vv2 src_v2 0 pwl(0 0 10u {v2})

* INPUTS
* The clock runs through the reset and the sleep order, stops for the ramp to save
* time steps, and runs again before en and fire rise at 10.5035 us, in its low phase.
vclk_reset src_clk clk_mid pulse(0 {vdd} 0.1n 0.2n 0.2n 2.3n 5n 200)
vclk_wake clk_mid 0 pulse(0 {vdd} 10.4001u 0.2n 0.2n 2.3n 5n)
vrst src_rst 0 pwl(0 0 53.4n 0 53.6n {vdd})
ven src_en 0 pwl(0 0 10.5034u 0 10.5036u {vdd})
vfire src_fire 0 pwl(0 0 10.5034u 0 10.5036u {vdd})

* STEPS
* The largest step is 1 ns, which the 10 us ramp with the clock stopped takes almost
* throughout. Where the clock runs, each edge of its source is a breakpoint after which
* ngspice restarts from a step of a few ps, and the truncation error sets the steps of every
* edge inside the macro. Every point is kept: a grid coarser than the steps would cut the
* peaks of the overlap current at the refresh.

.control
listing e > devices.txt
listing l > deck.txt
save all @r.xana.rstrap_a_hi[i] @r.xana.rstrap_a_lo[i] @r.xana.rstrap_b_hi[i] @r.xana.rstrap_b_lo[i]
tran 0.1n 11.2u 0 1n
let i_a_hi = @r.xana.rstrap_a_hi[i]
let i_a_lo = @r.xana.rstrap_a_lo[i]
let i_b_hi = @r.xana.rstrap_b_hi[i]
let i_b_lo = @r.xana.rstrap_b_lo[i]
write ramp.raw v(outa) v(outb) v(v9) v(v7) v(v4) v(en) v(src_clk) v(xana.gate_a_hi) v(xana.gate_a_lo)
+ i_a_hi i_a_lo i_b_hi i_b_lo
write stress.raw
.endc
.end
