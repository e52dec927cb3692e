# ps_sw: A_LO too weak at the first-cut width

A_LO at the first-cut width of 600 um (L 0.5 um) measured 28.1 Ohm in the switches testbench at ss_hot, over the 25 Ohm limit for every switch at ss 105 C.

A_LO has its source on the 7 V rail and its gate at v4 when on, so it sees only d4 - d7 of gate drive, which is 2.65 V at ss_hot. Low mobility at 105 C and the slow process make this the weakest switch of the four.

We widened A_LO to 800 um (80 fingers). The same run now gives 20.4 Ohm at ss_hot and 14.4 Ohm at ss_cold.
