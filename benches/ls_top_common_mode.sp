ps_ls_top common-mode step of the floating rails

.param rate=0.25
.param step=1
.param tedge={step/rate*1n}

* RAILS
* vhi, vlo and v7 step up by the same amount at 50 ns and back at 150 ns, each edge at the run's rate.
Vvdd vdd_src 0 {vdd}
Rvdd vdd_src vdd_l 0.5
Lvdd vdd_l vdd 1n
Vvhi vhi_src 0 pwl(0 {v9} 50n {v9} {50n+tedge} {v9+step} 150n {v9+step} {150n+tedge} {v9})
Rvhi vhi_src vhi_l 0.5
Lvhi vhi_l vhi 1n
Vvlo vlo_src 0 pwl(0 {v9-d4} 50n {v9-d4} {50n+tedge} {v9-d4+step} 150n {v9-d4+step} {150n+tedge} {v9-d4})
Rvlo vlo_src vlo_l 0.5
Lvlo vlo_l vlo 1n
Vv7 v7_src 0 pwl(0 {v9-d7} 50n {v9-d7} {50n+tedge} {v9-d7+step} 150n {v9-d7+step} {150n+tedge} {v9-d7})
Rv7 v7_src v7_l 0.5
Lv7 v7_l v7 1n

* Bias on, pulses held low
Iref1 vdd iref1 10u
Iref2 vdd iref2 10u
Iref3 vdd iref3 10u
Iref4 vdd iref4 10u
Vpulse pulse_src 0 0
Rpulse pulse_src pulse 50

* DEVICES UNDER TEST
* Both presets in both latch states: pair 0 rests (A_HI off, A_LO on), pair 1 is flipped.
x_hi0 pulse pulse iref1 vhi out_hi0 vhi vlo vdd 0 ps_ls_top
x_lo0 pulse pulse iref2 vlo out_lo0 vhi vlo vdd 0 ps_ls_top
x_hi1 pulse pulse iref3 vhi out_hi1 vhi vlo vdd 0 ps_ls_top
x_lo1 pulse pulse iref4 vlo out_lo1 vhi vlo vdd 0 ps_ls_top
.ic v(x_hi0.q)={v9-d4} v(x_hi0.qb)={v9} v(x_lo0.q)={v9} v(x_lo0.qb)={v9-d4}
.ic v(x_hi1.q)={v9} v(x_hi1.qb)={v9-d4} v(x_lo1.q)={v9-d4} v(x_lo1.qb)={v9}

* LOADS
* The output stages, each side on the transducer's clamped capacitance to v7
xload0 out_hi0 out_lo0 outa0 vhi v7 v7 vhi 0 ps_sw_a
xload1 out_hi1 out_lo1 outa1 vhi v7 v7 vhi 0 ps_sw_a
Ctr0 outa0 v7 20p
Ctr1 outa1 v7 20p

.control
save v(vhi) v(vlo)
save v(x_hi0.q) v(x_hi0.qb) v(x_lo0.q) v(x_lo0.qb) v(x_hi1.q) v(x_hi1.qb) v(x_lo1.q) v(x_lo1.qb)
save v(x_hi0.sn) v(x_hi0.rn) v(x_lo0.sn) v(x_lo0.rn) v(x_hi1.sn) v(x_hi1.rn) v(x_lo1.sn) v(x_lo1.rn)

set hold = 0
set beyond = 0
set failed = 0

foreach r 0.25 0.5 1 2 4 8 16
  if $failed = 0
    alterparam rate = $r
    reset
    * Without a largest step, ngspice held every step to the 10 ps print step.
    tran 10p 250n 0 50p

    * STATES
    * Each latch must end where it started: q - qb keeps its sign
    let d_hi0 = v(x_hi0.q) - v(x_hi0.qb)
    let d_lo0 = v(x_lo0.q) - v(x_lo0.qb)
    let d_hi1 = v(x_hi1.q) - v(x_hi1.qb)
    let d_lo1 = v(x_lo1.q) - v(x_lo1.qb)
    meas tran e_hi0 find d_hi0 at=245n
    meas tran e_lo0 find d_lo0 at=245n
    meas tran e_hi1 find d_hi1 at=245n
    meas tran e_lo1 find d_lo1 at=245n
    let held = 1
    if e_hi0 > 0
      let held = 0
    end
    if e_lo0 < 0
      let held = 0
    end
    if e_hi1 < 0
      let held = 0
    end
    if e_lo1 > 0
      let held = 0
    end

    * EXCURSIONS
    * Each latch node's distance beyond vhi or below vlo
    let x = v(x_hi0.q) - v(vhi)
    foreach node x_hi0.q x_hi0.qb x_lo0.q x_lo0.qb x_hi1.q x_hi1.qb x_lo1.q x_lo1.qb x_hi0.sn x_hi0.rn x_lo0.sn x_lo0.rn x_hi1.sn x_hi1.rn x_lo1.sn x_lo1.rn
      let x = max(x, v($node) - v(vhi))
      let x = max(x, v(vlo) - v($node))
    end
    meas tran x_max max x from=40n

    if held = 1
      set hold = $r
      if x_max > $beyond
        set beyond = "$&x_max"
      end
    else
      set failed = 1
      echo "latch flipped at $r V/ns"
    end
  end
end

echo "cm_hold_vns = $hold"
echo "cm_node_beyond_v = $beyond"
.endc

.end
