# Benches: top latches in the wrong state at the operating point

The burst bench at ss_hot started with A_HI on and A_LO off. The operating point, which starts the rails at their full value, had settled the two floating latches in the state opposite to their presets. The first refresh then cleared A_HI with outb on the bleeder alone, which pulled outb to -0.65 V, and the transducer rang for the rest of the sleep before the burst, so the sleep power read 52 uW. A .nodeset on the latch nodes did not hold at ss_hot; the cause was not traced.

The preset only acts while the rails ramp, which the ramp bench and the ls_top_ramp bench show at every corner. The burst and sleep benches now hold the latch nodes with .ic at the state that the ramp gives (A_HI off, A_LO on), and release them at time zero. The burst bench at ss_hot then gives -0.20 V and 0.25 uW of sleep power.
