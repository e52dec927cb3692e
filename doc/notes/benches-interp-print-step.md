# Benches: interpolated output with a print step below the largest step

The first cut of the sequencing bench ran `tran 0.25n 4.81u 0 0.5n` with `.options interp`, so the largest internal step (0.5 ns) was above the print step (0.25 ns). The record of v9 leading at tt then showed vdd at 8.2 V at 2.5 us and en high 200 ns before its source rises. The netlist listing had the right sources, so the rails themselves were fine.

With a print step below the largest internal step, ngspice writes an evenly spaced time axis beside values that are not interpolated onto it, so every vector drifts against time. A two-resistor deck with the same `tran` line shows it, and gives the right record once the print step equals the largest step.

The sequencing benches now run `tran 0.25n 4.81u 0 0.25n`. The other macro benches already keep the largest step at or below the print step (ramp runs 0.25 ns against 0.1 ns).
