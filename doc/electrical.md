<!-- Written by datasheet/figures.py from the CI run of commit 1d38fdb on a fresh clone, 23 December 2026; do not edit by hand. -->

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_hot | Least | Greatest | From |
|---|---|---|---|---|---|---|---|---|---|
| fire_typical | at most 0.1 | V | 0.02133 |  |  |  | 0.02133 | 0.02133 | extracted core |
| fire | at most 0.1 | V | 0.02133 | 0.03339 | 0.02239 | 0.02543 | 0.01694 | 0.03339 | extracted core |
| slew | at least 0.5 | V/ns | 1.525 | 1.239 | 1.788 | 1.377 | 1.239 | 1.813 | extracted core |
| slew_stretch (stretch) | at least 0.8 | V/ns | 1.525 | 1.239 | 1.788 | 1.377 | 1.239 | 1.813 | extracted core |
| shoot_through | at most 4 | pC | 0.349 | 0.3513 | 0.3677 | 0.3622 | 0.349 | 0.3829 | extracted core |
| duty_a | at least 47, at most 53 | % | 49.77 | 49.63 | 49.71 | 49.79 | 49.63 | 49.82 | extracted core |
| duty_b | at least 47, at most 53 | % | 49.96 | 49.93 | 49.97 | 49.96 | 49.93 | 49.97 | extracted core |
| wake | at most 1000 | ns | 445.3 | 446.8 | 446.3 | 445 | 444.4 | 446.8 | extracted core |
| ramp_overlap_a | at most 10 | uA | 0.5914 | 0.2929 | 0.2643 | 0.7313 | 0.2643 | 0.7375 | extracted core |
| ramp_overlap_b | at most 10 | uA | 0.3479 | 0.341 | 0.4065 | 0.3614 | 0.341 | 0.4065 | extracted core |
| ramp_track | at most 0.2 | V | 0.0822 | 0.08587 | 0.08924 | 0.07051 | 0.07051 | 0.08924 | extracted core |
| sleep_current | at most 5 | uA |  |  |  | 0.4107 | 0.4107 | 0.4107 | extracted core, sequencer's kit cells |
| sleep_current_stretch (stretch) | at most 0.5 | uA |  |  |  | 0.4107 | 0.4107 | 0.4107 | extracted core, sequencer's kit cells |
| average_power | at most 60 | uW | 37.16 |  |  |  | 37.16 | 37.16 | extracted core |
| bias_startup | at most 400 | ns | 122.2 | 146.6 | 158.8 | 101.6 | 99.64 | 158.8 | schematic |
| model_slew | at most 15 | % | 8.796 | 6.602 | 7.551 | 8.566 | 6.602 | 9.589 | model and extracted core |
| sequencer_bench | at most 0 |  | 0 |  |  |  | 0 | 0 | RTL |
| sequencer_reset | at most 0 |  | 0 |  |  |  | 0 | 0 | RTL |
| sequencer_setup_slack | at least 0 | ns | 0.05155 |  |  |  | 0.05155 | 0.05155 | routed netlist |
| sequencer_hold_slack | at least 0 | ns | 0.106 |  |  |  | 0.106 | 0.106 | routed netlist |
| sequencer_routed | at most 0 |  | 0 |  |  |  | 0 | 0 | routed netlist |
| held_side_a | at most 0.5 | V | 0.828 | 0.9722 | 1.054 | 0.8245 | 0.8245 | 1.054 | extracted core |
| held_side_b | at most 0.5 | V | 0.3843 | 0.4586 | 0.4374 | 0.4153 | 0.3843 | 0.4586 | extracted core |
| floating_supply | at most 0.25 | V | 0.1745 | 0.1374 | 0.1851 | 0.1758 | 0.1374 | 0.2397 | extracted core |
| burst_latch_below_vlo | at most 0.2 | V | 0.0672 | 0.06016 | 0.06692 | 0.07294 | 0.06016 | 0.07872 | extracted core |
| burst_latch_above_vhi | at most 0.2 | V | 0.08229 | 0.08175 | 0.06461 | 0.09424 | 0.06461 | 0.09424 | extracted core |
| fire_flipped | at most 0.1 | V | 0.02133 | 0.0334 | 0.0224 | 0.02544 | 0.01695 | 0.0334 | extracted core |
| shoot_through_flipped | at most 4 | pC | 0.349 | 0.3512 | 0.3676 | 0.3621 | 0.349 | 0.3828 | extracted core |
| outb_above_ground_flipped | at most 0.3 | V | 0.1777 | 0.1836 | 0.1765 | 0.1899 | 0.1765 | 0.1899 | extracted core |
| outa_below_v9_flipped | at most 0.3 | V | 0.05667 | 0.03439 | 0.05402 | 0.05118 | 0.03439 | 0.07178 | extracted core |
| reset_outb_above_ground | at most 0.3 | V | 0.1769 | 0.1832 | 0.1758 | 0.189 | 0.1758 | 0.189 | extracted core |
| reset_outa_below_v9 | at most 0.3 | V | 0.05706 | 0.03524 | 0.05446 | 0.05181 | 0.03524 | 0.07184 | extracted core |
| reset_shoot_through | at most 4 | pC | 0.3491 | 0.3513 | 0.3676 | 0.3622 | 0.3491 | 0.3828 | extracted core |
| reset_rest | at most 0.1 | V | 0.01075 | 0.01726 | 0.01215 | 0.01209 | 0.008197 | 0.01726 | extracted core |
| sleep_current_flipped | at most 5 | uA |  |  |  | 0.6934 | 0.6934 | 0.6934 | extracted core, sequencer's kit cells |
| burst_stress_hv_gate | at most 5.5 | V | 5.187 | 4.952 | 4.934 | 5.458 | 4.934 | 5.488 | extracted core |
| burst_stress_hv_drain | at most 10.5 | V | 9.09 | 8.618 | 8.639 | 9.539 | 8.618 | 9.56 | extracted core |
| burst_stress_thin | at most 1.98 | V | 2.01 | 1.808 | 1.83 | 2.188 | 1.808 | 2.221 | extracted core |
| burst_flipped_stress_hv_gate | at most 5.5 | V | 5.187 | 4.948 | 4.934 | 5.458 | 4.934 | 5.489 | extracted core |
| burst_flipped_stress_hv_drain | at most 10.5 | V | 9.09 | 8.618 | 8.639 | 9.539 | 8.618 | 9.561 | extracted core |
| burst_flipped_stress_thin | at most 1.98 | V | 2.01 | 1.808 | 1.83 | 2.188 | 1.808 | 2.221 | extracted core |
| reset_stress_hv_gate | at most 5.5 | V | 5.188 | 4.951 | 4.934 | 5.457 | 4.934 | 5.488 | extracted core |
| reset_stress_hv_drain | at most 10.5 | V | 9.089 | 8.618 | 8.637 | 9.538 | 8.618 | 9.56 | extracted core |
| reset_stress_thin | at most 1.98 | V | 2.055 | 1.851 | 1.853 | 2.225 | 1.851 | 2.253 | extracted core |
| reset_flipped_outb_above_ground | at most 0.3 | V | 0.1777 | 0.1836 | 0.1765 | 0.1899 | 0.1765 | 0.1899 | extracted core |
| reset_flipped_shoot_through | at most 4 | pC | 0.3471 | 0.3491 | 0.3656 | 0.3601 | 0.3471 | 0.3808 | extracted core |
| reset_flipped_rest | at most 0.1 | V | 0.01072 | 0.01723 | 0.01212 | 0.01207 | 0.008179 | 0.01723 | extracted core |
| reset_flipped_stress_hv_gate | at most 5.5 | V | 5.184 | 4.953 | 4.934 | 5.457 | 4.934 | 5.488 | extracted core |
| reset_flipped_stress_hv_drain | at most 10.5 | V | 9.089 | 8.618 | 8.638 | 9.539 | 8.618 | 9.559 | extracted core |
| reset_flipped_stress_thin | at most 1.98 | V | 2.053 | 1.85 | 1.852 | 2.225 | 1.85 | 2.253 | extracted core |
| ramp_stress_hv_gate | at most 5.5 | V | 5.174 | 4.904 | 4.926 | 5.406 | 4.904 | 5.477 | extracted core |
| ramp_stress_hv_drain | at most 10.5 | V | 9.09 | 8.618 | 8.634 | 9.534 | 8.618 | 9.56 | extracted core |
| ramp_stress_thin | at most 1.98 | V | 2.011 | 1.808 | 1.827 | 2.189 | 1.808 | 2.221 | extracted core |
| sleep_stress_hv_gate | at most 5.5 | V | 5.083 | 4.825 | 4.804 | 5.35 | 4.804 | 5.35 | extracted core |
| sleep_stress_hv_drain | at most 10.5 | V | 9.047 | 8.592 | 8.593 | 9.498 | 8.592 | 9.503 | extracted core |
| sleep_stress_thin | at most 1.98 | V | 2.01 | 1.808 | 1.827 | 2.188 | 1.808 | 2.221 | extracted core |
| sleep_flipped_stress_hv_gate | at most 5.5 | V | 5.135 | 4.891 | 4.885 | 5.394 | 4.885 | 5.394 | extracted core |
| sleep_flipped_stress_hv_drain | at most 10.5 | V | 9.047 | 8.592 | 8.593 | 9.498 | 8.592 | 9.503 | extracted core |
| sleep_flipped_stress_thin | at most 1.98 | V | 2.01 | 1.808 | 1.827 | 2.188 | 1.808 | 2.221 | extracted core |
| edge_delay | at most 7 | ns | 3.571 | 5.684 | 5.764 | 3.265 | 2.723 | 5.764 | extracted core |
| edge_delay_flipped | at most 7 | ns | 3.57 | 5.679 | 5.766 | 3.261 | 2.726 | 5.766 | extracted core |
| reset_edge_delay | at most 7 | ns | 3.571 | 5.672 | 5.767 | 3.24 | 2.724 | 5.767 | extracted core |
| reset_flipped_edge_delay | at most 7 | ns | 3.57 | 5.679 | 5.777 | 3.24 | 2.724 | 5.777 | extracted core |
| outb_above_ground | at most 0.3 | V | 0.1773 | 0.1837 | 0.1762 | 0.1894 | 0.1762 | 0.1894 | extracted core |
| outa_below_v9 | at most 0.3 | V | 0.05667 | 0.03433 | 0.05405 | 0.05125 | 0.03433 | 0.07164 | extracted core |
| bias_current | at least 5, at most 20 | uA | 10.06 | 9.906 | 6.619 | 15.88 | 6.619 | 15.88 | schematic |
| bias_settle_refresh | at most 200 | ns | 122.2 | 146.6 | 158.8 | 101.6 | 99.64 | 158.8 | schematic |
| bias_thin_stress | at most 1.98 | V | 1.813 | 1.632 | 1.649 | 1.988 | 1.632 | 1.993 | schematic |
| bias_below_ground | at most 0.2 | V | 0.009401 | 0.005601 | 0.009623 | 0.006799 | 0.005601 | 0.01358 | schematic |
| switch_a_hi_on | at most 25 | Ohm | 10.79 | 13.94 | 9.459 | 12.12 | 8.302 | 13.94 | extracted core |
| switch_a_lo_on | at most 25 | Ohm | 12.36 | 19.73 | 13.76 | 13.19 | 8.854 | 19.73 | extracted core |
| switch_b_hi_on | at most 25 | Ohm | 5.487 | 8.502 | 5.192 | 6.399 | 4.045 | 8.502 | extracted core |
| switch_b_lo_on | at most 8 | Ohm | 3.117 | 4.015 | 2.709 | 3.622 | 2.523 | 4.015 | extracted core |
| bottom_shifter_delay_make | at most 8 | ns | 2.912 | 4.633 | 4.448 | 2.541 | 2.119 | 4.633 | schematic |
| bottom_shifter_delay_break | at most 8 | ns | 2.765 | 4.236 | 3.966 | 2.459 | 2.092 | 4.236 | schematic |
| bottom_gate_rise | at most 2.5 | ns | 1.632 | 1.985 | 1.505 | 1.755 | 1.359 | 1.985 | schematic |
| bottom_gate_fall | at most 2.5 | ns | 0.8152 | 1.054 | 0.6913 | 0.9754 | 0.6588 | 1.054 | schematic |
| bottom_gate_ramp | at most 0.3 | V | 0.01929 | 0.02067 | 0.02228 | 0.01863 | 0.01863 | 0.02228 | schematic |
| bottom_shifter_gate_stress | at most 5.5 | V | 5.092 | 4.831 | 4.816 | 5.363 | 4.816 | 5.363 | schematic |
| bottom_shifter_drain_stress | at most 10.5 | V | 5.1 | 4.838 | 4.817 | 5.381 | 4.817 | 5.381 | schematic |
| bottom_shifter_thin_stress | at most 1.98 | V | 1.812 | 1.632 | 1.636 | 1.989 | 1.632 | 1.992 | schematic |
| bottom_shifter_below_ground | at most 0.2 | V | 0.08801 | 0.07742 | 0.06053 | 0.1136 | 0.06053 | 0.1136 | schematic |
| bottom_gate_rise_loaded | at most 2.5 | ns | 1.652 | 2.031 | 1.537 | 1.786 | 1.372 | 2.031 | extracted core |
| bottom_gate_fall_loaded | at most 2.5 | ns | 0.7709 | 0.9954 | 0.6534 | 0.9226 | 0.6235 | 0.9954 | extracted core |
| side_b_rise_slew | at least 0.8 | V/ns | 2.362 | 1.76 | 2.606 | 2.207 | 1.76 | 3.123 | extracted core |
| side_b_fall_slew | at least 0.8 | V/ns | 2.618 | 2.178 | 2.952 | 2.467 | 2.178 | 3.277 | extracted core |
| top_shifter_delay_set | at most 8 | ns | 2.402 | 3.151 | 2.7 | 2.265 | 1.822 | 3.151 | extracted core |
| top_shifter_delay_clear | at most 8 | ns | 2.013 | 2.581 | 2.277 | 1.844 | 1.53 | 2.581 | extracted core |
| top_shifter_half_current | at most 6 | ns | 2.611 | 3.382 | 3.001 | 2.402 | 1.976 | 3.382 | extracted core |
| top_gate_fall | at most 2.5 | ns | 0.7173 | 0.8676 | 0.5918 | 0.8645 | 0.5918 | 0.8676 | extracted core |
| top_gate_rise | at most 2.5 | ns | 0.6491 | 0.7816 | 0.5596 | 0.7226 | 0.5333 | 0.7816 | extracted core |
| latch_below_vlo | at most 0.2 | V | 0.07714 | 0.06521 | 0.06798 | 0.07216 | 0.06521 | 0.09148 | extracted core |
| latch_above_vhi | at most 0.2 | V | 0.08009 | 0.08158 | 0.06357 | 0.09249 | 0.06357 | 0.09249 | extracted core |
| top_shifter_stress | at most 5.5 | V | 5.11 | 4.861 | 4.839 | 5.379 | 4.839 | 5.379 | extracted core |
| top_shifter_stress_drain | at most 10.5 | V | 9.047 | 8.591 | 8.594 | 9.498 | 8.591 | 9.503 | extracted core |
| top_shifter_stress_thin | at most 1.98 | V | 0.7285 | 0.5604 | 0.4834 | 0.9864 | 0.4834 | 0.9864 | extracted core |
| top_shifter_pulse_set | at least 100, at most 400 | uA | 258 | 216.2 | 222.3 | 307.3 | 216.2 | 331.7 | extracted core |
| top_shifter_pulse_clear | at least 100, at most 400 | uA | 256.8 | 228 | 236.7 | 287.1 | 228 | 291.9 | extracted core |
| latch_common_mode | at least 2 | V/ns | 16 | 16 | 16 | 16 | 16 | 16 | extracted core |
| preset_off | at most 0.1 | V | 0 | 0 | 0 | 1e-06 | 0 | 1e-06 | extracted core |
| preset_on | at most 0.1 | V | 0 | 0 | 1e-06 | 0 | 0 | 1e-06 | extracted core |
| model_slew_min | at least 0.5 | V/ns | 1.542 | 1.256 | 1.748 | 1.403 | 1.256 | 1.748 | model and extracted core |

| Mismatch row | Unit | Samples | Least | Mean | Greatest | Standard deviation |
|---|---|---|---|---|---|---|
| fire_mismatch | V | 10 | 0.021303 | 0.021324 | 0.021337 | 9.4e-06 |
| shoot_through_mismatch | pC | 10 | 0.34899 | 0.34903 | 0.34911 | 3.62e-05 |
| bias_settle_refresh_mismatch | ns | 10 | 117.77 | 123.54 | 131.5 | 3.7 |

| Rail | Peak sourced (mA), tt and greatest | Peak sunk (mA), tt and greatest | Energy a frame (nJ), tt and range |
|---|---|---|---|
| vdd | 0.356 (0.485) | 0.201 (0.241) | 0.0987 (0.0647 to 0.156) |
| v9 | 59.9 (62.9) | 39.6 (43.2) | 3.2 (2.98 to 3.94) |
| v7 | 60 (62.3) | 65.3 (70.1) | -2.13 (-2.46 to -1.92) |
| v4 | 21.7 (24.8) | 38 (43.3) | -0.138 (-0.165 to -0.12) |
| v5 | 3.84 (4.01) | 0.302 (0.368) | 0.121 (0.118 to 0.134) |
| v2 | 66 (69.1) | 60.6 (64.1) | 0.534 (0.534 to 0.63) |
