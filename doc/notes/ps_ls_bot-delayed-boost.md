# ps_ls_bot: weak make edge with a delayed strong pull-up

Side B still moves faster than side A, and the burst bench at tt gives held_a_v = 0.85 V against 0.5 V. We tried a split last stage: a weak PMOS (W 5) driven by b2, and a strong PMOS (W 12) whose gate is a copy of b2 that rises fast and falls through a weak NMOS (W 1, L 4) into a 5 by 5 um MIM capacitor, so the strong device only finishes the edge.

In the switches bench this slowed outb to 1.79 V/ns rising and 1.89 V/ns falling at tt, with the B_LO gate rising in 2.12 ns. At ss_hot the gate took 2.97 ns, past the 2.5 ns budget, because the delay of the strong device grows with the weak NMOS while the Miller plateau grows with it. A longer delay (8 by 8 um) gave 1.57 and 1.73 V/ns at tt and already 2.84 ns on the gate. The change was not kept.

A fixed delay cannot follow the Miller plateau over the corners. The strong pull-up should be started by the end of the plateau itself, for example by a gate-voltage sense, and the weak phase should begin only once the gate has reached the switch threshold.
