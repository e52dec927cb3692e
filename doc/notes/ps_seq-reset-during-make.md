# ps_seq: a pin reset while a top shifter finishes a make

The sequencer bench resets the macro at every step of the wake order, the refresh, the burst and the sleep order, in both clock phases, and its switch model turns a top switch on 6 ns after its set pulse and a bottom switch 4 ns after its level. With the first sequencer, a pin reset that came within about 2 ns after a side A make pulse rose cleared b_lo_on at once. B_LO broke before A_LO or A_HI had been made, so side A slewed its 2 V with side B floating on its bleeder. The held-side check failed in nine cases: resets in the high clock phase of burst steps 2, 22, 42 and 62 and of refresh step 3.

The harmful cases are A_LO's makes (burst clocks 21 and 61 and the refresh). Through the 20 pF of the transducer they carry outb down towards -2 V, where the drain junctions of ps_sw_b clamp it and inject into the substrate. The transistor benches reset the macro in a high half-period only, so none of them saw it.

## Fix

The pin reset no longer breaks B_LO. It breaks B_HI and every top pulse at once, as before, and makes B_LO on its second clock edge, a whole clock after B_HI broke. The clock runs during a pin reset because the reset sets the wake latch. That edge also gives b_lo_on its power-up value, since the register has no asynchronous reset any more. A pin reset shorter than two clocks leaves B_LO as it was, and the wake order makes it on its first clock as before.

## What remains

B_HI must still break without a clock, since nothing else would break it at power-up with clk stopped. An A_HI make pulse that rose just before a reset at burst step 42 (B_HI on) therefore still finishes with side B floating at 2 V, and outb is carried up towards 4 V. By hand estimate no junction is forward biased in that direction, and about 4 V across B_LO stays inside its ratings. The bench keeps the two cases as listed misses.

## Runs

The macro benches that a reset touches were run once on the fixed sequencer (commit 540276d) with `signoff sim signoff/plate_swing.toml BENCH --corner tt --samples 0`:

| Bench | Result at tt |
|---|---|
| reset | outb 0.176 V below ground, overlap 0.71 pC, rest error 0.011 V, all rows met but reset_stress_thin (2.05 V, out of reach as before) |
| reset_flipped | outb 0.178 V below ground, overlap 0.71 pC, rest error 0.011 V, all rows met but reset_flipped_stress_thin (2.05 V) |
| ramp | overlap 0.60 and 0.35 uA, outa 0.082 V from v7, wake 245 ns, all rows met but ramp_stress_thin (2.01 V) |

The other corners, and the burst and sleep benches, were not run on this change.
