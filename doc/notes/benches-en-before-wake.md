# Benches: en falls before the 80-clock wake ends

With the wake order at 80 clocks, the burst bench at tt and at ss_cold gave no edge at all. Its post script stopped with "outa: 0 rising crossings after 1.0035e-06 s, 2 expected", so every row of the bench went unmeasured.

The sequencer woke at 1003.7 ns and raised bias_en at 1015.7 ns. en fell at 1303.5 ns, before the refresh (1420 to 1425 ns), and the macro went back to sleep without the burst. The bench keeps en high for 300 ns, which covered the 40-clock wake but not the 80-clock one, because the first break now comes 87 clocks (435 ns) after the clock edge that follows en.

The reset benches (reset, reset_flipped) have the same cause and a second one. Their reset pulse (788.4 to 808.5 ns) now falls in the wake order, 150 ns before the first break at 940.2 ns, so it no longer lands in a high half-period. The burst after the release would end at 1665 ns, after the 1.65 us record, and en falls at 1103.5 ns, before that burst's wake ends.

We ran the figures of the measurement package on copies of the decks kept outside the tree:
- burst: en falling at 1503.4 ns, inside the burst (first break 1440.2 ns);
- reset: the reset from 988.4 to 1008.5 ns (48 ns into the first high half-period), en falling at 1503.4 ns and a 2.0 us record.

With those times the burst fires at all five corners, and the burst after the reset fires at tt and ss_cold.

## Fix

The benches took the same times. en falls at 1503.4 ns in the burst bench and at 2003.4 ns in burst_flipped, the reset benches reset from 988.4 to 1008.6 ns (38 ns after the first A_HI make), and the records end 200 to 600 ns later than before (burst 2.2 us, burst_flipped 2.7 us, reset 2.05 us, sleep 2.0 us, ramp 11.2 us, wake run of the datasheet 2.15 us).
