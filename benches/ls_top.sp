ps_ls_top pulse shifter testbench

.param iscale=1
.param start=0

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

* Ideal current source in place of the ps_bias output, scaled per run. The half and double
* runs bound the bias bench's own extremes over the corners, 6.6 uA at ss_cold and 15.9 uA at
* ff_hot with the shifters' wiring, so they stand for the real lowest and highest current.
Iref vdd iref {10u*iscale}

* PULSES
* clr refreshes the preset state, set flips, set refreshes, clr flips
Vset set_src 0 pwl(0 0 200n 0 200.2n {vdd} 210n {vdd} 210.2n 0 300n 0 300.2n {vdd} 310n {vdd} 310.2n 0)
Rset set_src set 50
Vclr clr_src 0 pwl(0 0 100n 0 100.2n {vdd} 110n {vdd} 110.2n 0 400n 0 400.2n {vdd} 410n {vdd} 410.2n 0)
Rclr clr_src clr 50

* DEVICE UNDER TEST
x1 set clr iref vhi out vhi vlo vdd vss ps_ls_top

* The operating point alone can settle the latch at its metastable point, so it starts in the preset
* state, and in the last run in the other state.
.ic v(x1.q)={start ? v9 : v9-d4} v(x1.qb)={start ? v9-d4 : v9}

* LOAD
* The output stage itself, with out on the A_LO gate and A_HI held off
xload vhi out v7 vhi v7 v7 vhi 0 ps_sw_a

.control
save v(set) v(clr) v(out) v(vhi) v(vlo) v(v7) v(vdd) v(iref) i(vvss) i(vset) i(vclr)
save v(x1.sn) v(x1.rn) v(x1.q) v(x1.qb) v(x1.g) v(x1.preb) v(x1.mset) v(x1.mclr) v(x1.msrc)
save v(x1.dset) v(x1.dclr) v(x1.nq) v(x1.nqb) v(x1.pq1) v(x1.pq2) v(x1.pb1) v(x1.pb2) v(x1.qd)

set below = 0
set above = 0
set stress = 0
set stress_ds = 0
set stress_thin = 0
set mirror = 10
set flip_half = 0

* Runs 1, 0.5 and 2 scale the pulse current; run 3 is the nominal current from the flipped state.
foreach run 1 0.5 2 3
  let code = $run
  if code = 3
    set bias = 1
    alterparam start = 1
  else
    set bias = $run
    alterparam start = 0
  end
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

  * The mirror's own current, through the sense resistor on msrc, as the pulled node crosses
  * mid-rail. Only iref flows there at rest, which calibrates the resistor.
  meas tran v_rest find v(x1.msrc) at=190n
  let rsense = v_rest / iref
  let i_mirror = v(x1.msrc) / rsense - iref
  meas tran i_set find i_mirror at=t_mid_set
  meas tran i_clr find i_mirror at=t_mid_clr

  * LATCH NODES
  let sn_lo = v(x1.sn) - v(vlo)
  let rn_lo = v(x1.rn) - v(vlo)
  let q_lo = v(x1.q) - v(vlo)
  let qb_lo = v(x1.qb) - v(vlo)
  let sn_hi = v(x1.sn) - v(vhi)
  let rn_hi = v(x1.rn) - v(vhi)
  let q_hi = v(x1.q) - v(vhi)
  let qb_hi = v(x1.qb) - v(vhi)
  let node_lo = min(min(sn_lo, rn_lo), min(q_lo, qb_lo))
  let node_hi = max(max(sn_hi, rn_hi), max(q_hi, qb_hi))
  meas tran node_min min node_lo from=50n
  meas tran node_max max node_hi from=50n

  * STRESS
  * Every device of the cell: 5 V gate to source and body, 5 V drain to source and gate to drain,
  * thin-oxide mirror on every pair. The A_LO gate of the load counts with the gate-source class.
  let gs = abs(v(set) - v(x1.mset))
  let gs = max(gs, abs(v(set) - v(vss)))
  let gs = max(gs, abs(v(clr) - v(x1.mclr)))
  let gs = max(gs, abs(v(clr) - v(vss)))
  let gs = max(gs, abs(v(vlo) - v(x1.sn)))
  let gs = max(gs, abs(v(vlo) - v(vhi)))
  let gs = max(gs, abs(v(vlo) - v(x1.rn)))
  let gs = max(gs, abs(v(x1.sn) - v(vhi)))
  let gs = max(gs, abs(v(x1.qb) - v(vhi)))
  let gs = max(gs, abs(v(x1.sn) - v(x1.nq)))
  let gs = max(gs, abs(v(x1.sn) - v(vlo)))
  let gs = max(gs, abs(v(x1.qb) - v(vlo)))
  let gs = max(gs, abs(v(x1.rn) - v(vhi)))
  let gs = max(gs, abs(v(x1.q) - v(vhi)))
  let gs = max(gs, abs(v(x1.rn) - v(x1.nqb)))
  let gs = max(gs, abs(v(x1.rn) - v(vlo)))
  let gs = max(gs, abs(v(x1.q) - v(vlo)))
  let gs = max(gs, abs(v(vhi) - v(vlo)))
  let gs = max(gs, abs(v(x1.sn) - v(x1.pq1)))
  let gs = max(gs, abs(v(x1.qb) - v(x1.pq2)))
  let gs = max(gs, abs(v(x1.rn) - v(x1.pb1)))
  let gs = max(gs, abs(v(x1.q) - v(x1.pb2)))
  let gs = max(gs, abs(v(x1.preb) - v(vlo)))
  let gs = max(gs, abs(v(x1.g) - v(vhi)))
  let gs = max(gs, abs(v(x1.g) - v(vlo)))
  let gs = max(gs, abs(v(v7) - v(out)))

  let ds = abs(v(x1.dset) - v(x1.mset))
  let ds = max(ds, abs(v(set) - v(x1.dset)))
  let ds = max(ds, abs(v(x1.dclr) - v(x1.mclr)))
  let ds = max(ds, abs(v(clr) - v(x1.dclr)))
  let ds = max(ds, abs(v(x1.dset) - v(x1.sn)))
  let ds = max(ds, abs(v(vlo) - v(x1.dset)))
  let ds = max(ds, abs(v(x1.dclr) - v(x1.rn)))
  let ds = max(ds, abs(v(vlo) - v(x1.dclr)))
  let ds = max(ds, abs(v(x1.sn) - v(vhi)))
  let ds = max(ds, abs(v(vlo) - v(x1.sn)))
  let ds = max(ds, abs(v(x1.rn) - v(vhi)))
  let ds = max(ds, abs(v(vlo) - v(x1.rn)))
  let ds = max(ds, abs(v(x1.q) - v(vhi)))
  let ds = max(ds, abs(v(x1.sn) - v(x1.q)))
  let ds = max(ds, abs(v(x1.qb) - v(x1.q)))
  let ds = max(ds, abs(v(x1.q) - v(x1.nq)))
  let ds = max(ds, abs(v(x1.nq) - v(vlo)))
  let ds = max(ds, abs(v(x1.qb) - v(x1.nq)))
  let ds = max(ds, abs(v(x1.qb) - v(vhi)))
  let ds = max(ds, abs(v(x1.rn) - v(x1.qb)))
  let ds = max(ds, abs(v(x1.qb) - v(x1.nqb)))
  let ds = max(ds, abs(v(x1.nqb) - v(vlo)))
  let ds = max(ds, abs(v(x1.q) - v(x1.nqb)))
  let ds = max(ds, abs(v(x1.preb) - v(vhi)))
  let ds = max(ds, abs(v(vhi) - v(x1.preb)))
  let ds = max(ds, abs(v(x1.preb) - v(vlo)))
  let ds = max(ds, abs(v(x1.q) - v(x1.pq1)))
  let ds = max(ds, abs(v(x1.pq1) - v(x1.pq2)))
  let ds = max(ds, abs(v(x1.qb) - v(x1.pq1)))
  let ds = max(ds, abs(v(x1.pq2) - v(vlo)))
  let ds = max(ds, abs(v(vhi) - v(x1.pq2)))
  let ds = max(ds, abs(v(x1.qb) - v(x1.pb1)))
  let ds = max(ds, abs(v(x1.pb1) - v(x1.pb2)))
  let ds = max(ds, abs(v(x1.q) - v(x1.pb1)))
  let ds = max(ds, abs(v(x1.pb2) - v(vlo)))
  let ds = max(ds, abs(v(x1.preb) - v(x1.pb2)))
  let ds = max(ds, abs(v(x1.qd) - v(vhi)))
  let ds = max(ds, abs(v(x1.q) - v(vlo)))
  let ds = max(ds, abs(v(x1.qb) - v(vlo)))
  let ds = max(ds, abs(v(x1.q) - v(x1.qd)))
  let ds = max(ds, abs(v(x1.qd) - v(vlo)))
  let ds = max(ds, abs(v(x1.g) - v(vhi)))
  let ds = max(ds, abs(v(x1.qb) - v(x1.g)))
  let ds = max(ds, abs(v(x1.g) - v(vlo)))
  let ds = max(ds, abs(v(out) - v(vhi)))
  let ds = max(ds, abs(v(x1.g) - v(out)))
  let ds = max(ds, abs(v(out) - v(vlo)))

  let thin = abs(v(iref) - v(x1.msrc))
  let thin = max(thin, abs(v(iref) - v(vss)))
  let thin = max(thin, abs(v(x1.msrc) - v(vss)))
  let thin = max(thin, abs(v(x1.mset) - v(iref)))
  let thin = max(thin, abs(v(x1.mset) - v(x1.msrc)))
  let thin = max(thin, abs(v(x1.mset) - v(vss)))
  let thin = max(thin, abs(v(x1.mclr) - v(iref)))
  let thin = max(thin, abs(v(x1.mclr) - v(x1.msrc)))
  let thin = max(thin, abs(v(x1.mclr) - v(vss)))
  meas tran gs_max max gs from=1n
  meas tran ds_max max ds from=1n
  meas tran thin_max max thin from=1n

  * WORST OF THE RUNS
  if node_max > $above
    set above = "$&node_max"
  end
  let worst = -node_min
  if worst > $below
    set below = "$&worst"
  end
  if gs_max > $stress
    set stress = "$&gs_max"
  end
  if ds_max > $stress_ds
    set stress_ds = "$&ds_max"
  end
  if thin_max > $stress_thin
    set stress_thin = "$&thin_max"
  end
  let worst = min(vm_set, vm_clr)
  if worst < $mirror
    set mirror = "$&worst"
  end
  let ratio = $run
  if ratio = 1
    let i_pulse = i_peak * 1e6
    set i_pulse_ua = "$&i_pulse"
    let i_pulse = i_set * 1e6
    set pulse_set_ua = "$&i_pulse"
    let i_pulse = i_clr * 1e6
    set pulse_clr_ua = "$&i_pulse"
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
echo "pulse_set_ua = $pulse_set_ua"
echo "pulse_clr_ua = $pulse_clr_ua"
echo "delay_set_ns = $delay_set_ns"
echo "delay_clr_ns = $delay_clr_ns"
echo "gate_fall_ns = $gate_fall_ns"
echo "gate_rise_ns = $gate_rise_ns"
echo "flip_half_ns = $flip_half"
echo "latch_below_vlo_v = $below"
echo "latch_above_vhi_v = $above"
echo "mirror_drain_v = $mirror"
echo "stress_v = $stress"
echo "stress_gs_v = $stress"
echo "stress_ds_v = $stress_ds"
echo "stress_thin_v = $stress_thin"
.endc

.end
