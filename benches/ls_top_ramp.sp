ps_ls_top power-up preset through the high-rail ramp

* RAILS
* The high rails rise together from 0 in 10 us with vdd already up.
Vvdd vdd_src 0 {vdd}
Rvdd vdd_src vdd_l 0.5
Lvdd vdd_l vdd 1n
Vvhi vhi_src 0 pwl(0 0 10u {v9})
Rvhi vhi_src vhi_l 0.5
Lvhi vhi_l vhi 1n
Vvlo vlo_src 0 pwl(0 0 10u {v9-d4})
Rvlo vlo_src vlo_l 0.5
Lvlo vlo_l vlo 1n
Vv7 v7_src 0 pwl(0 0 10u {v9-d7})
Rv7 v7_src v7_l 0.5
Lv7 v7_l v7 1n

* Bias cell off
Iref_hi vdd iref_hi 0
Iref_lo vdd iref_lo 0

* Pulse inputs held low
Vset set_src 0 0
Rset_hi set_src set_hi 50
Rset_lo set_src set_lo 50
Vclr clr_src 0 0
Rclr_hi clr_src clr_hi 50
Rclr_lo clr_src clr_lo 50

* DEVICES UNDER TEST
* x_hi drives A_HI and presets to vhi, x_lo drives A_LO and presets to vlo
x_hi set_hi clr_hi iref_hi vhi out_hi vhi vlo vdd 0 ps_ls_top
x_lo set_lo clr_lo iref_lo vlo out_lo vhi vlo vdd 0 ps_ls_top

* LOAD
* The output stage itself: both gates, outa held at the 7 V rail
xload out_hi out_lo v7 vhi v7 v7 vhi 0 ps_sw_a

.control
save v(vhi) v(vlo) v(out_hi) v(out_lo) i(vvhi) v(x_hi.q) v(x_hi.qb) v(x_lo.q) v(x_lo.qb)
tran 2n 11u
write ls_top_ramp.raw v(vhi) v(vlo) v(x_hi.q) v(x_hi.qb) v(x_lo.q) v(x_lo.qb)

meas tran hi_end find v(out_hi) at=11u
meas tran lo_end find v(out_lo) at=11u
meas tran vhi_end find v(vhi) at=11u
meas tran vlo_end find v(vlo) at=11u
let out_pre_hi = abs(vhi_end - hi_end)
let out_pre_lo = abs(lo_end - vlo_end)
let i_vhi = -i(vvhi) * 1e6
meas tran i_max max i_vhi from=0 to=10u
echo "out_pre_hi_v = $&out_pre_hi"
echo "out_pre_lo_v = $&out_pre_lo"
echo "i_vhi_max_ua = $&i_max"
.endc

.end
