ps_bias with vdd ramping up and down, bias disabled

* SUPPLY
* ramp, set by --at ramp=T and given no default here, is the time of each vdd edge: up from
* 10 ns, down from 1 us.
vvdd vdd_source 0 pwl(0 0 10n 0 {10n+ramp} {vdd} 1u {vdd} {1u+ramp} 0)
lvdd vdd_source vdd_feed 1n
rvdd vdd_feed vdd 0.5

* CELL
* en is held low, as the sequencer holds bias_en through a power-up with rst_n low.
ven en 0 0
x1 en iref0 iref1 vdd 0 ps_bias

* LOADS
* A top shifter's mirror input on each output, as in the bias bench
vm0 iref0 load0 0
xmload0 load0 load0 0 0 sky130_fd_pr__nfet_01v8 L=1 W=0.55 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nrd=0.527 nrs=0.527 sa=0 sb=0 sd=0
xmgate0 0 load0 0 0 sky130_fd_pr__nfet_01v8 L=1 W=22 nf=40 ad=3.19 as=3.35 pd=33.6 ps=35.28 nrd=0.0132 nrs=0.0132 sa=0 sb=0 sd=0
vm1 iref1 load1 0
xmload1 load1 load1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=0.55 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nrd=0.527 nrs=0.527 sa=0 sb=0 sd=0
xmgate1 0 load1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=22 nf=40 ad=3.19 as=3.35 pd=33.6 ps=35.28 nrd=0.0132 nrs=0.0132 sa=0 sb=0 sd=0
cw0 iref0 0 20f
cw1 iref1 0 20f

.options method=gear
.save v(vdd) v(iref0) v(iref1) v(x1.ens) v(x1.en_n) v(x1.en_k) v(x1.pbias) v(x1.nbias) v(x1.rtop)
+ v(x1.sense) v(x1.inject) v(x1.en_p) v(x1.ndis)

.control
tran 0.05n 2.2u 0 0.5n

* STRESS
* Every terminal pair of every thin-oxide device of the cell, as in the bias bench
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
let ndis_high_v = vecmax(ndis)
let ndis_low_v = -vecmin(ndis)
let vdd_peak_v = vecmax(vd)

echo "thin_stress_v = $&thin_stress_v"
echo "ndis_high_v = $&ndis_high_v"
echo "ndis_low_v = $&ndis_low_v"
echo "vdd_peak_v = $&vdd_peak_v"
.endc

.end
