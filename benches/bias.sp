ps_bias start-up and power-down

* SUPPLY
vvdd vdd_source 0 {vdd}
lvdd vdd_source vdd_feed 1n
rvdd vdd_feed vdd 0.5

* ENABLE
ven en_source 0 pwl(0 0 200n 0 200.2n {vdd} 1500.2n {vdd} 1500.4n 0)
ren en_source en 50

* CELL
x1 en iref0 iref1 vdd 0 ps_bias

* LOADS
* Each load stands in for a top shifter's mirror input: the diode-connected 0.55/1 um
* finger of ps_ls_top, and the gates of its 40 output fingers (drains and sources at
* ground, as between pulses). The shifter cell itself is tested in its own benches.
vm0 iref0 load0 0
xmload0 load0 load0 0 0 sky130_fd_pr__nfet_01v8 L=1 W=0.55 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nrd=0.527 nrs=0.527 sa=0 sb=0 sd=0
xmgate0 0 load0 0 0 sky130_fd_pr__nfet_01v8 L=1 W=22 nf=40 ad=3.19 as=3.35 pd=33.6 ps=35.28 nrd=0.0132 nrs=0.0132 sa=0 sb=0 sd=0
vm1 iref1 load1 0
xmload1 load1 load1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=0.55 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nrd=0.527 nrs=0.527 sa=0 sb=0 sd=0
xmgate1 0 load1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=22 nf=40 ad=3.19 as=3.35 pd=33.6 ps=35.28 nrd=0.0132 nrs=0.0132 sa=0 sb=0 sd=0
* Wiring from the bias to each shifter, as in ps_analog
cw0 iref0 0 20f
cw1 iref1 0 20f

* Trapezoidal steps ring on the 1 nH supply feed and put about 30 nA of
* numerical noise on the vdd current, so Gear integration is used.
.options method=gear
.save v(en) i(vm0) i(vm1) i(vvdd) v(vdd) v(iref0) v(iref1)
+ v(x1.ens) v(x1.en_n) v(x1.en_k) v(x1.pbias) v(x1.nbias) v(x1.rtop) v(x1.sense) v(x1.inject) v(x1.en_p) v(x1.ndis)

.control
tran 0.2n 2000.4n 0 1n
write bias.raw time i(vm0) i(vm1) v(en) i(vvdd) v(vdd) v(x1.ens) v(x1.en_n) v(x1.en_k) v(x1.pbias) v(x1.nbias) v(x1.rtop) v(x1.sense) v(x1.inject) v(x1.en_p) v(x1.ndis) v(iref0) v(iref1)

* ENABLE EDGES
let index = vector(length(time))
let high = v(en) gt (vecmax(v(en)) / 2)
let first_high = vecmin(high * index + (1 - high) * length(time))
let last_high = vecmax(high * index)
let ton = time[first_high]
let toff = time[last_high]
let last_full = vecmax((time le (toff - 1n)) * index)

* SETTLING
* The final current is taken 1 ns before the falling edge, because the
* edge couples straight into the outputs.
* A reference that never starts reports the whole on time.
let iref0 = i(vm0)
let final = iref0[last_full]
let outside = (abs(iref0 - final) gt 0.02 * abs(final)) * (time ge ton) * (index le last_full)
let last_out = vecmax(outside * index)
let settle_ns = (time[last_out + 1] - ton) * 1e9
if abs(final) lt 2u
  let settle_ns = (toff - ton) * 1e9
end

* FIGURES
let iref_ua = abs(final) * 1e6
let iref1_ua = abs(i(vm1)[last_full]) * 1e6
* OFF CURRENT
let tail = time gt (time[length(time) - 1] - 100n)
let off_na = abs(mean(i(vvdd) * tail) / mean(tail)) * 1e9

* STRESS
* Every terminal pair of every thin-oxide device of the cell, over the whole record.
define pair(p, q) vecmax(abs(p - q))
define mos(d, g, s, b) max(max(max(pair(d, g), pair(d, s)), max(pair(d, b), pair(g, s))), max(pair(g, b), pair(s, b)))
let gnd = 0 * time
let vd = v(vdd)
let ens = v(x1.ens)
let en_n = v(x1.en_n)
let en_k = v(x1.en_k)
let pbias = v(x1.pbias)
let nbias = v(x1.nbias)
let rtop = v(x1.rtop)
let sense = v(x1.sense)
let inject = v(x1.inject)
let en_p = v(x1.en_p)
let ndis = v(x1.ndis)
let thin = mos(nbias, pbias, vd, vd)
let thin = max(thin, mos(pbias, pbias, vd, vd))
let thin = max(thin, mos(v(iref0), pbias, vd, vd))
let thin = max(thin, mos(v(iref1), pbias, vd, vd))
let thin = max(thin, mos(nbias, nbias, gnd, gnd))
let thin = max(thin, mos(pbias, nbias, rtop, gnd))
let thin = max(thin, mos(pbias, en_p, vd, vd))
let thin = max(thin, mos(nbias, en_k, ndis, gnd))
let thin = max(thin, mos(ndis, vd, gnd, gnd))
let thin = max(thin, mos(en_n, ens, vd, vd))
let thin = max(thin, mos(en_n, ens, gnd, gnd))
let thin = max(thin, mos(sense, pbias, vd, vd))
let thin = max(thin, mos(sense, en_k, gnd, gnd))
let thin = max(thin, mos(sense, nbias, gnd, gnd))
let thin = max(thin, mos(inject, sense, vd, vd))
let thin = max(thin, mos(nbias, en_k, inject, vd))
let thin_stress_v = thin
let lowest = min(min(min(min(vecmin(ens), vecmin(en_k)), min(vecmin(en_n), vecmin(pbias))), min(vecmin(nbias), vecmin(rtop))), min(min(vecmin(sense), vecmin(inject)), min(min(vecmin(v(iref0)), vecmin(v(iref1))), min(vecmin(en_p), vecmin(ndis)))))
let below_ground_v = max(0, -lowest)

echo "settle_ns = $&settle_ns"
echo "iref_ua = $&iref_ua"
echo "iref1_ua = $&iref1_ua"
echo "off_na = $&off_na"
echo "thin_stress_v = $&thin_stress_v"
echo "below_ground_v = $&below_ground_v"
.endc

.end
