# ps_ls_top layout: pulse nodes kicked above vhi by neighbouring tracks

The first extracted layout failed the latch_above_vhi row of the ls_top testbench at tt with 0.35 V against 0.2 V (0.077 V on the schematic). The node was sn, 5 ns after the clear refresh pulse, and rn in the same way after the set refresh pulse.

The cause was track order. Each net has one met2 track in each wiring channel, and the first order put sn, rn, dset and dclr side by side, with q beside rn. These nodes are held at vhi only by the 25 uA pull-ups, so a few fF to the other side's recovering node, or to a latch output at a flip, lifts them well above vhi. The same order put the mirror gate iref beside set, mclr and dset, which raised the clear pulse current.

We reordered the channels so that sn, rn, dset, dclr and iref lie only beside quiet nets (vhi, vlo, vss, msrc, pre, preb), moved the dset riser away from dclr and ran the vss track past the cascodes as a shield. In the same testbench at tt the extracted cell now gives 0.086 V above vhi and 0.086 V below vlo. The set and clear delays are 2.19 ns and 1.79 ns (1.27 ns and 1.13 ns on the schematic), from about 20 to 60 fF of wiring on the latch nodes.

The pulse current rows still fail, as on the schematic: 401 uA for set and 425 uA for clear against 402 uA and 403 uA on the schematic. Moving the clear-side devices nearer the risers made the clear figure worse (435 uA), so the extra current is not wiring length on rn.
