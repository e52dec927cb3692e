v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input inverter on vdd} 160 -400 0 0 0.2 0.2 {}
T {cross-coupled shifter} 360 -400 0 0 0.2 0.2 {}
T {weak loads, so the pull-downs flip them with 1.62 V of gate drive at ss -40 C} 360 -380 0 0 0.2 0.2 {}
T {5 V NMOS at L 1 for sleep leakage under 1 nA at ff 105 C} 360 -360 0 0 0.2 0.2 {}
T {buffer} 760 -400 0 0 0.2 0.2 {}
T {last stage sized for the 400 um B_LO gate} 1160 -380 0 0 0.2 0.2 {}
C {devices/ipin.sym} 60 -560 0 0 {name=p1 lab=in}
C {devices/opin.sym} 60 -540 0 0 {name=p2 lab=out}
C {devices/iopin.sym} 60 -520 0 0 {name=p3 lab=v5}
C {devices/iopin.sym} 60 -500 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 60 -480 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -300 0 0 {name=M1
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=M2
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
W=8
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
W=8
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
W=20
nf=2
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
C {devices/lab_pin.sym} 180 -300 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l4 lab=inb}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l5 lab=inb}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l8 lab=vss}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l9 lab=v5}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l10 lab=n2}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l11 lab=v5}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l12 lab=n1}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l13 lab=n1}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l14 lab=in}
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
