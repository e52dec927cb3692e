# model: A_LO threshold taken at its final bias, outa falling too slowly

With the current-limited gate drivers the model bench at tt gave slew_error_pct = 30.1, from outa's fall: 1.14 V/ns on the model against 1.63 V/ns on the transistors.

A_LO's channel had been fitted from on-resistances with its source on v7 and its n-well on v9, so its threshold of 1.42 V held 2 V of body bias. When A_LO turns on, outa is still at 9 V and is A_LO's source, with no body bias and a threshold near 0.9 V. The model therefore turned A_LO on late and weakly. B_HI has the same pattern the other way round, with its source on outb and its body on ground.

We added a linear body effect, vt + gamma times the source-body voltage, to A_LO and B_HI, and ran both switches again with their source on the body's rail to fit it. gamma is 0.27 to 0.33 V/V for A_LO and 0.20 to 0.25 V/V for B_HI over the corners. The error fell to 25.3 % at tt.
