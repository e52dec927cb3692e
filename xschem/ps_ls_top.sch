v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -1400 0 0 {name=M0
L=1
W=0.55
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -1430 0 0 {name=l1 lab=iref}
C {devices/lab_pin.sym} 220 -1370 0 0 {name=l2 lab=msrc}
C {devices/lab_pin.sym} 180 -1400 0 0 {name=l3 lab=iref}
C {devices/lab_pin.sym} 220 -1400 0 0 {name=l4 lab=vss}
T {mirror diode, one 0.55/1 finger, 10 uA at 0.4 V overdrive, source on msrc to match} 140 -1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -1400 0 0 {name=M1
L=1
W=11
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -1430 0 0 {name=l5 lab=mset}
C {devices/lab_pin.sym} 620 -1370 0 0 {name=l6 lab=msrc}
C {devices/lab_pin.sym} 580 -1400 0 0 {name=l7 lab=iref}
C {devices/lab_pin.sym} 620 -1400 0 0 {name=l8 lab=vss}
T {1:20, 200 uA a pulse; strong inversion, so the pulse's gate lift moves it little} 540 -1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -1400 0 0 {name=M2
L=1
W=11
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -1430 0 0 {name=l9 lab=mclr}
C {devices/lab_pin.sym} 1020 -1370 0 0 {name=l10 lab=msrc}
C {devices/lab_pin.sym} 980 -1400 0 0 {name=l11 lab=iref}
C {devices/lab_pin.sym} 1020 -1400 0 0 {name=l12 lab=vss}
T {1:20, 200 uA a pulse; strong inversion, so the pulse's gate lift moves it little} 940 -1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -1400 0 0 {name=M3
L=0.5
W=12
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -1430 0 0 {name=l13 lab=dset}
C {devices/lab_pin.sym} 1420 -1370 0 0 {name=l14 lab=mset}
C {devices/lab_pin.sym} 1380 -1400 0 0 {name=l15 lab=set}
C {devices/lab_pin.sym} 1420 -1400 0 0 {name=l16 lab=vss}
T {cascode, 110 uA at 1.1 V over 0.3 V, ss -40 C} 1340 -1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -1400 0 0 {name=M4
L=0.5
W=12
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -1430 0 0 {name=l17 lab=dclr}
C {devices/lab_pin.sym} 1820 -1370 0 0 {name=l18 lab=mclr}
C {devices/lab_pin.sym} 1780 -1400 0 0 {name=l19 lab=clr}
C {devices/lab_pin.sym} 1820 -1400 0 0 {name=l20 lab=vss}
T {cascode, 110 uA at 1.1 V over 0.3 V, ss -40 C} 1740 -1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 -1400 0 0 {name=M5
L=0.5
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -1430 0 0 {name=l21 lab=sn}
C {devices/lab_pin.sym} 2220 -1370 0 0 {name=l22 lab=dset}
C {devices/lab_pin.sym} 2180 -1400 0 0 {name=l23 lab=vlo}
C {devices/lab_pin.sym} 2220 -1400 0 0 {name=l24 lab=vhi}
T {limiter, stops sn about 1.5 V above vlo} 2140 -1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -1180 0 0 {name=M6
L=0.5
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -1210 0 0 {name=l25 lab=rn}
C {devices/lab_pin.sym} 220 -1150 0 0 {name=l26 lab=dclr}
C {devices/lab_pin.sym} 180 -1180 0 0 {name=l27 lab=vlo}
C {devices/lab_pin.sym} 220 -1180 0 0 {name=l28 lab=vhi}
T {limiter, stops rn about 1.5 V above vlo} 140 -1135 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -1180 0 0 {name=M7
L=2
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -1210 0 0 {name=l29 lab=vhi}
C {devices/lab_pin.sym} 620 -1150 0 0 {name=l30 lab=sn}
C {devices/lab_pin.sym} 580 -1180 0 0 {name=l31 lab=vlo}
C {devices/lab_pin.sym} 620 -1180 0 0 {name=l32 lab=vhi}
T {pull-up, 25 uA at ss -40 C, well under 0.5x pulse} 540 -1135 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -1180 0 0 {name=M8
L=2
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -1210 0 0 {name=l33 lab=vhi}
C {devices/lab_pin.sym} 1020 -1150 0 0 {name=l34 lab=rn}
C {devices/lab_pin.sym} 980 -1180 0 0 {name=l35 lab=vlo}
C {devices/lab_pin.sym} 1020 -1180 0 0 {name=l36 lab=vhi}
T {pull-up, 25 uA at ss -40 C, well under 0.5x pulse} 940 -1135 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -1180 0 0 {name=M9
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -1210 0 0 {name=l37 lab=vhi}
C {devices/lab_pin.sym} 1420 -1150 0 0 {name=l38 lab=q}
C {devices/lab_pin.sym} 1380 -1180 0 0 {name=l39 lab=sn}
C {devices/lab_pin.sym} 1420 -1180 0 0 {name=l40 lab=vhi}
T {NAND pull-up, beats M11 with sn at its floor} 1340 -1135 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -1180 0 0 {name=M10
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -1210 0 0 {name=l41 lab=vhi}
C {devices/lab_pin.sym} 1820 -1150 0 0 {name=l42 lab=q}
C {devices/lab_pin.sym} 1780 -1180 0 0 {name=l43 lab=qb}
C {devices/lab_pin.sym} 1820 -1180 0 0 {name=l44 lab=vhi}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 -1180 0 0 {name=M11
L=0.5
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -1210 0 0 {name=l45 lab=q}
C {devices/lab_pin.sym} 2220 -1150 0 0 {name=l46 lab=nq}
C {devices/lab_pin.sym} 2180 -1180 0 0 {name=l47 lab=sn}
C {devices/lab_pin.sym} 2220 -1180 0 0 {name=l48 lab=vlo}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -960 0 0 {name=M12
L=0.5
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -990 0 0 {name=l49 lab=nq}
C {devices/lab_pin.sym} 220 -930 0 0 {name=l50 lab=vlo}
C {devices/lab_pin.sym} 180 -960 0 0 {name=l51 lab=qb}
C {devices/lab_pin.sym} 220 -960 0 0 {name=l52 lab=vlo}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -960 0 0 {name=M13
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -990 0 0 {name=l53 lab=vhi}
C {devices/lab_pin.sym} 620 -930 0 0 {name=l54 lab=qb}
C {devices/lab_pin.sym} 580 -960 0 0 {name=l55 lab=rn}
C {devices/lab_pin.sym} 620 -960 0 0 {name=l56 lab=vhi}
T {NAND pull-up, beats M15 with rn at its floor} 540 -915 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -960 0 0 {name=M14
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -990 0 0 {name=l57 lab=vhi}
C {devices/lab_pin.sym} 1020 -930 0 0 {name=l58 lab=qb}
C {devices/lab_pin.sym} 980 -960 0 0 {name=l59 lab=q}
C {devices/lab_pin.sym} 1020 -960 0 0 {name=l60 lab=vhi}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -960 0 0 {name=M15
L=0.5
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -990 0 0 {name=l61 lab=qb}
C {devices/lab_pin.sym} 1420 -930 0 0 {name=l62 lab=nqb}
C {devices/lab_pin.sym} 1380 -960 0 0 {name=l63 lab=rn}
C {devices/lab_pin.sym} 1420 -960 0 0 {name=l64 lab=vlo}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -960 0 0 {name=M16
L=0.5
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -990 0 0 {name=l65 lab=nqb}
C {devices/lab_pin.sym} 1820 -930 0 0 {name=l66 lab=vlo}
C {devices/lab_pin.sym} 1780 -960 0 0 {name=l67 lab=q}
C {devices/lab_pin.sym} 1820 -960 0 0 {name=l68 lab=vlo}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 -960 0 0 {name=M17
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -990 0 0 {name=l69 lab=vhi}
C {devices/lab_pin.sym} 2220 -930 0 0 {name=l70 lab=preb}
C {devices/lab_pin.sym} 2180 -960 0 0 {name=l71 lab=pre}
C {devices/lab_pin.sym} 2220 -960 0 0 {name=l72 lab=vhi}
T {wide, so preb is valid early in the ramp} 2140 -915 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -740 0 0 {name=M18
L=4
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -770 0 0 {name=l73 lab=preb}
C {devices/lab_pin.sym} 220 -710 0 0 {name=l74 lab=vlo}
C {devices/lab_pin.sym} 180 -740 0 0 {name=l75 lab=pre}
C {devices/lab_pin.sym} 220 -740 0 0 {name=l76 lab=vlo}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -740 0 0 {name=M19
L=0.5
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -770 0 0 {name=l77 lab=q}
C {devices/lab_pin.sym} 620 -710 0 0 {name=l78 lab=pq1}
C {devices/lab_pin.sym} 580 -740 0 0 {name=l79 lab=sn}
C {devices/lab_pin.sym} 620 -740 0 0 {name=l80 lab=vlo}
T {second pull-down on q when pre is high} 540 -695 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -740 0 0 {name=M20
L=0.5
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -770 0 0 {name=l81 lab=pq1}
C {devices/lab_pin.sym} 1020 -710 0 0 {name=l82 lab=pq2}
C {devices/lab_pin.sym} 980 -740 0 0 {name=l83 lab=qb}
C {devices/lab_pin.sym} 1020 -740 0 0 {name=l84 lab=vlo}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -740 0 0 {name=M21
L=0.5
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -770 0 0 {name=l85 lab=pq2}
C {devices/lab_pin.sym} 1420 -710 0 0 {name=l86 lab=vlo}
C {devices/lab_pin.sym} 1380 -740 0 0 {name=l87 lab=pre}
C {devices/lab_pin.sym} 1420 -740 0 0 {name=l88 lab=vlo}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -740 0 0 {name=M22
L=0.5
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -770 0 0 {name=l89 lab=qb}
C {devices/lab_pin.sym} 1820 -710 0 0 {name=l90 lab=pb1}
C {devices/lab_pin.sym} 1780 -740 0 0 {name=l91 lab=rn}
C {devices/lab_pin.sym} 1820 -740 0 0 {name=l92 lab=vlo}
T {second pull-down on qb when pre is low} 1740 -695 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 -740 0 0 {name=M23
L=0.5
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -770 0 0 {name=l93 lab=pb1}
C {devices/lab_pin.sym} 2220 -710 0 0 {name=l94 lab=pb2}
C {devices/lab_pin.sym} 2180 -740 0 0 {name=l95 lab=q}
C {devices/lab_pin.sym} 2220 -740 0 0 {name=l96 lab=vlo}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -520 0 0 {name=M24
L=0.5
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -550 0 0 {name=l97 lab=pb2}
C {devices/lab_pin.sym} 220 -490 0 0 {name=l98 lab=vlo}
C {devices/lab_pin.sym} 180 -520 0 0 {name=l99 lab=preb}
C {devices/lab_pin.sym} 220 -520 0 0 {name=l100 lab=vlo}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -520 0 0 {name=M25
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -550 0 0 {name=l101 lab=vhi}
C {devices/lab_pin.sym} 620 -490 0 0 {name=l102 lab=qd}
C {devices/lab_pin.sym} 580 -520 0 0 {name=l103 lab=q}
C {devices/lab_pin.sym} 620 -520 0 0 {name=l104 lab=vhi}
T {dummy load, matches M27 and M28 on qb} 540 -475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -520 0 0 {name=M26
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -550 0 0 {name=l105 lab=qd}
C {devices/lab_pin.sym} 1020 -490 0 0 {name=l106 lab=vlo}
C {devices/lab_pin.sym} 980 -520 0 0 {name=l107 lab=q}
C {devices/lab_pin.sym} 1020 -520 0 0 {name=l108 lab=vlo}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -520 0 0 {name=M27
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -550 0 0 {name=l109 lab=vhi}
C {devices/lab_pin.sym} 1420 -490 0 0 {name=l110 lab=g}
C {devices/lab_pin.sym} 1380 -520 0 0 {name=l111 lab=qb}
C {devices/lab_pin.sym} 1420 -520 0 0 {name=l112 lab=vhi}
T {predriver} 1340 -475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -520 0 0 {name=M28
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -550 0 0 {name=l113 lab=g}
C {devices/lab_pin.sym} 1820 -490 0 0 {name=l114 lab=vlo}
C {devices/lab_pin.sym} 1780 -520 0 0 {name=l115 lab=qb}
C {devices/lab_pin.sym} 1820 -520 0 0 {name=l116 lab=vlo}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 -520 0 0 {name=M29
L=0.5
W=24
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -550 0 0 {name=l117 lab=vhi}
C {devices/lab_pin.sym} 2220 -490 0 0 {name=l118 lab=out}
C {devices/lab_pin.sym} 2180 -520 0 0 {name=l119 lab=g}
C {devices/lab_pin.sym} 2220 -520 0 0 {name=l120 lab=vhi}
T {rise about 1 ns into 800 um, slow enough to hold outb} 2140 -475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -300 0 0 {name=M30
L=0.5
W=12
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l121 lab=out}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l122 lab=vlo}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l123 lab=g}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l124 lab=vlo}
T {fall about 1 ns into 800 um, slow enough to hold outb} 140 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -80 0 0 {name=C1 model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -110 0 0 {name=l125 lab=qb}
C {devices/lab_pin.sym} 200 -50 0 0 {name=l126 lab=mid}
T {preset, 9 x 9 um: 84 fF in series with C2 keeps the preset's margin, and each unit holds half of vhi - vlo} 140 -35 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -80 0 0 {name=C2 model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -110 0 0 {name=l157 lab=mid}
C {devices/lab_pin.sym} 600 -50 0 0 {name=l158 lab=pre}
T {preset, as C1} 540 -35 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 -80 0 0 {name=R2
L=267
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 -110 0 0 {name=l159 lab=qb}
C {devices/lab_pin.sym} 1000 -50 0 0 {name=l160 lab=mid}
C {devices/lab_pin.sym} 980 -80 0 0 {name=l161 lab=vss}
T {balances C1 and C2, 270 kOhm: holds mid at (qb + pre) / 2 in DC, and carries current only while the latch is against its preset} 940 -35 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 -80 0 0 {name=R3
L=267
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 -110 0 0 {name=l162 lab=mid}
C {devices/lab_pin.sym} 1400 -50 0 0 {name=l163 lab=pre}
C {devices/lab_pin.sym} 1380 -80 0 0 {name=l164 lab=vss}
T {balances C1 and C2, as R2} 1340 -35 0 0 0.2 0.2 {}
T {The p-well to deep n-well and deep n-well to substrate junctions are in the analog upper level, at drawn size} 140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_l1.sym} 2600 -1400 0 0 {name=R1 W=1 L=1.6 model=res_generic_l1 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 -1430 0 0 {name=l139 lab=msrc}
C {devices/lab_pin.sym} 2600 -1370 0 0 {name=l140 lab=vss}
T {about 20 Ohm sense, the bench reads msrc} 2540 -1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -300 0 0 {name=M31
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l141 lab=vlo}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l142 lab=q}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l143 lab=vlo}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l144 lab=vlo}
T {clamp, diode from vlo, q a threshold below} 540 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -300 0 0 {name=M32
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -330 0 0 {name=l145 lab=vlo}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=l146 lab=qb}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l147 lab=vlo}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l148 lab=vlo}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -300 0 0 {name=M33
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -330 0 0 {name=l149 lab=vhi}
C {devices/lab_pin.sym} 1420 -270 0 0 {name=l150 lab=q}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l151 lab=vhi}
C {devices/lab_pin.sym} 1420 -300 0 0 {name=l152 lab=vhi}
T {clamp, diode to vhi, q a threshold above} 1340 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -300 0 0 {name=M34
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -330 0 0 {name=l153 lab=vhi}
C {devices/lab_pin.sym} 1820 -270 0 0 {name=l154 lab=qb}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l155 lab=vhi}
C {devices/lab_pin.sym} 1820 -300 0 0 {name=l156 lab=vhi}
C {devices/ipin.sym} 50 -1700 0 0 {name=p1 lab=set}
C {devices/ipin.sym} 50 -1680 0 0 {name=p2 lab=clr}
C {devices/ipin.sym} 50 -1660 0 0 {name=p3 lab=iref}
C {devices/ipin.sym} 50 -1640 0 0 {name=p4 lab=pre}
C {devices/opin.sym} 50 -1620 0 0 {name=p5 lab=out}
C {devices/iopin.sym} 50 -1600 0 0 {name=p6 lab=vhi}
C {devices/iopin.sym} 50 -1580 0 0 {name=p7 lab=vlo}
C {devices/iopin.sym} 50 -1560 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} 50 -1540 0 0 {name=p9 lab=vss}
