# ps_ls_bot: state with vdd off

The first cut of the gate-level vdd-last bench started from a DC operating point with v5 and v2 up and vdd at 0 V. Both bottom shifters then sat at their balance point (n1 and n2 at 2.0 V), both outputs at 5 V, and B_HI and B_LO carried 192 mA together from v2 to ground at tt until vdd passed about 1.6 V.

With vdd off neither input transistor of the shifter conducts, so nothing but the latch itself sets n1 and n2, and the balance point is a solution of the DC equations. In every ramped run of the sequencing bench (vdd last with the clock held or running, v5 leading, at tt, ss_cold and ff_cold) v5 comes up with vdd off and both shifters settle with their outputs low, because n1 carries the buffer's gate load and follows v5 up. Side B then stays off until the reset makes B_LO, and the crowbar on side B stays below 0.35 uA.

We changed the bench to ramp the rails from 0, as a supply does. The shifter's state with vdd off therefore rests on its capacitive asymmetry alone. No run checks it against mismatch or against a v5 ramp slow enough for leakage to decide. A hold that pulls n2 low while v5 rises with vdd off (a 5 V NMOS whose gate is kicked up from v5 through a capacitor and held low by vdd) would make it certain without static current. It is not built.
