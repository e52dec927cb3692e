# Benches: run time with the sequencer at transistor level

The sequencer from the flow (6_final.v, with its clock tree, hold and port buffers) is about 2000 kit transistors and 7400 extracted capacitors. ps_analog has 192 transistors. We first put the gate-level sequencer into the burst and sleep benches in place of d_cosim. Neither finished within signoff's 30 minutes, the burst at tt and the sleep at ff_hot, where each had taken about 3 and 2 minutes with d_cosim.

We ran the first 150 ns of the sleep deck at ff_hot both ways with ngspice's statistics.

| Sequencer | Timepoints | Iterations | Load (s) | Factor (s) | Total (s) |
|---|---|---|---|---|---|
| d_cosim | 10904 | 28499 | 11.4 | 2.4 | 16.5 |
| transistors | 7355 | 27260 | 315 | 187 | 597 |

The time step is not the cause, since the gate-level run takes fewer steps. Each iteration costs about 40 times more, from the device evaluation of ten times as many transistors and from Sparse 1.3, which ngspice used here and whose factorisation grows much faster than the matrix. Over the first 30 ns, KLU cut the factorisation from 21.5 s to 4.3 s and the run from 78 s to 49 s with the same steps. Device bypass gained another 15 % and was left off.

The burst and sleep benches of CI keep d_cosim. Their twins burst_gates and sleep_gates (`make gates`, configuration gates/plate_swing_gates.toml) run the gate-level sequencer with KLU and a time-out of two hours.

The first runs of the twins, sleep_gates at ff_hot and burst_gates at tt side by side, were ended from outside (SIGTERM) after 26.5 minutes each, so they gave no figure. Until a twin finishes, the sequencer's sleep current is estimated from the kit's ff 100 C 1.95 V Liberty at 2.24 uW, about 1.15 uA, of which the 28 dfrtp_1 registers take 44 %, the 12 hold buffers and the 5 clkbuf_16 of the clock tree 8 % each.
