# ps_analog: v9 dip on side B's falling edge

With no on-chip decoupling, the burst bench at tt gave a floating supply (v9 - v4 at the pins) of 4.57 V, 0.43 V below its DC value. The dip came on side B's falling edge at 1080 ns. outb fell at 3.2 V/ns while A_HI held outa, so A_HI drew 66 mA from v9 through the transducer's 20 pF, and the 1 nH feed of v9 dropped 0.42 V. v4 carries only gate current and did not follow.

We added kit MIM decoupling in ps_analog: 100 pF from v9, v7 and v2 to ground, 51 pF between v9 and v4 so that the floating supply moves as one, and 20 pF on vdd, 0.18 mm2 in all. The same run gives a floating supply 0.18 V below its DC value. Slowing side B's edges, which the held side needs anyway, lowers the current step itself.
