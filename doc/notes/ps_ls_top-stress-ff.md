# ps_ls_top: 5 V gate stress at ff_hot

The ls_top testbench at ff_hot reported a largest gate-source voltage of 5.54 V against 5.5 V. The rails alone differ by 5.25 V there.

The excess came from the start of the half-current run, not from a pulse. After `alterparam` and `reset` the operating point of that run settled the latch at its metastable point (q and qb at 2.81 V and 2.35 V above vlo, with crowbar current in the latch and the buffer). The latch resolved about 2.5 ns into the run, and the rising q pushed the weakly held sn 0.24 V above vhi through the gate-drain overlap of M9, M11 and M19, which put 5.49 V from sn to vlo. A 1.8 pF rail capacitor could not help, because rail bounce was never the cause. In normal operation q rises only while sn is being pulled low, so the kick has no counterpart in the macro.

The testbench now starts the latch in its preset state with `.ic` on q and qb. In the same bench and corner the largest gate-source voltage is now 5.36 V, set by q dipping 0.12 V below vlo at the start of a set pulse, when the fast fall of sn couples into q before M9 turns on.
