plate-swing sleep, device stress with the sequencer in d_cosim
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
* A reset wakes the macro, which refreshes its latches and sleeps with en low.
* The clock keeps running at the pin.
vclk src_clk 0 pulse(0 {vdd} 0.1n 0.2n 0.2n 2.3n 5n)
vrst src_rst 0 pwl(0 0 53.4n 0 53.6n {vdd})
ven src_en 0 0
vfire src_fire 0 0

* LATCH STATE
* The state that the preset reaches through a rail ramp: A_HI off, A_LO on.
* sleep_flipped_stress starts from the other state.
.ic v(xana.xls_a_hi.qb)={v9} v(xana.xls_a_hi.q)={v9-d4}
.ic v(xana.xls_a_lo.qb)={v9-d4} v(xana.xls_a_lo.q)={v9}

* Only the points of the 0.1 ns grid are kept, because every node is saved for the stress figures.
.options interp

.control
listing e > devices.txt
listing l > deck.txt
save all
tran 0.1n 2.0u
write sleep.raw i(vvdd) i(vv9) i(vv7) i(vv4) i(vv5) i(vv2) v(outa) v(outb) v(wake)
write stress.raw
.endc
.end
