# Benches: run time with the sequencer at transistor level

The sequencer from the flow (6_final.v, with its clock tree, hold and port buffers) is about 2000 kit transistors and 7400 extracted capacitors. ps_analog has 192 transistors. We first put the gate-level sequencer into the burst and sleep benches in place of d_cosim. Neither finished within signoff's 30 minutes, the burst at tt and the sleep at ff_hot, where each had taken about 3 and 2 minutes with d_cosim.

We ran the first 150 ns of the sleep deck at ff_hot both ways with ngspice's statistics.

| Sequencer | Timepoints | Iterations | Load (s) | Factor (s) | Total (s) |
|---|---|---|---|---|---|
| d_cosim | 10904 | 28499 | 11.4 | 2.4 | 16.5 |
| transistors | 7355 | 27260 | 315 | 187 | 597 |

The time step is not the cause, since the gate-level run takes fewer steps. Each iteration costs about 40 times more, from the device evaluation of ten times as many transistors and from Sparse 1.3, which ngspice used here and whose factorisation grows much faster than the matrix. Over the first 30 ns, KLU cut the factorisation from 21.5 s to 4.3 s and the run from 78 s to 49 s with the same steps. Device bypass gained another 15 % and was left off.

The burst and sleep benches of CI first kept d_cosim, and their twins burst_gates and sleep_gates (`make gates`, configuration gates/plate_swing_gates.toml) ran the gate-level sequencer with KLU and a time-out of two hours.

The first runs of the twins, sleep_gates at ff_hot and burst_gates at tt side by side, were ended from outside (SIGTERM) after 26.5 minutes each, so they gave no figure. Until then, the sequencer's sleep current was estimated from the kit's ff 100 C 1.95 V Liberty at 2.24 uW, about 1.15 uA, of which the 28 dfrtp_1 registers take 44 %, the 12 hold buffers and the 5 clkbuf_16 of the clock tree 8 % each. The transistors give about a tenth of that (below).

## Sleep benches with the sequencer, in CI

The sleep benches now carry the gate-level sequencer, and their rows all name ff_hot. signoff runs a bench only at the corners that its rows name, so sleep and sleep_flipped run at ff_hot alone, while their twins with d_cosim (sleep_stress, sleep_flipped_stress) keep every node for the device stress rows at every corner. The gate-level decks use KLU, save only the rail currents, the sequencer's own supply current and the wake latch, and write them on a 1 ns grid (`.options interp`), which also sets the largest step. Each rail's charge is integrated in the deck (`benches/sleep_charge.spice`), so the coarse grid cannot alias the current. A sampled mean would, because the vdd feed rings at about 1.1 GHz with ±7 uA after every clock edge at the pin.

That ringing sets the step. Over a sleep period the steps of the d_cosim deck are spread evenly at about 60 ps, not gathered at the clock edges, so neither a larger step limit nor device bypass helps. The runs at ff_hot, one thread, with the machine fully loaded:

| Deck | reltol | Record | Time points (rejected) | Run time |
|---|---|---|---|---|
| sleep with d_cosim | 1e-4 | 2.0 us | 101260 (27603) | 116 s |
| sleep with d_cosim | 1e-3 | 2.0 us | 50098 (14346) | 63 s |
| sleep, gate level | 1e-4 | 2.0 us | not finished | ended after 16.5 min |
| sleep, gate level | 1e-3 | 2.0 us | 27664 (6859) | 928 s |
| sleep, gate level, device bypass | 1e-3 | 2.0 us | 27664 (6879) | 965 s |
| sleep, gate level, as committed | 1e-3 | 1.7 us | 23836 (5889) | 1041 s |
| sleep_flipped, gate level, as committed | 1e-3 | 2.5 us | 33999 (8415) | 1196 s |

With reltol 1e-3 the d_cosim deck gives 0.31907 uA against 0.31908 uA at 1e-4, so the gate-level decks take ngspice's default. Matrix loading, the device evaluation of about 2400 transistors, takes 72 % of a gate-level run and the factorisation 10 %. The first 50 ns, which hold the reset and the first clocks of the wake order, take 0.85 s a ns. The sleep current falls by about 1 % between 0.7 and 2 us, so the sleep bench ends at 1.7 us and reads that 1 % high. The flipped bench keeps 2.5 us, because the transducer still rings after the refresh has moved side A (a time constant of 0.32 us) and its tail on v7 is part of that figure.

Both gate-level benches stay above the 12 minutes we aimed at. Their time points are set by the ringing, and each costs 35 to 45 ms of device evaluation, depending on the load of the machine (the 1.7 us run saw more load than the 2.0 us one). They have a time-out of 45 minutes. Figures at ff_hot (commit 3063a08): 0.411 uA in the sleep bench and 0.693 uA in the flipped one, of which the sequencer's supply draws 0.090 and 0.088 uA. The flipped figure carries 0.29 uA on v7 from the transducer's ringing.

## Burst with the sequencer

burst_gates keeps the burst bench's steps (0.1 ns step limit, reltol 1e-4) with KLU and saves only the figures' vectors and the sequencer's own supply current. At tt its 2.2 us record took 3741 s, so the burst of CI keeps d_cosim. A first run with the record of the 40-clock wake (en falling at 1.3 us) took 2417 s and did not fire, because en fell before the 80-clock wake order had ended.
