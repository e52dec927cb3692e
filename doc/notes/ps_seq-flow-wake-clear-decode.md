# ps_seq flow: setup miss on the wake latch clear

The first run of the stock OpenROAD flow on ps_seq, with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries and a 5 % derate, finished with a worst setup slack of -0.30 ns. Two paths missed at the slow corner.

- wake_clear leaves a falling-edge register, and the first constraint gave it the same 1 ns output budget as the switch commands, so it had 1.5 ns after the clock tree. Its real load is the keep inverter and the a21o of the wake latch, which must settle before clk rises again. The budget is now 0.6 ns.
- The decode of the sleep step into that register has half a period. Synthesis mapped the step compare onto an or4_4, which takes 1.15 ns at the slow corner because of its four series PMOS, and timing repair only resizes and buffers, so the path stayed at -0.07 ns.

Synthesis now maps for 2.5 ns (ABC_CLOCK_PERIOD_IN_PS) and does not use the four-input OR and NOR cells. With a setup margin of 0.1 ns for repair, the flow gives 0.049 ns of setup slack and 0.086 ns of hold slack, routed with no violation (`make flow`, `python3 -m flow.report`, with the sequencer that keeps B_LO through a pin reset).
