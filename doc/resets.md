# Pin resets inside top pulses

A pin reset breaks B_HI and every top pulse at once, keeps the top latches as they are, and makes B_LO on its second clock. Its release runs the whole wake order, so the refresh that puts side A back on a known switch comes 80 clocks after the sequencer leaves reset. The CI benches reset the macro in the middle of a high half-period (reset, reset_flipped). `make resets` runs two more cases at transistor level, with the sequencer through d_cosim and the drawn cells extracted:

- reset_in_pulse: the reset ends the first A_HI set pulse 0.3 ns after it reaches its shifter, one clock after A_LO was broken.
- reset_after_make: the reset falls 0.5 ns after the second A_HI set pulse reaches its shifter, while B_HI holds outb at 2 V. The shortened pulse still flips the latch, so A_HI makes while B_HI has already broken.

Each case starts from the preset latch state and, with flipped = 1, from the other one. The figures are read from the reset to the first break of the burst that the release requests (`measure/reset_cases.py`), except the stress, which covers the whole record.

## Results

Run on 23 December 2026 with the benches and measurement code of the commit that adds this record (`signoff sim resets/plate_swing_resets.toml BENCH --corner C --samples 0 --at flipped=F`).

| Case | Corner | Start | Side A on its bleeder | A_HI on after the reset | outb above v2 | outa below v7 | Gate stress | Thin-oxide stress |
|---|---|---|---|---|---|---|---|---|
| reset_in_pulse | tt | preset | 447 ns | 0 | 0 V | 0.042 V | 5.19 V | 2.06 V |
| reset_in_pulse | tt | flipped | 447 ns | 0 | 0 V | 0.047 V | 5.19 V | 2.05 V |
| reset_in_pulse | ff_cold | preset | 446 ns | 0 | 0 V | 0.043 V | 5.49 V | 2.25 V |
| reset_in_pulse | ff_cold | flipped | 446 ns | 0 | 0 V | 0.048 V | 5.49 V | 2.25 V |
| reset_after_make | tt | preset | 4.5 ns | 440 ns | 0.58 V | 0.062 V | 5.19 V | 2.06 V |
| reset_after_make | tt | flipped | 4.5 ns | 440 ns | 0.56 V | 0.062 V | 5.19 V | 2.05 V |
| reset_after_make | ff_cold | preset | 4.5 ns | 440 ns | 0.43 V | 0.069 V | 5.49 V | 2.25 V |
| reset_after_make | ff_cold | flipped | 4.5 ns | 440 ns | 0.42 V | 0.069 V | 5.49 V | 2.25 V |

In every run the burst after the release fired with all eight edges on time (latest 50 % crossing 3.57 ns after its make at tt, 2.74 ns at ff_cold), both sides came back to their rest rails within 0.011 V, and the largest overlap episode was 0.39 pC. outb went at most 0.19 V below ground. The thin-oxide figure is the one of every macro bench, inside the kit's clock gate and wake latch, and the drain stress stayed below 9.57 V.

## Behaviour

- A reset that cuts the first A_HI set pulse short leaves A_HI and A_LO both off. Side A then rests on its 3 kOhm bleeder at v7 for about 446 ns, until the refresh makes A_LO, while B_LO holds outb at ground. Nothing moves on side B meanwhile, so outa stays within 0.05 V of v7.
- A reset while A_HI is on, or just as it makes, leaves outa at 9 V for about 440 ns, until the refresh breaks A_HI. The bleeder draws 0.67 mA from v9 into v7 meanwhile, about 2.7 nJ from v9.
- A reset as an A_HI make starts with B_HI on breaks B_HI at once, so outb floats at 2 V while outa rises. outb is carried up to 0.58 V above v2 at tt (0.43 V at ff_cold), not the 2 V that the hand estimate of the sequencer bench allowed for. No junction of ps_sw_b is forward biased that way, and B_LO, made two clocks later, brings outb back to ground.

The hold-over is not shortened. The reset turns the bias off, and an earlier refresh would clear A_HI with a bias that is still settling, which is the hazard that the 80-clock wake order removes (design review R26). Keeping bias_en through a pin reset would make the wake order depend on when the reset came.
