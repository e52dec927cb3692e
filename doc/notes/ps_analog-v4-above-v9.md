# ps_analog: v4 above v9 forward-biases the top shifters' p-well

The top shifters' p-well is on v4 and their deep n-well on v9, so v4 above v9 forward-biases the p-well to deep n-well junction (xpw_a_hi, xpw_a_lo), and v7 above v9 forward-biases A_LO as well. The sequencing bench reaches this with v9 lagging (order 4), v4 leading (order 7) and v9 falling first while asleep (order 14).

At tt, ss_cold and ff_cold ngspice stops each of these runs with "timestep too small" as soon as v4 - v9 reaches 0.27 V (tt) or 0.32 V (ss_cold, ff_cold), about half the junction's sidewall built-in potential, where the diode model changes its depletion formula. The same junction model fed alone through the bench's rail feed runs through, so the stop comes from the junction together with the macro around it. Order 14 at tt had not finished after 30 minutes. At ff_hot, orders 4 and 7 run through. With v9 lagging, the p-well junctions carry 1.0 A forward with v4 - v9 at 1.97 V between the pins, A_LO's junctions 140 mA and A_HI's drain junction 83 mA, and 110 mA flows from v7 to v9 through side A. With v4 leading alone, the p-well junctions carry 1.07 A at 2.02 V. With v9 falling first while asleep (order 14), they carry 1.0 A, and A_LO's junctions 140 mA. The current is set by v4's source driving the v9 pin, held at 0 V by its own source through the 0.5 Ohm feed. In both runs A_LO's latch is left off after the ramps, which the wake refresh corrects, and the first burst is correct.

The junction belongs to the deep n-well isolation of the floating shifters, and no on-chip device can keep v4 below an external v9. The datasheet states the order: v4 must never be above v9 by more than 0.3 V, and v9 falls with or after v4 and v7. The stopped runs stay in the sequencing record as listed fails, with the junction voltage at the stop.
