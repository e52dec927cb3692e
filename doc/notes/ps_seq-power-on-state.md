# ps_seq: register state at power-up with rst_n high

The sequencer's registers have no power-on reset. A pin reset or a clear wake latch clears all of them but B_LO's asynchronously, but with rst_n high and the wake latch set, nothing clears them when vdd comes up.

The gate-level bench sequencing_gates (sequencer from the flow as kit transistors, tt) ramps the high rails with vdd off, runs the clock at the pin from 1 us and ramps vdd in 100 ns from 1.1 us, with the wake latch held set (case 1) or clear (case 0) until 1.22 us and rst_n high. With the latch set, the registers came up with both reset synchroniser stages high, so the core was out of reset the moment vdd was valid, in the wake order at step 3 instead of step 0, and it went on counting with the clock. No switch command followed in the 300 ns recorded, because the wake order only makes B_LO and raises bias_en, but the state is whatever the flip-flops powered up in, and another power-up can leave the core inside a burst with the top latches in their preset state. With the latch clear, the core stayed in reset with every register cleared, gclk stopped and the bias off.

We did not add a power-on reset, because one that does not depend on the vdd ramp rate needs a level detector with its own quiescent current. The datasheet requires rst_n to be low from the start of vdd's ramp until vdd is valid, and low again before vdd falls. Case 2 of the same bench runs that order with the latch held set: every register but B_LO's is cleared while rst_n is low, the reset makes B_LO on its second clock, and after the release the wake order starts from step 0 with no top pulse and B_HI off.

All three cases show 2.47 V for 20 ns on the thin-oxide node ndis of ps_bias (between XMND and XMNL) while vdd ramps in 100 ns, with both of its devices off. The 2 us vdd ramps of the sequencing bench show no such excursion (1.86 V at tt). ps_bias has since taken a capacitor on ndis (note 'ps_bias: ndis pumped above vdd by a fast vdd ramp').
