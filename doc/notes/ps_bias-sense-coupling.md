# ps_bias: sense node lifted by the injector

In the first version of the PMOS injector, the device gated by en_n sat at vdd and the device gated by sense sat below it. When en rose, the node between them swung by about 1.3 V and coupled through the gate-source capacitance of the sense-gated device into the sense node. In the bias bench at ff_hot the sense node jumped to 0.7 V at the enable edge, about 0.4 V short of switching the injector off on its own. The same floating node overshot to 2.21 V when en fell, which is beyond the 1.98 V allowed across a thin-oxide device.

The two devices were swapped. MPK1, gated by sense, now connects to vdd and MPK2, gated by en_n, to nbias. The node between them stays at vdd while en is low, and the sense node now moves by about 0.2 V at the edge, downwards. It no longer overshoots vdd when en falls. The change also shortened settle_ns at ss_cold from 109 ns to 73 ns.
