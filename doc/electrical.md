<!-- Written by datasheet/figures.py from the CI run of commit 8db3697; do not edit by hand. -->

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_hot | Least | Greatest | From |
|---|---|---|---|---|---|---|---|---|---|
| fire_typical | at most 0.1 | V | 0.02133 |  |  |  | 0.02133 | 0.02133 | extracted core |
| fire | at most 0.1 | V | 0.02133 | 0.0335 | 0.02246 | 0.02544 | 0.01694 | 0.0335 | extracted core |
| slew | at least 0.5 | V/ns | 1.754 | 1.449 | 1.938 | 1.604 | 1.449 | 1.998 | extracted core |
| slew_stretch (stretch) | at least 0.8 | V/ns | 1.754 | 1.449 | 1.938 | 1.604 | 1.449 | 1.998 | extracted core |
| shoot_through | at most 4 | pC | 0.3152 | 0.3225 | 0.3323 | 0.3279 | 0.3142 | 0.3323 | extracted core |
| duty_a | at least 47, at most 53 | % | 49.71 | 49.52 | 49.65 | 49.73 | 49.52 | 49.78 | extracted core |
| duty_b | at least 47, at most 53 | % | 49.96 | 49.94 | 49.95 | 49.96 | 49.94 | 49.96 | extracted core |
| wake | at most 1000 | ns | 445.5 | 447.2 | 446.5 | 445.2 | 444.6 | 447.2 | extracted core |
| ramp_overlap_a | at most 10 | uA | 0.666 | 0.3247 | 0.3013 | 1.076 | 0.3013 | 1.185 | extracted core |
| ramp_overlap_b | at most 10 | uA | 0.3613 | 0.3591 | 0.4182 | 0.3818 | 0.3591 | 0.4182 | extracted core |
| ramp_track | at most 0.2 | V | 0.08287 | 0.08637 | 0.09024 | 0.07057 | 0.07057 | 0.09024 | extracted core |
| sleep_current | at most 5 | uA |  |  |  | 0.4156 | 0.4156 | 0.4156 | extracted core, sequencer's kit cells |
| sleep_current_stretch (stretch) | at most 0.5 | uA |  |  |  | 0.4156 | 0.4156 | 0.4156 | extracted core, sequencer's kit cells |
| average_power | at most 60 | uW | 37.63 |  |  |  | 37.63 | 37.63 | extracted core |
| bias_startup | at most 400 | ns | 122.1 | 146.7 | 158.5 | 101 | 98.91 | 158.5 | schematic |
| model_slew | at most 15 | % | 9.86 | 7.164 | 8.908 | 9.173 | 7.164 | 10.36 | model and extracted core |
| sequencer_bench | at most 0 |  | 0 |  |  |  | 0 | 0 | RTL |
| sequencer_reset | at most 0 |  | 0 |  |  |  | 0 | 0 | RTL |
| sequencer_setup_slack | at least 0 | ns | 0.05155 |  |  |  | 0.05155 | 0.05155 | routed netlist |
| sequencer_hold_slack | at least 0 | ns | 0.106 |  |  |  | 0.106 | 0.106 | routed netlist |
| sequencer_routed | at most 0 |  | 0 |  |  |  | 0 | 0 | routed netlist |
| held_side_a | at most 0.5 | V | 0.8243 | 0.9749 | 1.064 | 0.8148 | 0.8148 | 1.064 | extracted core |
| held_side_b | at most 0.5 | V | 0.3504 | 0.4304 | 0.4021 | 0.3747 | 0.3504 | 0.4304 | extracted core |
| floating_supply | at most 0.25 | V | 0.1302 | 0.0984 | 0.1374 | 0.1279 | 0.0984 | 0.1773 | extracted core |
| floating_excess | at most 0.25 | V | 0.08679 | 0.06883 | 0.09037 | 0.08806 | 0.06883 | 0.1109 | extracted core |
| floating_excess_aim (stretch) | at most 0.15 | V | 0.08679 | 0.06883 | 0.09037 | 0.08806 | 0.06883 | 0.1109 | extracted core |
| floating_excess_flipped | at most 0.25 | V | 0.08673 | 0.06888 | 0.08971 | 0.08801 | 0.06888 | 0.1105 | extracted core |
| burst_latch_below_vlo | at most 0.2 | V | 0.06017 | 0.05305 | 0.05459 | 0.05278 | 0.05278 | 0.06249 | extracted core |
| burst_latch_above_vhi | at most 0.2 | V | 0.06124 | 0.06372 | 0.04991 | 0.06889 | 0.04991 | 0.06889 | extracted core |
| fire_flipped | at most 0.1 | V | 0.02141 | 0.03363 | 0.02255 | 0.02553 | 0.017 | 0.03363 | extracted core |
| shoot_through_flipped | at most 4 | pC | 0.3148 | 0.3223 | 0.3319 | 0.3277 | 0.3136 | 0.3319 | extracted core |
| outb_above_ground_flipped | at most 0.3 | V | 0.1779 | 0.1844 | 0.1759 | 0.1914 | 0.1759 | 0.1914 | extracted core |
| outa_below_v9_flipped | at most 0.3 | V | 0.04404 | 0.03159 | 0.051 | 0.04291 | 0.03159 | 0.0654 | extracted core |
| reset_outb_above_ground | at most 0.3 | V | 0.1771 | 0.1837 | 0.1751 | 0.1905 | 0.1751 | 0.1905 | extracted core |
| reset_outa_below_v9 | at most 0.3 | V | 0.04459 | 0.03242 | 0.05161 | 0.04352 | 0.03242 | 0.0659 | extracted core |
| reset_shoot_through | at most 4 | pC | 0.3128 | 0.3201 | 0.3299 | 0.3256 | 0.3128 | 0.3299 | extracted core |
| reset_rest | at most 0.1 | V | 0.01075 | 0.01731 | 0.01218 | 0.01209 | 0.008196 | 0.01731 | extracted core |
| sleep_current_flipped | at most 5 | uA |  |  |  | 0.6981 | 0.6981 | 0.6981 | extracted core, sequencer's kit cells |
| burst_stress_hv_gate | at most 5.5 | V | 5.143 | 4.917 | 4.89 | 5.402 | 4.89 | 5.402 | extracted core |
| burst_stress_hv_drain | at most 10.5 | V | 9.099 | 8.624 | 8.655 | 9.544 | 8.624 | 9.565 | extracted core |
| burst_stress_thin | at most 1.98 | V | 2.012 | 1.808 | 1.826 | 2.188 | 1.808 | 2.22 | extracted core |
| burst_flipped_stress_hv_gate | at most 5.5 | V | 5.142 | 4.917 | 4.89 | 5.403 | 4.89 | 5.403 | extracted core |
| burst_flipped_stress_hv_drain | at most 10.5 | V | 9.099 | 8.624 | 8.655 | 9.544 | 8.624 | 9.564 | extracted core |
| burst_flipped_stress_thin | at most 1.98 | V | 2.01 | 1.808 | 1.826 | 2.188 | 1.808 | 2.22 | extracted core |
| reset_stress_hv_gate | at most 5.5 | V | 5.144 | 4.917 | 4.889 | 5.401 | 4.889 | 5.401 | extracted core |
| reset_stress_hv_drain | at most 10.5 | V | 9.099 | 8.623 | 8.654 | 9.543 | 8.623 | 9.563 | extracted core |
| reset_stress_thin | at most 1.98 | V | 2.052 | 1.85 | 1.852 | 2.225 | 1.85 | 2.253 | extracted core |
| reset_flipped_outb_above_ground | at most 0.3 | V | 0.1779 | 0.1844 | 0.1759 | 0.1914 | 0.1759 | 0.1914 | extracted core |
| reset_flipped_shoot_through | at most 4 | pC | 0.3131 | 0.3203 | 0.33 | 0.3258 | 0.3126 | 0.33 | extracted core |
| reset_flipped_rest | at most 0.1 | V | 0.01073 | 0.01728 | 0.01216 | 0.01207 | 0.008178 | 0.01728 | extracted core |
| reset_flipped_stress_hv_gate | at most 5.5 | V | 5.143 | 4.917 | 4.889 | 5.401 | 4.889 | 5.401 | extracted core |
| reset_flipped_stress_hv_drain | at most 10.5 | V | 9.099 | 8.623 | 8.654 | 9.543 | 8.623 | 9.563 | extracted core |
| reset_flipped_stress_thin | at most 1.98 | V | 2.053 | 1.849 | 1.853 | 2.225 | 1.849 | 2.253 | extracted core |
| ramp_stress_hv_gate | at most 5.5 | V | 5.136 | 4.892 | 4.886 | 5.396 | 4.886 | 5.396 | extracted core |
| ramp_stress_hv_drain | at most 10.5 | V | 9.099 | 8.624 | 8.655 | 9.544 | 8.624 | 9.566 | extracted core |
| ramp_stress_thin | at most 1.98 | V | 2.01 | 1.808 | 1.826 | 2.188 | 1.808 | 2.218 | extracted core |
| sleep_stress_hv_gate | at most 5.5 | V | 5.093 | 4.837 | 4.814 | 5.367 | 4.814 | 5.367 | extracted core |
| sleep_stress_hv_drain | at most 10.5 | V | 9.047 | 8.592 | 8.593 | 9.498 | 8.592 | 9.503 | extracted core |
| sleep_stress_thin | at most 1.98 | V | 2.012 | 1.808 | 1.826 | 2.188 | 1.808 | 2.22 | extracted core |
| sleep_flipped_stress_hv_gate | at most 5.5 | V | 5.136 | 4.892 | 4.886 | 5.396 | 4.886 | 5.396 | extracted core |
| sleep_flipped_stress_hv_drain | at most 10.5 | V | 9.047 | 8.592 | 8.593 | 9.498 | 8.592 | 9.507 | extracted core |
| sleep_flipped_stress_thin | at most 1.98 | V | 2.01 | 1.808 | 1.826 | 2.188 | 1.808 | 2.22 | extracted core |
| burst_undamped_stress_hv_gate | at most 5.5 | V |  |  |  |  | 5.389 | 5.389 | extracted core |
| burst_undamped_stress_hv_drain | at most 10.5 | V |  |  |  |  | 9.565 | 9.565 | extracted core |
| burst_undamped_stress_thin | at most 1.98 | V |  |  |  |  | 2.221 | 2.221 | extracted core |
| burst_undamped_mim | at most 5 | V |  |  |  |  | 3.325 | 3.325 | extracted core |
| burst_undamped_vpp | at most 5.5 | V |  |  |  |  | 5.314 | 5.314 | extracted core |
| edge_delay | at most 7 | ns | 3.83 | 5.54 | 5.026 | 3.514 | 2.909 | 5.54 | extracted core |
| edge_delay_flipped | at most 7 | ns | 3.815 | 5.536 | 5.024 | 3.519 | 2.912 | 5.536 | extracted core |
| reset_edge_delay | at most 7 | ns | 3.825 | 5.463 | 5.026 | 3.5 | 2.903 | 5.463 | extracted core |
| reset_flipped_edge_delay | at most 7 | ns | 3.803 | 5.49 | 5.042 | 3.5 | 2.903 | 5.49 | extracted core |
| burst_mim | at most 5 | V | 3.129 | 2.749 | 2.781 | 3.284 | 2.749 | 3.325 | extracted core |
| burst_vpp | at most 5.5 | V | 5.046 | 4.781 | 4.795 | 5.296 | 4.781 | 5.314 | extracted core |
| burst_flipped_mim | at most 5 | V | 3.129 | 2.749 | 2.781 | 3.284 | 2.749 | 3.324 | extracted core |
| burst_flipped_vpp | at most 5.5 | V | 5.046 | 4.781 | 4.795 | 5.296 | 4.781 | 5.314 | extracted core |
| reset_mim | at most 5 | V | 3.128 | 2.748 | 2.78 | 3.283 | 2.748 | 3.323 | extracted core |
| reset_vpp | at most 5.5 | V | 5.046 | 4.781 | 4.794 | 5.296 | 4.781 | 5.314 | extracted core |
| reset_flipped_mim | at most 5 | V | 3.129 | 2.749 | 2.78 | 3.284 | 2.749 | 3.324 | extracted core |
| reset_flipped_vpp | at most 5.5 | V | 5.046 | 4.781 | 4.794 | 5.296 | 4.781 | 5.314 | extracted core |
| ramp_mim | at most 5 | V | 3.13 | 2.749 | 2.781 | 3.284 | 2.749 | 3.325 | extracted core |
| ramp_vpp | at most 5.5 | V | 5.046 | 4.782 | 4.795 | 5.296 | 4.782 | 5.314 | extracted core |
| outb_above_ground | at most 0.3 | V | 0.1775 | 0.1841 | 0.1755 | 0.1908 | 0.1755 | 0.1908 | extracted core |
| outa_below_v9 | at most 0.3 | V | 0.0441 | 0.03159 | 0.05079 | 0.04293 | 0.03159 | 0.06548 | extracted core |
| bias_current | at least 5, at most 20 | uA | 10.06 | 9.906 | 6.619 | 15.88 | 6.619 | 15.88 | schematic |
| bias_settle_refresh | at most 200 | ns | 122.1 | 146.7 | 158.5 | 101 | 98.91 | 158.5 | schematic |
| bias_thin_stress | at most 1.98 | V | 1.813 | 1.632 | 1.648 | 1.988 | 1.632 | 1.993 | schematic |
| bias_below_ground | at most 0.2 | V | 0.008542 | 0.004997 | 0.008406 | 0.006084 | 0.004997 | 0.01229 | schematic |
| switch_a_hi_on | at most 25 | Ohm | 10.79 | 13.94 | 9.459 | 12.12 | 8.302 | 13.94 | extracted core |
| switch_a_lo_on | at most 25 | Ohm | 12.36 | 19.73 | 13.76 | 13.19 | 8.854 | 19.73 | extracted core |
| switch_b_hi_on | at most 25 | Ohm | 5.487 | 8.502 | 5.192 | 6.399 | 4.045 | 8.502 | extracted core |
| switch_b_lo_on | at most 8 | Ohm | 3.117 | 4.015 | 2.709 | 3.622 | 2.523 | 4.015 | extracted core |
| bottom_shifter_delay_make | at most 8 | ns | 2.987 | 3.947 | 3.731 | 2.652 | 2.322 | 3.947 | schematic |
| bottom_shifter_delay_break | at most 8 | ns | 3.546 | 4.6 | 4.601 | 3.093 | 2.823 | 4.601 | schematic |
| bottom_gate_rise | at most 2.5 | ns | 1.628 | 1.98 | 1.505 | 1.766 | 1.362 | 1.98 | schematic |
| bottom_gate_fall | at most 2.5 | ns | 0.8152 | 1.054 | 0.6913 | 0.9759 | 0.6589 | 1.054 | schematic |
| bottom_gate_ramp | at most 0.3 | V | 0.0195 | 0.02131 | 0.02237 | 0.01941 | 0.01941 | 0.02237 | schematic |
| bottom_shifter_gate_stress | at most 5.5 | V | 5.102 | 4.848 | 4.824 | 5.379 | 4.824 | 5.379 | schematic |
| bottom_shifter_drain_stress | at most 10.5 | V | 5.108 | 4.848 | 4.824 | 5.392 | 4.824 | 5.392 | schematic |
| bottom_shifter_thin_stress | at most 1.98 | V | 1.806 | 1.626 | 1.628 | 1.985 | 1.626 | 1.986 | schematic |
| bottom_shifter_below_ground | at most 0.2 | V | 0.06141 | 0.05987 | 0.06029 | 0.06067 | 0.05958 | 0.06141 | schematic |
| bottom_shifter_follows | at most 0.1 | V | 5e-06 | 3e-06 | 1e-05 | 5e-06 | 3e-06 | 1.1e-05 | schematic |
| bottom_shifter_delay_make_split | at most 8 | ns |  |  |  |  | 3.691 | 4.155 | schematic |
| bottom_shifter_delay_break_split | at most 8 | ns |  |  |  |  | 4.092 | 4.691 | schematic |
| bottom_gate_rise_split | at most 2.5 | ns |  |  |  |  | 1.426 | 1.854 | schematic |
| bottom_gate_fall_split | at most 2.5 | ns |  |  |  |  | 0.6616 | 0.9903 | schematic |
| bottom_gate_ramp_split | at most 0.3 | V |  |  |  |  | 0.0196 | 0.02255 | schematic |
| bottom_shifter_follows_split | at most 0.1 | V |  |  |  |  | 2e-06 | 2.1e-05 | schematic |
| bottom_shifter_gate_stress_split | at most 5.5 | V |  |  |  |  | 5.321 | 5.343 | schematic |
| bottom_shifter_drain_stress_split | at most 10.5 | V |  |  |  |  | 5.321 | 5.343 | schematic |
| bottom_shifter_thin_stress_split | at most 1.98 | V |  |  |  |  | 1.626 | 1.628 | schematic |
| bottom_shifter_below_ground_split | at most 0.2 | V |  |  |  |  | 0.05935 | 0.06085 | schematic |
| fire_split | at most 0.1 | V |  |  |  |  | 0.0207 | 0.0207 | extracted core |
| slew_split | at least 0.5 | V/ns |  |  |  |  | 1.75 | 1.75 | extracted core |
| slew_stretch_split (stretch) | at least 0.8 | V/ns |  |  |  |  | 1.75 | 1.75 | extracted core |
| shoot_through_split | at most 4 | pC |  |  |  |  | 0.3154 | 0.3154 | extracted core |
| duty_a_split | at least 47, at most 53 | % |  |  |  |  | 49.69 | 49.69 | extracted core |
| duty_b_split | at least 47, at most 53 | % |  |  |  |  | 49.96 | 49.96 | extracted core |
| edge_delay_split | at most 7 | ns |  |  |  |  | 4.586 | 4.586 | extracted core |
| held_side_b_split | at most 0.5 | V |  |  |  |  | 0.3314 | 0.3314 | extracted core |
| floating_supply_split | at most 0.25 | V |  |  |  |  | 0.1306 | 0.1306 | extracted core |
| floating_excess_split | at most 0.25 | V |  |  |  |  | 0.08668 | 0.08668 | extracted core |
| floating_excess_aim_split (stretch) | at most 0.15 | V |  |  |  |  | 0.08668 | 0.08668 | extracted core |
| burst_latch_below_vlo_split | at most 0.2 | V |  |  |  |  | 0.05647 | 0.05647 | extracted core |
| burst_latch_above_vhi_split | at most 0.2 | V |  |  |  |  | 0.05954 | 0.05954 | extracted core |
| burst_stress_hv_gate_split | at most 5.5 | V |  |  |  |  | 5.384 | 5.384 | extracted core |
| burst_stress_hv_drain_split | at most 10.5 | V |  |  |  |  | 9.098 | 9.098 | extracted core |
| burst_stress_thin_split | at most 1.98 | V |  |  |  |  | 1.823 | 1.823 | extracted core |
| sleep_stress_hv_gate_split | at most 5.5 | V |  |  |  |  | 5.328 | 5.328 | extracted core |
| sleep_stress_hv_drain_split | at most 10.5 | V |  |  |  |  | 9.047 | 9.047 | extracted core |
| sleep_stress_thin_split | at most 1.98 | V |  |  |  |  | 1.823 | 1.823 | extracted core |
| burst_mim_split | at most 5 | V |  |  |  |  | 3.381 | 3.381 | extracted core |
| burst_vpp_split | at most 5.5 | V |  |  |  |  | 5.298 | 5.298 | extracted core |
| outb_above_ground_split | at most 0.3 | V |  |  |  |  | 0.1755 | 0.1755 | extracted core |
| outa_below_v9_split | at most 0.3 | V |  |  |  |  | 0.04521 | 0.04521 | extracted core |
| average_power_split | at most 60 | uW |  |  |  |  | 37.66 | 37.66 | extracted core |
| bottom_gate_rise_loaded | at most 2.5 | ns | 1.652 | 2.023 | 1.535 | 1.785 | 1.373 | 2.023 | extracted core |
| bottom_gate_fall_loaded | at most 2.5 | ns | 0.771 | 0.9959 | 0.6535 | 0.9228 | 0.6236 | 0.9959 | extracted core |
| side_b_rise_slew | at least 0.8 | V/ns | 2.362 | 1.76 | 2.604 | 2.205 | 1.76 | 3.12 | extracted core |
| side_b_fall_slew | at least 0.8 | V/ns | 2.627 | 2.191 | 2.965 | 2.479 | 2.191 | 3.288 | extracted core |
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
| model_slew_min | at least 0.5 | V/ns | 1.666 | 1.374 | 1.907 | 1.481 | 1.374 | 1.907 | model and extracted core |

| Mismatch row | Unit | Samples | Least | Mean | Greatest | Standard deviation |
|---|---|---|---|---|---|---|
| fire_mismatch | V | 10 | 0.021304 | 0.021334 | 0.021355 | 1.56e-05 |
| shoot_through_mismatch | pC | 10 | 0.31515 | 0.31527 | 0.31538 | 6.74e-05 |
| bias_settle_refresh_mismatch | ns | 10 | 117.2 | 123.47 | 131.29 | 3.84 |

| Rail | Peak sourced (mA), tt and greatest | Peak sunk (mA), tt and greatest | Energy a frame (nJ), tt and range |
|---|---|---|---|
| vdd | 0.353 (0.459) | 0.0369 (0.0443) | 0.0995 (0.0654 to 0.157) |
| v9 | 62.8 (67.6) | 33.3 (33.3) | 3.25 (3.03 to 4) |
| v7 | 35.3 (35.9) | 39.9 (43.8) | -2.17 (-2.5 to -1.97) |
| v4 | 16.2 (17.7) | 25.1 (28.7) | -0.159 (-0.19 to -0.139) |
| v5 | 14.8 (15.6) | 15.2 (15.9) | 0.118 (0.106 to 0.133) |
| v2 | 57.1 (59.2) | 53.3 (56) | 0.535 (0.535 to 0.632) |
