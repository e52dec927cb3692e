# Benches: the ramp's 0.25 ns grid cut the refresh's overlap peak

The ramp bench ran with a 0.1 ns step limit through its whole 11.2 us and kept only the points of a 0.25 ns grid (`.options interp`), about 110,000 steps, most of them in the 10 us rail ramp with the clock stopped. With a 1 ns limit, the steps in the ramp follow it, and where the clock runs the breakpoints of its source and the truncation error set them; every point is now kept, since ngspice's interpolated record is only right with the print step at or above the largest step.

ramp_overlap_a then read 0.90 uA at tt and 0.46 uA at ss_cold against 0.69 and 0.33 uA. The peak is the 0.5 ns spike in A_HI's leakage while A_LO makes at the wake's refresh, and the 0.25 ns grid sampled it at some phase: the new record, put on that grid, reads 0.78 and 0.32 uA, and a run with a 5 ns limit reads 0.90 uA again on its own points. The other rows read the same within their resolution: ramp_overlap_b 0.3466 against 0.3478 uA at tt (0.3478 on the old grid), ramp_track 82.19 against 82.20 mV, wake 445.27 against 445.28 ns, and the stress and capacitor figures within 1 mV at tt and 15 mV at ss_cold.

Runs: ramp at tt and ss_cold at commit d6065b4 and on the branch at commit 8e750ca.
