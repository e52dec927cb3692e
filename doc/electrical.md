<!-- Written by datasheet/figures.py from the CI run of commit 3dc4026; do not edit by hand. -->

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_hot | Least | Greatest | From |
|---|---|---|---|---|---|---|---|---|---|
| fire_typical | at most 0.1 | V | 0.02134 |  |  |  | 0.02134 | 0.02134 | extracted core |
| fire | at most 0.1 | V | 0.02134 | 0.03342 | 0.0224 | 0.02545 | 0.01695 | 0.03342 | extracted core |
| slew | at least 0.5 | V/ns | 1.756 | 1.443 | 1.936 | 1.606 | 1.443 | 2.008 | extracted core |
| slew_stretch (stretch) | at least 0.8 | V/ns | 1.756 | 1.443 | 1.936 | 1.606 | 1.443 | 2.008 | extracted core |
| shoot_through | at most 4 | pC | 0.3152 | 0.3223 | 0.3322 | 0.328 | 0.3146 | 0.3322 | extracted core |
| duty_a | at least 47, at most 53 | % | 49.7 | 49.53 | 49.65 | 49.73 | 49.53 | 49.78 | extracted core |
| duty_b | at least 47, at most 53 | % | 49.96 | 49.94 | 49.95 | 49.95 | 49.94 | 49.97 | extracted core |
| wake | at most 1000 | ns | 445.5 | 447.2 | 446.6 | 445.2 | 444.6 | 447.2 | extracted core |
| ramp_overlap_a | at most 10 | uA | 0.6658 | 0.3248 | 0.3094 | 1.076 | 0.3094 | 1.185 | extracted core |
| ramp_overlap_b | at most 10 | uA | 0.3449 | 0.3385 | 0.4019 | 0.3578 | 0.3385 | 0.4019 | extracted core |
| ramp_track | at most 0.2 | V | 0.08288 | 0.08638 | 0.09025 | 0.07057 | 0.07057 | 0.09025 | extracted core |
| sleep_current | at most 5 | uA |  |  |  | 0.4153 | 0.4153 | 0.4153 | extracted core, sequencer's kit cells |
| sleep_current_stretch (stretch) | at most 0.5 | uA |  |  |  | 0.4153 | 0.4153 | 0.4153 | extracted core, sequencer's kit cells |
| average_power | at most 60 | uW | 37.64 |  |  |  | 37.64 | 37.64 | extracted core |
| bias_startup | at most 400 | ns | 122.1 | 146.7 | 158.5 | 101 | 98.91 | 158.5 | schematic |
| model_slew | at most 15 | % | 9.542 | 7.298 | 8.012 | 9.414 | 7.298 | 9.784 | model and extracted core |
| sequencer_bench | at most 0 |  | 0 |  |  |  | 0 | 0 | RTL |
| sequencer_reset | at most 0 |  | 0 |  |  |  | 0 | 0 | RTL |
| sequencer_setup_slack | at least 0 | ns | 0.05155 |  |  |  | 0.05155 | 0.05155 | routed netlist |
| sequencer_hold_slack | at least 0 | ns | 0.106 |  |  |  | 0.106 | 0.106 | routed netlist |
| sequencer_routed | at most 0 |  | 0 |  |  |  | 0 | 0 | routed netlist |
| held_side_a | at most 0.5 | V | 0.8147 | 0.9606 | 1.042 | 0.8088 | 0.8088 | 1.042 | extracted core |
| held_side_b | at most 0.5 | V | 0.3504 | 0.4304 | 0.4016 | 0.3748 | 0.3504 | 0.4304 | extracted core |
| floating_supply | at most 0.25 | V | 0.1304 | 0.09849 | 0.1374 | 0.1279 | 0.09849 | 0.1771 | extracted core |
| floating_excess | at most 0.25 | V | 0.08674 | 0.069 | 0.09038 | 0.08806 | 0.069 | 0.1106 | extracted core |
| floating_excess_aim (stretch) | at most 0.15 | V | 0.08674 | 0.069 | 0.09038 | 0.08806 | 0.069 | 0.1106 | extracted core |
| floating_excess_flipped | at most 0.25 | V | 0.08672 | 0.0689 | 0.08972 | 0.08801 | 0.0689 | 0.1109 | extracted core |
| burst_latch_below_vlo | at most 0.2 | V | 0.05787 | 0.05095 | 0.05448 | 0.05273 | 0.05095 | 0.06294 | extracted core |
| burst_latch_above_vhi | at most 0.2 | V | 0.06161 | 0.06377 | 0.05007 | 0.06879 | 0.05007 | 0.06879 | extracted core |
| fire_flipped | at most 0.1 | V | 0.02142 | 0.03354 | 0.02249 | 0.02554 | 0.01701 | 0.03354 | extracted core |
| shoot_through_flipped | at most 4 | pC | 0.3151 | 0.3222 | 0.332 | 0.3278 | 0.314 | 0.332 | extracted core |
| outb_above_ground_flipped | at most 0.3 | V | 0.1784 | 0.1847 | 0.1758 | 0.1913 | 0.1758 | 0.1913 | extracted core |
| outa_below_v9_flipped | at most 0.3 | V | 0.0441 | 0.03164 | 0.05099 | 0.04294 | 0.03164 | 0.0654 | extracted core |
| reset_outb_above_ground | at most 0.3 | V | 0.1771 | 0.1837 | 0.175 | 0.1904 | 0.175 | 0.1904 | extracted core |
| reset_outa_below_v9 | at most 0.3 | V | 0.04456 | 0.03246 | 0.05163 | 0.04354 | 0.03246 | 0.06593 | extracted core |
| reset_shoot_through | at most 4 | pC | 0.3131 | 0.32 | 0.33 | 0.3257 | 0.3131 | 0.33 | extracted core |
| reset_rest | at most 0.1 | V | 0.01075 | 0.01728 | 0.01216 | 0.0121 | 0.008201 | 0.01728 | extracted core |
| sleep_current_flipped | at most 5 | uA |  |  |  | 0.6976 | 0.6976 | 0.6976 | extracted core, sequencer's kit cells |
| burst_stress_hv_gate | at most 5.5 | V | 5.142 | 4.916 | 4.894 | 5.398 | 4.894 | 5.398 | extracted core |
| burst_stress_hv_drain | at most 10.5 | V | 9.099 | 8.624 | 8.651 | 9.545 | 8.624 | 9.565 | extracted core |
| burst_stress_thin | at most 1.98 | V | 2.01 | 1.808 | 1.827 | 2.188 | 1.808 | 2.22 | extracted core |
| burst_flipped_stress_hv_gate | at most 5.5 | V | 5.145 | 4.915 | 4.893 | 5.398 | 4.893 | 5.398 | extracted core |
| burst_flipped_stress_hv_drain | at most 10.5 | V | 9.099 | 8.624 | 8.651 | 9.545 | 8.624 | 9.565 | extracted core |
| burst_flipped_stress_thin | at most 1.98 | V | 2.01 | 1.808 | 1.826 | 2.188 | 1.808 | 2.22 | extracted core |
| reset_stress_hv_gate | at most 5.5 | V | 5.142 | 4.915 | 4.893 | 5.398 | 4.893 | 5.398 | extracted core |
| reset_stress_hv_drain | at most 10.5 | V | 9.098 | 8.624 | 8.651 | 9.544 | 8.624 | 9.565 | extracted core |
| reset_stress_thin | at most 1.98 | V | 2.053 | 1.849 | 1.852 | 2.226 | 1.849 | 2.252 | extracted core |
| reset_flipped_outb_above_ground | at most 0.3 | V | 0.1784 | 0.1847 | 0.1758 | 0.1913 | 0.1758 | 0.1913 | extracted core |
| reset_flipped_shoot_through | at most 4 | pC | 0.3132 | 0.3202 | 0.3298 | 0.3258 | 0.3122 | 0.3298 | extracted core |
| reset_flipped_rest | at most 0.1 | V | 0.01073 | 0.01724 | 0.01213 | 0.01207 | 0.008183 | 0.01724 | extracted core |
| reset_flipped_stress_hv_gate | at most 5.5 | V | 5.142 | 4.915 | 4.893 | 5.398 | 4.893 | 5.398 | extracted core |
| reset_flipped_stress_hv_drain | at most 10.5 | V | 9.098 | 8.624 | 8.651 | 9.544 | 8.624 | 9.564 | extracted core |
| reset_flipped_stress_thin | at most 1.98 | V | 2.052 | 1.849 | 1.852 | 2.226 | 1.849 | 2.253 | extracted core |
| ramp_stress_hv_gate | at most 5.5 | V | 5.136 | 4.892 | 4.886 | 5.396 | 4.886 | 5.396 | extracted core |
| ramp_stress_hv_drain | at most 10.5 | V | 9.099 | 8.625 | 8.652 | 9.545 | 8.625 | 9.566 | extracted core |
| ramp_stress_thin | at most 1.98 | V | 2.01 | 1.808 | 1.826 | 2.188 | 1.808 | 2.221 | extracted core |
| sleep_stress_hv_gate | at most 5.5 | V | 5.083 | 4.824 | 4.805 | 5.352 | 4.805 | 5.352 | extracted core |
| sleep_stress_hv_drain | at most 10.5 | V | 9.047 | 8.592 | 8.593 | 9.498 | 8.592 | 9.503 | extracted core |
| sleep_stress_thin | at most 1.98 | V | 2.01 | 1.808 | 1.827 | 2.188 | 1.808 | 2.22 | extracted core |
| sleep_flipped_stress_hv_gate | at most 5.5 | V | 5.136 | 4.892 | 4.886 | 5.396 | 4.886 | 5.396 | extracted core |
| sleep_flipped_stress_hv_drain | at most 10.5 | V | 9.047 | 8.592 | 8.593 | 9.498 | 8.592 | 9.507 | extracted core |
| sleep_flipped_stress_thin | at most 1.98 | V | 2.01 | 1.808 | 1.826 | 2.188 | 1.808 | 2.22 | extracted core |
| burst_undamped_stress_hv_gate | at most 5.5 | V |  |  |  |  | 5.389 | 5.389 | extracted core |
| burst_undamped_stress_hv_drain | at most 10.5 | V |  |  |  |  | 9.565 | 9.565 | extracted core |
| burst_undamped_stress_thin | at most 1.98 | V |  |  |  |  | 2.221 | 2.221 | extracted core |
| burst_undamped_mim | at most 5 | V |  |  |  |  | 3.325 | 3.325 | extracted core |
| burst_undamped_vpp | at most 5.5 | V |  |  |  |  | 5.313 | 5.313 | extracted core |
| edge_delay | at most 7 | ns | 3.837 | 5.683 | 5.772 | 3.514 | 2.903 | 5.772 | extracted core |
| edge_delay_flipped | at most 7 | ns | 3.814 | 5.687 | 5.774 | 3.519 | 2.907 | 5.774 | extracted core |
| reset_edge_delay | at most 7 | ns | 3.828 | 5.685 | 5.77 | 3.498 | 2.902 | 5.77 | extracted core |
| reset_flipped_edge_delay | at most 7 | ns | 3.814 | 5.685 | 5.761 | 3.499 | 2.903 | 5.761 | extracted core |
| burst_mim | at most 5 | V | 3.129 | 2.749 | 2.781 | 3.284 | 2.749 | 3.325 | extracted core |
| burst_vpp | at most 5.5 | V | 5.045 | 4.781 | 4.795 | 5.296 | 4.781 | 5.313 | extracted core |
| burst_flipped_mim | at most 5 | V | 3.129 | 2.749 | 2.781 | 3.284 | 2.749 | 3.325 | extracted core |
| burst_flipped_vpp | at most 5.5 | V | 5.045 | 4.781 | 4.795 | 5.296 | 4.781 | 5.313 | extracted core |
| reset_mim | at most 5 | V | 3.128 | 2.748 | 2.78 | 3.283 | 2.748 | 3.323 | extracted core |
| reset_vpp | at most 5.5 | V | 5.045 | 4.781 | 4.795 | 5.295 | 4.781 | 5.313 | extracted core |
| reset_flipped_mim | at most 5 | V | 3.129 | 2.748 | 2.78 | 3.283 | 2.748 | 3.323 | extracted core |
| reset_flipped_vpp | at most 5.5 | V | 5.045 | 4.781 | 4.795 | 5.295 | 4.781 | 5.313 | extracted core |
| ramp_mim | at most 5 | V | 3.13 | 2.749 | 2.781 | 3.284 | 2.749 | 3.325 | extracted core |
| ramp_vpp | at most 5.5 | V | 5.045 | 4.782 | 4.795 | 5.296 | 4.782 | 5.313 | extracted core |
| outb_above_ground | at most 0.3 | V | 0.178 | 0.1841 | 0.1754 | 0.1908 | 0.1754 | 0.1908 | extracted core |
| outa_below_v9 | at most 0.3 | V | 0.04404 | 0.03162 | 0.05081 | 0.04292 | 0.03162 | 0.06551 | extracted core |
| bias_current | at least 5, at most 20 | uA | 10.06 | 9.906 | 6.619 | 15.88 | 6.619 | 15.88 | schematic |
| bias_settle_refresh | at most 200 | ns | 122.1 | 146.7 | 158.5 | 101 | 98.91 | 158.5 | schematic |
| bias_thin_stress | at most 1.98 | V | 1.813 | 1.632 | 1.648 | 1.988 | 1.632 | 1.993 | schematic |
| bias_below_ground | at most 0.2 | V | 0.008542 | 0.004997 | 0.008406 | 0.006084 | 0.004997 | 0.01229 | schematic |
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
| top_shifter_delay_set | at most 8 | ns | 2.645 | 3.504 | 2.953 | 2.5 | 1.993 | 3.504 | extracted core |
| top_shifter_delay_clear | at most 8 | ns | 2.206 | 2.849 | 2.537 | 1.995 | 1.663 | 2.849 | extracted core |
| top_shifter_half_current | at most 6 | ns | 2.851 | 3.733 | 3.252 | 2.633 | 2.143 | 3.733 | extracted core |
| top_gate_fall | at most 2.5 | ns | 0.7344 | 0.8935 | 0.6027 | 0.8912 | 0.6027 | 0.8935 | extracted core |
| top_gate_rise | at most 2.5 | ns | 0.6533 | 0.7883 | 0.5631 | 0.7265 | 0.5354 | 0.7883 | extracted core |
| latch_below_vlo | at most 0.2 | V | 0.0776 | 0.06426 | 0.06841 | 0.07203 | 0.06426 | 0.09091 | extracted core |
| latch_above_vhi | at most 0.2 | V | 0.06979 | 0.07056 | 0.05702 | 0.08027 | 0.05702 | 0.08027 | extracted core |
| top_shifter_stress | at most 5.5 | V | 5.104 | 4.855 | 4.835 | 5.374 | 4.835 | 5.374 | extracted core |
| top_shifter_stress_drain | at most 10.5 | V | 9.047 | 8.591 | 8.594 | 9.498 | 8.591 | 9.503 | extracted core |
| top_shifter_stress_thin | at most 1.98 | V | 0.7284 | 0.5603 | 0.4834 | 0.9862 | 0.4834 | 0.9862 | extracted core |
| top_shifter_pulse_set | at least 100, at most 400 | uA | 257.8 | 216.3 | 222.8 | 308 | 216.3 | 331.3 | extracted core |
| top_shifter_pulse_clear | at least 100, at most 400 | uA | 256.5 | 227.8 | 236.3 | 288.5 | 227.8 | 292 | extracted core |
| latch_common_mode | at least 2 | V/ns | 16 | 16 | 16 | 16 | 16 | 16 | extracted core |
| preset_off | at most 0.1 | V | 1e-06 | 0 | 0 | 2e-06 | 0 | 2e-06 | extracted core |
| preset_on | at most 0.1 | V | 0 | 0 | 0 | 0 | 0 | 0 | extracted core |
| model_slew_min | at least 0.5 | V/ns | 1.667 | 1.371 | 1.903 | 1.483 | 1.371 | 1.903 | model and extracted core |

| Mismatch row | Unit | Samples | Least | Mean | Greatest | Standard deviation |
|---|---|---|---|---|---|---|
| fire_mismatch | V | 10 | 0.021313 | 0.021342 | 0.021362 | 1.55e-05 |
| shoot_through_mismatch | pC | 10 | 0.31504 | 0.31524 | 0.3155 | 0.000146 |
| bias_settle_refresh_mismatch | ns | 10 | 117.2 | 123.47 | 131.29 | 3.84 |

| Rail | Peak sourced (mA), tt and greatest | Peak sunk (mA), tt and greatest | Energy a frame (nJ), tt and range |
|---|---|---|---|
| vdd | 0.35 (0.458) | 0.037 (0.0444) | 0.0988 (0.0649 to 0.156) |
| v9 | 62.8 (67.6) | 32.9 (33.2) | 3.25 (3.02 to 4) |
| v7 | 35.1 (36) | 39.9 (43.9) | -2.17 (-2.5 to -1.96) |
| v4 | 16.3 (17.7) | 25.1 (28.7) | -0.159 (-0.19 to -0.139) |
| v5 | 14.6 (15.6) | 15 (16.1) | 0.121 (0.119 to 0.134) |
| v2 | 57.1 (59.3) | 53.3 (55.9) | 0.534 (0.534 to 0.631) |
