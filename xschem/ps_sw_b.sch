v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {B_HI at 500 um holds outb within 0.5 V while side A rises} 360 -340 0 0 0.2 0.2 {}
T {B_LO: about 4 Ohm at ss 105 C} 360 -140 0 0 0.2 0.2 {}
T {holds outb above -0.3 V while side A falls at 1.5 V/ns} 360 -120 0 0 0.2 0.2 {}
T {bleeder, 3 kOhm} 560 -240 0 0 0.2 0.2 {}
C {devices/ipin.sym} 60 -460 0 0 {name=p1 lab=g_hi}
C {devices/ipin.sym} 60 -440 0 0 {name=p2 lab=g_lo}
C {devices/opin.sym} 60 -420 0 0 {name=p3 lab=out}
C {devices/iopin.sym} 60 -400 0 0 {name=p4 lab=d_hi}
C {devices/iopin.sym} 60 -380 0 0 {name=p5 lab=s_lo}
C {devices/iopin.sym} 60 -360 0 0 {name=p6 lab=rb}
C {devices/iopin.sym} 60 -340 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -300 0 0 {name=M1
L=0.5
W=500
nf=50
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -100 0 0 {name=M2
L=0.5
W=600
nf=60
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
C {sky130_fd_pr/res_high_po.sym} 500 -200 0 0 {name=R1
W=2.85
L=25.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l1 lab=d_hi}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l2 lab=g_hi}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l4 lab=out}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l5 lab=out}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l6 lab=g_lo}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l8 lab=s_lo}
C {devices/lab_pin.sym} 500 -230 0 0 {name=l9 lab=out}
C {devices/lab_pin.sym} 500 -170 0 0 {name=l10 lab=rb}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l11 lab=vss}
