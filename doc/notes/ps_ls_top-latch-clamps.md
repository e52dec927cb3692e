# ps_ls_top: latch nodes beyond their rails

In the macro at tt, qb of the A_HI shifter went 0.27 V below v4. The 50 fF preset capacitor ties qb to vhi, so a dip of v9 on its feed while A_HI is on pulls qb below vlo, held only by a two-high NAND pull-down.

Kit junction diodes cannot serve as the clamps (see the note on the p-well junction), so each of q and qb has a diode-connected 5 V NMOS from vlo and a diode-connected 5 V PMOS to vhi. They catch a node about a threshold beyond its rail, so they bound large upsets, while the 0.2 V figure rests on the latch itself. The ls_top testbench now counts q and qb in its latch rows. At ff_hot the lowest latch node is 0.12 V below vlo (q, at the start of a set pulse), and the common-mode testbench at tt gives 0.19 V at 16 V/ns.

The preset capacitor was not reduced. The macro's ramp and burst benches were not run with this cell, so the 0.27 V case in the macro is not shown fixed.
