# Pin resets inside bursts

A pin reset breaks B_HI and every top pulse at once, keeps the top latches as they are, and makes B_LO on its second clock. Its release runs the whole wake order, so the refresh that puts side A back on a known switch comes 80 clocks after the sequencer leaves reset. The CI benches reset the macro in the middle of a high half-period (reset, reset_flipped). `make resets` runs the cases below at transistor level, with the sequencer through d_cosim and the drawn cells extracted, at tt and ff_cold, each from the preset latch state and, with flipped = 1, from the other one.

| Case | Bench and parameters | Where the reset falls | Switches when it falls |
|---|---|---|---|
| Clock 1 | reset_in_pulse, cut = 1 | A_HI's first set pulse | A_LO broken at clock 0, B_LO on |
| Clock 41 | reset_in_pulse, cut = 41 | A_HI's second set pulse | A_LO broken at clock 40, B_HI on since clock 24 with outb at 2 V |
| Clock 61 | reset_in_pulse, cut = 61 | A_LO's second set pulse | A_HI broken at clock 60 with outa at 9 V, B_LO on since clock 44 |
| Second burst, clock 41 or 61 | reset_in_pulse, cut = 41 or 61, burst = 2 | the same pulse of the second of two bursts back to back | as in the first burst, with the transducer driven for one more burst |
| Just after a make | reset_after_make | 1.2 ns after the clock of A_HI's make at clock 41 | B_HI on, and the cut pulse still flips A_HI's latch |

en and fire are high when the power-up reset ends, so the first break of the first burst comes 88 clocks later, at 490.2 ns, and the bench places the reset from that time. In reset_in_pulse the reset falls 0.7 ns after the clock of the make. The set pulse's buffer output crosses 50 % 0.80 ns after that clock at tt and 0.67 ns after it at ff_cold, so the shifter sees a runt. At tt it leaves every latch as it was. At ff_cold it leaves A_HI's latch as it was but still sets A_LO's, so the clock 61 cases are also run at ff_cold with the reset 0.5 ns after the clock (after = 0.5). For the second burst, fire falls at clock 10 of the first burst and rises again at clock 30, and the second burst breaks its first switch 87 clocks after the first one's. fire ends high in every case, so the release counts as a request and a whole burst follows it.

With flipped = 1 the latches start against their preset, A_HI on and A_LO off. The wake refresh then moves outa from 9 V to 7 V 35 ns before the first break, and the transducer is still ringing from that step when the burst starts.

`measure/reset_cases.py` finds the cut point from the bench clock and the sequence (`measure/sequence.py`), never from the sequencer's commands, and prints it as the burst, the burst clock and the time from that clock to the reset. The other figures of the first table are read from the reset to the first break of the burst that the release requests. The stress, the overlap and the excursions of the second table cover the whole record.

## Results

Run on 24 December 2026 with `make resets`, which runs `signoff sim resets/plate_swing_resets.toml BENCH --corner C --samples 0 --at flipped=F` with `--at cut=K`, `--at burst=B` and `--at after=T` for reset_in_pulse. The circuits, benches and measurement are those of commit 2340306, with the bottom shifters' input NMOS at W 16 and vdd's feed damped.

Side A floats while both top switches are off, and A_HI held is the time it stays on after the reset. The excursions are the largest of outa above v9 and below v7 and of outb above v2 and below ground.

| Case | Corner | Start | Cut: burst, clock + time | Side A floating | A_HI held | outa above v9 | outa below v7 | outb above v2 | outb below ground |
|---|---|---|---|---|---|---|---|---|---|
| Clock 1 | tt | preset | 1, 1 + 0.7 ns | 447 ns | 0 ns | 0.000 V | 0.048 V | 0.000 V | 0.007 V |
| Clock 1 | tt | flipped | 1, 1 + 0.7 ns | 447 ns | 0 ns | 0.000 V | 0.113 V | 0.000 V | 0.007 V |
| Clock 1 | ff_cold | preset | 1, 1 + 0.7 ns | 446 ns | 0 ns | 0.000 V | 0.049 V | 0.000 V | 0.007 V |
| Clock 1 | ff_cold | flipped | 1, 1 + 0.7 ns | 446 ns | 0 ns | 0.000 V | 0.127 V | 0.000 V | 0.008 V |
| Clock 41 | tt | preset | 1, 41 + 0.7 ns | 447 ns | 0 ns | 0.000 V | 1.673 V | 0.000 V | 0.006 V |
| Clock 41 | tt | flipped | 1, 41 + 0.7 ns | 447 ns | 0 ns | 0.000 V | 1.619 V | 0.000 V | 0.006 V |
| Clock 41 | ff_cold | preset | 1, 41 + 0.7 ns | 446 ns | 0 ns | 0.000 V | 1.736 V | 0.000 V | 0.006 V |
| Clock 41 | ff_cold | flipped | 1, 41 + 0.7 ns | 446 ns | 0 ns | 0.000 V | 1.680 V | 0.000 V | 0.006 V |
| Clock 61 | tt | preset | 1, 61 + 0.7 ns | 447 ns | 0 ns | 0.000 V | 0.222 V | 0.000 V | 0.012 V |
| Clock 61 | tt | flipped | 1, 61 + 0.7 ns | 447 ns | 0 ns | 0.000 V | 0.206 V | 0.000 V | 0.011 V |
| Clock 61 | ff_cold | preset | 1, 61 + 0.7 ns | 1.6 ns | 0 ns | 0.000 V | 0.040 V | 0.000 V | 0.181 V |
| Clock 61 | ff_cold | flipped | 1, 61 + 0.7 ns | 1.6 ns | 0 ns | 0.000 V | 0.040 V | 0.000 V | 0.180 V |
| Clock 61, after = 0.5 | ff_cold | preset | 1, 61 + 0.5 ns | 447 ns | 0 ns | 0.000 V | 0.324 V | 0.000 V | 0.012 V |
| Clock 61, after = 0.5 | ff_cold | flipped | 1, 61 + 0.5 ns | 447 ns | 0 ns | 0.000 V | 0.303 V | 0.000 V | 0.011 V |
| Second burst, clock 41 | tt | preset | 2, 41 + 0.7 ns | 447 ns | 0 ns | 0.000 V | 2.128 V | 0.000 V | 0.006 V |
| Second burst, clock 41 | tt | flipped | 2, 41 + 0.7 ns | 447 ns | 0 ns | 0.000 V | 2.106 V | 0.000 V | 0.006 V |
| Second burst, clock 41 | ff_cold | preset | 2, 41 + 0.7 ns | 446 ns | 0 ns | 0.000 V | 2.041 V | 0.000 V | 0.006 V |
| Second burst, clock 41 | ff_cold | flipped | 2, 41 + 0.7 ns | 446 ns | 0 ns | 0.000 V | 2.017 V | 0.000 V | 0.006 V |
| Second burst, clock 61 | tt | preset | 2, 61 + 0.7 ns | 447 ns | 0 ns | 0.098 V | 0.311 V | 0.000 V | 0.018 V |
| Second burst, clock 61 | tt | flipped | 2, 61 + 0.7 ns | 447 ns | 0 ns | 0.088 V | 0.313 V | 0.000 V | 0.018 V |
| Second burst, clock 61 | ff_cold | preset | 2, 61 + 0.7 ns | 1.6 ns | 0 ns | 0.000 V | 0.038 V | 0.000 V | 0.186 V |
| Second burst, clock 61 | ff_cold | flipped | 2, 61 + 0.7 ns | 1.6 ns | 0 ns | 0.000 V | 0.038 V | 0.000 V | 0.185 V |
| Second burst, clock 61, after = 0.5 | ff_cold | preset | 2, 61 + 0.5 ns | 447 ns | 0 ns | 0.000 V | 0.436 V | 0.000 V | 0.018 V |
| Second burst, clock 61, after = 0.5 | ff_cold | flipped | 2, 61 + 0.5 ns | 447 ns | 0 ns | 0.000 V | 0.438 V | 0.000 V | 0.018 V |
| Just after a make | tt | preset | 1, 41 + 1.2 ns | 4.4 ns | 440 ns | 0.034 V | 0.028 V | 0.284 V | 0.174 V |
| Just after a make | tt | flipped | 1, 41 + 1.2 ns | 4.4 ns | 440 ns | 0.035 V | 0.028 V | 0.282 V | 0.174 V |
| Just after a make | ff_cold | preset | 1, 41 + 1.2 ns | 4.5 ns | 440 ns | 0.047 V | 0.040 V | 0.276 V | 0.182 V |
| Just after a make | ff_cold | flipped | 1, 41 + 1.2 ns | 4.5 ns | 440 ns | 0.047 V | 0.040 V | 0.273 V | 0.183 V |

In every run the burst that the release requests fired with all eight edges on time, both sides came back to within 0.012 V of their rest rails, and the largest overlap episode was 0.34 pC. The table gives the worst of the two latch states for each case. The excursions here cover the whole record, the burst before the reset and the one after the release included.

| Case | Corner | Latest edge after its make | Rest error | Largest overlap | outa above v9 | outb below ground | Gate stress | Drain stress | Thin oxide | MIM | VPP | Floating excess |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Clock 1 | tt | 3.83 ns | 0.011 V | 0.32 pC | 0.044 V | 0.178 V | 5.14 V | 9.10 V | 2.01 V | 3.13 V | 5.05 V | 0.087 V |
| Clock 1 | ff_cold | 2.91 ns | 0.009 V | 0.31 pC | 0.066 V | 0.186 V | 5.39 V | 9.57 V | 2.22 V | 3.32 V | 5.31 V | 0.111 V |
| Clock 41 | tt | 3.82 ns | 0.011 V | 0.32 pC | 0.044 V | 0.178 V | 5.14 V | 9.10 V | 2.01 V | 3.13 V | 5.05 V | 0.087 V |
| Clock 41 | ff_cold | 2.92 ns | 0.009 V | 0.32 pC | 0.066 V | 0.186 V | 5.39 V | 9.56 V | 2.22 V | 3.33 V | 5.31 V | 0.111 V |
| Clock 61 | tt | 3.83 ns | 0.012 V | 0.32 pC | 0.045 V | 0.178 V | 5.14 V | 9.10 V | 2.01 V | 3.13 V | 5.05 V | 0.087 V |
| Clock 61 | ff_cold | 2.90 ns | 0.009 V | 0.31 pC | 0.066 V | 0.186 V | 5.39 V | 9.56 V | 2.22 V | 3.32 V | 5.31 V | 0.111 V |
| Clock 61, after = 0.5 | ff_cold | 2.91 ns | 0.009 V | 0.31 pC | 0.066 V | 0.186 V | 5.39 V | 9.56 V | 2.22 V | 3.32 V | 5.31 V | 0.111 V |
| Second burst, clock 41 | tt | 3.83 ns | 0.011 V | 0.32 pC | 0.045 V | 0.187 V | 5.14 V | 9.10 V | 2.01 V | 3.13 V | 5.05 V | 0.092 V |
| Second burst, clock 41 | ff_cold | 2.91 ns | 0.008 V | 0.34 pC | 0.066 V | 0.195 V | 5.40 V | 9.56 V | 2.22 V | 3.32 V | 5.32 V | 0.118 V |
| Second burst, clock 61 | tt | 3.83 ns | 0.012 V | 0.33 pC | 0.098 V | 0.187 V | 5.14 V | 9.10 V | 2.01 V | 3.13 V | 5.05 V | 0.092 V |
| Second burst, clock 61 | ff_cold | 2.89 ns | 0.009 V | 0.34 pC | 0.066 V | 0.195 V | 5.40 V | 9.57 V | 2.22 V | 3.33 V | 5.32 V | 0.118 V |
| Second burst, clock 61, after = 0.5 | ff_cold | 2.91 ns | 0.009 V | 0.34 pC | 0.066 V | 0.195 V | 5.40 V | 9.57 V | 2.22 V | 3.33 V | 5.32 V | 0.118 V |
| Just after a make | tt | 3.83 ns | 0.011 V | 0.32 pC | 0.044 V | 0.180 V | 5.14 V | 9.10 V | 2.01 V | 3.14 V | 5.05 V | 0.088 V |
| Just after a make | ff_cold | 2.91 ns | 0.008 V | 0.32 pC | 0.066 V | 0.188 V | 5.39 V | 9.56 V | 2.22 V | 3.33 V | 5.31 V | 0.120 V |

The project's limits are 7 ns for the latest edge, 0.3 V for outa above v9 and for outb below ground, 5.5 V gate to source or body and 10.5 V drain to source on the g5v0d10v5 devices, 1.98 V across thin oxide, 5.0 V across a MIM capacitor, 5.5 V across a VPP capacitor and 0.25 V for the floating supply's excess over its DC value. Every figure meets them but the thin-oxide one, 2.01 V at tt and 2.22 V at ff_cold, which is the figure of every macro bench, inside the kit's clock gate and wake latch, and stands out of reach in the pending list.

## Behaviour

- A reset that cuts the set pulse of A_HI's first make (clock 1) leaves A_HI and A_LO both off. Side A rests on its 3 kOhm bleeder for about 446 ns, until the refresh makes A_LO, while B_LO holds outb at ground. From the preset state outa stays within 0.05 V of v7 (0.048 V at tt, 0.049 V at ff_cold). From the flipped state the transducer still rings from the refresh that moved outa 35 ns before the burst, and outa swings 0.11 V (tt) and 0.13 V (ff_cold) below v7.
- A reset that cuts A_HI's set pulse at clock 41, where B_HI holds outb at 2 V, breaks B_HI at once and makes B_LO on its second clock, about 13 ns later at tt and 12 ns at ff_cold. For that clock both sides float, and outb falls from 2 V to about 0.9 V at tt on the transducer's own current. B_LO then pulls outb to ground and carries the floating outa down with it through the transducer, to 1.62 to 1.74 V below v7, close to the 1.8 V of the hand estimate. In the second of two bursts back to back the transducer holds more energy, and outa swings 2.02 to 2.13 V below v7, its lowest some 58 ns after the reset at tt. outa then rings about v7 on its bleeder through the whole hold-over and is still more than 0.1 V from v7 about 400 ns after the reset.
- A reset that cuts A_LO's set pulse at clock 61 leaves outa on its bleeder from 9 V while B_LO holds outb at ground. outa falls and rings about v7, 0.21 V below it at tt and 0.32 V at ff_cold in the first burst, 0.31 and 0.44 V in the second. It rises above v9 only in the second burst at tt, by 0.098 V, against the 0.3 V of the hand estimate. At ff_cold a reset 0.7 ns after the clock leaves a pulse that still makes A_LO, and the make is then an ordinary one: outa returns to 7 V and outb goes 0.18 V below ground, as in every burst.
- A reset while A_HI is on, or just after it makes, leaves outa at 9 V for about 440 ns, until the refresh breaks A_HI. The bleeder draws 0.67 mA from v9 into v7 meanwhile, about 2.6 nJ from v9.
- A reset just after A_HI's make at clock 41, with B_HI on, breaks B_HI at once, so outb floats at 2 V while outa rises. outb is carried up to 0.28 V above v2 at tt and at ff_cold until B_LO makes two clocks later, against the 2 V that the hand estimate of the sequencer bench allowed for. With the bottom shifters' input NMOS at W 8, as before commit f1c4942, the same case gave 0.79 V at tt from the preset state.

No junction is forward biased in any case. outa below v7 and outb above v2 put the switches' drains further from forward bias, since side A's drains sit in an n-well on v9 and side B's in the substrate on ground. The excursions that point the other way, outa above v9 and outb below ground, stay within 0.1 and 0.2 V over every record. Every device stays within its rating but the thin oxide inside the kit's cells that every macro bench shows.

The hold-over is not shortened. The reset turns the bias off, and an earlier refresh would clear A_HI with a bias that is still settling, which is the hazard that the 80-clock wake order removes. Keeping bias_en through a pin reset would make the wake order depend on when the reset came.
