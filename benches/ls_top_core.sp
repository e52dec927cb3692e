ps_ls_top alone into an A_LO-sized gate, set and clear delays

* RAILS
Vvdd vdd_src 0 {vdd}
Rvdd vdd_src vdd_l 0.5
Lvdd vdd_l vdd 1n
Vvhi vhi_src 0 {v9}
Rvhi vhi_src vhi_l 0.5
Lvhi vhi_l vhi 1n
Vvlo vlo_src 0 {v9-d4}
Rvlo vlo_src vlo_l 0.5
Lvlo vlo_l vlo 1n
Vv7 v7 0 {v9-d7}
Vvss vss 0 0

Iref vdd iref 10u

* PULSES
* clr refreshes the preset state at 100 ns, set flips at 200 ns, clr flips at 400 ns
Vset set_src 0 pwl(0 0 200n 0 200.2n {vdd} 210n {vdd} 210.2n 0)
Rset set_src set 50
Vclr clr_src 0 pwl(0 0 100n 0 100.2n {vdd} 110n {vdd} 110.2n 0 400n 0 400.2n {vdd} 410n {vdd} 410.2n 0)
Rclr clr_src clr 50

* DEVICE UNDER TEST
x1 set clr iref vhi out vhi vlo vdd vss ps_ls_top

* The operating point alone can settle the latch at its metastable point, so it starts in the preset state.
.ic v(x1.q)={v9-d4} v(x1.qb)={v9}

* LOAD
* The A_LO device of ps_sw_a, drain and source on v7
XMload v7 out v7 vhi sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=800 nf=80
+ ad='40 * 10 * 0.29' as='41 * 10 * 0.29' pd='2 * 40 * (10 + 0.29)' ps='2 * 41 * (10 + 0.29)'
+ nrd='0.29 / 800' nrs='0.29 / 800' sa=0 sb=0 sd=0

.control
save v(set) v(clr) v(out) v(vhi) v(vlo) v(vdd)
tran 20p 500n

let vhalf = v(vdd)[0] / 2
let lo = v(vlo)[0]
let swing = v(vhi)[0] - v(vlo)[0]
let mid = lo + swing / 2
let p10 = lo + 0.1 * swing
let p90 = lo + 0.9 * swing

* DELAYS
meas tran t_set_in when v(set)=vhalf rise=1 td=150n
meas tran t_set_out when v(out)=mid fall=1 td=150n
meas tran t_clr_in when v(clr)=vhalf rise=1 td=350n
meas tran t_clr_out when v(out)=mid rise=1 td=350n
let delay_set_ns = (t_set_out - t_set_in) * 1e9
let delay_clr_ns = (t_clr_out - t_clr_in) * 1e9

* EDGES
meas tran t_f90 when v(out)=p90 fall=1 td=150n
meas tran t_f10 when v(out)=p10 fall=1 td=150n
meas tran t_r10 when v(out)=p10 rise=1 td=350n
meas tran t_r90 when v(out)=p90 rise=1 td=350n
let gate_fall_ns = (t_f10 - t_f90) * 1e9
let gate_rise_ns = (t_r90 - t_r10) * 1e9

print delay_set_ns delay_clr_ns gate_fall_ns gate_rise_ns
.endc

.end
