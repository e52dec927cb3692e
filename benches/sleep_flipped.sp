plate-swing sleep current, sequencer at transistor level, after a wake from the top latch state opposite to the preset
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
* The macro starts asleep, with rst_n high and en low. The clock at the pin reaches only the
* clock gate's input, which holds no state, so it starts 20 ns before the current is read.
vclk src_clk 0 pulse(0 {vdd} 1223.1n 0.2n 0.2n 2.3n 5n)
vrst src_rst 0 {vdd}
ven src_en 0 0
vfire src_fire 0 0

* STATE IN SLEEP
* As in the sleep bench.
* The operating point holds these nodes and lets them go at time zero: the top latches in the
* state that the refresh leaves (A_HI off, A_LO on), the wake latch clear, which holds every
* register of the sequencer in reset, and B_LO's register set. That register has no reset and
* keeps its state through sleep; its slave latch is set through the kit cell's extracted nodes.
.ic v(xana.xls_a_hi.qb)={v9} v(xana.xls_a_hi.q)={v9-d4}
.ic v(xana.xls_a_lo.qb)={v9-d4} v(xana.xls_a_lo.q)={v9}
.ic v(wake)=0
.ic v(xseq.xb_lo_on__SDFFE_PP1P_.a_891_413)={vdd} v(xseq.xb_lo_on__SDFFE_PP1P_.a_1059_315)=0

* BIAS AS THE SLEEP ORDER LEAVES IT
* The sleep order drops bias_en after the refresh, and the bias outputs then fall slowly on
* their own capacitance, from about 1.1 V: the top shifters' mirrors carry about 0.25 uA from
* v9 at ff_hot for microseconds after. The operating point has the bias off and its outputs
* near ground, so a switch holds bias_en high from 5 ns to 255 ns, long enough for the bias to
* start and settle, and then lets the sequencer's own low output take it, as the sleep order does.
vforce_bias force_bias 0 pwl(0 0 5n 0 5.1n 1 255n 1 255.1n 0)
.model hold sw(vt=0.5 vh=0.1 ron=10 roff=1e12)
sbias_en xana.bias_en vdd force_bias 0 hold

* RINGING TRANSDUCER
* From the flipped state the wake's refresh moves outa from v9 to v7, 33 ns before bias_en
* falls, and the transducer's motional branch rings from that step (a time constant of 0.32 us)
* well into the sleep that follows. Here outa rests at v7 from the start, and a 1 ns current
* pulse at 222 ns gives the branch's capacitor that step's charge, 4 pF times d7.
iring xload.motion_c outa pulse(0 {4p*d7/1n} 222n 0.1n 0.1n 0.9n 1)

.include $ROOT/benches/sleep_charge.spice

* The current is read over 1 us from 1.02 us after the step, where the ringing has fallen to
* a few tenths of a microampere on v7. v(window) marks where.
vwindow window 0 pwl(0 0 1243n 0 1243.001n 1)

* The sequencer's 2000 transistors make Sparse's factorisation five times slower than KLU's.
* Only the rail currents and their charges are kept, on a 1 ns grid, which also sets the
* largest time step. reltol is ngspice's default: the sleep bench at ff_hot reads the same
* current with 1e-4 to 2e-5 of it and takes 60 % longer.
.options klu interp reltol=1e-3

.control
save i(vvdd) i(vv9) i(vv7) i(vv4) i(vv5) i(vv2) i(vseq)
+ v(q_vdd) v(q_v9) v(q_v7) v(q_v4) v(q_v5) v(q_v2) v(q_seq) v(wake) v(vdd) v(seq_b_lo_on) v(window)
tran 1n 2243n
write sleep.raw i(vvdd) i(vv9) i(vv7) i(vv4) i(vv5) i(vv2) i(vseq)
+ v(q_vdd) v(q_v9) v(q_v7) v(q_v4) v(q_v5) v(q_v2) v(q_seq) v(wake) v(vdd) v(seq_b_lo_on) v(window)
rusage all
.endc
.end
