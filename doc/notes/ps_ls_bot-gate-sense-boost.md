# ps_ls_bot: limited make current with a gate-sense boost

This is the third attempt at slowing side B, after the smaller last stage and the delayed boost. The last stage was split into three pull-ups, all in the cell:

- a limited pull-up (PMOS W 6, L 1, gate b2) that carries the gate through the Miller plateau,
- a pre-charge through a 5 V NMOS (W 10, L 0.5) with its gate on vdd, fed from the boost stack's middle node, so the gate rises quickly to about vdd minus one threshold and stops there,
- a boost of two series PMOS (W 64, L 0.5 each), the upper one on b2 and the lower one on a sense chain of three inverters on the output, whose first stage (PMOS W 1, L 1 against NMOS W 3, L 0.5) trips at about 1.5 V at tt.

The break NMOS (W 16, L 1) was left as it was. The trial was run as a netlist in place of the cell and was not drawn into the schematic.

| Corner | outb rise, V/ns | outb fall, V/ns | B_LO gate rise, ns | B_HI gate rise, ns |
|---|---|---|---|---|
| tt | 2.05 | 1.53 | 1.72 | 1.18 |
| ss_hot | 1.56 | 1.17 | 2.43 | 1.62 |
| ss_cold | 2.35 | 1.84 | 1.69 | 1.17 |
| ff_hot | 1.91 | 1.41 | 1.72 | 1.17 |

Figures are from the switches bench, where the cell before the trial gave 2.35 and 2.62 V/ns at tt and 1.75 and 2.17 V/ns at ss_hot. In the ls_bot bench the trial kept every row that the cell meets (make delay 6.15 ns and gate rise 2.22 ns at ss_hot, 2.7 nA of sleep current at ff_hot). The thin-oxide pair at ff_hot reads 1.989 V with or without the trial, as described in the note on the latch undershoot. The burst bench was not run with the trial.

The falling edge of outb is the make edge of B_LO, and the limited current slows it by almost half. Tighter settings reached 1.0 V/ns at tt, but the B_LO gate then took 2.5 to 3.0 ns at ss_hot, because the gate climbs slowly between the end of the plateau and the trip of the sense. The sense must trip above the plateau at ss_hot, so the trip sits well above the plateau at the other corners.

The rising edge of outb is the make edge of B_HI, which works as a source follower. outb follows the gate a threshold below it, so the sense, set for the B_LO plateau, trips while outb is still near 0.3 V and the boost then drives the rest of the edge. To slow this edge the gate itself would have to move at about 1.2 V/ns from 1 to 3.5 V, which the 2.5 ns budget for the gate rise in the ls_bot bench (a grounded 500 um gate with no Miller plateau and no bootstrap) does not leave room for. One cell serves both switches, so the two edges cannot get different trip points.

With the held side's switch at about 20 Ohm at ss_hot, the rising edge at 1.56 V/ns would still move outa by an estimated 0.6 V (20 Ohm times 20 pF times the slew), so held_side_a would stay unmet with this trial. A rising edge near 1.2 V/ns needs either its own shifter for B_HI or a gate budget for B_HI that is measured in its real follower load.
