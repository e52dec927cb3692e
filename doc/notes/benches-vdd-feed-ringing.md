# Benches: the vdd feed rang on every clock edge

Every macro bench fed vdd, like the high rails, through 0.5 Ohm and 1 nH from a stiff source. With the 20 pF of on-chip decoupling on vdd that is a resonance at 1.1 GHz with a Q of 14, which every clock edge at the pin and every buffer edge rang for about 4 ns. The truncation error then held the time step near 20 to 35 ps through the whole record, asleep or not: the burst at tt took 86,000 points for 2.2 us, and the gate-level sleep benches needed reltol 1e-3 and took 17 and 20 minutes.

A board damps its logic supply's network at such frequencies, so vdd's feed is now the damped logic_feed of benches/common.spice, with 10 Ohm across the bond wire (Q 1.3, the DC drop still 0.5 Ohm). The high rails keep their feed. With it the burst at tt took 58,000 points for the same record, and no figure of the burst at tt or ff_cold moved by more than its resolution: the stress figures by at most 2.4 mV, the level error by 0.4 uV, the edge delays by at most 13 ps, the average power by 0.003 uW. The latch excursions moved by 1 and 2.3 mV, less than the 8 mV that the same figure moves when the burst only starts 80 ns sooner (the 0.1 ns grid of the stress record samples a sub-ns spike at another phase).

The undamped feed is kept for the stress in the bench burst_undamped at ff_cold, where the edges are fastest. It reads the same stress and capacitor figures as the undamped burst did (5.391 V gate, 9.614 V drain, 2.221 V thin oxide).

Runs: burst at tt and ff_cold at commit d6065b4 with either feed, and burst_undamped at ff_cold at commit defa339.
