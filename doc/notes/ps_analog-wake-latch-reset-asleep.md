# ps_analog: wake latch node above vdd after a reset while asleep

The power-down orders that move vdd, v5 or v2 (orders 16 to 18 of the sequencing bench) pull rst_n low at 0.76 us, after the macro has gone to sleep and the clock has stopped, because the datasheet requires rst_n low before vdd falls. The reset sets the wake latch through its nand2b (xset). As wake_set and then wake rise, the internal node of the a21o's PMOS stack (xlatch, node a_299_297) is lifted 0.17 V above vdd by the gates around it and left floating, with every PMOS on it off. It stays until vdd falls, about 2 us in these runs, so the off PMOS x1 holds 2.17 V between drain and source at ff_cold and 1.97 V at tt (commit cbe20c6). The figure is the same in all three orders and does not depend on which rail falls first.

This is the stack-node stress of the kit cells that the macro benches already list as a miss (the and2 clock gate and the a21o wake latch), here held for microseconds instead of nanoseconds. It is across drain and source of an off device, not across a gate oxide. No circuit change was made. Holding rst_n high instead leaves the latch clear, but then rst_n itself stands across the nand2b's input gate while vdd falls (2.10 V at ff_cold in order 15), which the datasheet forbids. The runs keep the figure as a listed fail.
