# ps_sw_a layout: spacing of the wide met2 straps

The source and drain straps over each finger row were first drawn 0.2 um apart, which is legal for narrow met2. Each strap is 4.5 um wide, so the wide-metal rule applies, and the sign-off DRC check of the drawn-core configuration failed with three KLayout places of m2.3ab and seven Magic places of met2.3b (0.28 um for met2 over 3 um wide).

We moved the strap edges to y+5.11 and y+5.39 in every row, a 0.28 um gap, and shortened the via1 and via2 columns with them. The same check then reported no violation.
