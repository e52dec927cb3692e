# Power sequencing

plate-swing takes six rails and has no power-on detector and no clamp between them. Side A's PMOS switches sit in an n-well on v9 with A_LO's source on v7, and the top shifters float between v9 and v4 in a deep n-well on v9 with their p-well on v4. The bottom shifters and side B run from v5 and v2, and the logic, the bias and every shifter input from vdd. The decoupling is a chain of kit capacitors between neighbouring rails: MIM units from v9 to v7, v7 to v4, v5 to v2, v2 to vss and vdd to vss, rated for 5.0 V between plates, a VPP capacitor from v5 to vss, rated for 5.5 V, and a 5 V MOS capacitor from v4 to vss, whose gate takes 5.5 V. The order in which the rails come up and go down therefore decides which junctions, gates and capacitors see more than their rating, and it is set by the system, not by the macro. We ran every rail leading and lagging the others, vdd first and last, and the rails falling asleep with v9 first and last and with vdd, v5 or v2 first, at tt, ss_cold and ff_cold, and derived the requirements of the datasheet's sections Absolute maximum ratings and Power sequencing from them. The junction limits were run at 105 C on their own.

## Bench

`benches/sequencing.sp` is one plain ngspice deck with the parameter order (`--at order=N`), in configuration `sequencing/plate_swing_sequencing.toml`, which includes the models configuration. `make sequencing` runs the 57 runs, and orders 4, 7 and 14 at ff_hot, two at a time by default (`SEQUENCING_JOBS=N` for more). A run takes about 1 to 3 min of CPU, longer where a well is forward biased, and is cut at 10 min. The target writes the run table `doc/sequencing_runs.md` with `sequencing/table.py`.

| Order | Rails |
|---|---|
| 0 | every rail together |
| 1, 2 | vdd first, vdd last with the clock held |
| 3, 4 | v9 leads, lags |
| 5, 6 | v7 leads, lags |
| 7, 8 | v4 leads, lags |
| 9, 10 | v5 leads, lags |
| 11, 12 | v2 leads, lags |
| 13 | vdd last with the clock running |
| 14, 15 | asleep, the rails fall with v9 first, v9 last |
| 16, 17, 18 | asleep, the rails fall with vdd first, v5 first, v2 first |

- Power-up: every rail ramps from 0 in 2 us, and a rail that leads or lags starts 2 us before or after the others, so all are up at 4.01 us. rst_n, en and fire are low and the clock is held (running from the start in order 13). The clock runs from 4.1 us, and rst_n, en and fire rise together at 4.2034 us, so the first burst follows the wake order.
- Power-down: a reset wakes the macro, it sleeps with en low, the clock stops after 150 periods, and the rails fall in 2 us from 0.8 us, the moved rail 2 us before (or in order 15 after) the others. rst_n stays high in orders 14 and 15, which shows what an input held high does while vdd falls. In orders 16 to 18 it falls at 0.76 us, before any rail, as the datasheet requires.
- The sequencer runs through d_cosim, with each output scaled by the vdd node (`benches/seq_cosim_supplied.spice`), so that no register drives a buffer above its supply.

The measurement (`measure/sequencing.py`) prints for each run:

| Figure | What it is |
|---|---|
| crowbar_a_ua, crowbar_b_ua | largest current through both switches of a side in the same rail-to-rail direction, averaged over 10 ns, from the start to the burst's first break (power-up) or from 100 ns before the first rail falls (power-down) |
| overlap_a_ua, overlap_b_ua | the ramp bench's figure over the same span: the smaller magnitude of the two strap currents at each instant |
| stress_hv_gate_v, stress_hv_drain_v, stress_thin_v | largest stress of each device class with the device, over the ramps and 50 ns after them (power-up) or from 100 ns before the fall (power-down); after_* over the wake and burst that follow |
| mim_v, vpp_v | largest voltage across any kit MIM or VPP capacitor, with the capacitor, over the same span |
| latch_a_hi_made, latch_a_lo_made | top latch state when en rises, or where the first rail falls: 1 made, 0 broken, 0.5 in between |
| pw_dnw_forward_ua, dnw_sub_forward_ua | largest forward conduction of the p-well to deep n-well junctions (xpw_a_hi, xpw_a_lo) and of the deep n-well to substrate junctions, capacitance current taken out |
| a_lo_nwell_forward_ua, a_hi_nwell_forward_ua | largest forward current of A_LO's source and drain and of A_HI's drain into the n-well on v9 |
| pw_dnw_bias_v, a_lo_source_bias_v | largest v4 - v9 and v7 - v9 at the pins |
| first_burst, wake_ns | 1 if the first edge after en comes in its window with correct plateaus, read as the ramp bench does |

The ramp bench's overlap also counts the charge that an edge draws into the output through the other switch's capacitance. When B_LO makes on the reset's second clock and pulls outb from 0.08 V to ground, it reads 38.6 uA on side A at tt (v9 leading) with both currents flowing into outa, so the crowbar is taken as the series current alone. A run passes when no gate stress exceeds 5.5 V, no drain stress 10.5 V, no thin-oxide stress 1.98 V, no MIM capacitor holds more than 5.0 V and no VPP capacitor more than 5.5 V, no crowbar exceeds 10 uA, no junction conducts more than 1 uA forward, and the first burst is correct. The 5 V MOS capacitor on v4 counts among the 5 V gates.

## Results

The runs below are those of `make sequencing SEQUENCING_JOBS=3` at commit cbe20c6 on 24 December 2026. Every figure is in the run table.

| Order | tt | ss_cold | ff_cold | Cause |
|---|---|---|---|---|
| 0 every rail together | pass | pass | thin 1.993 V | |
| 1 vdd first | pass | pass | thin 1.993 V | |
| 2 vdd last, clock held | pass | pass | thin 1.993 V | |
| 3 v9 leads | gate 9.00 V, MIM 9.00 V | gate 8.55 V, MIM 8.55 V | gate 9.45 V, MIM 9.45 V | v9 - v4 across A_LO's gate and n-well and across the A_LO shifter, v9 - v7 across its MIM |
| 4 v9 lags | 0.94 A p-well junctions, 129 mA A_LO junctions, MIM 5.68 V | stopped at v4 - v9 = 0.32 V | stopped at 0.32 V | v4 and v7 above v9; 1.0 A at ff_hot |
| 5 v7 leads | 161 mA crowbar, 153 mA A_LO junctions, gate 6.07 V, MIM 6.76 V | 144 mA, 136 mA, MIM 6.23 V | 199 mA, 158 mA, gate 6.37 V, MIM 7.08 V | v7 above v9, v7 - v4 across its MIM |
| 6 v7 lags | MIM 9.00 V | MIM 8.55 V | MIM 9.45 V | v9 - v7 across its MIM |
| 7 v4 leads | stopped at 0.27 V | stopped at 0.32 V | stopped at 0.32 V | p-well to deep n-well forward; 1.07 A at ff_hot |
| 8 v4 lags | gate 9.00 V, MIM 7.00 V | gate 8.55 V, MIM 6.45 V | gate 9.45 V, MIM 7.35 V | v9 - v4 across a top shifter, v7 - v4 across its MIM |
| 9 v5 leads | MIM 5.001 V | pass | MIM 5.25 V | v5 - v2 across its MIM |
| 10, 11 v5 lags, v2 leads | pass | pass | thin 1.993 V | |
| 12 v2 lags | MIM 5.001 V | pass | MIM 5.25 V | v5 - v2 across its MIM |
| 13 vdd last, clock running | pass | pass | thin 1.993 V | |
| 14 falling, v9 first | 0.94 A, 129 mA, MIM 5.68 V | not finished after 10 min | 1.0 A, 133 mA, MIM 5.91 V, thin 2.10 V | v4 and v7 above v9 |
| 15 falling, v9 last | gate 9.00 V, MIM 9.00 V | gate 8.55 V, MIM 8.55 V | gate 9.45 V, MIM 9.45 V, thin 2.10 V | v9 - v4 across A_LO's gate and n-well, v9 - v7 across its MIM; rst_n held high while vdd falls |
| 16 falling, vdd first | pass | pass | thin 2.17 V | the wake latch after the reset |
| 17 falling, v5 first | pass | pass | thin 2.17 V | the wake latch after the reset |
| 18 falling, v2 first | MIM 5.000 V | pass | MIM 5.25 V, thin 2.17 V | v5 - v2 across its MIM |

- The thin-oxide figure of 1.993 V at ff_cold is the same in every power-up order, order 0 among them, and comes from the stack node inside the kit's and2 clock gate (xgate) with vdd at 1.98 V. It is the known thin-oxide miss of the macro benches and does not depend on the order. At tt and ss_cold the power-up orders give at most 1.855 and 1.768 V.
- Each capacitor of the chain holds the whole of a rail whose neighbour is missing. With v7 lagging or v9 leading or falling last, the v9 - v7 MIM holds v9 (9.45 V at ff_cold), with v4 lagging the v7 - v4 MIM holds v7 (7.35 V), and with v5 leading, v2 lagging or v2 falling first, the v5 - v2 MIM holds v5 (5.25 V at ff_cold, 5.00 V at tt, where it fails by under 1 mV, and 4.75 V at ss_cold, where it passes). Orders 6, 9 and 12 passed before the chain was built and now fail on the capacitor alone (see the note on the chain capacitors in rail orders). The v5 VPP capacitor holds at most 5.263 V (order 9 at ff_cold) and the v4 MOS capacitor at most v4, 4.2 V.
- In every order that ran through, the preset leaves A_HI broken and A_LO made after the ramps, and both side B switches stay off until the reset makes B_LO. The crowbar stays at or below 1.28 uA (order 13 at tt) in every order that ran through except 4, 5 and 14, and the first burst is correct in every power-up order that ran through, 445 to 447 ns after en.
- vdd can therefore come up and go down in any order. v5 and v2 can too, as long as v5 - v2 stays within 5.0 V, so v2 must come up with or before v5 and go down with or after it wherever v5 is above 5.0 V. The other failures come from the three high rails parting, which no on-chip device can prevent without fighting the external supplies (see the notes on the floating supply, on v7 above v9 and on v4 above v9). They are kept as listed cases and stated as requirements in the datasheet.
- Orders 16 to 18 at ff_cold give 2.17 V on the off PMOS of the wake latch's a21o. The reset at 0.76 us sets the latch and leaves the cell's stack node 0.17 V above vdd until vdd falls (1.97 V at tt), in all three orders alike (see the note on the wake latch after a reset while asleep).
- Orders 14 and 15 at ff_cold hold rst_n at 1.98 V while vdd falls, and the nand2b input of the wake latch (xset) then sees 2.10 V between gate and drain as its output rings below ground. Logic inputs are therefore held low while vdd is below its range.
- The ngspice stops in orders 4, 7 and 14 come at the same junction voltage at each corner (orders 4 and 14 run through at tt with the chain). Orders 4, 7 and 14 run through at ff_hot, which `make sequencing` runs for these three orders alone, and give the current: 1.0 A, 1.07 A and 1.0 A in the p-well junctions, and in orders 4 and 14 also 140 mA in A_LO's and 110 mA through side A from v7 to v9. A_LO's latch is left off after the power-up ramps of orders 4 and 7 at ff_hot, and the wake refresh corrects it. Order 14 at ff_hot also gives 2.09 V on the wake latch's input gate, as order 15 does at ff_cold.

## Junction limits at 105 C

The p-well of the top shifters (v4) and A_LO's source (v7) face n-wells on v9, so v4 - v9 and v7 - v9 are limited where their junctions start to conduct. `benches/sequencing_junctions.sp` (`--at rail=4` or `7`, in the same configuration) resets the macro and lets it sleep with every rail at its value, then lifts the chosen rail to v9 in 1 us and steps it up by 25 mV each microsecond to 0.5 V above v9. Its post script reads the currents over the last 100 ns of each step, where the capacitance current has died away, and prints the change of the moved rail's supply current from its value at 0 V, the forward current of the junctions on that rail, and the bias at which each reaches 1 uA, interpolated in log current. The runs are one `signoff sim sequencing/plate_swing_sequencing.toml sequencing_junctions --corner C --samples 0 --at rail=R` each, at commit 6b40117.

| Rail stepped | Corner | Rail current at 0.3 V | Rail current 1 uA at | Junctions at 0.3 V | Junctions 1 uA at |
|---|---|---|---|---|---|
| v4 | ff_hot (105 C) | 0.95 uA | 0.302 V | p-well 0.95 uA | 0.302 V |
| v4 | ss_hot (105 C) | 0.94 uA | 0.303 V | p-well 0.95 uA | 0.302 V |
| v4 | tt (27 C) | no change above 0.03 uA | 0.499 V | p-well 1.2 nA | beyond 0.5 V (0.98 uA) |
| v7 | ff_hot (105 C) | 0.46 uA | 0.336 V | A_LO 0.019 uA, A_HI 0.006 uA | A_LO 0.476 V |
| v7 | ss_hot (105 C) | 0.13 uA | 0.397 V | A_LO 0.019 uA, A_HI 0.006 uA | A_LO 0.476 V |
| v7 | tt (27 C) | no change above 0.01 uA | beyond 0.5 V (0.89 uA) | A_LO 19 pA | beyond 0.5 V |

The p-well junction grows about 800 times from 27 to 105 C at 0.3 V, and at 105 C it reaches 1 uA at 0.302 V, so the 0.3 V limit on v4 - v9 holds at 105 C with 5 % of current to spare. From v7 the macro draws more than its saved junctions. Nearly all of it returns through v9, whose current changes by 0.47 uA against v7's 0.46 uA at ff_hot, so it most likely flows through A_HI's channel, which outa on v7 drives in reverse with the gate on v9. It reaches 1 uA at 0.336 V, so the 0.3 V limit on v7 - v9 holds too. At ff_cold the v7 run gives 0.07 uA at 0.3 V, and the v4 run stopped at 15 us (v4 - v9 = 0.3 V) with a timestep too small, as the rail orders stop at that junction.

## vdd ramp and ps_bias

The gate-level bench below first showed 2.47 V on ps_bias's node ndis while vdd ramped in 100 ns with the bias off. MNL's channel charge was drawn from a node of a fraction of a femtofarad. The cell now holds ndis with a 3 by 3 um MIM capacitor, which was preferred to a minimum vdd ramp time in the datasheet because it removes the hazard for every ramp instead of leaving a requirement for each system to check (see the note on ndis). `benches/sequencing_bias.sp` runs ps_bias alone with vdd ramping up and down in the time ramp (`--at ramp=1n,10n,100n,300n,1u`) at the five corners. Before the change (commit e14cc61) ndis reached 2.16 to 2.76 V in a 100 ns ramp and 9.6 to 12.1 V in 1 ns. After it (commit cbe20c6) ndis rises at most 0.14 V in a 100 ns ramp and 0.70 V in 1 ns, and falls at most 0.31 V below ground as vdd falls, and the cell's largest thin-oxide pair stays within 8 mV of vdd for every ramp of 10 ns and longer. The bias bench meets every bias row it met before at the five corners, with start-up and bias current within 1 ns and 0.1 %.

## Power-on state of the sequencer

d_cosim starts every register at a fixed value, so only the gate-level sequencer shows what a power-up with rst_n high leaves. `benches/sequencing_gates.sp` (`--at case=N`, `make sequencing-gates`, about 20 min of CPU a case) ramps the high rails together in 1 us with vdd off, runs the clock from 1 us and ramps vdd in 100 ns from 1.1 us, with the wake latch held set or clear by a switch until 1.22 us.

| Case | rst_n | Wake latch | Registers when vdd is valid | After vdd, 300 ns | Crowbar A, B | Result |
|---|---|---|---|---|---|---|
| 1 | high | set | reset synchroniser 11, wake order at step 3 | gclk runs (61 edges), B_LO made, bias on, no top pulse, B_HI off | 1.98, 0.18 uA | registers keep their power-up state |
| 0 | high | clear | every register cleared but B_LO's | gclk stopped, bias off, B_LO off | 1.98, 0.18 uA | safe |
| 2 | low until 1.2534 us | set | every register cleared but B_LO's, which the reset makes on its second clock | wake order from step 0 after the release, B_LO made, bias on, no top pulse, B_HI off | 1.98, 0.18 uA | safe, the required order |

The table comes from runs made before the decoupling chain and the capacitor on ndis. Case 1 fired no switch command only because the flip-flops happened to power up inside the wake order; another power-up can leave the core inside a burst with the top latches in their preset state. Every case showed 2.47 V for 20 ns on the thin-oxide node ndis of ps_bias while vdd ramped in 100 ns, which the 2 us ramps of the sequencing bench do not show (see the section vdd ramp below).

Case 2 was run again at commit cbe20c6, with the chain and the capacitor on ndis. It gives the same result (no switch command, B_LO made, bias on, 61 gclk edges), with 3.91 and 0.20 uA through both switches of side A and B. ndis no longer appears. The largest thin-oxide pair during the ramp, up to 1.25 us, is now 2.24 V, on the stack node of a clkinvlp_4 load of the sequencer's clock tree, which sits 0.36 V below ground for 32 ns from 1.19 us until the next clock edge. In the wake order that follows, an o31ai stack node of the sequencer reaches 2.35 V. Both are the stack-node stress of kit cells that the datasheet lists among its known limits, and neither depends on the order of the rails.

We chose to state that rst_n must be low until vdd is valid rather than to add a power-on reset, because a reset that does not depend on the ramp rate needs a level detector with its own quiescent current, and a pin reset already clears every register but B_LO's. The runs show what the choice guards against.

## Not run

- The 1 ms ramp and the rails rising while awake.
- Power-down with vdd, v5 or v2 falling last, and v5 and v2 moved together against the high rails.
- ss_hot, and ff_hot apart from orders 4, 7 and 14 of the rail orders.
- Mismatch: the bottom shifters decide their state with vdd off from their own capacitive asymmetry, and no run checks that against mismatch or a slow v5 ramp.
- The gate-level runs at any corner but tt, and cases 0 and 1 since the chain and the capacitor on ndis.
