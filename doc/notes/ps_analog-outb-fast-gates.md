# ps_analog: outb below ground with the first top shifter buffer

The first whole-macro burst at tt gave an outb minimum of -0.34 V, past the project's -0.3 V row, although the switches testbench had shown -0.15 V with B_LO at 400 um. The dip came 2 ns into the first high-to-low edge, while A_LO pulled outa from 9 V to 7 V and B_LO held outb.

The first top shifter drove the A_LO gate with a 64 um and 32 um output stage, and outa fell at 2.25 V/ns. The switches testbench had used 2 ns gate edges, and the transducer current through B_LO is proportional to the slew of outa.

We cut the top output stage to 24 um PMOS and 12 um NMOS, which still gives gate edges of about 0.5 ns into 800 um (ls_top bench), and widened B_LO to 600 um. The burst bench now gives -0.20 V at tt and -0.19 to -0.21 V at the other corners, and outa falls at 2.05 V/ns at tt. The slowest edge is 1.3 V/ns (ss_hot).
