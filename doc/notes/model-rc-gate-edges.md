# model: gate edges as RC charging, slew error 36 %

The first model drove each switch gate through a resistor from its on or off rail, with the RC fitted to the shifter's 10 to 90 % gate edge. The model bench (`signoff sim signoff/plate_swing.toml model --corner tt --samples 0`, on the bench as it then stood, not committed) gave slew_error_pct = 36.3. outb fell at 3.95 V/ns on the model against 2.90 V/ns on the transistors, and outa fell at 1.15 against 1.63 V/ns.

An exponential edge is steepest at its start, while the shifter's buffer moves its gate at a nearly constant current until it nears the rail. The output moves while the gate passes through the first volt or two above threshold, so the model crossed that region two to three times too fast. B_LO, with its slow 1.6 ns make edge, showed it most.

We replaced the resistors with a driver that pulls the gate with a current i times tanh(distance to the rail / vk). The knee vk is fitted to the share of the 10 to 90 % time that the gate spends from 10 to 50 %, which runs from 0.27 for an exponential to 0.5 for a ramp, and i to the 10 to 90 % time. The error fell to 30.1 %, with outa's fall the worst edge (next note).
