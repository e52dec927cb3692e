# ps_ls_top: latch node undershoot with NMOS clamps

The first cut drove the cross-coupled latch nodes straight from the cascode drains, with cross-coupled NMOS to vlo as the clamps. In the ls_top testbench at ff_hot with twice the nominal pulse current, the pulled node went 0.65 V below vlo during every flip, and the opposite latch PMOS saw about 5.9 V gate to source. A steady refresh pulse was held within 0.11 V, so only the flip was at fault.

The cause is that the clamp on the pulled node is gated by the opposite node, which has not risen yet when the pulse current has already emptied the pulled node. The n+ to p-well junction then catches the node.

We now feed each pulse through a 5 V PMOS limiter with its gate on vlo. The pulse can take its node no lower than about 1.5 V above vlo, and the mirror current stops by itself once the node is there. The pulsed nodes have weak pull-ups to vhi and drive a NAND set-reset latch, so the latch state no longer depends on the pulsed nodes. In the same bench and corner the lowest pulsed node is now 1.5 V above vlo.
