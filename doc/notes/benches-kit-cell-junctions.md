# Benches: wake latch node bootstrapped above vdd

The first burst bench with every node saved gave 2.25 V between drain and source of a PMOS inside the a21o wake latch at tt, 3 ns into the run. The node between the three series PMOS of the cell (a_299_297) is isolated while wake, keep and wake_set are all high. When keep rose from 0 V to 1.8 V it pulled that node 0.45 V above vdd, and nothing discharged it.

Two causes were found.
- The kit's cell netlists carry no junction areas, so the isolated node had only gate overlap capacitance. The boundary cells are now simulated from their extracted layout (parasitics "c" in the configuration), which gave 2.07 V.
- keep rose at the start of every bench because the sequencer's clear output reset to 1 while the simulator starts every register at 0. The output is now wake_clear, active high, low in reset like every other output of ps_seq, and a kit inverter drives keep. keep is then high from the operating point on and the node is never pumped.

The burst bench at tt now gives a largest thin-oxide figure of 2.01 V, from the clock gate (see ps_analog-clock-gate-stack.md).
