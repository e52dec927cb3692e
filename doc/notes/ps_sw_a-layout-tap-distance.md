# ps_sw_a layout: fingers too far from an n-well tap

The first layout placed the three finger rows 2 um apart with the only n+ taps in the ring around the well. Magic's rules in the sign-off DRC check of the drawn-core configuration reported 40 places of 'P-diff distance to N-tap must be < 15.0um (LU.3)', all in the middle row (A_LO), whose diffusion lay 15.3 um below the top of the ring and 21 um above its bottom.

We opened the row pitch from 13 to 15 um and put an n+ tap line (mvnsd with li, no metal) in each of the two gaps, joined to the ring. The lower line stops short of the bleeder, which it would otherwise cross. Every p+ diffusion is now within 7.5 um of a tap, and the same check reports no violation. The cell grew from 2646 to 2773 um2.
