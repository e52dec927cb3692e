# ps_ls_bot: latch node pulled below ground by the input edge

In the first cut the low latch node was held only by its input NMOS. On every falling input that NMOS turned off while the gate was still falling, and its gate-drain capacitance pulled the now floating node n1 0.54 V below ground (n2 0.31 V on the other edge) until the drain junction conducted. XM5 and XM7 then saw a gate-source voltage of 5.54 V at tt and 5.74 V at ff_hot in the ls_bot bench, against 5.5 V.

We first put a 5 V NMOS cascode with its gate on vdd above each input NMOS. It did not isolate the latch, because the cascode is in triode while its node is low and passes the dip straight on (n1 still fell to -0.36 V at tt). With thin-oxide input devices below the cascodes the latch no longer flipped at ss_cold, where the cascode has only 1.62 V of gate drive. The cascodes were dropped.

The fix keeps the 5 V input NMOS and removes the floating state:

- a cross-coupled 5 V NMOS (W 2, L 1) on each latch node holds the low node while its input NMOS turns off,
- a 20 um res_high_po in series with the input, with the input gates, slows the edge of the kit buffer inside the cell,
- the input inverter runs at L 0.15, which cut its own overshoot on inb from about 0.2 V to 0.02 V.

In the ls_bot bench the largest 5 V gate voltage is now 5.36 V at ff_hot and 5.09 V at tt, and the lowest node is 0.12 V below ground at ff_hot. The make delay grew to 4.6 ns at ss_hot, inside the 8 ns budget. The largest thin-oxide pair reads 1.99 V at ff_hot, where vdd itself is 1.98 V, so a few millivolts of ringing on the bench's vdd feed and on inb are enough to cross the limit.
