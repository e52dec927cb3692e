# ps_ls_bot: not written with vdd at 1.62 V and v5 at 5.25 V

With vdd at the bottom of its range and v5 at the top of its own, the bottom shifter could not be written. In the burst at tt both side B gates then stayed at v5, B_HI and B_LO carried 200 mA from v2 to ground together, and outb sat at 0.74 V with no edge. Every corner moved vdd and v5 together (the slow ones at 1.62 V with 4.75 V, the fast ones at 1.98 V with 5.25 V), so no bench had given the input NMOS its least drive against the strongest loads.

## Cause

The input NMOS (W 8, L 1) has only vdd on its gate, while the opposite load PMOS (W 1, L 0.5) has the whole of v5 on its gate. Writing n2 low, M6 stopped at about 2.7 V against M5 at tt 27 C. At that level the holder M15, whose gate is n2, still kept n1 low against M3, whose drive is only v5 minus n2, so the latch never regenerated. The holders were added against the latch undershoot (note 'ps_ls_bot: latch node pulled below ground by the input edge'), and they move the write point lower.

The ls_bot bench and the burst now also run with vdd 1.62 V and v5 5.25 V, the bench at tt, ss_cold and ss_hot and the burst at tt (the rows ending in _split). The bench prints follow_error_v, each output against its rail 48 ns after each input edge, and an edge that never comes reads as the whole record. With the old cell the rows failed: at ss_cold the outputs never left their rails (follow_error_v 5.25 V), at tt and ss_hot the make delay was 8.18 and 9.02 ns against 8 ns, and the burst's post script found no side B edge.

## Fix

Both input NMOS are now W 16 in two fingers of 8 um, at L 1 as before.

We compared the candidates on copies of the cell, driven from a kit buf_2 into a 600 um gate and 60 fF, over the 36 crossings of tt, ss and ff, -40, 27 and 105 C, vdd 1.62 and 1.98 V and v5 4.75 and 5.25 V. That study is outside the project's benches. The ff_hot figures come from a copy of the ls_bot bench with the same candidates.

| Candidate | Follows at the 36 crossings | Written down to, v5 at 5.5 V | Latch node below ground, ff_hot | 5 V gate, ff_hot |
|---|---|---|---|---|
| as it was | no, fails at tt 27 and 105 C and ss at every temperature | | 0.12 V | 5.37 V |
| holders at W 1 | yes | | 0.17 V | 5.42 V |
| loads at L 1 | yes | vdd 1.5 V | 0.14 V | 5.40 V |
| loads at L 2 | yes | vdd 1.4 V | 0.21 V | 5.46 V |
| input NMOS at W 16 | yes | vdd 1.45 V | 0.06 V | 5.38 V |

Longer loads release the low latch node more slowly after its input NMOS turns off, so the input edge pulls it further below ground. At L 2 that broke the 0.2 V row and left 40 mV of the 5.5 V gate rating, and the gate rose 0.21 V during the v5 ramp. The wider input NMOS holds the released node harder and slows the input edge through R1, so it is the only candidate that also improves the undershoot. Below vdd 1.45 V it still fails at ss -40 C with v5 at 5.5 V. Thirty mismatch samples at tt with vdd 1.62 V and v5 5.25 V all follow, with sigmas of 25 ps on the make delay and 40 ps on the break delay.

The ls_bot bench now gives a make delay of 3.95 ns and a break delay of 4.60 ns at ss_hot, against 4.63 and 4.24 ns before, and the cell leaks 1.16 nA at ff_hot against 1.0 nA. The larger load slows inb, so the thin-oxide pair at ff_hot falls from 1.9895 to 1.9849 V, still past the 1.98 V that vdd itself reaches there.

## Power-up and resets

With vdd off the input NMOS are off and the latch state rests on its capacitive asymmetry (note 'ps_ls_bot: state with vdd off'). We ran the rail orders that move vdd or v5 (0, 1, 2, 9, 10, 13, 16 and 17) at tt, ss_cold and ff_cold with the wider input NMOS. Every run ends as in the sequencing record: side B stays off until the reset makes B_LO, the crowbar on side B stays below 0.31 uA, every first burst is correct, and the only miss is the known thin-oxide stress inside the kit cells at ff_cold, 1.994 V against 1.993 V in the record. The record itself was not rewritten.

`make resets` was run again, and its record now comes from the wider input NMOS. Most of it moved by a few mV. After a reset just after A_HI's make, outb rises 0.28 V above v2 at tt, against 0.79 V with the W 8 input NMOS on the same bench, and the floating excess at ff_cold is 0.120 V, against the record's 0.144 V made with vdd's feed still undamped. The datasheet's v9 - v4 rating at the pins follows it, 5.5 - 0.120 = 5.38 V.

In the ramp bench at tt the B_LO shifter's n2 dips to -0.47 V, against -0.44 V with the W 8 input NMOS, 8 ns into the run. vdd is up and v5 is still at 0 V, so the cell has no supply, and the falling inb couples through the wider M6 into the floating n2. It stays below -0.3 V for 177 ns, which puts the drain junctions on n2 slightly forward while no device sees more than a few tenths of a volt.
