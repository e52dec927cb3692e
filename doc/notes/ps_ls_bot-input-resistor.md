# ps_ls_bot: a longer input resistor for the thin-oxide pair

The input inverter's overlap lifts inb 9.4 mV above vdd when ins rises, which at ff_hot, where vdd is 1.98 V, gives 1.9895 V between inb and ground (note 'ps_ls_bot: the input inverter's output past vdd at ff_hot'). Tried on a copy of the ff_hot ls_bot run: R1 twice as long (L 40 um instead of 20 um) slows ins and gave 1.9863 V, at a make delay of 3.5 ns instead of 2.5 ns at ff_hot. It was not kept, since it does not reach 1.98 V and costs a third of the delay.

Analysis: at ff_hot the limit equals the supply, so any node held at a rail by a switch and moved by a neighbouring edge, and the supply itself on its feed, exceeds it; the idle shifter in the same bench reads 1.98025 V from the bench's vdd feed alone. The row stays unmet, out of reach, with 1.9895 V as its best figure.
