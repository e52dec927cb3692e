# ps_sw: side A rising slew below goal at ss_hot

With A_HI at 360 um the switches testbench gave slew_a_rise_vns = 0.92 at ss_hot. This meets the 0.5 V/ns limit and the 0.8 V/ns stretch, but misses the 1.0 V/ns goal.

The top gates ramp over 2 ns, and A_HI starts conducting early in the ramp while it is still only partly on. A lower on-resistance steepens the rest of the edge.

We widened A_HI to 480 um (48 fingers). The rising slew is now 1.09 V/ns at ss_hot, and the on-resistance is 14.9 Ohm. The top shifter sees about 3.6 pC of gate charge for each A_HI edge at tt.
