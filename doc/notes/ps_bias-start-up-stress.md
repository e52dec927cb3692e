# ps_bias: sense and inject pushed past the rails at enable and sleep

After each enable the sense node floated for about 25 ns, until MPS started to charge it. In the bias bench it was kicked 0.21 V below ground at tt and 0.24 V at ff_hot, first by the gate of MNR and then by pbias falling through MPS. MPK1 then saw 2.22 V gate to source and MPS 2.25 V gate to drain at ff_hot, against 1.98 V for thin oxide. At sleep entry MNR pulled sense down while MPK2 was already off, and the gate-drain capacitance of MPK1 pulled the floating inject node to -0.41 V. The enable inverter also overshot to 2.11 V on en_n at ff_hot.

We made these changes:

- a 6 by 6 um MIM capacitor (C1) on sense,
- a 37 kOhm res_high_po and a 5 by 5 um MIM capacitor delay the gate of MPK2 (en_k) by about 2 ns, so inject stays tied to nbias while sense falls,
- a 20 um res_high_po slows the enable edge inside the cell, and the enable inverter runs at L 0.15.

At ff_hot sense now stays within 0.04 V of ground, inject never falls below 0.42 V, en_n stays within 0.02 V of the rails, and settle_ns is 81 ns (139 ns at ss_cold).

The largest thin-oxide pair is still 2.33 V at ff_hot and 2.01 V at tt. Three nodes cause it. The iref0 and iref1 outputs float at ground until the mirror conducts, and pbias falling through the gate-drain capacitance of MP3 and MP4 pulls them 0.35 V below ground (the load in the bench is a diode-connected NMOS, as in the macro). pbias floats 0.06 V above vdd after enable, and rtop falls 0.16 V below ground at sleep entry. These are not fixed yet.
