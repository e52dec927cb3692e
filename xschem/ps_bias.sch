v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CORE} 180 -760 0 0 0.3 0.3 {}
T {OUTPUTS} 580 -760 0 0 0.3 0.3 {}
T {W/L 20 keeps Vsg near 1.2 V at ss cold} 240 -680 0 0 0.2 0.2 {}
T {L 1 for output resistance} 640 -680 0 0 0.2 0.2 {}
T {four times MN1} 440 -260 0 0 0.2 0.2 {}
T {about 8.6 kOhm for 10 uA at tt} 620 -260 0 0 0.2 0.2 {}
T {one tenth copy of the core current} 1240 -540 0 0 0.2 0.2 {}
T {L 1 holds the kick near 10 uA} 1640 -380 0 0 0.2 0.2 {}
T {C1 holds sense while it floats after en rises} 1320 -450 0 0 0.2 0.2 {}
T {C3, C4: 0.2 pF each, with the 41 mirror gates of a top shifter, hold iref0 and iref1 at enable; more slows the start-up} 540 -380 0 0 0.2 0.2 {}
T {R3 and C2 delay MPK2's turn-off by about 2 ns, so inject stays tied to nbias
while MNR pulls sense down at sleep entry} 1840 -380 0 0 0.2 0.2 {}
T {Sense is cleared while en is low, charged by MPS once the core runs, and
holds MPK1 off from then on, so start-up draws nothing after start.} 1180 -200 0 0 0.2 0.2 {}
T {POWER-DOWN} 980 -760 0 0 0.3 0.3 {}
T {R2 slows the enable edge and the inverter runs at L 0.15,
so en_n no longer overshoots the rails on the edge} 1040 -900 0 0 0.2 0.2 {}
T {START-UP} 1180 -760 0 0 0.3 0.3 {}
T {C8, 3 by 3 um, takes the channel charge that MNL gives ndis as vdd ramps
with both devices off, and holds ndis below 0.7 V even in a 1 ns ramp} 1040 -90 0 0 0.2 0.2 {}
C {devices/ipin.sym} 50 -900 0 0 {name=p1 lab=en}
C {devices/opin.sym} 50 -880 0 0 {name=p2 lab=iref0}
C {devices/opin.sym} 50 -860 0 0 {name=p3 lab=iref1}
C {devices/iopin.sym} 50 -840 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 50 -820 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -600 0 0 {name=MP1
L=1
W=20
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -630 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 220 -600 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l3 lab=pbias}
C {devices/lab_pin.sym} 220 -570 0 0 {name=l4 lab=nbias}
C {sky130_fd_pr/pfet_01v8.sym} 400 -600 0 0 {name=MP2
L=1
W=20
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -630 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 420 -600 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l7 lab=pbias}
C {devices/lab_pin.sym} 420 -570 0 0 {name=l8 lab=pbias}
C {sky130_fd_pr/pfet_01v8.sym} 600 -600 0 0 {name=MP3
L=1
W=20
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -630 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 620 -600 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l11 lab=pbias}
C {devices/lab_pin.sym} 620 -570 0 0 {name=l12 lab=iref0}
C {sky130_fd_pr/pfet_01v8.sym} 800 -600 0 0 {name=MP4
L=1
W=20
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -630 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 820 -600 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l15 lab=pbias}
C {devices/lab_pin.sym} 820 -570 0 0 {name=l16 lab=iref1}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=MN1
L=2
W=4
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
C {devices/lab_pin.sym} 220 -330 0 0 {name=l17 lab=nbias}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l18 lab=nbias}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=MN2
L=2
W=16
nf=4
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
C {devices/lab_pin.sym} 420 -330 0 0 {name=l21 lab=pbias}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l22 lab=nbias}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l24 lab=rtop}
C {sky130_fd_pr/res_high_po.sym} 600 -300 0 0 {name=R1
W=1.41
L=36
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -330 0 0 {name=l25 lab=rtop}
C {devices/lab_pin.sym} 600 -270 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -600 0 0 {name=MPD
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -630 0 0 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 1020 -600 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 980 -600 0 0 {name=l30 lab=en_p}
C {devices/lab_pin.sym} 1020 -570 0 0 {name=l31 lab=pbias}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -300 0 0 {name=MND
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 1020 -330 0 0 {name=l32 lab=nbias}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l33 lab=en_k}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=l35 lab=ndis}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -600 0 0 {name=MPI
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -630 0 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 1420 -600 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1380 -600 0 0 {name=l38 lab=ens}
C {devices/lab_pin.sym} 1420 -570 0 0 {name=l39 lab=en_n}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -300 0 0 {name=MNI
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
C {devices/lab_pin.sym} 1420 -330 0 0 {name=l40 lab=en_n}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l41 lab=ens}
C {devices/lab_pin.sym} 1420 -300 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 1420 -270 0 0 {name=l43 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -600 0 0 {name=MPS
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -630 0 0 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 1220 -600 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l46 lab=pbias}
C {devices/lab_pin.sym} 1220 -570 0 0 {name=l47 lab=sense}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -300 0 0 {name=MNR
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 1220 -330 0 0 {name=l48 lab=sense}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l49 lab=en_k}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -600 0 0 {name=MPK1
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -630 0 0 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 1620 -600 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1580 -600 0 0 {name=l54 lab=sense}
C {devices/lab_pin.sym} 1620 -570 0 0 {name=l55 lab=inject}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -450 0 0 {name=MPK2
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -480 0 0 {name=l56 lab=inject}
C {devices/lab_pin.sym} 1620 -450 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1580 -450 0 0 {name=l58 lab=en_k}
C {devices/lab_pin.sym} 1620 -420 0 0 {name=l59 lab=nbias}
C {sky130_fd_pr/res_high_po.sym} 1000 -900 0 0 {name=R2
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 -930 0 0 {name=l68 lab=en}
C {devices/lab_pin.sym} 1000 -870 0 0 {name=l69 lab=ens}
C {devices/lab_pin.sym} 980 -900 0 0 {name=l70 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -450 0 0 {name=C1
W=6
L=6
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 -480 0 0 {name=l71 lab=sense}
C {devices/lab_pin.sym} 1300 -420 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 -450 0 0 {name=R3
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 -480 0 0 {name=l60 lab=en_n}
C {devices/lab_pin.sym} 1800 -420 0 0 {name=l61 lab=en_k}
C {devices/lab_pin.sym} 1780 -450 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -450 0 0 {name=C2
W=5
L=5
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 -480 0 0 {name=l63 lab=en_k}
C {devices/lab_pin.sym} 1900 -420 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -450 0 0 {name=C3
W=10
L=10
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 600 -480 0 0 {name=lC3a lab=iref0}
C {devices/lab_pin.sym} 600 -420 0 0 {name=lC3b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -450 0 0 {name=C4
W=10
L=10
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 800 -480 0 0 {name=lC4a lab=iref1}
C {devices/lab_pin.sym} 800 -420 0 0 {name=lC4b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -300 0 0 {name=MNS
L=8
W=0.42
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
C {devices/lab_pin.sym} 1320 -330 0 0 {name=l80 lab=sense}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l81 lab=nbias}
C {devices/lab_pin.sym} 1320 -300 0 0 {name=l82 lab=vss}
C {devices/lab_pin.sym} 1320 -270 0 0 {name=l83 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 -1050 0 0 {name=R4
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 -1080 0 0 {name=l84 lab=ens}
C {devices/lab_pin.sym} 1000 -1020 0 0 {name=l85 lab=en_p}
C {devices/lab_pin.sym} 980 -1050 0 0 {name=l86 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -1050 0 0 {name=C6
W=12
L=12
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 -1080 0 0 {name=lC6a lab=en_p}
C {devices/lab_pin.sym} 1100 -1020 0 0 {name=lC6b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -150 0 0 {name=MNL
L=8
W=0.42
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
C {devices/lab_pin.sym} 1020 -180 0 0 {name=l87 lab=ndis}
C {devices/lab_pin.sym} 980 -150 0 0 {name=l88 lab=vdd}
C {devices/lab_pin.sym} 1020 -150 0 0 {name=l89 lab=vss}
C {devices/lab_pin.sym} 1020 -120 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -900 0 0 {name=C7
W=5
L=5
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 -930 0 0 {name=lC7a lab=ens}
C {devices/lab_pin.sym} 1100 -870 0 0 {name=lC7b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -150 0 0 {name=C8
W=3
L=3
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 -180 0 0 {name=lC8a lab=ndis}
C {devices/lab_pin.sym} 1100 -120 0 0 {name=lC8b lab=vss}
