# ps_bias: ndis pumped above vdd by a fast vdd ramp

ndis is the node between MND, the disable switch on nbias, and MNL, the long device (W 0.42, L 8, gate on vdd) that limits its current. While vdd ramps with the bias disabled, both devices are off for the first half of the ramp, and ndis holds only the junctions of two minimum diffusions, a fraction of a femtofarad. As vdd lifts MNL's gate, its channel charge is drawn from ndis, which rose to 2.47 V at tt in a 100 ns ramp, with vdd at 0.67 V, and to 12.1 V at ff_hot in a 1 ns ramp. The pair across MNL's drain and source held it for about 20 ns, against 1.98 V. The gate-level power-on bench showed it first (note 'ps_seq: register state at power-up with rst_n high'). The 2 us ramps of the sequencing bench stayed under the limit.

A minimum ramp time for vdd in the datasheet was the other choice. It was not taken, because a 300 ns ramp still gave 1.92 V on ndis at ff_hot, and a requirement on the ramp would have had to be checked in every system, while the node can be fixed inside the cell. A 3 by 3 um MIM capacitor (C8, about 20 fF) now holds ndis from ndis to vss. ndis sits at ground whenever the bias runs, and at a disable it only shares nbias's charge with C8 as MND closes, so the bias itself does not change. With C8 the node stays within 0.70 V of ground at every corner, even for a 1 ns ramp.

The bench sequencing_bias ramps vdd up and down in the time ramp with the bias disabled (`signoff sim sequencing/plate_swing_sequencing.toml sequencing_bias --corner C --samples 0 --at ramp=1n,10n,100n,300n,1u`). The circuit before is that of commit e14cc61 with the same bench, the circuit after that of commit cbe20c6.

| Corner | ndis, 1 ns ramp, before | after | ndis, 100 ns ramp, before | after | Largest thin-oxide pair, 100 ns ramp, before | after |
|---|---|---|---|---|---|---|
| tt | 10.80 V | 0.53 V | 2.47 V | 0.12 V | 2.47 V | 1.80 V |
| ss_hot | 11.26 V | 0.44 V | 2.38 V | 0.12 V | 2.38 V | 1.62 V |
| ss_cold | 9.60 V | 0.39 V | 2.16 V | 0.10 V | 2.16 V | 1.62 V |
| ff_hot | 12.11 V | 0.70 V | 2.76 V | 0.14 V | 2.76 V | 1.98 V |
| ff_cold | 10.35 V | 0.62 V | 2.57 V | 0.12 V | 2.57 V | 1.98 V |

After the change the largest thin-oxide pair of the cell stays within 8 mV of vdd for ramps of 10 ns and longer at every corner (1.806 V at tt). A 1 ns ramp rings vdd 11 mV above its value on the bench's 1 nH feed and gives 1.85 V at tt. At the ff corners vdd is 1.98 V, the limit itself, so the pair reaches 1.980 to 1.986 V for ramps of 10 ns and longer, and 2.01 and 2.03 V in a 1 ns ramp, as in the known miss of the bias bench. The bias bench at the five corners (`signoff sim signoff/plate_swing.toml bias --corner C --samples 0`) meets every bias row it met before, with start-up 122.1 ns at tt, 146.7 ns at ss_hot, 158.5 ns at ss_cold, 101.0 ns at ff_hot and 98.9 ns at ff_cold (122.2, 146.6, 158.8, 101.6 and 99.6 ns before). bias_thin_stress is 1.9884 V at ff_hot (1.9885 V before) and 1.9935 V at ff_cold (1.9934 V before), and stays a listed miss.
