<!-- Written by datasheet/figures.py from signoff run signoff/plate_swing.toml of commit 90b6c9a in CI on a fresh clone, 23 December 2026; do not edit by hand. -->

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_hot | Least | Greatest | From |
|---|---|---|---|---|---|---|---|---|---|
| fire_typical | at most 0.1 | V | 0.02132 |  |  |  | 0.02132 | 0.02132 | extracted core |
| fire | at most 0.1 | V | 0.02132 | 0.03339 | 0.02239 | 0.02543 | 0.02132 | 0.03339 | extracted core |
| slew | at least 0.5 | V/ns | 1.526 | 1.24 | 1.789 | 1.378 | 1.24 | 1.789 | extracted core |
| slew_stretch (stretch) | at least 0.8 | V/ns | 1.526 | 1.24 | 1.789 | 1.378 | 1.24 | 1.789 | extracted core |
| shoot_through | at most 4 | pC | 0.7156 | 0.6519 | 0.7373 | 0.7383 | 0.6519 | 0.7383 | extracted core |
| duty_a | at least 47, at most 53 | % | 49.77 | 49.64 | 49.71 | 49.79 | 49.64 | 49.79 | extracted core |
| duty_b | at least 47, at most 53 | % | 49.96 | 49.92 | 49.95 | 49.96 | 49.92 | 49.96 | extracted core |
| wake | at most 1000 | ns | 245.2 | 246.7 | 246.2 | 244.9 | 244.9 | 246.7 | extracted core |
| ramp_overlap_a | at most 10 | uA | 0.5991 | 0.2684 | 0.2586 | 0.7267 | 0.2586 | 0.7267 | extracted core |
| ramp_overlap_b | at most 10 | uA | 0.3479 | 0.341 | 0.4065 | 0.3614 | 0.341 | 0.4065 | extracted core |
| ramp_track | at most 0.2 | V | 0.0822 | 0.08582 | 0.08925 | 0.07049 | 0.07049 | 0.08925 | extracted core |
| sleep_current | at most 5 | uA |  |  |  | 0.3181 | 0.3181 | 0.3181 | extracted core |
| sleep_current_stretch (stretch) | at most 0.5 | uA |  |  |  | 0.3181 | 0.3181 | 0.3181 | extracted core |
| average_power | at most 60 | uW | 36.95 |  |  |  | 36.95 | 36.95 | extracted core |
| bias_startup | at most 400 | ns | 121.2 | 145.6 | 157.8 | 100.4 | 100.4 | 157.8 | schematic |
| model_slew | at most 15 | % | 8.788 | 6.575 | 7.585 | 8.543 | 6.575 | 8.788 | model and extracted core |
| sequencer_bench | at most 0 |  | 0 |  |  |  | 0 | 0 | RTL |
| sequencer_reset | at most 0 |  | 0 |  |  |  | 0 | 0 | RTL |
| sequencer_setup_slack | at least 0 | ns | 0.04913 |  |  |  | 0.04913 | 0.04913 | routed netlist |
| sequencer_hold_slack | at least 0 | ns | 0.08631 |  |  |  | 0.08631 | 0.08631 | routed netlist |
| sequencer_routed | at most 0 |  | 0 |  |  |  | 0 | 0 | routed netlist |
| held_side_a | at most 0.5 | V | 0.8276 | 0.9718 | 1.054 | 0.8245 | 0.8245 | 1.054 | extracted core |
| held_side_b | at most 0.5 | V | 0.3844 | 0.4587 | 0.4371 | 0.4155 | 0.3844 | 0.4587 | extracted core |
| floating_supply | at most 0.25 | V | 0.1744 | 0.1379 | 0.185 | 0.1759 | 0.1379 | 0.185 | extracted core |
| burst_latch_below_vlo | at most 0.2 | V | 0.06733 | 0.06076 | 0.0672 | 0.07347 | 0.06076 | 0.07347 | extracted core |
| burst_latch_above_vhi | at most 0.2 | V | 0.08067 | 0.08134 | 0.06474 | 0.09447 | 0.06474 | 0.09447 | extracted core |
| fire_flipped | at most 0.1 | V | 0.02134 | 0.03341 | 0.0224 | 0.02545 | 0.02134 | 0.03341 | extracted core |
| shoot_through_flipped | at most 4 | pC | 0.715 | 0.6518 | 0.7382 | 0.7384 | 0.6518 | 0.7384 | extracted core |
| outb_above_ground_flipped | at most 0.3 | V | 0.1778 | 0.1841 | 0.1767 | 0.19 | 0.1767 | 0.19 | extracted core |
| outa_below_v9_flipped | at most 0.3 | V | 0.05668 | 0.03443 | 0.05407 | 0.05134 | 0.03443 | 0.05668 | extracted core |
| reset_outb_above_ground | at most 0.3 | V | 0.1763 | 0.1827 | 0.1752 | 0.1883 | 0.1752 | 0.1883 | extracted core |
| reset_outa_below_v9 | at most 0.3 | V | 0.0571 | 0.0353 | 0.05443 | 0.05192 | 0.0353 | 0.0571 | extracted core |
| reset_shoot_through | at most 4 | pC | 0.7111 | 0.6518 | 0.7397 | 0.7292 | 0.6518 | 0.7397 | extracted core |
| reset_rest | at most 0.1 | V | 0.01062 | 0.01706 | 0.01201 | 0.01195 | 0.01062 | 0.01706 | extracted core |
| sleep_current_flipped | at most 5 | uA |  |  |  | 0.4679 | 0.4679 | 0.4679 | extracted core |
| burst_stress_hv_gate | at most 5.5 | V | 5.185 | 4.953 | 4.934 | 5.458 | 4.934 | 5.458 | extracted core |
| burst_stress_hv_drain | at most 10.5 | V | 9.09 | 8.619 | 8.638 | 9.54 | 8.619 | 9.54 | extracted core |
| burst_stress_thin | at most 1.98 | V | 2.01 | 1.808 | 1.83 | 2.189 | 1.808 | 2.189 | extracted core |
| burst_flipped_stress_hv_gate | at most 5.5 | V | 5.188 | 4.953 | 4.935 | 5.458 | 4.935 | 5.458 | extracted core |
| burst_flipped_stress_hv_drain | at most 10.5 | V | 9.09 | 8.619 | 8.638 | 9.54 | 8.619 | 9.54 | extracted core |
| burst_flipped_stress_thin | at most 1.98 | V | 2.012 | 1.808 | 1.83 | 2.189 | 1.808 | 2.189 | extracted core |
| reset_stress_hv_gate | at most 5.5 | V | 5.183 | 4.952 | 4.934 | 5.457 | 4.934 | 5.457 | extracted core |
| reset_stress_hv_drain | at most 10.5 | V | 9.089 | 8.619 | 8.637 | 9.539 | 8.619 | 9.539 | extracted core |
| reset_stress_thin | at most 1.98 | V | 2.053 | 1.851 | 1.852 | 2.225 | 1.851 | 2.225 | extracted core |
| reset_flipped_outb_above_ground | at most 0.3 | V | 0.1778 | 0.1841 | 0.1767 | 0.19 | 0.1767 | 0.19 | extracted core |
| reset_flipped_shoot_through | at most 4 | pC | 0.7116 | 0.6537 | 0.7416 | 0.7305 | 0.6537 | 0.7416 | extracted core |
| reset_flipped_rest | at most 0.1 | V | 0.01053 | 0.01692 | 0.0119 | 0.01185 | 0.01053 | 0.01692 | extracted core |
| reset_flipped_stress_hv_gate | at most 5.5 | V | 5.181 | 4.951 | 4.932 | 5.457 | 4.932 | 5.457 | extracted core |
| reset_flipped_stress_hv_drain | at most 10.5 | V | 9.089 | 8.618 | 8.638 | 9.539 | 8.618 | 9.539 | extracted core |
| reset_flipped_stress_thin | at most 1.98 | V | 2.053 | 1.85 | 1.852 | 2.225 | 1.85 | 2.225 | extracted core |
| ramp_stress_hv_gate | at most 5.5 | V | 5.171 | 4.902 | 4.933 | 5.411 | 4.902 | 5.411 | extracted core |
| ramp_stress_hv_drain | at most 10.5 | V | 9.09 | 8.618 | 8.635 | 9.535 | 8.618 | 9.535 | extracted core |
| ramp_stress_thin | at most 1.98 | V | 2.01 | 1.808 | 1.826 | 2.189 | 1.808 | 2.189 | extracted core |
| sleep_stress_hv_gate | at most 5.5 | V | 5.083 | 4.825 | 4.804 | 5.35 | 4.804 | 5.35 | extracted core |
| sleep_stress_hv_drain | at most 10.5 | V | 9.048 | 8.592 | 8.593 | 9.498 | 8.592 | 9.498 | extracted core |
| sleep_stress_thin | at most 1.98 | V | 2.01 | 1.808 | 1.826 | 2.188 | 1.808 | 2.188 | extracted core |
| sleep_flipped_stress_hv_gate | at most 5.5 | V | 5.136 | 4.89 | 4.886 | 5.393 | 4.886 | 5.393 | extracted core |
| sleep_flipped_stress_hv_drain | at most 10.5 | V | 9.048 | 8.592 | 8.593 | 9.498 | 8.592 | 9.498 | extracted core |
| sleep_flipped_stress_thin | at most 1.98 | V | 2.012 | 1.808 | 1.826 | 2.189 | 1.808 | 2.189 | extracted core |
| outb_above_ground | at most 0.3 | V | 0.1774 | 0.1837 | 0.1761 | 0.1896 | 0.1761 | 0.1896 | extracted core |
| outa_below_v9 | at most 0.3 | V | 0.0567 | 0.03441 | 0.05407 | 0.05122 | 0.03441 | 0.0567 | extracted core |
| bias_current | at least 5, at most 20 | uA | 10.06 | 9.906 | 6.619 | 15.88 | 6.619 | 15.88 | schematic |
| bias_thin_stress | at most 1.98 | V | 1.813 | 1.632 | 1.649 | 1.988 | 1.632 | 1.988 | schematic |
| bias_below_ground | at most 0.2 | V | 0.009401 | 0.005601 | 0.009623 | 0.006799 | 0.005601 | 0.009623 | schematic |
| switch_a_hi_on | at most 25 | Ohm | 10.79 | 13.94 | 9.459 | 12.12 | 9.459 | 13.94 | extracted core |
| switch_a_lo_on | at most 25 | Ohm | 12.36 | 19.73 | 13.76 | 13.19 | 12.36 | 19.73 | extracted core |
| switch_b_hi_on | at most 25 | Ohm | 5.487 | 8.502 | 5.192 | 6.399 | 5.192 | 8.502 | extracted core |
| switch_b_lo_on | at most 8 | Ohm | 3.117 | 4.015 | 2.709 | 3.622 | 2.709 | 4.015 | extracted core |
| bottom_shifter_delay_make | at most 8 | ns | 2.912 | 4.633 | 4.448 | 2.541 | 2.541 | 4.633 | schematic |
| bottom_shifter_delay_break | at most 8 | ns | 2.765 | 4.236 | 3.966 | 2.459 | 2.459 | 4.236 | schematic |
| bottom_gate_rise | at most 2.5 | ns | 1.632 | 1.985 | 1.505 | 1.755 | 1.505 | 1.985 | schematic |
| bottom_gate_fall | at most 2.5 | ns | 0.8152 | 1.054 | 0.6913 | 0.9754 | 0.6913 | 1.054 | schematic |
| bottom_gate_ramp | at most 0.3 | V | 0.01929 | 0.02067 | 0.02228 | 0.01863 | 0.01863 | 0.02228 | schematic |
| bottom_shifter_gate_stress | at most 5.5 | V | 5.092 | 4.831 | 4.816 | 5.363 | 4.816 | 5.363 | schematic |
| bottom_shifter_drain_stress | at most 10.5 | V | 5.1 | 4.838 | 4.817 | 5.381 | 4.817 | 5.381 | schematic |
| bottom_shifter_thin_stress | at most 1.98 | V | 1.812 | 1.632 | 1.636 | 1.989 | 1.632 | 1.989 | schematic |
| bottom_shifter_below_ground | at most 0.2 | V | 0.08801 | 0.07742 | 0.06053 | 0.1136 | 0.06053 | 0.1136 | schematic |
| bottom_gate_rise_loaded | at most 2.5 | ns | 1.652 | 2.03 | 1.537 | 1.787 | 1.537 | 2.03 | extracted core |
| bottom_gate_fall_loaded | at most 2.5 | ns | 0.7709 | 0.9955 | 0.6534 | 0.9226 | 0.6534 | 0.9955 | extracted core |
| side_b_rise_slew | at least 0.8 | V/ns | 2.362 | 1.76 | 2.605 | 2.207 | 1.76 | 2.605 | extracted core |
| side_b_fall_slew | at least 0.8 | V/ns | 2.619 | 2.178 | 2.952 | 2.468 | 2.178 | 2.952 | extracted core |
| top_shifter_delay_set | at most 8 | ns | 2.382 | 3.126 | 2.678 | 2.246 | 2.246 | 3.126 | extracted core |
| top_shifter_delay_clear | at most 8 | ns | 2 | 2.565 | 2.262 | 1.832 | 1.832 | 2.565 | extracted core |
| top_shifter_half_current | at most 6 | ns | 2.589 | 3.355 | 2.976 | 2.381 | 2.381 | 3.355 | extracted core |
| top_gate_fall | at most 2.5 | ns | 0.7149 | 0.8646 | 0.59 | 0.8614 | 0.59 | 0.8646 | extracted core |
| top_gate_rise | at most 2.5 | ns | 0.6474 | 0.7792 | 0.5582 | 0.7206 | 0.5582 | 0.7792 | extracted core |
| latch_below_vlo | at most 0.2 | V | 0.07891 | 0.06633 | 0.06907 | 0.07405 | 0.06633 | 0.07891 | extracted core |
| latch_above_vhi | at most 0.2 | V | 0.08072 | 0.08214 | 0.06397 | 0.0924 | 0.06397 | 0.0924 | extracted core |
| top_shifter_stress | at most 5.5 | V | 5.111 | 4.862 | 4.84 | 5.38 | 4.84 | 5.38 | extracted core |
| top_shifter_stress_drain | at most 10.5 | V | 9.048 | 8.591 | 8.594 | 9.498 | 8.591 | 9.498 | extracted core |
| top_shifter_stress_thin | at most 1.98 | V | 0.7283 | 0.5603 | 0.4833 | 0.9862 | 0.4833 | 0.9862 | extracted core |
| top_shifter_pulse_set | at least 100, at most 400 | uA | 258.5 | 216.3 | 222.5 | 308.1 | 216.3 | 308.1 | extracted core |
| top_shifter_pulse_clear | at least 100, at most 400 | uA | 257.1 | 228.1 | 236.7 | 288.2 | 228.1 | 288.2 | extracted core |
| latch_common_mode | at least 2 | V/ns | 16 | 16 | 16 | 16 | 16 | 16 | extracted core |
| preset_off | at most 0.1 | V | 0 | 1e-06 | 1e-06 | 1e-06 | 0 | 1e-06 | extracted core |
| preset_on | at most 0.1 | V | 0 | 0 | 0 | 0 | 0 | 0 | extracted core |

| Mismatch row | Unit | Samples | Least | Mean | Greatest | Standard deviation |
|---|---|---|---|---|---|---|
| fire_mismatch | V | 10 | 0.021302 | 0.021323 | 0.021336 | 9.41e-06 |
| shoot_through_mismatch | pC | 10 | 0.71399 | 0.7154 | 0.71614 | 0.000763 |

| Rail | Peak sourced (mA), tt and greatest | Peak sunk (mA), tt and greatest | Energy a frame (nJ), tt and range |
|---|---|---|---|
| vdd | 0.362 (0.478) | 0.199 (0.241) | 0.078 (0.0512 to 0.123) |
| v9 | 59.8 (62.8) | 39.6 (43.2) | 3.2 (2.98 to 3.94) |
| v7 | 60 (62.3) | 65.3 (70.1) | -2.13 (-2.46 to -1.92) |
| v4 | 21.8 (24.7) | 38.1 (43.3) | -0.137 (-0.164 to -0.119) |
| v5 | 3.84 (4.01) | 0.303 (0.368) | 0.121 (0.118 to 0.134) |
| v2 | 66 (69.1) | 60.6 (64.1) | 0.534 (0.534 to 0.63) |
