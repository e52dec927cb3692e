# ps_sw: outb moved by side A's rising edge with B_HI at 300 um

In the burst bench at tt, outb moved by 0.55 V (held_b_v) on side A's low-to-high edge, while B_HI held outb at the 2 V rail. B_HI measured 9.2 Ohm at tt in the switches bench, and outa rose at about 1.5 V/ns into the 20 pF of the transducer.

We widened B_HI from 300 um to 500 um (50 fingers). The burst bench at tt now gives held_b_v = 0.39 V. The bottom shifter still drives the larger gate within its budgets: in the ls_bot bench at ss_hot the gate rises in 1.69 ns and the delay is 4.5 ns. The wider switch also makes outb rise faster (slew_b_rise_vns 1.88 V/ns against 1.66 V/ns at tt), which side B's edge control must absorb. The other corners of the burst bench were not run.
