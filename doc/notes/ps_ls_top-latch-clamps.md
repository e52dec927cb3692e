# ps_ls_top: latch nodes beyond their rails

In the macro at tt, qb of the A_HI shifter went 0.27 V below v4. The 50 fF preset capacitor ties qb to vhi, so a dip of v9 on its feed while A_HI is on pulls qb below vlo, held only by a two-high NAND pull-down.

Kit junction diodes cannot serve as the clamps (see the note on the p-well junction), so each of q and qb has a diode-connected 5 V NMOS from vlo and a diode-connected 5 V PMOS to vhi. They catch a node about a threshold beyond its rail, so they bound large upsets, while the 0.2 V figure rests on the latch itself. The ls_top testbench now counts q and qb in its latch rows. At ff_hot the lowest latch node is 0.12 V below vlo (q, at the start of a set pulse), Every latch holds through the common-mode testbench up to its fastest step (1 V at 16 V/ns) at all four corners, but the largest node excursion there is 0.19 V at tt, 0.23 V at ss_hot, 0.21 V at ss_cold and 0.17 V at ff_hot, so the clamps do not yet hold 0.2 V at the fastest steps of the slow corners.

The preset capacitor was not reduced. The macro's ramp and burst benches were not run with this cell, so the 0.27 V case in the macro is not shown fixed.
