# ps_analog: clock gate stack node below ground at sleep entry

The burst and reset benches at tt give 2.01 V between drain and source of the upper NMOS of the and2 clock gate. When the wake latch clears, wake falls while clk is low, so both NMOS of the cell's NAND stack are off and the falling gate pulls the node between them to -0.21 V. The node stays there until clk rises again, about 2 ns later. The other side of the device is the NAND output at vdd, so the pair sees vdd plus 0.21 V. At ss corners (vdd 1.62 V) this stays under 1.98 V, at tt and ff_hot it does not.

The clear is taken while clk is low on purpose, so that gclk ends on a whole pulse. Any kit gate with a series stack, the integrated clock gate among them, isolates a node in the same way when its enable falls with the clock low. The stress is drain to source on an off device, not across its gate oxide.

Swapping the pins, tried on the extracted and2 alone at tt with clk running and wake falling in clk's low phase (wake on the upper NMOS, clk on the lower), gives the same -0.20 V, now on every falling clock edge while wake is low. It was not kept. A slower wake edge was tried next (note 'ps_analog: a slow wake edge for the clock gate's stack node').
