# Power sequencing

plate-swing takes six rails and has no power-on detector and no clamp between them. Side A's PMOS switches sit in an n-well on v9 with A_LO's source on v7, and the top shifters float between v9 and v4 in a deep n-well on v9 with their p-well on v4. The bottom shifters and side B run from v5 and v2, and the logic, the bias and every shifter input from vdd. The order in which the rails come up and go down therefore decides which junctions and gates see more than their rating, and it is set by the system, not by the macro. We ran every rail leading and lagging the others, vdd first and last, and the rails falling asleep with v9 first and last, at tt, ss_cold and ff_cold, and derived the requirements of the datasheet's sections Absolute maximum ratings and Power sequencing from them.

## Bench

`benches/sequencing.sp` is one plain ngspice deck with the parameter order (`--at order=N`), in configuration `sequencing/plate_swing_sequencing.toml`, which includes the models configuration. `make sequencing` runs the 48 runs, and orders 4, 7 and 14 at ff_hot, two at a time (about 1 min of CPU each, longer where a well is forward biased, cut at 10 min) and writes the run table `doc/sequencing_runs.md` with `sequencing/table.py`.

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

- Power-up: every rail ramps from 0 in 2 us, and a rail that leads or lags starts 2 us before or after the others, so all are up at 4.01 us. rst_n, en and fire are low and the clock is held (running from the start in order 13). The clock runs from 4.1 us, and rst_n, en and fire rise together at 4.2034 us, so the first burst follows the wake order.
- Power-down: a reset wakes the macro, it sleeps with en low, the clock stops after 150 periods, and the rails fall in 2 us from 0.8 us, v9 2 us before or after the others. rst_n stays high.
- The sequencer runs through d_cosim, with each output scaled by the vdd node (`benches/seq_cosim_supplied.spice`), so that no register drives a buffer above its supply.

The measurement (`measure/sequencing.py`) prints for each run:

| Figure | What it is |
|---|---|
| crowbar_a_ua, crowbar_b_ua | largest current through both switches of a side in the same rail-to-rail direction, averaged over 10 ns, from the start to the burst's first break (power-up) or from 100 ns before the first rail falls (power-down) |
| overlap_a_ua, overlap_b_ua | the ramp bench's figure over the same span: the smaller magnitude of the two strap currents at each instant |
| stress_hv_gate_v, stress_hv_drain_v, stress_thin_v | largest stress of each device class with the device, over the ramps and 50 ns after them (power-up) or from 100 ns before the fall (power-down); after_* over the wake and burst that follow |
| latch_a_hi_made, latch_a_lo_made | top latch state when en rises, or where the first rail falls: 1 made, 0 broken, 0.5 in between |
| pw_dnw_forward_ua, dnw_sub_forward_ua | largest forward conduction of the p-well to deep n-well junctions (xpw_a_hi, xpw_a_lo) and of the deep n-well to substrate junctions, capacitance current taken out |
| a_lo_nwell_forward_ua, a_hi_nwell_forward_ua | largest forward current of A_LO's source and drain and of A_HI's drain into the n-well on v9 |
| pw_dnw_bias_v, a_lo_source_bias_v | largest v4 - v9 and v7 - v9 at the pins |
| first_burst, wake_ns | 1 if the first edge after en comes in its window with correct plateaus, read as the ramp bench does |

The ramp bench's overlap also counts the charge that an edge draws into the output through the other switch's capacitance. When B_LO makes on the reset's second clock and pulls outb from 0.08 V to ground, it reads 38.6 uA on side A at tt (v9 leading) with both currents flowing into outa, so the crowbar is taken as the series current alone. A run passes when no gate stress exceeds 5.5 V, no drain stress 10.5 V, no thin-oxide stress 1.98 V, no crowbar 10 uA, no junction conducts more than 1 uA forward, and the first burst is correct.

## Results

The runs below are those of commit 9d0b2f6 on 23 December 2026, with the post figures of commit 8b53904. Every figure is in the run table.

| Order | tt | ss_cold | ff_cold | Cause |
|---|---|---|---|---|
| 0 every rail together | pass | pass | thin 1.99 V | |
| 1 vdd first | pass | pass | thin 1.99 V | |
| 2 vdd last, clock held | pass | pass | thin 1.99 V | |
| 3 v9 leads | gate 9.00 V | gate 8.55 V | gate 9.45 V | v9 - v4 across the A_HI shifter's limiter PMOS |
| 4 v9 lags | stopped at v4 - v9 = 0.27 V | stopped at 0.32 V | stopped at 0.32 V | p-well to deep n-well and A_LO forward; 1.0 A at ff_hot |
| 5 v7 leads | 161 mA crowbar, 153 mA A_LO junction, gate 5.92 V | 144 mA, 136 mA | 198 mA, 158 mA, gate 6.19 V | v7 above v9 |
| 6 v7 lags | pass | pass | thin 1.99 V | |
| 7 v4 leads | stopped at 0.27 V | stopped at 0.32 V | stopped at 0.32 V | p-well to deep n-well forward |
| 8 v4 lags | gate 9.00 V | gate 8.55 V | gate 9.45 V | v9 - v4 across the A_LO shifter's latch NMOS |
| 9 to 12 v5 and v2 lead, lag | pass | pass | thin 1.99 V | |
| 13 vdd last, clock running | pass | pass | thin 1.99 V | |
| 14 falling, v9 first | not finished after 30 min | stopped at 0.32 V | stopped at 0.32 V | v4 and v7 above v9 |
| 15 falling, v9 last | gate 9.00 V | gate 8.55 V | gate 9.45 V, thin 2.10 V | v9 - v4 across A_LO's gate and n-well; rst_n held high while vdd falls |

- The thin-oxide figure of 1.99 V at ff_cold is the same in every power-up order, order 0 among them, and comes from the stack node inside the kit's and2 clock gate (xgate) with vdd at 1.98 V. It is the known thin-oxide miss of the macro benches and does not depend on the order.
- In every order that ran through, the preset leaves A_HI broken and A_LO made after the ramps, and both side B switches stay off until the reset makes B_LO. The crowbar stays at or below 1.82 uA (order 8 at ff_cold) in every order that ran through except 5 and, at ff_hot, 4, and the first burst is correct in every power-up order that ran through.
- vdd, v5 and v2 can therefore come and go in any order. The failures all come from the three high rails parting, which no on-chip device can prevent without fighting the external supplies (see the notes on the floating supply, on v7 above v9 and on v4 above v9). They are kept as listed cases and stated as requirements in the datasheet.
- Order 15 at ff_cold holds rst_n at 1.98 V while vdd falls, and the nand2b input of the wake latch (xset) then sees 2.10 V between gate and drain as its output rings 0.12 V below ground. Logic inputs are therefore held low while vdd is below its range.
- The ngspice stops in orders 4, 7 and 14 come at the same junction voltage at each corner. Orders 4, 7 and 14 run through at ff_hot, which `make sequencing` runs for these three orders alone, and give the current: 1.0 A, 1.07 A and 1.0 A in the p-well junctions, and in orders 4 and 14 also 140 mA in A_LO's and 110 mA through side A from v7 to v9. A_LO's latch is left off after the power-up ramps of orders 4 and 7, and the wake refresh corrects it. Order 14 at ff_hot also gives 2.09 V on the wake latch's input gate, as order 15 does at ff_cold.

## Power-on state of the sequencer

d_cosim starts every register at a fixed value, so only the gate-level sequencer shows what a power-up with rst_n high leaves. `benches/sequencing_gates.sp` (`--at case=N`, `make sequencing-gates`, about 20 min of CPU a case) ramps the high rails together in 1 us with vdd off, runs the clock from 1 us and ramps vdd in 100 ns from 1.1 us, with the wake latch held set or clear by a switch until 1.22 us.

| Case | rst_n | Wake latch | Registers when vdd is valid | After vdd, 300 ns | Crowbar A, B | Result |
|---|---|---|---|---|---|---|
| 1 | high | set | reset synchroniser 11, wake order at step 3 | gclk runs (61 edges), B_LO made, bias on, no top pulse, B_HI off | 1.98, 0.18 uA | registers keep their power-up state |
| 0 | high | clear | every register cleared but B_LO's | gclk stopped, bias off, B_LO off | 1.98, 0.18 uA | safe |
| 2 | low until 1.2534 us | set | every register cleared but B_LO's, which the reset makes on its second clock | wake order from step 0 after the release, B_LO made, bias on, no top pulse, B_HI off | 1.98, 0.18 uA | safe, the required order |

Case 1 fired no switch command only because the flip-flops happened to power up inside the wake order; another power-up can leave the core inside a burst with the top latches in their preset state. Every case shows 2.47 V for 20 ns on the thin-oxide node ndis of ps_bias while vdd ramps in 100 ns, which the 2 us ramps of the sequencing bench do not show (see the note on the sequencer's power-on state).

We chose to state that rst_n must be low until vdd is valid rather than to add a power-on reset, because a reset that does not depend on the ramp rate needs a level detector with its own quiescent current, and a pin reset already clears every register but B_LO's. The runs show what the choice guards against.

## Not run

- The 1 ms ramp and the rails rising while awake.
- ss_hot, and ff_hot apart from orders 4, 7 and 14.
- Mismatch: the bottom shifters decide their state with vdd off from their own capacitive asymmetry, and no run checks that against mismatch or a slow v5 ramp.
- The gate-level runs at any corner but tt.
