* Bench parts shared by the macro benches

* Rail feed from a stiff source: board and bond wire
.subckt rail_feed source pin
rfeed source mid 0.5
lfeed mid pin 1n
.ends rail_feed

* Logic supply feed: board and bond wire, damped
* Undamped, the bond wire rings with the 20 pF of on-chip decoupling on vdd at 1.1 GHz with a Q
* of 14, which is not how a board's logic supply behaves and sets a 60 ps step in every macro
* bench. The loss of the board's supply filter and decoupling is taken as 10 Ohm across the bond
* wire, about its characteristic impedance with the decoupling: a Q of 1.3, with the DC drop left
* at 0.5 Ohm.
.subckt logic_feed source pin
rfeed source mid 0.5
lfeed mid pin 1n
rdamp mid pin 10
.ends logic_feed

* Transducer bench model: 5 MHz, Q 5
.subckt transducer a b
cclamped a b 20p
cmotion a motion_c 4p
lmotion motion_c motion_l 253u
rmotion motion_l b 1.59k
.ends transducer
