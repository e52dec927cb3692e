# ps_ls_top: 5 V gate stress at ff_hot

The ls_top testbench at ff_hot reports a largest gate-source voltage of 5.54 V against 5.5 V. The rails alone differ by 5.25 V there. The worst term is vhi minus q, the output of the floating NAND latch, which dips about 0.1 V below vlo for well under a nanosecond at the start of a set pulse at twice the nominal current, while vhi and vlo bounce on their 1 nH feeds.

A 1.8 pF MIM capacitor from vhi to vlo at the cell, tried in a copy of the ff_hot run, moved the figure only from 5.49 V to 5.488 V in that copy, so rail bounce is not the main cause. The same copy without the capacitor gave 5.49 V where the sign-off run gave 5.54 V, and that difference was not traced. The row stays open in signoff/pending. Slowing the pulled nodes (sn, rn) or the NAND pull-downs is the next thing to try.
