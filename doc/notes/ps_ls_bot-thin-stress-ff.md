# ps_ls_bot: the input inverter's output past vdd at ff_hot

After the latch-undershoot repair the ls_bot bench at ff_hot gave a largest thin-oxide pair of 1.9895 V against 1.98 V, where vdd itself is 1.98 V. The pair is inb to ground: when ins rises, the gate-drain capacitance of the input inverter lifts inb 9.4 mV above vdd before the inverter turns (and ins falling pulls it 3.6 mV below ground). The inverter of the idle shifter in the same bench reads 1.98025 V with no edge of its own, because the bench's vdd, fed through 1 nH and 0.5 Ohm, rises 0.4 mV above 1.98 V on the other shifters' current steps.

Tried on a copy of the ff_hot run: a wider inverter PMOS (W 2 and 4 um) made it worse, 1.9909 and 1.9941 V, from the larger overlap; a narrower one (W 0.6 um) gave 1.9881 V; 1 and 5 pF of decoupling from vdd to vss inside the cell left it at 1.9894 V, since the kick is local to inb. None was kept. A slower input edge was tried next (note 'ps_ls_bot: a longer input resistor for the thin-oxide pair').
