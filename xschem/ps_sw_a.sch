v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {A_HI: 15 Ohm at ss 105 C, widened for 1 V/ns with 2 ns gate edges} 360 -340 0 0 0.2 0.2 {}
T {A_LO: 20 Ohm at ss 105 C with only 2.65 V drive} 360 -140 0 0 0.2 0.2 {}
T {bleeder, 3 kOhm} 560 -240 0 0 0.2 0.2 {}
T {body on nw, the resistor sits over the switch well} 560 -220 0 0 0.2 0.2 {}
C {devices/ipin.sym} 60 -460 0 0 {name=p1 lab=g_hi}
C {devices/ipin.sym} 60 -440 0 0 {name=p2 lab=g_lo}
C {devices/opin.sym} 60 -420 0 0 {name=p3 lab=out}
C {devices/iopin.sym} 60 -400 0 0 {name=p4 lab=s_hi}
C {devices/iopin.sym} 60 -380 0 0 {name=p5 lab=s_lo}
C {devices/iopin.sym} 60 -360 0 0 {name=p6 lab=rb}
C {devices/iopin.sym} 60 -340 0 0 {name=p7 lab=nw}
C {devices/iopin.sym} 60 -320 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -300 0 0 {name=M1
L=0.5
W=480
nf=48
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -100 0 0 {name=M2
L=0.5
W=800
nf=80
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
C {sky130_fd_pr/res_high_po.sym} 500 -200 0 0 {name=R1
W=2.85
L=25.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l1 lab=s_hi}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l2 lab=g_hi}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l3 lab=nw}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l4 lab=out}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l5 lab=s_lo}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l6 lab=g_lo}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l7 lab=nw}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l8 lab=out}
C {devices/lab_pin.sym} 500 -230 0 0 {name=l9 lab=out}
C {devices/lab_pin.sym} 500 -170 0 0 {name=l10 lab=rb}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l11 lab=nw}
