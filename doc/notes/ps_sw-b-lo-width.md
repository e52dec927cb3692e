# ps_sw: outb pulled below ground with B_LO at 100 um

With B_LO at 100 um the switches testbench gave outb_min_v = -0.51 V at ss_hot and -0.45 V at tt, past the -0.3 V allowed before the drain junction of the side B switches conducts into the substrate. B_LO measured 25.5 Ohm at ss_hot.

The dip comes on the high-to-low edge. A_LO pulls outa from 9 V to 7 V at about 1 V/ns while B_LO holds outb, and the 20 pF of the transducer pushes 20 to 30 mA through B_LO. The drop across B_LO and the ground strap then appears as a negative step on outb.

We widened B_LO to 400 um (40 fingers), which gives 6.1 Ohm at ss_hot and at most 6.1 Ohm at every corner. outb now stays above -0.18 V at all four corners.
