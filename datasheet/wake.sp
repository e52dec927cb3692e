plate-swing wake-up for the datasheet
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
* A reset wakes the macro, which sleeps again with en low. en then rises alone,
* and fire follows once ready has risen.
vclk src_clk 0 pulse(0 {vdd} 0.1n 0.2n 0.2n 2.3n 5n)
vrst src_rst 0 pwl(0 0 53.4n 0 53.6n {vdd})
ven src_en 0 pwl(0 0 1003.4n 0 1003.6n {vdd})
vfire src_fire 0 pwl(0 0 1553.4n 0 1553.6n {vdd} 1653.4n {vdd} 1653.6n 0)

* LATCH STATE
.ic v(xana.xls_a_hi.qb)={v9} v(xana.xls_a_hi.q)={v9-d4}
.ic v(xana.xls_a_lo.qb)={v9-d4} v(xana.xls_a_lo.q)={v9}

.control
save v(en) v(clk) v(gclk) v(wake) v(fire) v(ready) v(outa) v(outb)
+ v(xana.bias_en) v(xana.a_hi_clr) v(xana.a_lo_set) v(xana.a_lo_clr) v(xana.a_hi_set) v(xana.b_lo_on)
+ v(xana.iref0)
tran 0.1n 2.15u
write wake.raw
.endc
.end
