# ps_bias: slower enable edges for the thin-oxide pair at ff_hot

In a copy of the ff_hot bias run, pbias rises 8.4 mV above vdd at enable (the channel charge and overlap of MPD as en_p releases it), nbias, ndis and rtop fall 6 to 7 mV below ground and en_k 6 mV below, and the bench's vdd itself reaches 1.98002 V on its 1 nH feed. Doubling R3 and R4 (L 80 um), which slows en_k and en_p, gave 1.9862 V on pbias but dropped en_k to 11 mV below ground, 1.9910 V in all, and was not kept. At ff_hot the limit equals the supply, so every node held at a rail through a switch reaches past it on the switch's own edge; the row stays unmet and out of reach, with 1.9885 V as its best figure.
