# ps_ls_bot: sleep leakage at the fast corner

The first cut used 5 V NMOS at L 0.5 um everywhere and a last stage of 40 um PMOS and 16 um NMOS. The ls_bot testbench at ff_hot gave i_static_na = 7.4 with in high, which is the sleep state of the B_LO shifter.

At ff and 105 C a 5 V NMOS at L 0.5 um leaks about 0.3 nA per um when off, and the off NMOS of the latch and buffer add up to over 20 um. At L 1 um the same device leaks about 14 times less.

We moved every 5 V NMOS of the latch and buffer to L 1 um and halved the last stage to 20 um PMOS and 16 um NMOS at L 1. The edges into the B_LO gate are still under 0.85 ns at every corner. The ff_hot run now gives 0.68 nA.
