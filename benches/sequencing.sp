plate-swing rail orders at power-up and power-down
.include $ROOT/spice/ps_analog.spice
.include $ROOT/benches/common.spice
.include $ROOT/benches/seq_cosim_supplied.spice
.include $ROOT/benches/macro.spice

* ORDERS
* order, set by --at order=N and given no default here:
*   0  every rail together
*   1, 2  vdd leads, lags (vdd first, vdd last with the clock held)
*   3, 4  v9 leads, lags
*   5, 6  v7 leads, lags
*   7, 8  v4 leads, lags
*   9, 10  v5 leads, lags
*   11, 12  v2 leads, lags
*   13  vdd last with the clock running
*   14, 15  asleep, the rails fall with v9 first, v9 last
*   16, 17, 18  asleep, the rails fall with vdd first, v5 first, v2 first
* At power-up a rail that leads ramps 2 us ahead of the others, and one that lags 2 us behind.
* At power-down a rail that leads falls 2 us ahead of the others.
.param falling = {order >= 14 ? 1 : 0}
.param rail = {order >= 1 && order <= 12 ? floor((order - 1) / 2) + 1 : (order == 13 || order == 16 ? 1 :
+ (order == 14 || order == 15 ? 2 : (order == 17 ? 5 : (order == 18 ? 6 : 0))))}
.param lags = {order == 13 || order == 15 ? 1 : (order >= 1 && order <= 12 ? 1 - (order - 2 * floor(order / 2)) : 0)}
.param ramp_time = 2u
.param shift = 2u

* Ramp start of rail k (1 vdd, 2 v9, 3 v7, 4 v4, 5 v5, 6 v2).
.param up = 10n
.param down = 0.8u
.param first = {falling ? down : up}
.param later = {first + shift}
.param alone = {lags ? later : first}
.param crowd = {rail == 0 ? first : (lags ? first : later)}
.param s_vdd = {rail == 1 ? alone : crowd}
.param s_v9 = {rail == 2 ? alone : crowd}
.param s_v7 = {rail == 3 ? alone : crowd}
.param s_v4 = {rail == 4 ? alone : crowd}
.param s_v5 = {rail == 5 ? alone : crowd}
.param s_v2 = {rail == 6 ? alone : crowd}
.param before = {falling ? 1 : 0}
.param after = {1 - before}

* SUPPLIES
vvdd src_vdd 0 pwl(0 {vdd*before} {s_vdd} {vdd*before} {s_vdd+ramp_time} {vdd*after})
vv9 src_v9 0 pwl(0 {v9*before} {s_v9} {v9*before} {s_v9+ramp_time} {v9*after})
vv7 src_v7 0 pwl(0 {(v9-d7)*before} {s_v7} {(v9-d7)*before} {s_v7+ramp_time} {(v9-d7)*after})
vv4 src_v4 0 pwl(0 {(v9-d4)*before} {s_v4} {(v9-d4)*before} {s_v4+ramp_time} {(v9-d4)*after})
vv5 src_v5 0 pwl(0 {v5*before} {s_v5} {v5*before} {s_v5+ramp_time} {v5*after})
vv2 src_v2 0 pwl(0 {v2*before} {s_v2} {v2*before} {s_v2+ramp_time} {v2*after})

* INPUTS
* Power-up: rst_n is low and the clock held through the ramps (running from the start in
* order 13). The clock runs from 4.1 us, and rst_n, en and fire rise together in its low phase
* at 4.2034 us, so the first burst follows the wake order.
* Power-down: a reset wakes the macro, it sleeps with en low, the clock stops after 150 periods,
* and the rails fall from 0.8 us. rst_n stays high in orders 14 and 15, which shows what an input
* held high does while vdd falls. In orders 16 to 18 it goes low at 0.76 us, before any rail falls.
.param running = {order == 13 || falling ? 1 : 0}
.param clock_start = {running ? 0.1n : 4.1001u}
.param clock_count = {falling ? 150 : 1000000}
.param release = {falling ? 53.4n : 4.2034u}
.param request = {falling ? 1 : 4.2034u}
vclk src_clk 0 pulse(0 {vdd} {clock_start} 0.2n 0.2n 2.3n 5n {clock_count})
.param reset_again = {order >= 16 ? 0.76u : 1}
vrst src_rst 0 pwl(0 0 {release} 0 {release+0.2n} {vdd} {reset_again} {vdd} {reset_again+0.2n} 0)
ven src_en 0 pwl(0 0 {request} 0 {request+0.2n} {vdd})
vfire src_fire 0 pwl(0 0 {request} 0 {request+0.2n} {vdd})

.options interp

.control
listing e > devices.txt
listing l > deck.txt
save all @r.xana.rstrap_a_hi[i] @r.xana.rstrap_a_lo[i] @r.xana.rstrap_b_hi[i] @r.xana.rstrap_b_lo[i]
+ @d.xana.xpw_a_hi.dps_diode_pw2dn[id] @d.xana.xpw_a_lo.dps_diode_pw2dn[id]
+ @d.xana.xpw_a_hi.dps_diode_pw2dn[capcur] @d.xana.xpw_a_lo.dps_diode_pw2dn[capcur]
+ @d.xana.xdnw_a_hi.dsky130_fd_pr__model__parasitic__diode_ps2dn[id]
+ @d.xana.xdnw_a_lo.dsky130_fd_pr__model__parasitic__diode_ps2dn[id]
+ @d.xana.xdnw_a_hi.dsky130_fd_pr__model__parasitic__diode_ps2dn[capcur]
+ @d.xana.xdnw_a_lo.dsky130_fd_pr__model__parasitic__diode_ps2dn[capcur]
+ @m.xana.xsw_a.x0.msky130_fd_pr__pfet_g5v0d10v5[ibs] @m.xana.xsw_a.x0.msky130_fd_pr__pfet_g5v0d10v5[ibd]
+ @m.xana.xsw_a.x4.msky130_fd_pr__pfet_g5v0d10v5[ibs] @m.xana.xsw_a.x4.msky130_fd_pr__pfet_g5v0d10v5[ibd]
* With interp, a print step below the largest internal step gives a wrong time axis.
tran 0.25n 4.81u 0 0.25n
let i_a_hi = @r.xana.rstrap_a_hi[i]
let i_a_lo = @r.xana.rstrap_a_lo[i]
let i_b_hi = @r.xana.rstrap_b_hi[i]
let i_b_lo = @r.xana.rstrap_b_lo[i]
* A diode's id holds its capacitance current too, which is taken out here.
let i_pw_a_hi = @d.xana.xpw_a_hi.dps_diode_pw2dn[id] - @d.xana.xpw_a_hi.dps_diode_pw2dn[capcur]
let i_pw_a_lo = @d.xana.xpw_a_lo.dps_diode_pw2dn[id] - @d.xana.xpw_a_lo.dps_diode_pw2dn[capcur]
let i_dnw_a_hi = @d.xana.xdnw_a_hi.dsky130_fd_pr__model__parasitic__diode_ps2dn[id]
+ - @d.xana.xdnw_a_hi.dsky130_fd_pr__model__parasitic__diode_ps2dn[capcur]
let i_dnw_a_lo = @d.xana.xdnw_a_lo.dsky130_fd_pr__model__parasitic__diode_ps2dn[id]
+ - @d.xana.xdnw_a_lo.dsky130_fd_pr__model__parasitic__diode_ps2dn[capcur]
let i_a_lo_bs = @m.xana.xsw_a.x0.msky130_fd_pr__pfet_g5v0d10v5[ibs]
let i_a_lo_bd = @m.xana.xsw_a.x0.msky130_fd_pr__pfet_g5v0d10v5[ibd]
let i_a_hi_bs = @m.xana.xsw_a.x4.msky130_fd_pr__pfet_g5v0d10v5[ibs]
let i_a_hi_bd = @m.xana.xsw_a.x4.msky130_fd_pr__pfet_g5v0d10v5[ibd]
write sequencing.raw v(outa) v(outb) v(vdd) v(v9) v(v7) v(v4) v(v5) v(v2) v(en) v(src_clk)
+ v(xana.gate_a_hi) v(xana.gate_a_lo) v(xana.gate_b_hi) v(xana.gate_b_lo)
+ i_a_hi i_a_lo i_b_hi i_b_lo i_pw_a_hi i_pw_a_lo i_dnw_a_hi i_dnw_a_lo
+ i_a_lo_bs i_a_lo_bd i_a_hi_bs i_a_hi_bd
write stress.raw
.endc
.end
