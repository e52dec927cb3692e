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
* B_LO gate on x1, x3 and x4, B_HI gate on x2
Xlo1 0 outa 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=400 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18 nrd=0.000725 nrs=0.000725
Xhi2 0 outb 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=300 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.28 nrd=0.000967 nrs=0.000967
Xlo3 0 outr 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=400 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18 nrd=0.000725 nrs=0.000725
Xlo4 0 outh 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=400 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18 nrd=0.000725 nrs=0.000725

.control
save ina inb outa outb outr outh vdd v5 i(Vvddh) i(Vv5h)
tran 0.02n 10u 0 0.2n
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

meas tran ihv5 avg i(Vv5h) from=1.6u to=2u
meas tran ihvdd avg i(Vvddh) from=1.6u to=2u
meas tran ilv5 avg i(Vv5h) from=9.6u to=10u
meas tran ilvdd avg i(Vvddh) from=9.6u to=10u
meas tran rampmax max v(outr) from=0 to=10u

let delay_rise_ns = max(dra, drb)*1e9
let delay_fall_ns = max(dfa, dfb)*1e9
let out_rise_ns = max(ra, rb)*1e9
let out_fall_ns = max(fa, fb)*1e9
let i_static_na = max(abs(ihv5)+abs(ihvdd), abs(ilv5)+abs(ilvdd))*1e9
let out_ramp_max_v = rampmax
print delay_rise_ns delay_fall_ns out_rise_ns out_fall_ns i_static_na out_ramp_max_v
.endc
.end
