ps_ls_bot: delay, edges, leakage and v5 ramp

* RAILS
Vvdd vdd_s 0 {vdd}
Lvdd vdd_s vdd_l 1n
Rvdd vdd_l vdd 0.5
Vv5 v5_s 0 {v5}
Lv5 v5_s v5_l 1n
Rv5 v5_l v5 0.5

* own rails for the leakage cell
Vvddh vddh_s 0 {vdd}
Lvddh vddh_s vddh_l 1n
Rvddh vddh_l vddh 0.5
Vv5h v5h_s 0 {v5}
Lv5h v5h_s v5h_l 1n
Rv5h v5h_l v5h 0.5

* v5 ramp for the power-up check
Vramp v5r_s 0 pwl(0 0 10u {v5})
Lramp v5r_s v5r_l 1n
Rramp v5r_l v5r 0.5

* INPUTS
Vina ina_s 0 pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 1000n 1)
Rina ina_s ina 50
Vinb inb_s 0 pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 1000n 1)
Rinb inb_s inb 50
Vinr inr_s 0 0
Rinr inr_s inr 50

* leakage cell input, high from 150 ns to 2 us
Vhold inh_s 0 pulse(0 {vdd} 150n 0.2n 0.2n 1850n 10u 1)
Rhold inh_s inh 50

* SHIFTERS
x1 ina outa v5 vdd 0 ps_ls_bot
x2 inb outb v5 vdd 0 ps_ls_bot
x3 inr outr v5r vdd 0 ps_ls_bot
x4 inh outh v5h vddh 0 ps_ls_bot

* LOADS
* B_LO gate on x1, x3 and x4, B_HI gate (500 um) on x2, with the wiring of the macro
Xlo1 0 outa 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=600 nf=60 ad=87 as=89.9 pd=617.4 ps=637.98 nrd=0.000483 nrs=0.000483
Xhi2 0 outb 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=500 nf=50 ad=72.5 as=75.4 pd=514.5 ps=535.08 nrd=0.00058 nrs=0.00058
Xlo3 0 outr 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=600 nf=60 ad=87 as=89.9 pd=617.4 ps=637.98 nrd=0.000483 nrs=0.000483
Xlo4 0 outh 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=600 nf=60 ad=87 as=89.9 pd=617.4 ps=637.98 nrd=0.000483 nrs=0.000483
cw1 outa 0 60f
cw2 outb 0 60f
cw3 outr 0 60f
cw4 outh 0 60f

.control
save ina inb inr inh outa outb outr outh vdd vddh v5 v5r v5h i(Vvddh) i(Vv5h)
+ x1.ins x1.inb x1.n1 x1.n2 x1.b1 x1.b2
+ x2.ins x2.inb x2.n1 x2.n2 x2.b1 x2.b2
+ x3.ins x3.inb x3.n1 x3.n2 x3.b1 x3.b2
+ x4.ins x4.inb x4.n1 x4.n2 x4.b1 x4.b2
* The largest step is 1 ns. The sources' breakpoints and the truncation error set the steps at
* the edges, and a 0.2 ns limit over the quiet ramp and holds took three times as long for
* figures within 1 %.
tran 0.02n 10u 0 1n

* EDGES
* A shifter that never switches leaves its measures undone, and an edge that never
* comes then reads as the whole record.
let missing = 10u
let dra = missing
let drb = missing
let dfa = missing
let dfb = missing
let ra = missing
let rb = missing
let fa = missing
let fb = missing
let vl = vdd[0]
let vh = v5[0]
let hl = vl/2
let hh = vh/2
let lo = vh*0.1
let hi = vh*0.9

meas tran dra trig v(ina) val=$&hl rise=1 targ v(outa) val=$&hh rise=1
meas tran drb trig v(inb) val=$&hl rise=1 targ v(outb) val=$&hh rise=1
meas tran dfa trig v(ina) val=$&hl fall=1 targ v(outa) val=$&hh fall=1
meas tran dfb trig v(inb) val=$&hl fall=1 targ v(outb) val=$&hh fall=1
meas tran ra trig v(outa) val=$&lo rise=1 targ v(outa) val=$&hi rise=1
meas tran rb trig v(outb) val=$&lo rise=1 targ v(outb) val=$&hi rise=1
meas tran fa trig v(outa) val=$&hi fall=1 targ v(outa) val=$&lo fall=1
meas tran fb trig v(outb) val=$&hi fall=1 targ v(outb) val=$&lo fall=1

* FOLLOWING
* Each output against its rail 48 ns after each edge of x1 and x2, and late in
* both states of x4.
meas tran a_high find v(outa) at=98n
meas tran a_low find v(outa) at=148n
meas tran b_high find v(outb) at=98n
meas tran b_low find v(outb) at=148n
meas tran h_high find v(outh) at=1.9u
meas tran h_low find v(outh) at=9.9u
meas tran v5_high find v(v5) at=98n
meas tran v5h_high find v(v5h) at=1.9u
let follow_a = max(abs(v5_high - a_high), abs(a_low))
let follow_b = max(abs(v5_high - b_high), abs(b_low))
let follow_h = max(abs(v5h_high - h_high), abs(h_low))
let follow_error_v = max(max(follow_a, follow_b), follow_h)

meas tran ihv5 avg i(Vv5h) from=1.6u to=2u
meas tran ihvdd avg i(Vvddh) from=1.6u to=2u
meas tran ilv5 avg i(Vv5h) from=9.6u to=10u
meas tran ilvdd avg i(Vvddh) from=9.6u to=10u
meas tran rampmax max v(outr) from=0 to=10u


* STRESS
* Every device of the four cells over the whole record. 5 V devices: gate to
* source and body against 5.5 V, drain to source and gate to drain against
* 10.5 V. Thin oxide: every terminal pair against 1.98 V.
define pair(p, q) vecmax(abs(p - q))
define gate(d, g, s, b) max(pair(g, s), pair(g, b))
define drain(d, g, s, b) max(pair(d, s), pair(g, d))
define thin(d, g, s, b) max(max(max(pair(d, g), pair(d, s)), max(pair(d, b), pair(g, s))), max(pair(g, b), pair(s, b)))
set inputs = ( ina inb inr inh )
set outputs = ( outa outb outr outh )
set highs = ( v5 v5 v5r v5h )
set lows = ( vdd vdd vdd vddh )
let vss = 0 * time
let hv_gate = 0
let hv_drain = 0
let thin_pair = 0
let lowest = 0
foreach k 1 2 3 4
  let in = v($inputs[$k])
  let out = v($outputs[$k])
  let high = v($highs[$k])
  let low = v($lows[$k])
  let ins = v(x{$k}.ins)
  let inb = v(x{$k}.inb)
  let n1 = v(x{$k}.n1)
  let n2 = v(x{$k}.n2)
  let b1 = v(x{$k}.b1)
  let b2 = v(x{$k}.b2)
  let thin_pair = max(thin_pair, max(thin(inb, ins, low, low), thin(inb, ins, vss, vss)))
  let hv_gate = max(hv_gate, max(gate(n1, n2, high, high), gate(n2, n1, high, high)))
  let hv_gate = max(hv_gate, max(gate(n1, n2, vss, vss), gate(n2, n1, vss, vss)))
  let hv_gate = max(hv_gate, max(gate(b1, n1, high, high), gate(b1, n1, vss, vss)))
  let hv_gate = max(hv_gate, max(gate(b2, b1, high, high), gate(b2, b1, vss, vss)))
  let hv_gate = max(hv_gate, max(gate(out, b2, high, high), gate(out, b2, vss, vss)))
  let hv_gate = max(hv_gate, max(gate(n1, ins, vss, vss), gate(n2, inb, vss, vss)))
  let hv_drain = max(hv_drain, max(drain(n1, n2, high, high), drain(n2, n1, high, high)))
  let hv_drain = max(hv_drain, max(drain(n1, n2, vss, vss), drain(n2, n1, vss, vss)))
  let hv_drain = max(hv_drain, max(drain(b1, n1, high, high), drain(b1, n1, vss, vss)))
  let hv_drain = max(hv_drain, max(drain(b2, b1, high, high), drain(b2, b1, vss, vss)))
  let hv_drain = max(hv_drain, max(drain(out, b2, high, high), drain(out, b2, vss, vss)))
  let hv_drain = max(hv_drain, max(drain(n1, ins, vss, vss), drain(n2, inb, vss, vss)))
  let lowest = min(lowest, min(min(min(vecmin(ins), vecmin(inb)), min(vecmin(n1), vecmin(n2))), min(vecmin(b1), min(vecmin(b2), vecmin(out)))))
end
let hv_gate_v = hv_gate
let hv_drain_v = hv_drain
let thin_stress_v = thin_pair
let below_ground_v = -lowest

let delay_rise_ns = max(dra, drb)*1e9
let delay_fall_ns = max(dfa, dfb)*1e9
let out_rise_ns = max(ra, rb)*1e9
let out_fall_ns = max(fa, fb)*1e9
let i_static_na = max(abs(ihv5)+abs(ihvdd), abs(ilv5)+abs(ilvdd))*1e9
let out_ramp_max_v = rampmax
print delay_rise_ns delay_fall_ns out_rise_ns out_fall_ns i_static_na out_ramp_max_v follow_error_v
print hv_gate_v hv_drain_v thin_stress_v below_ground_v
.endc
.end
