# Model of the output stage

The Verilog-A model `model/plate_swing.va` (module plate_swing, compiled by OpenVAF into `build/models/plate_swing.osdi` by `make models`) stands for ps_analog between the sequencer's commands and the transducer. It is continuous-time only, so delays and edges come from RC stages and current-limited drivers, never from transition or absdelay.

| Terminal | Meaning |
|---|---|
| a_hi_on, a_lo_on, b_hi_on, b_lo_on | switch commands, 0 or vdd; a top command is made by the set pulse and broken by the clear pulse |
| bias_en | bias on |
| outa, outb | transducer terminals |
| v9, v7, v4, v5, v2, vdd, vss | rails |

Dead time is not in the model. It comes from the commands, as it does from ps_seq.

## Equations

Each switch has the same chain, with constants of its own for make and break:

- A delay stage, an RC of time constant td on the command, sliced at its midpoint.
- A gate driver, which pulls the gate to its on or off rail with i tanh(distance / vk). The current i sets the edge, and the knee vk its shape, from a ramp to an exponential.
- The gate's charge: cg to the switch's source rail and cgd to out, both with the switch off, and the channel's charge cch times the overdrive, shared between the channel's two ends. The last gives the charge that a switch dumps into out as it turns off.
- The channel, k (vov - vde/2) vde / (1 + theta vov), with vov a smoothed gate overdrive above vt and vde the channel voltage limited to vov. A_LO and B_HI, whose source leaves the body's rail, have vt + gamma times their source-body voltage.

The rest of ps_analog is lumped: the bleeders (r_bleed_a from outa to v7, r_bleed_b from outb to ground), the output junctions (c_sw_a, c_sw_b) and wiring (c_out), the rail decoupling, the bias current i_bias from vdd while bias_en is high, and a charge q_pulse from v9 to ground on each top command edge, shaped by the delay stage.

## Fit

The model bench (`python3 -m model.bench`, bench model of `signoff/plate_swing.toml`) fits every constant at its corner from block runs of its own, through signoff's header and netlist, with the extracted ps_ls_top and ps_sw_a:

| Block run | Constants |
|---|---|
| each switch at 1 mA over four gate drives, and A_LO and B_HI also with their source 2 V off the body's rail at full and 0.9 drive | k, vt, theta, gamma |
| each switch off and fully on, AC at its gate and at out | cg, cgd, cch, c_sw_a, c_sw_b |
| both bleeders at 100 uA, one kit MIM unit in AC | r_bleed_a, r_bleed_b, the decoupling from ps_analog's unit counts |
| ps_bias with both top shifters, and both bottom shifters, each from the kit buf_2 into its real switch gate with out on a rail | td, i, vk from each edge's delay, 10 to 90 % time and shape; i_bias, q_pulse; the gate charge that sets cg |

It never takes a constant from the transistor burst that it is compared with. That burst is ps_analog with its seq_* ports driven through 50 Ohm with 0.2 ns edges on ps_seq's schedule (first break at 60 ns, side B three clocks behind side A), the top latches preset by `.ic` to A_HI off and A_LO on, bias_en high, the rails through the bench feeds and the transducer as load. The model runs on the same schedule with the top commands as levels. Each side's 10 to 90 % slew is taken over its rail swing, the slower of each edge's two instances.

## Results

`signoff sim signoff/plate_swing.toml model --corner C --samples 0` at commit bf8a283, one corner at a time, on one ngspice thread:

| Corner | outa rise (V/ns) | outa fall | outb rise | outb fall | Worst error | CPU |
|---|---|---|---|---|---|---|
| tt | 1.545 / 1.527, 1.2 % | 1.550 / 1.631, 5.0 % | 1.904 / 1.886, 0.9 % | 3.151 / 2.897, 8.8 % | 8.8 % | 36 s |
| ss_hot | 1.256 / 1.240, 1.3 % | 1.308 / 1.376, 4.9 % | 1.521 / 1.540, 1.2 % | 2.459 / 2.308, 6.6 % | 6.6 % | 36 s |
| ss_cold | 1.822 / 1.802, 1.1 % | 1.749 / 1.786, 2.1 % | 2.028 / 2.022, 0.3 % | 3.597 / 3.344, 7.6 % | 7.6 % | 34 s |
| ff_hot | 1.403 / 1.379, 1.8 % | 1.413 / 1.520, 7.0 % | 1.870 / 1.851, 1.0 % | 2.878 / 2.651, 8.5 % | 8.5 % | 43 s |

Each cell gives model / transistors and the error. The specification's limit is 15 % on the worst edge. The model is a little fast on outb's fall at every corner. As outb falls, B_LO's gate in the transistors shows a Miller plateau that the model's gate shows less.

Main fitted constants:

| Constant | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| A_HI, A_LO, B_HI, B_LO on-resistance at 1 mA (Ohm) | 10.6, 11.8, 5.45, 3.10 | 13.6, 18.0, 8.49, 3.98 | 9.28, 12.6, 5.15, 2.69 | 11.9, 12.6, 6.36, 3.60 |
| vt of A_HI, A_LO, B_HI, B_LO (V) | 1.02, 0.90, 0.93, 1.02 | 0.87, 0.74, 0.81, 0.90 | 1.20, 1.08, 1.01, 1.10 | 0.80, 0.65, 0.77, 0.87 |
| top shifter delay, make and break of A_HI (ns) | 2.75, 2.30 | 3.67, 3.06 | 3.46, 3.11 | 2.51, 1.94 |
| bottom shifter delay, make and break of B_LO (ns) | 3.24, 2.99 | 5.18, 4.56 | 5.10, 4.34 | 2.78, 2.62 |
| gate 10 to 90 %, A_HI make, B_LO make (ns) | 0.72, 1.63 | 0.89, 1.98 | 0.63, 1.51 | 0.83, 1.75 |
| bleeders (kOhm) | 3.06 | 3.63 | 3.37 | 2.74 |
| bias current from vdd (uA) | 40.7 | 40.1 | 26.8 | 64.3 |
| pulse charge (pC) | 0.90 | 0.71 | 0.83 | 0.97 |

Delays run from the buffer's input to the gate's 50 %. The bench prints every constant with its unit, and each switch's worst miss of the channel fit (below 1 % at every corner).

## Planted fault

The fault b_lo_quarter_width enters B_LO at 150 um instead of 600 um, with its 60 fingers kept. In a copy with the patch applied, the switches bench gave 13.0 Ohm for B_LO at tt against the 8 Ohm of its row, which fails. The model bench there fitted k_b_lo = 0.065 A/V2 against 0.285 A/V2, and still agreed with the transistors within 6.1 %, with outb falling at 1.41 V/ns on the model and 1.40 V/ns on the transistors.

## Uses

- `make power-record` runs a hundred frames on the model with the constants of the tt run (see Model power record).
- `make spectrum` gives one burst's spectrum from the model beside the transistors' (see Burst spectrum).

The failed attempts on the way are kept in the design notes, one note each.
