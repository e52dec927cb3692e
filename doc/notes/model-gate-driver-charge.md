# model: gate drivers fitted to more charge than the model's gate holds

With the gate and channel charge in place the model bench at tt gave slew_error_pct = 20.0, from outb's fall: 3.48 V/ns on the model against 2.90 V/ns on the transistors.

Each driver current had been fitted to the gate charge that the shifter's rail delivers on a make (6.2 pC for B_LO at tt), taken as a constant capacitance. That charge also holds the wiring, the buffer's own drains and its crowbar current, while the model's gate held only its switch's capacitance, about 20 % less. The model's gate therefore moved about 20 % faster than the shifter's, and B_LO's make, which sets outb's fall, showed it most.

We now give the gate's fixed capacitance cg whatever the measured charge holds beyond cgd and the channel charge, and fit each driver's current, knee and delay through the model's own capacitance against gate voltage, which rises by cch where the channel forms. The error fell to 8.8 % at tt, and the four corners give 6.6 to 8.8 %.
