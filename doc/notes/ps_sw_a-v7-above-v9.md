# ps_sw_a: v7 above v9 forward-biases A_LO into its n-well

With v7 leading the other rails by 2 us (order 5 of the sequencing bench) v9 is still at 0 V when v7 reaches 7 V. A_LO's source is v7 and its n-well is v9, so the source junction conducts. At tt the run gives 153 mA through A_LO's junctions and 95 mA through A_HI's drain junction (outa follows v7 through A_LO), 161 mA in all from v7 to v9 through side A, and 5.92 V between A_LO's gate and source. At ss_cold the currents are 136 mA and 89 mA.

The junction is the drawn structure of a PMOS whose source is an external rail, so no on-chip device can stop it without a series switch in the 45 mA path of side A. The datasheet states the order: v7 must never be above v9 by more than 0.3 V, so v7 rises after or with v9 and falls before or with it. In normal operation v9 - v7 is 1.9 to 2.1 V. The runs stay in the sequencing record as listed fails.
