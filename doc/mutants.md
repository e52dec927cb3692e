# Mutation score of the measurement package

`make mutants` runs mutmut 3.8.1 (pinned in requirements-mutants.txt, installed by that target alone) over measure/ with every test in tests/. It works in a copy of the tree under build/mutants and checks at the end that the work tree is unchanged. It writes the score to build/mutants/score.txt and the diff of every survivor to build/mutants/survivors.diff. The target is not part of CI, and a run takes about seven minutes with two workers.

mutmut 3 mutates every operator, constant, string and call argument inside a function body, so it makes about 2300 mutants of measure/, far more than a count of one-line mutations. The score is killed mutants over all mutants. The 133 mutants without a test are all in measure/plot.py, which draws the burst plot of the datasheet and feeds no row.

## Runs

All runs were made on 2026-12-23. The first was made with the same settings on an export of its commit, because the target did not exist yet.

| Commit | State | Mutants | Killed | Survived | Time-out | No test | Score |
|---|---|---|---|---|---|---|---|
| e49b497 | before the edge delays and the overlap episodes | 2251 | 1774 | 339 | 5 | 133 | 78.8 % |
| 8495578 | edge delays, overlap episodes, raw file checks | 2332 | 1862 | 332 | 5 | 133 | 79.8 % |
| ececa4d | tests for the survivors of 8495578 | 2332 | 1973 | 221 | 5 | 133 | 84.6 % |
| c01f205 | two more tests, unused overlap window removed | 2311 | 1956 | 217 | 5 | 133 | 84.6 % |

## How survivors were judged

Every survivor of 8495578 and of the later runs was run through the post scripts of the burst, reset, ramp and sleep benches on records made at tt, and each figure that a row holds was compared with the figure of the unmutated code. The burst and reset records come from copies of their decks with the times of the note "Benches: en falls before the 80-clock wake ends". The ramp and sleep records come from the benches as they stand. A good record does not show every fault, so each survivor was also read against the faults that its line is there to catch.

## Survivors of 8495578 that moved a row's figure

Hiding a fault means that the mutant reads a faulty circuit as better than it is.

| Survivor | Change | Row and effect | Direction | Killed by |
|---|---|---|---|---|
| burst.figures 484, reset.figures 153 | lowest outb taken with the wrong sign | outb_above_ground, reset_outb_above_ground: 0.177 V below ground reads 0 | hides | outb dip tests of burst and reset |
| burst.figures 263, 265, 268 | worst half of the duty taken without its distance from 50 % | duty_a, duty_b: a half below 50 % gives way to the other half | hides | duty below 50 % test, both halves of both sides |
| burst.figures 131, 139, 149, 159 | plateau read from one clock after its make | fire: a dip in the first 5 ns of a plateau is missed | hides | dip at the start of each plateau |
| waveform.overlap_episodes 34 | episode starts one sample late | shoot_through: reads low by one sample's charge | hides | exact episodes on a coarse grid |
| sleep.figures 11, 34 | sleep window one sample short | sleep_current: 3.56 nA reads 3.44 nA at tt | hides | last microsecond with a long last step |
| stress.figures 2 | ground node read as 1 V | every stress row, on devices that touch ground | either | ground node test |
| stress.read_devices 18, 22 and stress.figures 57, 61 | class and polarity taken from the whole instance path | every stress row, when an instance name mentions another class | either | misleading instance names |
| stress.figures 131, 139, 134 | listing that lacks a device class passes | every stress row | hides | listing with one class (134 from c01f205) |
| sequence.Clock 12, 28, 29 | clock threshold from max − min, periodicity check loosened | every timing figure, on a clock that is offset or irregular | hides | offset and irregular clock tests |
| burst.figures 358 | sleep-window guard loosened by 400 ns | avg_power: sleep power read before it settles | hides | en before the sleep window settles |
| ramp.figures 186 | first-edge window from the second clock after the first break | wake: an edge a clock late passes | hides | test crossings moved off the clock edges |
| reset.figures 80, 145 | reset-pulse guard with `and`, burst window from the first make | reset rows: an extra pull or a crossing in the dead time passes | hides | second pull and dead-time crossing tests |
| raw.read 114 to 118, 176 | complex flag ignored, time running backwards accepted | every row of the bench | hides | raw header tests |
| report.run 27 to 44, 51 | stress and extra figures never run in a test | stress and latch rows go unmeasured | fails loudly | post script with stress and extra figures |
| burst.figures 493, 496, reset.figures 162, 165 | outa above v9 floored at 1 V, or outa + v9 | outa_below_v9 rows read 1 V or 18 V | stricter | outa overshoot tests |
| burst.figures 192, reset.figures 111 | rest level read from the last side B make | fire, reset_rest: the held-side bump (0.74 V at tt) counts | stricter | held bump at the last edge |
| ramp.figures 91 | overlap read up to the first make | ramp_overlap_a: 0.60 uA reads 12.5 uA | stricter | dead-time overlap excluded |
| ramp.figures 59 | en threshold at 28 % | wake: en edge time moves by a quarter of its rise | either | en with a 10 ns edge |

## Survivors left in c01f205

No survivor of the 217 was found to hide a fault that a bench record can show, on the tt records or by reading. Each is listed with its reason.

- Stricter, left in (4). burst.figures 126 reads the rest plateau up to the first make instead of the first break, which changes nothing unless an edge starts in the dead time, and the crossing checks already fail that. burst.figures 137, 147 and 157 start a side B plateau two clocks early, inside the side B edge, so the figure can only rise (0.117 V instead of 0.021 V at tt).
- Negligible scale (12). A unit factor of 1e6, 1e9 or 1e12 changed by one part in 1e6 to 1e12: ramp.figures 250, 261; burst.timing_figures 7, 13, 25; burst.overlap_figures 31, 37, 43; burst.figures 434, 440, 533; waveform.slew 74.
- Threshold of a bench input at 28 % instead of 50 % (3). burst.figures 77 (en), reset.figures 63 and 76 (reset). The bench edges are 0.2 ns, so the same clock edge follows and avg_power moves by 12 ppm at tt.
- One sample at an end of a window (20). time[1] or time[-2] in place of time[0] or time[-1]: reset.figures 95, 113, 127; sleep.figures 13; ramp.figures 72, 99, 202, 214; burst.edge_timing 9; burst.figures 89, 167, 194, 208, 351, 354, 397, 401; waveform.crossing 4, 10, 32.
- An exact equality (22). `<` against `<=` on a time or a level that a record meets only by accident: raw.read 20, 68; reset.figures 93; sleep.figures 12; ramp.figures 166, 204, 205, 212, 245; sequence.Clock 27; sequence.Clock.first_after 3; burst.edge_timing 53; burst.figures 87, 357; waveform.window 1; waveform.crossing 12, 54, 55; waveform.slew 1; waveform.duty 4, 7, 8.
- Equivalent code (62). The mutant computes the same figures on every input that reaches it:
  - raw.read 10, 11, 21, 24, 28, 29, 69, 74, 87, 121, 163 and raw._ascii_values 16, 17, 26, 28 (header parsing that ends in the same keys, codec names that Python treats alike, a complex separator that real data never holds);
  - raw.read 147, 149 (native float64 is little-endian on this machine);
  - reset.figures 71, 92 and burst.figures 86 (a falsy direction, and a record-end guard that the plateau windows repeat);
  - ramp.figures 192, 193, 199 (outa cannot reach mid-rail before en);
  - sequence.Burst.edges 20 (a make follows its break by one clock, so the order is the same);
  - stress.read_devices 6, 7, 8, 21, 24, 25, 44 and stress.figures 8, 12, 16, 60, 63, 64 (an ASCII listing, rsplit variants that give the same leaf, and the place text of a figure that no device reaches);
  - burst.figures 213, 227 and waveform.slew 19, 25, 33, 39, 45, 47, 53, 59, 61, 67 (a search without its stop or with a falsy direction finds the same first crossing);
  - waveform.window 10, waveform.crossing 14, 19, 27, 30, 31, 39, 42, 53 (wider slices that the time filter trims back);
  - waveform.overlap_episodes 26, 48, 52, 53 (indices that the clipping of each episode brings back).
- Error text and exit code (94). Message strings, `None` in place of the path in a message, the direction word of a message, a message sent to stdout, and an exit code of 2 instead of 1 (report.run 19). Every one still stops the post script with a failure.
