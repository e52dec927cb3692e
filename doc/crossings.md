# Crossings of the specification's ranges

CI runs the four corners of the limits file. We also ran each block's shortest bench once at the crossings that the specification's ranges allow and CI does not cover, with `make crossings` (configuration `crossings/plate_swing_crossings.toml`, which adds these corners to the models configuration):

| Crossing | Process | Temperature | vdd | v9, v9 - v7, v9 - v4, v5, v2 | Passives |
|---|---|---|---|---|---|
| ss_cold_high | ss | -40 C | 1.98 V | 9.45, 2.1, 5.25, 5.25, 2.1 V | high |
| ff_hot_low | ff | 105 C | 1.62 V | 8.55, 1.9, 4.75, 4.75, 1.9 V | low |
| ff_cold | ff | -40 C | 1.98 V | 9.45, 2.1, 5.25, 5.25, 2.1 V | low |
| ff_passives_high | ff | 27 C | 1.8 V | nominal | high |
| ss_passives_low | ss | 27 C | 1.8 V | nominal | low |

The bias and ls_bot benches ran on the schematics, switches on the extracted ps_sw_a. ls_top and ls_top_ramp were run again on the extracted ps_ls_top after its mirror went to 0.55/1 um fingers, one `signoff sim crossings/plate_swing_crossings.toml BENCH --corner C` at each crossing; their tables are from that run, the others from the first.

## Results

Every block kept working at every crossing, and every row of these benches was met except the ones listed under Misses.

| bias | ss_cold_high | ff_hot_low | ff_cold | ff_passives_high | ss_passives_low |
|---|---|---|---|---|---|
| settle_ns | 143 | 102 | 102 | 147 | 105 |
| iref_ua | 7.12 | 15.2 | 10.4 | 8.02 | 13.7 |
| thin_stress_v | 1.99 | 1.63 | 1.99 | 1.81 | 1.83 |

| ls_top (extracted) | ss_cold_high | ff_hot_low | ff_cold | ff_passives_high | ss_passives_low |
|---|---|---|---|---|---|
| delay_set_ns | 2.20 | 2.60 | 1.81 | 2.25 | 2.52 |
| flip_half_ns | 2.32 | 2.89 | 1.96 | 2.48 | 2.71 |
| latch_below_vlo_v | 0.101 | 0.060 | 0.093 | 0.078 | 0.078 |
| stress_v | 5.36 | 4.87 | 5.36 | 5.11 | 5.11 |
| pulse_set_ua | 310 | 228 | 333 | 262 | 254 |
| pulse_clr_ua | 292 | 234 | 293 | 255 | 257 |

Both presets of ls_top_ramp ended on their rails (within 1 uV) at every crossing.

| ls_bot | ss_cold_high | ff_hot_low | ff_cold | ff_passives_high | ss_passives_low |
|---|---|---|---|---|---|
| delay_rise_ns | 2.43 | 3.83 | 2.12 | 3.10 | 2.75 |
| out_rise_ns | 1.42 | 1.87 | 1.36 | 1.59 | 1.68 |
| hv_gate_v | 5.34 | 4.84 | 5.35 | 5.08 | 5.10 |
| thin_stress_v | 1.99 | 1.63 | 1.99 | 1.81 | 1.81 |

| switches | ss_cold_high | ff_hot_low | ff_cold | ff_passives_high | ss_passives_low |
|---|---|---|---|---|---|
| A_HI, A_LO on (Ohm) | 8.9, 10.1 | 12.9, 14.7 | 8.3, 8.9 | 10.4, 11.5 | 11.2, 13.2 |
| B_HI, B_LO on (Ohm) | 4.4, 2.6 | 6.9, 3.8 | 4.0, 2.5 | 5.2, 3.0 | 5.8, 3.2 |
| side B rise, fall (V/ns) | 2.95, 3.16 | 1.85, 2.10 | 3.12, 3.28 | 2.46, 2.70 | 2.26, 2.53 |

## Misses

- bias_thin_stress and bottom_shifter_thin_stress at ss_cold_high and ff_cold (1.99 V against 1.98 V). vdd is 1.98 V at both, and a node overshoots it by a few mV, as at ff_hot. They stand in signoff/pending with the ff_hot miss, out of reach after three recorded attempts.
- In the first run, with the mirror at 4/0.5 um fingers on the schematic, top_shifter_pulse_set and _clear were above 400 uA at ss_cold_high (436 uA), ff_cold (459 uA) and ff_passives_high (422 uA), as at tt and ff_hot then. With 0.55/1 um fingers the extracted cell gives 228 to 333 uA at every crossing, and both rows are met.

No new case appeared, so no crossing became a row of its own. The burst and the other macro benches were not run at the crossings.
