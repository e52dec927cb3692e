v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input inverter on vdd} 160 -400 0 0 0.2 0.2 {}
T {R1 and the input gates slow the edge of the kit buffer, so the
input NMOS and the inverter no longer kick n1, n2 and inb past the rails} 40 -200 0 0 0.2 0.2 {}
T {L 0.15 keeps the channel charge of the inverter small} 160 -380 0 0 0.2 0.2 {}
T {cross-coupled shifter} 360 -400 0 0 0.2 0.2 {}
T {M15 and M16 hold the low node, which was left floating while the input NMOS
turned off and was pulled 0.5 V below ground} 460 -140 0 0 0.2 0.2 {}
T {input NMOS W 16 against loads of W 1, because vdd alone drives their gates
against v5 on the loads: written down to vdd 1.45 V with v5 at 5.5 V} 360 -380 0 0 0.2 0.2 {}
T {5 V NMOS at L 1 for sleep leakage near 1 nA at ff 105 C} 360 -340 0 0 0.2 0.2 {}
T {buffer} 760 -400 0 0 0.2 0.2 {}
T {PMOS W 12 slows the make edge of the switch gate, so side B moves near side A's rate
and the 600 um B_LO gate still rises within 2.5 ns at ss 105 C} 1160 -380 0 0 0.2 0.2 {}
C {devices/ipin.sym} 60 -560 0 0 {name=p1 lab=in}
C {devices/opin.sym} 60 -540 0 0 {name=p2 lab=out}
C {devices/iopin.sym} 60 -520 0 0 {name=p3 lab=v5}
C {devices/iopin.sym} 60 -500 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 60 -480 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -300 0 0 {name=M1
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=M2
L=0.15
W=0.5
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -300 0 0 {name=M3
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -100 0 0 {name=M4
L=1
W=16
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -300 0 0 {name=M5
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -100 0 0 {name=M6
L=1
W=16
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -300 0 0 {name=M7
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -100 0 0 {name=M8
L=1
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -300 0 0 {name=M9
L=0.5
W=6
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -100 0 0 {name=M10
L=1
W=4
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -300 0 0 {name=M11
L=0.5
W=12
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -100 0 0 {name=M12
L=1
W=16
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
C {devices/lab_pin.sym} 220 -330 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l2 lab=ins}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l4 lab=inb}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l5 lab=inb}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l6 lab=ins}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l8 lab=vss}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l9 lab=v5}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l10 lab=n2}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l11 lab=v5}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l12 lab=n1}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l13 lab=n1}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l14 lab=ins}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l16 lab=vss}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l17 lab=v5}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l18 lab=n1}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l19 lab=v5}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l20 lab=n2}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l21 lab=n2}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l22 lab=inb}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l24 lab=vss}
C {devices/lab_pin.sym} 820 -330 0 0 {name=l25 lab=v5}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l26 lab=n1}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l27 lab=v5}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l28 lab=b1}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l29 lab=b1}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l30 lab=n1}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l32 lab=vss}
C {devices/lab_pin.sym} 1020 -330 0 0 {name=l33 lab=v5}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l34 lab=b1}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l35 lab=v5}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=l36 lab=b2}
C {devices/lab_pin.sym} 1020 -130 0 0 {name=l37 lab=b2}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l38 lab=b1}
C {devices/lab_pin.sym} 1020 -100 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1020 -70 0 0 {name=l40 lab=vss}
C {devices/lab_pin.sym} 1220 -330 0 0 {name=l41 lab=v5}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l42 lab=b2}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l43 lab=v5}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l44 lab=out}
C {devices/lab_pin.sym} 1220 -130 0 0 {name=l45 lab=out}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l46 lab=b2}
C {devices/lab_pin.sym} 1220 -100 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1220 -70 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 -200 0 0 {name=M15
L=1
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
C {devices/lab_pin.sym} 520 -230 0 0 {name=l57 lab=n1}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l58 lab=n2}
C {devices/lab_pin.sym} 520 -200 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 520 -170 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -200 0 0 {name=M16
L=1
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
C {devices/lab_pin.sym} 720 -230 0 0 {name=l61 lab=n2}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l62 lab=n1}
C {devices/lab_pin.sym} 720 -200 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 720 -170 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 100 -250 0 0 {name=R1
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 -280 0 0 {name=l65 lab=in}
C {devices/lab_pin.sym} 100 -220 0 0 {name=l66 lab=ins}
C {devices/lab_pin.sym} 80 -250 0 0 {name=l67 lab=vss}
