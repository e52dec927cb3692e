ps_sw_a and ps_sw_b: burst into the transducer

* RAILS
Vv9 v9_s 0 {v9}
Lv9 v9_s v9_l 1n
Rv9 v9_l v9 0.5
Vv7 v7_s 0 {v9-d7}
Lv7 v7_s v7_l 1n
Rv7 v7_l v7 0.5
Vv2 v2_s 0 {v2}
Lv2 v2_s v2_l 1n
Rv2 v2_l v2 0.5
Vv5 v5_s 0 {v5}
Lv5 v5_s v5_l 1n
Rv5 v5_l v5 0.5
Vvdd vdd_s 0 {vdd}
Lvdd vdd_s vdd_l 1n
Rvdd vdd_l vdd 0.5
Lgnd gnd_l 0 1n
Rgnd gnd gnd_l 0.5

* switch currents, positive from the high rail towards the low rail
Vsense_a_hi v9 s_hi_a 0
Vsense_a_lo s_lo_a v7 0
Vsense_b_hi v2 d_hi_b 0
Vsense_b_lo s_lo_b gnd 0

* TOP GATES
* Sources stand in for ps_ls_top, which has its own bench. They swing between v4 and v9 with
* 2 ns edges through 100 Ohm. Clock k starts at 20 ns + 5 ns * k.
Vg_a_hi g_a_hi_s 0 pwl(0 {v9} 25n {v9} 27n {v9-d4} 120n {v9-d4} 122n {v9} 225n {v9} 227n {v9-d4} 320n {v9-d4} 322n {v9})
Rg_a_hi g_a_hi_s g_a_hi 100
Vg_a_lo g_a_lo_s 0 pwl(0 {v9-d4} 20n {v9-d4} 22n {v9} 125n {v9} 127n {v9-d4} 220n {v9-d4} 222n {v9} 325n {v9} 327n {v9-d4})
Rg_a_lo g_a_lo_s g_a_lo 100

* BOTTOM GATES
Vin_b_hi in_b_hi_s 0 pwl(0 0 140n 0 140.2n {vdd} 235n {vdd} 235.2n 0 340n 0 340.2n {vdd} 435n {vdd} 435.2n 0)
Rin_b_hi in_b_hi_s in_b_hi 50
Vin_b_lo in_b_lo_s 0 pwl(0 {vdd} 135n {vdd} 135.2n 0 240n 0 240.2n {vdd} 335n {vdd} 335.2n 0 440n 0 440.2n {vdd})
Rin_b_lo in_b_lo_s in_b_lo 50
xls_hi in_b_hi g_b_hi v5 vdd gnd ps_ls_bot
xls_lo in_b_lo g_b_lo v5 vdd gnd ps_ls_bot

* SWITCHES
xa g_a_hi g_a_lo outa s_hi_a s_lo_a v7 v9 0 ps_sw_a
xb g_b_hi g_b_lo outb d_hi_b s_lo_b gnd gnd ps_sw_b

* TRANSDUCER
Ct outa outb 20p
Cm outa tm1 4p
Lm tm1 tm2 253u
Rm tm2 outb 1.59k

* STATIC ON-RESISTANCE
* One switch on in each copy, 10 mA forced through it, the bleeder shorted by rb on out.
Vt9 t9 0 {v9}
Vt7 t7 0 {v9-d7}
Vt4 t4 0 {v9-d4}
Vt2 t2 0 {v2}
Vt5 t5 0 {v5}
xta_hi t4 t9 ta_hi t9 t7 ta_hi t9 0 ps_sw_a
Ita_hi ta_hi 0 10m
xta_lo t9 t4 ta_lo t9 t7 ta_lo t9 0 ps_sw_a
Ita_lo ta_lo 0 10m
xtb_hi t5 0 tb_hi t2 0 tb_hi 0 ps_sw_b
Itb_hi tb_hi 0 10m
xtb_lo 0 t5 tb_lo t2 0 tb_lo 0 ps_sw_b
Itb_lo 0 tb_lo 10m

.control
save outa outb g_a_hi g_a_lo g_b_hi g_b_lo i(Vsense_a_hi) i(Vsense_a_lo) i(Vsense_b_hi) i(Vsense_b_lo)
+ t9 t7 t2 t5 ta_hi ta_lo tb_hi tb_lo
* Gear integration: with the trapezoidal rule, runs stopped on a timestep too small at the
* corners of the input PWLs, at ss with low passives and with B_LO at a quarter of its width.
option method=gear
tran 0.02n 480n 0 0.2n

let drop_a_hi = v(t9) - v(ta_hi)
let drop_a_lo = v(t7) - v(ta_lo)
let drop_b_hi = v(t2) - v(tb_hi)
meas tran ron_a_hi avg drop_a_hi from=460n to=480n
meas tran ron_a_lo avg drop_a_lo from=460n to=480n
meas tran ron_b_hi avg drop_b_hi from=460n to=480n
meas tran ron_b_lo avg v(tb_lo) from=460n to=480n
let r_on_a_hi_ohm = ron_a_hi/10m
let r_on_a_lo_ohm = ron_a_lo/10m
let r_on_b_hi_ohm = ron_b_hi/10m
let r_on_b_lo_ohm = ron_b_lo/10m

* edge levels from the rail settings
let a_lo = t7[0]
let a_hi = t9[0]
let b_hi = t2[0]
let a10 = a_lo + 0.1*(a_hi - a_lo)
let a90 = a_lo + 0.9*(a_hi - a_lo)
let b10 = 0.1*b_hi
let b90 = 0.9*b_hi

meas tran ta_r1 trig v(outa) val=$&a10 rise=1 td=20n targ v(outa) val=$&a90 rise=1 td=20n
meas tran ta_r2 trig v(outa) val=$&a10 rise=1 td=220n targ v(outa) val=$&a90 rise=1 td=220n
meas tran ta_f1 trig v(outa) val=$&a90 fall=1 td=120n targ v(outa) val=$&a10 fall=1 td=120n
meas tran ta_f2 trig v(outa) val=$&a90 fall=1 td=320n targ v(outa) val=$&a10 fall=1 td=320n
meas tran tb_r1 trig v(outb) val=$&b10 rise=1 td=138n targ v(outb) val=$&b90 rise=1 td=138n
meas tran tb_r2 trig v(outb) val=$&b10 rise=1 td=338n targ v(outb) val=$&b90 rise=1 td=338n
meas tran tb_f1 trig v(outb) val=$&b90 fall=1 td=233n targ v(outb) val=$&b10 fall=1 td=233n
meas tran tb_f2 trig v(outb) val=$&b90 fall=1 td=433n targ v(outb) val=$&b10 fall=1 td=433n
let slew_a_rise_vns = 0.8*(a_hi - a_lo)/max(ta_r1, ta_r2)/1e9
let slew_a_fall_vns = 0.8*(a_hi - a_lo)/max(ta_f1, ta_f2)/1e9
let slew_b_rise_vns = 0.8*b_hi/max(tb_r1, tb_r2)/1e9
let slew_b_fall_vns = 0.8*b_hi/max(tb_f1, tb_f2)/1e9

* bottom gate edges, 10 to 90 % of v5, into the switches
let g10 = 0.1*t5[0]
let g90 = 0.9*t5[0]
meas tran tg_hi_r1 trig v(g_b_hi) val=$&g10 rise=1 td=138n targ v(g_b_hi) val=$&g90 rise=1 td=138n
meas tran tg_hi_r2 trig v(g_b_hi) val=$&g10 rise=1 td=338n targ v(g_b_hi) val=$&g90 rise=1 td=338n
meas tran tg_hi_f1 trig v(g_b_hi) val=$&g90 fall=1 td=233n targ v(g_b_hi) val=$&g10 fall=1 td=233n
meas tran tg_hi_f2 trig v(g_b_hi) val=$&g90 fall=1 td=433n targ v(g_b_hi) val=$&g10 fall=1 td=433n
meas tran tg_lo_r1 trig v(g_b_lo) val=$&g10 rise=1 td=233n targ v(g_b_lo) val=$&g90 rise=1 td=233n
meas tran tg_lo_r2 trig v(g_b_lo) val=$&g10 rise=1 td=433n targ v(g_b_lo) val=$&g90 rise=1 td=433n
meas tran tg_lo_f1 trig v(g_b_lo) val=$&g90 fall=1 td=133n targ v(g_b_lo) val=$&g10 fall=1 td=133n
meas tran tg_lo_f2 trig v(g_b_lo) val=$&g90 fall=1 td=333n targ v(g_b_lo) val=$&g10 fall=1 td=333n
let gate_b_hi_rise_ns = max(tg_hi_r1, tg_hi_r2)*1e9
let gate_b_hi_fall_ns = max(tg_hi_f1, tg_hi_f2)*1e9
let gate_b_lo_rise_ns = max(tg_lo_r1, tg_lo_r2)*1e9
let gate_b_lo_fall_ns = max(tg_lo_f1, tg_lo_f2)*1e9

meas tran vb_min min v(outb)
meas tran va_max max v(outa)
let outb_min_v = vb_min
let outa_max_v = va_max

* shoot-through, max(0, min(i_hi, i_lo)) integrated over each edge
let ia_hi = i(Vsense_a_hi)
let ia_lo = i(Vsense_a_lo)
let ib_hi = i(Vsense_b_hi)
let ib_lo = i(Vsense_b_lo)
let ma = (ia_hi + ia_lo - abs(ia_hi - ia_lo))/2
let mb = (ib_hi + ib_lo - abs(ib_hi - ib_lo))/2
let sa = (ma + abs(ma))/2
let sb = (mb + abs(mb))/2
meas tran qa1 integ sa from=20n to=40n
meas tran qa2 integ sa from=120n to=135n
meas tran qa3 integ sa from=220n to=235n
meas tran qa4 integ sa from=320n to=335n
meas tran qb1 integ sb from=135n to=155n
meas tran qb2 integ sb from=235n to=255n
meas tran qb3 integ sb from=335n to=355n
meas tran qb4 integ sb from=435n to=455n
let shoot_max_pc = max(max(max(qa1, qa2), max(qa3, qa4)), max(max(qb1, qb2), max(qb3, qb4)))*1e12

print r_on_a_hi_ohm r_on_a_lo_ohm r_on_b_hi_ohm r_on_b_lo_ohm
print slew_a_rise_vns slew_a_fall_vns slew_b_rise_vns slew_b_fall_vns
print outb_min_v outa_max_v shoot_max_pc
print gate_b_hi_rise_ns gate_b_hi_fall_ns gate_b_lo_rise_ns gate_b_lo_fall_ns
.endc
.end
