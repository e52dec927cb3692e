# ps_seq: the wake order waits twice the bias settling time

The refresh broke A_HI at wake clock 41, 205 ns after bias_en rose, and the bias settled in 100 to 158 ns over the four corners of the time. A bias that is still settling leaves the refresh's clear pulse the weakest, and a clear that fails leaves A_HI on while A_LO makes, so v9 drives v7 through both side-A switches until the next break. We now hold the bias settling time to half the time from bias_en to the refresh's first pulse (project rows bias_settle_refresh and its mismatch twin, at every corner).

A faster start-up was not tried, because the settling time is set by the hold capacitors on iref0 and iref1 that the bias needs between refreshes. The wake order was lengthened instead, from 40 to 80 clocks (WAKE_CLOCKS in ps_seq). The clear pulse now comes 81 clocks (405 ns) after bias_en, so the limit is 200 ns.

## Runs

The bias bench with the shifters' 20 fF wiring on each output, `signoff sim signoff/plate_swing.toml bias --corner C --samples 0`:

| Corner | settle_ns | iref_ua |
|---|---|---|
| tt | 122.2 | 10.06 |
| ss_hot | 146.6 | 9.91 |
| ss_cold | 158.8 | 6.62 |
| ff_hot | 101.6 | 15.88 |
| ff_cold | 99.6 | 10.37 |

The lowest current is at ss_cold and the highest at ff_hot. Both lie inside the half and double runs of the top shifter bench (5 and 20 uA), which therefore stay its test points.

## What it costs

- Wake-up from en to the first correct edge grows by 200 ns, to about 445 ns (ramp bench at ff_cold, 444 ns), against the 1000 ns row.
- A pin reset that cuts a top set pulse short, or that comes while A_HI is on, leaves side A on its bleeder or at 9 V until the refresh, now about 445 ns after the release (doc/resets.md).
- The macro benches run 200 to 600 ns longer, because each wake before a burst is 200 ns longer.

The macro benches drop en and reset the macro at fixed times, and their first runs after the change missed the burst (note 'Benches: en falls before the 80-clock wake ends').
