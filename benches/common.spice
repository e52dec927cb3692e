* Bench parts shared by the macro benches

* Rail feed from a stiff source: board and bond wire
.subckt rail_feed source pin
rfeed source mid 0.5
lfeed mid pin 1n
.ends rail_feed

* Transducer bench model: 5 MHz, Q 5
.subckt transducer a b
cclamped a b 20p
cmotion a motion_c 4p
lmotion motion_c motion_l 253u
rmotion motion_l b 1.59k
.ends transducer
