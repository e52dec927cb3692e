# ps_ls_top layout: weakly held nodes kicked beyond their rails by neighbouring tracks

The first extracted layout failed the latch_above_vhi row of the ls_top testbench at tt with 0.35 V against 0.2 V (0.077 V on the schematic). The node was sn, 5 ns after the clear refresh pulse, and rn in the same way after the set refresh pulse. In the sleep testbench at tt, preb of the A_HI shifter then went 0.74 V below v4.

The cause was track order. Each net has one met2 track in each wiring channel, and the first order put sn, rn, dset and dclr side by side, with q beside rn, and preb beside dclr. These nodes are held only weakly (sn and rn by the 25 uA pull-ups, preb at vlo by the long M18), so a few fF to a pulsed or flipping neighbour lifts or drops them well past their rails. The same order put the mirror gate iref beside set, mclr and dset, which raised the clear pulse current.

We reordered the channels so that sn, rn, dset, dclr, preb and iref lie only beside quiet nets, added vhi, vlo and pre tracks and a second vhi and vlo riser as shields, moved the dset riser away from dclr, and ran the vss track past the cascodes. The cell grew from 7782 to 7878 um2. In the ls_top testbench at tt the extracted cell now gives 0.085 V above vhi and 0.082 V below vlo, and in the sleep testbench at tt preb stays within 0.051 V of v4. The set and clear delays in ls_top at tt are 2.27 ns and 1.84 ns (1.27 ns and 1.13 ns on the schematic), from about 20 to 60 fF of wiring on the latch nodes.

The pulse current rows fail on the schematic at tt (402 uA and 403 uA against 400 uA). The extracted cell gives 400 uA for set and 417 uA for clear. Moving the clear-side devices nearer the risers made the clear figure worse (435 uA), so the extra current is not wiring length on rn.
