# ps_analog: a slow wake edge for the clock gate's stack node

The stack node of the and2 clock gate falls 0.21 V below ground when wake falls with clk low, which puts vdd plus 0.21 V between drain and source of its upper NMOS (note 'ps_analog: clock gate stack node below ground at sleep entry'). Tried on the extracted and2 alone at tt, with clk running and wake falling in clk's low phase: a wake edge of 2 ns instead of 0.2 ns lets the lower NMOS drain most of the kick while it turns off, and the node dips only -0.08 V.

That is still above 1.98 V at ff_hot, where vdd alone is 1.98 V, and a 2 ns edge leaves no margin inside the 2.4 ns low phase, so it was not kept.

Not fixed. With the kit's own cell at vdd 1.98 V, any dip of a stack node below ground fails a drain-source limit of 1.98 V. The rows *_stress_thin stay unmet, with 2.01 to 2.05 V at tt and 2.19 to 2.22 V at ff_hot as their best figures.
