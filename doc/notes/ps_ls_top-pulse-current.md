# ps_ls_top: mirror pulse current above twice nominal

The mirror's own pulse current is read through a 20 Ohm local-interconnect resistor from the common source net msrc to vss, which carries only iref at rest and so calibrates itself in the testbench. In the ls_top testbench at ff_hot with the nominal 10 uA bias it reads 450 uA as the set pulse takes sn through mid-rail, against 200 uA for the 1:20 ratio.

The cause is the mirror gate. Between pulses the cascode is off and the output device is in triode with its drain near zero. When the cascode turns on, mset rises to about 0.7 V in 0.1 ns, and the gate-drain overlap and the loss of channel charge of the 80 um output device lift the shared gate by about 50 mV, which the 4 um diode cannot pull back within the pulse. A 1 pF capacitor from the gate to vss, tried in a copy of the run, cut the lift only to about 22 mV, at an area the cell cannot afford.

The flip itself is not harmed, since the limiters stop the pulled node at its floor, but the current is outside the 100 to 400 uA that the project rows allow. A smaller output device at a higher overdrive, or a diode with more width, is the next thing to try.
