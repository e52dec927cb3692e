# ps_bias: outputs and core nodes pushed past the rails at enable and sleep

In the bias bench at ff_hot the largest thin-oxide pair was 2.33 V and the lowest node 0.35 V below ground. iref0 and iref1 rested at ground with nothing to hold them, and pbias falling at enable pulled them to -0.35 V through the gate-drain capacitance of MP3 and MP4. Nodes nbias and sense were kicked about 0.03 V below ground by the channel charge of MND and MNR, pbias rose 0.06 V above vdd while nbias charged, and rtop fell to -0.16 V because MND discharged nbias within 2 ns.

We made these changes:

- 20 by 20 um MIM capacitors (C3, C4) on iref0 and iref1,
- MPD is released through R4 and C6 (about 6 ns), so pbias stays tied to vdd while nbias charges,
- MND and MNR are minimum-length devices gated by the delayed en_k, and MND discharges nbias through MNL (W 0.42, L 8, gate on vdd), which limits the current,
- MNS (W 0.42, L 8, gate on nbias) holds sense low while pbias falls,
- a 5 by 5 um MIM capacitor (C7) slows ens, which had pushed en_n 0.02 V above vdd.

| Corner | settle_ns | iref_ua | thin_stress_v | below_ground_v |
|---|---|---|---|---|
| tt | 123 | 10.1 | 1.81 | 0.009 |
| ss_hot | 140 | 10.0 | 1.63 | 0.006 |
| ss_cold | 166 | 6.66 | 1.65 | 0.010 |
| ff_hot | 103 | 16.0 | 1.99 | 0.007 |

Figures are from the bias bench. Start-up is slower than before (81 ns at ff_hot and 139 ns at ss_cold), which matters because the sequencer starts the refresh 24 clocks (120 ns) after wake. The largest thin-oxide pair at ff_hot is still 1.99 V, because pbias rises 7 mV above vdd and nbias and ndis fall 7 mV below ground at enable, while vdd itself is 1.98 V there.

