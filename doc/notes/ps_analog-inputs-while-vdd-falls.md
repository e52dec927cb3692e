# ps_analog: logic input held high while vdd falls

In the sequencing bench's power-down orders rst_n stays high at its driver while vdd falls. At ff_cold with v9 falling last (order 15) the wake latch's nand2b (xset) then sees 2.10 V between the gate of its input PMOS and its drain, against 1.98 V, and 2.09 V at ff_hot with v9 falling first (order 14). tt and ss_cold stay at 1.91 and 1.71 V.

With vdd off the nand2b's output floats, and at the end of vdd's ramp it rings 0.12 V below ground through the rail feed, while the gate stays at the driver's 1.98 V. The kit cells have no input protection to the macro's vdd, so an input's whole level falls across a thin gate oxide whose other side is unpowered.

The datasheet requires clk, rst_n, en and fire to be low while vdd is below 1.62 V, and rst_n low before vdd falls, which also keeps the sequencer in reset through the fall. No circuit change was made. The runs stay in the sequencing record as listed fails.
