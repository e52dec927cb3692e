# ps_ls_top: mirror pulse current above twice nominal

The mirror's own pulse current is read through a 20 Ohm local-interconnect resistor from the common source net msrc to vss, which carries only iref at rest and so calibrates itself in the testbench. In the ls_top testbench at ff_hot with the nominal 10 uA bias it reads 450 uA as the set pulse takes sn through mid-rail, against 200 uA for the 1:20 ratio.

The cause is the mirror gate. Between pulses the cascode is off and the output device is in triode with its drain near zero. When the cascode turns on, mset rises to about 0.7 V in 0.1 ns, and the gate-drain overlap and the loss of channel charge of the 80 um output device lift the shared gate by about 50 mV, which the 4 um diode cannot pull back within the pulse. A 1 pF capacitor from the gate to vss, tried in a copy of the run, cut the lift only to about 22 mV, at an area the cell cannot afford.

The flip itself is not harmed, since the limiters stop the pulled node at its floor, but the current is outside the 100 to 400 uA that the project rows allow. A smaller output device at a higher overdrive, or a diode with more width, is the next thing to try.

## Fix: narrow mirror fingers in strong inversion

Second attempt. The mirror fingers went from 4/0.5 um to 0.55/1 um (W/L from 8 to 0.55), keeping 1 + 20 + 20 fingers and the common-centroid row. At 10 uA the diode now runs at about 0.4 V overdrive (operating point at tt: Vgs 1.01 V, Vth 0.60 V, Vdsat 0.32 V), so a gate lift of tens of mV moves the output current by a few tens of percent instead of a factor of two, and each output finger's drain overlap, which lifts the gate, is 7 times narrower.

Tried on the schematic in the ls_top testbench at ff_hot first (set pulse current at nominal bias): 450 uA with 4/0.5, 358 uA with 2/2, 359 uA with 1/2, 295 uA with 0.5/2, 301 uA with 0.55/2, 259 uA with 0.55/1, and 285 uA with 1/4, where 1/4 and 0.5/4 left the output in triode (the current hardly followed the bias from 0.5 to 2 times). 0.42 um fingers have no model bin at L 1. 0.55/2 was drawn first and met every row, but its row of 2.29 um finger pitch made the cell 161 um wide; 0.55/1 gives a lower current and a 1.29 um pitch.

Extracted cell, ls_top testbench (`signoff sim signoff/plate_swing.toml ls_top --corner C`), set and clear pulse current at nominal bias: 258 and 257 uA at tt, 216 and 228 uA at ss_hot, 222 and 237 uA at ss_cold, 308 and 288 uA at ff_hot, all within 100 to 400 uA. The set delay at ff_hot is 2.25 ns and the flip at half current at ss_hot 3.36 ns. The longer mirror row makes the cell 118 by 81.5 um (9632 um2) instead of 96.6 by 81.5 um (7878 um2).
