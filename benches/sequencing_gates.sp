plate-swing vdd last, sequencer at transistor level
.include $ROOT/spice/ps_analog.spice
.include $ROOT/benches/common.spice
.include $ROOT/build/flow/ps_seq_gates.spice
.include $ROOT/benches/macro_gates.spice

* SUPPLIES
* The high rails ramp together from 0 in 1 us from 10 ns with vdd off, so the preset and the
* bottom shifters see their supplies come up, then vdd ramps in 100 ns from 1.1 us.
vvdd src_vdd 0 pwl(0 0 1.1u 0 1.2u {vdd})
vv9 src_v9 0 pwl(0 0 10n 0 1.01u {v9})
vv7 src_v7 0 pwl(0 0 10n 0 1.01u {v9-d7})
vv4 src_v4 0 pwl(0 0 10n 0 1.01u {v9-d4})
vv5 src_v5 0 pwl(0 0 10n 0 1.01u {v5})
vv2 src_v2 0 pwl(0 0 10n 0 1.01u {v2})

* CASES
* case, set by --at case=N and given no default here:
*   0  rst_n high from the start, wake latch clear
*   1  rst_n high from the start, wake latch set
*   2  wake latch set, rst_n low until 1.2534 us, after vdd is valid
.param wake_forced = {case >= 1 ? 1 : 0}
.param release = {case == 2 ? 1.2534u : 0}

* INPUTS
* The clock is held through the ramp of the high rails and runs at the pin from 1 us, before vdd.
vclk src_clk 0 pulse(0 {vdd} 1u 0.2n 0.2n 2.3n 5n)
vrst src_rst 0 pwl(0 {case == 2 ? 0 : vdd} {release+1n} {case == 2 ? 0 : vdd} {release+1.2n} {vdd})
ven src_en 0 0
vfire src_fire 0 0

* WAKE LATCH
* The latch comes up in an unknown state, so a switch holds it set or clear until vdd is up
* at 1.2 us and lets go at 1.22 us.
vforce_set force_set 0 pwl(0 {wake_forced} 1.22u {wake_forced} 1.221u 0)
vforce_clear force_clear 0 pwl(0 {1-wake_forced} 1.22u {1-wake_forced} 1.221u 0)
.model hold sw(vt=0.5 vh=0.1 ron=100 roff=1e12)
swake_set wake vdd force_set 0 hold
swake_clear wake 0 force_clear 0 hold

* The sequencer's 2000 transistors make Sparse's factorisation five times slower than KLU's.
.options klu

.control
listing e > devices.txt
listing l > deck.txt
save all @r.xana.rstrap_a_hi[i] @r.xana.rstrap_a_lo[i] @r.xana.rstrap_b_hi[i] @r.xana.rstrap_b_lo[i]
tran 0.1n 1.5u
let i_a_hi = @r.xana.rstrap_a_hi[i]
let i_a_lo = @r.xana.rstrap_a_lo[i]
let i_b_hi = @r.xana.rstrap_b_hi[i]
let i_b_lo = @r.xana.rstrap_b_lo[i]
write sequencing_gates.raw v(outa) v(outb) v(vdd) v(v9) v(v4) v(wake) v(gclk) v(src_clk)
+ v(seq_a_hi_set) v(seq_a_hi_clr) v(seq_a_lo_set) v(seq_a_lo_clr) v(seq_b_hi_on) v(seq_b_lo_on) v(seq_bias_en)
+ v(xana.gate_a_hi) v(xana.gate_a_lo) v(xana.gate_b_hi) v(xana.gate_b_lo)
+ i_a_hi i_a_lo i_b_hi i_b_lo
linearize
write stress.raw
.endc
.end
