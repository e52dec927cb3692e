plate-swing sleep current, sequencer at transistor level, top latches in the state opposite to the preset
.include $ROOT/spice/ps_analog.spice
.include $ROOT/benches/common.spice
.include $ROOT/build/flow/ps_seq_gates.spice
.include $ROOT/benches/macro_gates.spice

* SUPPLIES
vvdd src_vdd 0 {vdd}
vv9 src_v9 0 {v9}
vv7 src_v7 0 {v9-d7}
vv4 src_v4 0 {v9-d4}
vv5 src_v5 0 {v5}
vv2 src_v2 0 {v2}

* INPUTS
* A reset wakes the macro, which refreshes its latches and sleeps with en low.
* The clock keeps running at the pin. The first wake moves side A, so the record runs
* long enough for the transducer's ringing to die away before the sleep window.
vclk src_clk 0 pulse(0 {vdd} 0.1n 0.2n 0.2n 2.3n 5n)
vrst src_rst 0 pwl(0 0 53.4n 0 53.6n {vdd})
ven src_en 0 0
vfire src_fire 0 0

* LATCH STATE
* The state opposite to the one that the preset reaches through a rail ramp: A_HI on, A_LO off.
* The sleep bench starts from the preset state.
.ic v(xana.xls_a_hi.qb)={v9-d4} v(xana.xls_a_hi.q)={v9}
.ic v(xana.xls_a_lo.qb)={v9} v(xana.xls_a_lo.q)={v9-d4}

.include $ROOT/benches/sleep_charge.spice

* The sequencer's 2000 transistors make Sparse's factorisation five times slower than KLU's.
* Only the rail currents and their charges are kept, on a 1 ns grid, which also sets the
* largest time step. The device stress comes from the twin with d_cosim.
* reltol is ngspice's default here: the vdd feed rings at 1.1 GHz on every clock edge at the
* pin, which sets the step, and 1e-4 doubles the time points for a figure that moves by 0.003 %.
.options klu interp reltol=1e-3

.control
save i(vvdd) i(vv9) i(vv7) i(vv4) i(vv5) i(vv2) i(vseq)
+ v(q_vdd) v(q_v9) v(q_v7) v(q_v4) v(q_v5) v(q_v2) v(q_seq) v(wake)
tran 1n 2.5u
write sleep.raw i(vvdd) i(vv9) i(vv7) i(vv4) i(vv5) i(vv2) i(vseq)
+ v(q_vdd) v(q_v9) v(q_v7) v(q_v4) v(q_v5) v(q_v2) v(q_seq) v(wake)
rusage all
.endc
.end
