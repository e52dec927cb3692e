# ps_ls_bot: the input inverter's output past vdd at ff_hot

After the latch-undershoot repair the ls_bot bench at ff_hot gave a largest thin-oxide pair of 1.9895 V against 1.98 V, where vdd itself is 1.98 V. The pair is inb to ground: when ins rises, the gate-drain capacitance of the input inverter lifts inb 9.4 mV above vdd before the inverter turns (and ins falling pulls it 3.6 mV below ground). The inverter of the idle shifter in the same bench reads 1.98025 V with no edge of its own, because the bench's vdd, fed through 1 nH and 0.5 Ohm, rises 0.4 mV above 1.98 V on the other shifters' current steps.

Second and third attempts, each tried on a copy of the ff_hot run: a wider inverter PMOS (W 2 and 4 um) made it worse, 1.9909 and 1.9941 V, from the larger overlap; a narrower one (W 0.6 um) gave 1.9881 V; 1 and 5 pF of decoupling from vdd to vss inside the cell left it at 1.9894 V, since the kick is local to inb; an input resistor twice as long (L 40 um) gave 1.9863 V, at a make delay of 3.5 ns instead of 2.5 ns at ff_hot.

Analysis: at ff_hot the limit equals the supply, so any node held at a rail by a switch and moved by a neighbouring edge, and the supply itself on its feed, exceeds it. The row stays unmet, out of reach, with 1.9895 V as its best figure in the design as it is; none of the trials was kept.
