# Crossings of the specification's ranges

CI runs the five corners of the limits file, where vdd and v5 move together. Each block's shortest bench was also run once at the crossings that the specification's ranges allow and those corners do not cover, with `make crossings` (configuration `crossings/plate_swing_crossings.toml`, which adds these corners to the models configuration):

| Crossing | Process | Temperature | vdd | v9, v9 - v7, v9 - v4, v5, v2 | Passives |
|---|---|---|---|---|---|
| ss_cold_high | ss | -40 C | 1.98 V | 9.45, 2.1, 5.25, 5.25, 2.1 V | high |
| ff_hot_low | ff | 105 C | 1.62 V | 8.55, 1.9, 4.75, 4.75, 1.9 V | low |
| ff_cold | ff | -40 C | 1.98 V | 9.45, 2.1, 5.25, 5.25, 2.1 V | low |
| ff_passives_high | ff | 27 C | 1.8 V | nominal | high |
| ss_passives_low | ss | 27 C | 1.8 V | nominal | low |
| tt_split | tt | 27 C | 1.62 V | 9.0, 2.0, 5.0, 5.25, 2.0 V | nominal |
| ss_cold_split | ss | -40 C | 1.62 V | 8.55, 2.1, 4.75, 5.25, 2.1 V | high |
| ss_hot_split | ss | 105 C | 1.62 V | 8.55, 2.1, 4.75, 5.25, 2.1 V | high |
| ff_cold_split | ff | -40 C | 1.62 V | 9.45, 2.1, 5.25, 5.25, 2.1 V | low |
| ff_hot_split | ff | 105 C | 1.62 V | 9.45, 2.1, 5.25, 5.25, 2.1 V | low |
| ss_cold_split_reverse | ss | -40 C | 1.98 V | 8.55, 2.1, 4.75, 4.75, 2.1 V | high |
| ss_hot_split_reverse | ss | 105 C | 1.98 V | 8.55, 2.1, 4.75, 4.75, 2.1 V | high |

The split crossings put vdd and v5 at opposite ends of their ranges. vdd at 1.62 V with v5 at 5.25 V gives the bottom shifter's input NMOS the least drive against its strongest latch loads, and the reverse gives the latch loads the least drive against the strongest input. CI also runs the ls_bot bench at tt_split, ss_cold_split and ss_hot_split, and the burst at tt with vdd 1.62 V and v5 5.25 V (the rows ending in _split).

Every table below comes from one `signoff sim crossings/plate_swing_crossings.toml BENCH --corner C --samples 0` at each crossing, on 24 December 2026, with the circuits and benches of commit 2340306. bias and ls_bot ran on the schematics, ls_top and ls_top_ramp on the extracted ps_ls_top, and switches on the extracted ps_sw_a.

## Results

Every block worked at every crossing, and every row of these benches was met except the ones listed under Misses. With the bottom shifter of commit 3a0fe3a the split crossings at tt and ss failed (see Misses).

| bias | ss_cold_high | ff_hot_low | ff_cold | ff_passives_high | ss_passives_low |
|---|---|---|---|---|---|
| settle_ns | 139 | 105 | 99 | 144 | 105 |
| iref_ua | 7.08 | 15.0 | 10.4 | 7.97 | 13.6 |
| thin_stress_v | 1.99 | 1.63 | 1.99 | 1.81 | 1.83 |

| ls_top (extracted) | ss_cold_high | ff_hot_low | ff_cold | ff_passives_high | ss_passives_low |
|---|---|---|---|---|---|
| delay_set_ns | 2.45 | 2.87 | 1.99 | 2.52 | 2.78 |
| flip_half_ns | 2.57 | 3.16 | 2.14 | 2.75 | 2.97 |
| latch_below_vlo_v | 0.100 | 0.059 | 0.091 | 0.077 | 0.077 |
| stress_v | 5.35 | 4.86 | 5.35 | 5.11 | 5.11 |
| pulse_set_ua | 308 | 228 | 331 | 262 | 253 |
| pulse_clr_ua | 291 | 234 | 292 | 254 | 257 |

| ls_bot | ss_cold_high | ff_hot_low | ff_cold | ff_passives_high | ss_passives_low |
|---|---|---|---|---|---|
| delay_rise_ns | 2.70 | 3.32 | 2.32 | 3.23 | 2.78 |
| delay_fall_ns | 3.48 | 3.68 | 2.82 | 3.58 | 3.54 |
| out_rise_ns | 1.42 | 1.86 | 1.35 | 1.59 | 1.68 |
| follow_error_v | 0.000004 | 0.000006 | 0.000007 | 0.000000 | 0.000011 |
| hv_gate_v | 5.35 | 4.86 | 5.36 | 5.09 | 5.12 |
| below_ground_v | 0.062 | 0.057 | 0.061 | 0.060 | 0.061 |
| thin_stress_v | 1.99 | 1.63 | 1.99 | 1.81 | 1.81 |

| switches | ss_cold_high | ff_hot_low | ff_cold | ff_passives_high | ss_passives_low |
|---|---|---|---|---|---|
| A_HI, A_LO on (Ohm) | 8.9, 10.1 | 12.9, 14.7 | 8.3, 8.9 | 10.4, 11.5 | 11.2, 13.2 |
| B_HI, B_LO on (Ohm) | 4.4, 2.6 | 6.9, 3.8 | 4.0, 2.5 | 5.2, 3.0 | 5.8, 3.2 |
| side B rise, fall (V/ns) | 2.94, 3.17 | 1.85, 2.12 | 3.12, 3.29 | 2.46, 2.70 | 2.26, 2.55 |

### Split supply

| bias | tt_split | ss_cold_split | ss_hot_split | ff_cold_split | ff_hot_split | ss_cold_split_reverse | ss_hot_split_reverse |
|---|---|---|---|---|---|---|---|
| settle_ns | 131 | 159 | 147 | 116 | 105 | 139 | 146 |
| iref_ua | 9.75 | 6.62 | 9.91 | 9.68 | 15.0 | 7.08 | 10.4 |
| thin_stress_v | 1.64 | 1.65 | 1.63 | 1.65 | 1.63 | 1.99 | 1.99 |

| ls_top (extracted) | tt_split | ss_cold_split | ss_hot_split | ff_cold_split | ff_hot_split | ss_cold_split_reverse | ss_hot_split_reverse |
|---|---|---|---|---|---|---|---|
| delay_set_ns | 2.68 | 2.95 | 3.50 | 2.05 | 2.55 | 2.87 | 3.42 |
| flip_half_ns | 2.91 | 3.25 | 3.73 | 2.26 | 2.72 | 3.12 | 3.62 |
| latch_below_vlo_v | 0.075 | 0.068 | 0.064 | 0.089 | 0.068 | 0.075 | 0.066 |
| stress_v | 5.10 | 4.84 | 4.86 | 5.35 | 5.37 | 4.83 | 4.86 |
| pulse_set_ua | 235 | 223 | 216 | 262 | 250 | 266 | 258 |
| pulse_clr_ua | 240 | 236 | 228 | 247 | 248 | 266 | 261 |

| ls_bot | tt_split | ss_cold_split | ss_hot_split | ff_cold_split | ff_hot_split | ss_cold_split_reverse | ss_hot_split_reverse |
|---|---|---|---|---|---|---|---|
| delay_rise_ns | 3.69 | 3.98 | 4.16 | 3.25 | 3.48 | 2.66 | 3.03 |
| delay_fall_ns | 4.09 | 4.69 | 4.65 | 3.62 | 3.71 | 3.50 | 3.76 |
| out_rise_ns | 1.59 | 1.42 | 1.85 | 1.36 | 1.76 | 1.51 | 1.98 |
| follow_error_v | 0.000000 | 0.000004 | 0.000002 | 0.000003 | 0.000002 | 0.000001 | 0.000006 |
| hv_gate_v | 5.34 | 5.32 | 5.34 | 5.33 | 5.36 | 4.86 | 4.87 |
| below_ground_v | 0.060 | 0.060 | 0.059 | 0.059 | 0.056 | 0.061 | 0.064 |
| thin_stress_v | 1.63 | 1.63 | 1.63 | 1.63 | 1.63 | 1.99 | 1.99 |

| switches | tt_split | ss_cold_split | ss_hot_split | ff_cold_split | ff_hot_split | ss_cold_split_reverse | ss_hot_split_reverse |
|---|---|---|---|---|---|---|---|
| A_HI, A_LO on (Ohm) | 10.8, 12.4 | 9.5, 13.8 | 13.9, 19.7 | 8.3, 8.9 | 12.1, 13.2 | 9.5, 13.8 | 13.9, 19.7 |
| B_HI, B_LO on (Ohm) | 5.1, 3.1 | 4.4, 2.6 | 7.1, 3.8 | 4.0, 2.5 | 6.4, 3.6 | 5.2, 2.7 | 8.5, 4.0 |
| side B rise, fall (V/ns) | 2.51, 2.73 | 2.97, 3.21 | 2.03, 2.39 | 3.12, 3.29 | 2.21, 2.48 | 2.60, 2.96 | 1.76, 2.19 |

Both presets of ls_top_ramp ended on their rails (within 2 uV) at every crossing.

## Misses

- bias_thin_stress and bottom_shifter_thin_stress (1.986 to 1.993 V against 1.98 V) wherever vdd is 1.98 V: ss_cold_high, ff_cold, ss_cold_split_reverse and ss_hot_split_reverse. A node overshoots vdd by a few mV, as at ff_hot. Both rows stand in signoff/pending with the ff_hot miss, out of reach after three recorded attempts.
- With the bottom shifter of commit 3a0fe3a, input NMOS at W 8, the ls_bot bench at vdd 1.62 V and v5 5.25 V never switched at ss_cold (follow_error_v 5.25 V) and made its switch in 8.18 ns at tt and 9.02 ns at ss_hot against 8 ns, and the burst at tt held both side B gates at v5 with 200 mA from v2. The input NMOS went to W 16 (note 'ps_ls_bot: not written with vdd at 1.62 V and v5 at 5.25 V'), and the cases stay as the _split rows of CI.
- The switches bench at ss_passives_low stopped on a timestep too small until it took gear integration (note 'Benches: the switches bench stopped on a timestep too small').

The burst and the other macro benches were not run at the crossings, apart from the burst at tt with vdd 1.62 V and v5 5.25 V in CI.
