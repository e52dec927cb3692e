# Benches: CI past 120 CPU-minutes after the split-supply rows

The split-supply rows added three ls_bot runs and one burst to CI, about 3 CPU-minutes by span. Two clean-clone runs of .ci/run on the 8-core machine then took 121.3 and 122.7 CPU-minutes, where earlier runs of the same decks had taken 115 to 117, because the same runs took 10 to 20 % longer from one run to the next.

Two benches spent most of their time on a step limit rather than on their edges:

- ls_bot held a 0.2 ns largest step over its 10 us record, most of it a quiet ramp and holds. At 1 ns its runs take about 6 s instead of 20 s, and the figures move by under 1 %.
- ls_top_common_mode gave no largest step, so ngspice held every step to the 10 ps print step over 250 ns for each of seven rates. At 50 ps a corner takes about 41 s instead of about 150 s. cm_hold_vns is still 16 V/ns at every corner, and cm_node_beyond_v is within 0.2 mV of the old figure (0.48089 against 0.48069 V at ff_hot).

Together they save about 11 CPU-minutes, and no row, corner or sample was dropped.
