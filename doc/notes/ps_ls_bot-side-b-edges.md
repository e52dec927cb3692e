# ps_ls_bot: side B edges faster than side A

In the macro, outb fell at 2.7 to 3.5 V/ns while outa moved at 1.3 to 2.2 V/ns, so each side B edge kicked the held side A by up to 1.16 V (burst bench, ss_hot). The switches bench showed the same at tt: outb rose at 2.2 V/ns and fell at 3.2 V/ns, against 1.2 V/ns on side A. The last stage of the shifter (PMOS W 20) turned the bottom switches on much faster than the top shifters turn on side A.

The make edge of a bottom switch is set by the PMOS of the last stage, so we cut it from W 20 to W 12 and left the NMOS (the break edge) as it was. The ls_bot bench now loads the cell with the macro's gates (B_LO 600 um, B_HI 300 um, 60 fF of wiring).

| Corner | outb rise, V/ns | outb fall, V/ns | outa, V/ns | B_LO gate rise, ns |
|---|---|---|---|---|
| tt | 2.01 | 2.63 | 1.21 to 1.24 | 1.65 |
| ss_hot | 1.45 | 2.18 | 1.09 | 2.03 |
| ss_cold | 2.21 | 2.97 | 1.27 to 1.40 | 1.54 |
| ff_hot | 1.84 | 2.47 | 1.19 | 1.79 |

Figures are from the switches bench. A weaker single stage cannot go much further, because the B_LO gate includes the Miller plateau of outb and reached 2.65 ns at ff_hot with W 8, past the 2.5 ns budget. Side B is still faster than side A on its falling edge. A last stage that drives the gate weakly through the plateau and strongly after it would close the gap.
