plate-swing junctions of the high rails, v4 or v7 stepped above v9
.include $ROOT/spice/ps_analog.spice
.include $ROOT/benches/common.spice
.include $ROOT/benches/seq_cosim_supplied.spice
.include $ROOT/benches/macro.spice

* STEPS
* rail, set by --at rail=N and given no default here: 4 moves v4, 7 moves v7.
* The macro is reset and sleeps with every rail at its value. From 1 us the moved rail rises to
* v9 in 1 us, and from 3 us it steps up by 25 mV each microsecond, to 0.5 V above v9 at 22 us, held to 23 us.
* Each step settles for 1 us, so the junction currents are read without capacitance current.
.param moved4 = {rail == 4 ? 1 : 0}
.param moved7 = {rail == 7 ? 1 : 0}
.param step = 25m
vmove move 0 pwl(0 0 1u 0 2u 1)
vstair stair 0 pwl(0 0 3u 0 3.01u 1 4u 1 4.01u 2 5u 2 5.01u 3 6u 3 6.01u 4 7u 4 7.01u 5 8u 5 8.01u 6 9u 6
+ 9.01u 7 10u 7 10.01u 8 11u 8 11.01u 9 12u 9 12.01u 10 13u 10 13.01u 11 14u 11
+ 14.01u 12 15u 12 15.01u 13 16u 13 16.01u 14 17u 14 17.01u 15 18u 15 18.01u 16 19u 16
+ 19.01u 17 20u 17 20.01u 18 21u 18 21.01u 19 22u 19 22.01u 20)

* SUPPLIES
vvdd src_vdd 0 {vdd}
vv9 src_v9 0 {v9}
bv7 drive_v7 0 v = {v9 - d7} + {moved7} * ({d7} * v(move) + {step} * v(stair))
vsense_v7 drive_v7 src_v7 0
bv4 drive_v4 0 v = {v9 - d4} + {moved4} * ({d4} * v(move) + {step} * v(stair))
vsense_v4 drive_v4 src_v4 0
vv5 src_v5 0 {v5}
vv2 src_v2 0 {v2}

* INPUTS
* A reset wakes the macro, it sleeps with en low, and the clock stops after 150 periods.
vclk src_clk 0 pulse(0 {vdd} 0.1n 0.2n 0.2n 2.3n 5n 150)
vrst src_rst 0 pwl(0 0 53.4n 0 53.6n {vdd})
ven src_en 0 0
vfire src_fire 0 0

.control
save v(v9) v(v7) v(v4) v(stair) i(vv9) i(vsense_v4) i(vsense_v7)
+ @d.xana.xpw_a_hi.dps_diode_pw2dn[id] @d.xana.xpw_a_lo.dps_diode_pw2dn[id]
+ @d.xana.xpw_a_hi.dps_diode_pw2dn[capcur] @d.xana.xpw_a_lo.dps_diode_pw2dn[capcur]
+ @m.xana.xsw_a.x0.msky130_fd_pr__pfet_g5v0d10v5[ibs] @m.xana.xsw_a.x0.msky130_fd_pr__pfet_g5v0d10v5[ibd]
+ @m.xana.xsw_a.x4.msky130_fd_pr__pfet_g5v0d10v5[ibs] @m.xana.xsw_a.x4.msky130_fd_pr__pfet_g5v0d10v5[ibd]
tran 1n 23u 0 10n
let i_pw_a_hi = @d.xana.xpw_a_hi.dps_diode_pw2dn[id] - @d.xana.xpw_a_hi.dps_diode_pw2dn[capcur]
let i_pw_a_lo = @d.xana.xpw_a_lo.dps_diode_pw2dn[id] - @d.xana.xpw_a_lo.dps_diode_pw2dn[capcur]
let i_a_lo_bs = @m.xana.xsw_a.x0.msky130_fd_pr__pfet_g5v0d10v5[ibs]
let i_a_lo_bd = @m.xana.xsw_a.x0.msky130_fd_pr__pfet_g5v0d10v5[ibd]
let i_a_hi_bs = @m.xana.xsw_a.x4.msky130_fd_pr__pfet_g5v0d10v5[ibs]
let i_a_hi_bd = @m.xana.xsw_a.x4.msky130_fd_pr__pfet_g5v0d10v5[ibd]
write sequencing_junctions.raw v(v9) v(v7) v(v4) v(stair) i(vv9) i(vsense_v4) i(vsense_v7)
+ i_pw_a_hi i_pw_a_lo i_a_lo_bs i_a_lo_bd i_a_hi_bs i_a_hi_bd
.endc
.end
