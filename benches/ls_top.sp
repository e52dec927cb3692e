ps_ls_top pulse shifter testbench

.param iscale=1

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
Vv7 v7_src 0 {v9-d7}
Rv7 v7_src v7_l 0.5
Lv7 v7_l v7 1n
Vvss vss 0 0

* Ideal current source in place of the ps_bias output, scaled per run
Iref vdd iref {10u*iscale}

* PULSES
* clr refreshes the preset state, set flips, set refreshes, clr flips
Vset set_src 0 pwl(0 0 200n 0 200.2n {vdd} 210n {vdd} 210.2n 0 300n 0 300.2n {vdd} 310n {vdd} 310.2n 0)
Rset set_src set 50
Vclr clr_src 0 pwl(0 0 100n 0 100.2n {vdd} 110n {vdd} 110.2n 0 400n 0 400.2n {vdd} 410n {vdd} 410.2n 0)
Rclr clr_src clr 50

* DEVICE UNDER TEST
x1 set clr iref vhi out vhi vlo vdd vss ps_ls_top

* LOAD
* The output stage itself, with out on the A_LO gate and A_HI held off
xload vhi out v7 vhi v7 v7 vhi ps_sw_a

.control
save v(set) v(clr) v(out) v(vhi) v(vlo) v(v7) v(vdd) i(vvss) i(vset) i(vclr)
save v(x1.sn) v(x1.rn) v(x1.q) v(x1.qb) v(x1.g) v(x1.preb) v(x1.mset) v(x1.mclr)

set below = 0
set above = 0
set stress = 0
set mirror = 10
set flip_half = 0

foreach bias 1 0.5 2
  alterparam iscale = $bias
  reset
  tran 20p 500n

  * LEVELS
  let vhalf = v(vdd)[0] / 2
  let lo = v(vlo)[0]
  let swing = v(vhi)[0] - v(vlo)[0]
  let mid = lo + swing / 2
  let p10 = lo + 0.1 * swing
  let p90 = lo + 0.9 * swing
  let iref = 10u * $bias

  * DELAYS
  * set rises at 200 ns and 300 ns (refresh), clr at 100 ns (refresh) and 400 ns
  meas tran t_set_in when v(set)=vhalf rise=1 td=150n
  meas tran t_set_out when v(out)=mid fall=1 td=150n
  meas tran t_clr_in when v(clr)=vhalf rise=1 td=350n
  meas tran t_clr_out when v(out)=mid rise=1 td=350n
  let delay_set = (t_set_out - t_set_in) * 1e9
  let delay_clr = (t_clr_out - t_clr_in) * 1e9
  meas tran t_f90 when v(out)=p90 fall=1 td=150n
  meas tran t_f10 when v(out)=p10 fall=1 td=150n
  meas tran t_r10 when v(out)=p10 rise=1 td=350n
  meas tran t_r90 when v(out)=p90 rise=1 td=350n
  let fall = (t_f10 - t_f90) * 1e9
  let rise = (t_r90 - t_r10) * 1e9

  * PULSE CURRENT
  * Peak cell ground current in the set pulse, less iref and the gate charge from the set and clr
  * pins. It also holds the displacement current of the cascode drain junction, so it reads high.
  * The mirror drain is read as the pulled node crosses mid-rail. Once the node reaches the limiter
  * floor the mirror runs out of load current and its drain collapses, which is intended.
  let i_cell = i(vvss) - iref + i(vset) + i(vclr)
  meas tran i_peak max i_cell from=200n to=203n
  meas tran t_mid_set when v(x1.sn)=mid fall=1 td=150n
  meas tran t_mid_clr when v(x1.rn)=mid fall=1 td=350n
  meas tran vm_set find v(x1.mset) at=t_mid_set
  meas tran vm_clr find v(x1.mclr) at=t_mid_clr

  * LATCH NODES AND STRESS
  let sn_lo = v(x1.sn) - v(vlo)
  let rn_lo = v(x1.rn) - v(vlo)
  let sn_hi = v(x1.sn) - v(vhi)
  let rn_hi = v(x1.rn) - v(vhi)
  meas tran sn_min min sn_lo from=50n
  meas tran rn_min min rn_lo from=50n
  meas tran sn_max max sn_hi from=50n
  meas tran rn_max max rn_hi from=50n
  let gs = abs(v(vhi) - v(vlo))
  let gs = max(gs, abs(v(vhi) - v(x1.sn)))
  let gs = max(gs, abs(v(vhi) - v(x1.rn)))
  let gs = max(gs, abs(v(x1.sn) - v(vlo)))
  let gs = max(gs, abs(v(x1.rn) - v(vlo)))
  let gs = max(gs, abs(v(vhi) - v(x1.q)))
  let gs = max(gs, abs(v(x1.q) - v(vlo)))
  let gs = max(gs, abs(v(vhi) - v(x1.qb)))
  let gs = max(gs, abs(v(x1.qb) - v(vlo)))
  let gs = max(gs, abs(v(vhi) - v(x1.g)))
  let gs = max(gs, abs(v(x1.g) - v(vlo)))
  let gs = max(gs, abs(v(vhi) - v(x1.preb)))
  let gs = max(gs, abs(v(x1.preb) - v(vlo)))
  let gs = max(gs, abs(v(v7) - v(out)))
  let gs = max(gs, abs(v(set) - v(x1.mset)))
  let gs = max(gs, abs(v(clr) - v(x1.mclr)))
  meas tran gs_max max gs from=1n

  * WORST OF THE RUNS
  let worst = max(sn_max, rn_max)
  if worst > $above
    set above = "$&worst"
  end
  let worst = -min(sn_min, rn_min)
  if worst > $below
    set below = "$&worst"
  end
  if gs_max > $stress
    set stress = "$&gs_max"
  end
  let worst = min(vm_set, vm_clr)
  if worst < $mirror
    set mirror = "$&worst"
  end
  let ratio = $bias
  if ratio = 1
    let i_pulse = i_peak * 1e6
    set i_pulse_ua = "$&i_pulse"
    set delay_set_ns = "$&delay_set"
    set delay_clr_ns = "$&delay_clr"
    set gate_fall_ns = "$&fall"
    set gate_rise_ns = "$&rise"
  end
  if ratio = 0.5
    let worst = max(delay_set, delay_clr)
    set flip_half = "$&worst"
  end
end

echo "i_pulse_ua = $i_pulse_ua"
echo "delay_set_ns = $delay_set_ns"
echo "delay_clr_ns = $delay_clr_ns"
echo "gate_fall_ns = $gate_fall_ns"
echo "gate_rise_ns = $gate_rise_ns"
echo "flip_half_ns = $flip_half"
echo "latch_below_vlo_v = $below"
echo "latch_above_vhi_v = $above"
echo "mirror_drain_v = $mirror"
echo "stress_v = $stress"
.endc

.end
