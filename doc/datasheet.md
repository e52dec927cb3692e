# plate-swing datasheet

plate-swing is a SKY130 hard macro that fires 5 MHz bursts into a capacitive ultrasonic transducer. It drives the transducer differentially from four g5v0d10v5 switches. Side A (outa) is switched between the 9 V and 7 V rails by two PMOS switches, side B (outb) between the 2 V rail and ground by two NMOS switches, so the differential voltage rests at 7 V and steps to 9 V and 5 V while no device sees more than its rating. The top gates float between the 9 V and 4 V rails and are driven by current-regulated, pulse-triggered level shifters. A burst is four half-periods of 100 ns, and one burst fits in each 106.4 us frame. Between bursts the macro sleeps with its clock gated at the pin, its bias off and the transducer held at 7 V.

```
 clk --> and2 clock gate --gclk--> ps_seq --> kit buffers --+-- b_hi_on ------> ps_ls_bot --> B_HI gate --+
 en, rst_n --> wake latch ----+    (synthesised,            +-- b_lo_on ------> ps_ls_bot --> B_LO gate --+-- ps_sw_b --> outb --+
 fire ---------------------------> sky130_fd_sc_hd)         +-- a_hi_set/clr -> ps_ls_top --> A_HI gate --+                     transducer
                                                            +-- a_lo_set/clr -> ps_ls_top --> A_LO gate --+-- ps_sw_a --> outa --+
                                                            +-- bias_en ------> ps_bias --> iref0, iref1 (to the two ps_ls_top)
```

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| clk | in | 1.8 V | 200 MHz clock; in sleep only the clock gate's input sees it |
| rst_n | in | 1.8 V | asynchronous reset, active low |
| en | in | 1.8 V | wakes the macro; low sends it to sleep after the burst in progress |
| fire | in | 1.8 V | a rising edge requests one burst, held until the macro is ready; edges during a burst merge into one request |
| ready | out | 1.8 V | awake, latches refreshed, no burst running or pending |
| outa | out | 7 to 9 V | transducer terminal, side A |
| outb | out | 0 to 2 V | transducer terminal, side B |
| vdd, vss | supply | 1.8 V, 0 V | logic, bias and shifter inputs |
| v9 | supply | 9 V | side A high rail, n-well of the side A switches, top of the floating shifter supply |
| v7 | supply | v9 - 2 V | side A rest rail |
| v4 | supply | v9 - 5 V | bottom of the floating shifter supply |
| v5 | supply | 5 V | bottom shifters and side B gate drive |
| v2 | supply | 2 V | side B high rail |

Inputs are synchronised inside, so they need no timing against clk. A rising fire edge is remembered until the burst can start. Rising edges of fire during a burst merge into one request, and its burst breaks A_LO three clocks (15 ns) after the last make of the burst in progress, so two bursts can follow each other with no idle time between them. Note that fire already high when a reset ends counts as a request, so a macro that wakes with fire held high fires once.

## Operating conditions

| Rail | Nominal | Range | Peak sourced, tt (worst corner) | Peak sunk, tt (worst corner) | Energy a frame at tt |
|---|---|---|---|---|---|
| vdd | 1.8 V | 1.62 to 1.98 V | 0.35 mA (0.46 mA) | 0.04 mA (0.04 mA) | 0.099 nJ |
| v9 | 9 V | 8.55 to 9.45 V | 63 mA (68 mA) | 33 mA (33 mA) | 3.25 nJ |
| v7 | v9 - 2 V | v9 - 2.1 to v9 - 1.9 V | 35 mA (36 mA) | 40 mA (44 mA) | -2.17 nJ, returned |
| v4 | v9 - 5 V | v9 - 5.25 to v9 - 4.75 V | 16 mA (18 mA) | 25 mA (29 mA) | -0.16 nJ, returned |
| v5 | 5 V | 4.75 to 5.25 V | 15 mA (16 mA) | 15 mA (16 mA) | 0.12 nJ |
| v2 | 2 V | 1.9 to 2.1 V | 57 mA (59 mA) | 53 mA (56 mA) | 0.54 nJ |

vdd and v5 may each lie anywhere in their ranges, whatever the other does. With vdd at 1.62 V and v5 at 5.25 V, the weakest input of the bottom shifters against their strongest latch loads, the shifters switch at every process and temperature ([crossings.md](crossings.md)), and a study of the shifter alone outside CI found them still written down to vdd 1.45 V with v5 at 5.5 V (note 'ps_ls_bot: not written with vdd at 1.62 V and v5 at 5.25 V'). The junction temperature range is -40 to 105 C. The energies and peak currents come from the burst bench of the CI run of commit 8db3697 at its five corners (`doc/electrical.md`), with the decoupling chain, which carries part of each peak between neighbouring rails. They leave out the sequencer's own energy. With the sequencer at transistor level (burst_gates at tt, commit 3063a08) vdd delivers 0.70 nJ a frame, 0.59 nJ of it to the logic, and every other rail's energy is within 1 % of the table. The peak currents are those of the bench's supply, which feeds each rail through 0.5 Ohm and 1 nH (vdd's damped by 10 Ohm across the inductance) onto the macro's own decoupling. No kit capacitor holds 9 V, so the decoupling is a chain between neighbouring rails: 200 pF of MIM each from v9 to v7 and from v7 to v4, 290 pF of 5 V MOS capacitor from v4 to vss, 20 pF of MIM from v5 to v2 and 150 pF from v2 to vss, 52 pF of VPP from v5 to vss and 20 pF of MIM on vdd. The floating supply v9 - v4 is held through v7. v7 and v4 take back more charge than they deliver, because A_LO returns the transducer's charge from 9 V to 7 V, so their supplies must sink current. Over a frame v7 sinks about 2.2 nJ, an average of 3.0 uA.

## Absolute maximum ratings

The macro has no clamp between its rails, so the limits below must hold at every instant, in power-up and power-down as well as in operation. Each line names the run that shows what happens beyond it: a rail order of the sequencing record (`doc/sequencing.md`, bench sequencing, commit cbe20c6, 24 December 2026), with the rail moved 2 us ahead of or behind the others, or the junction steps of the same record (bench sequencing_junctions, commit 6b40117).

| Quantity | Limit | Held by | Beyond the limit |
|---|---|---|---|
| v9 - v4 | at most 5.5 V | the top shifters' 5 V gates | v9 ahead puts 9.00 V on a 5 V gate at tt, 9.45 V at ff_cold (order 3) |
| v9 - v7 | at most 5.0 V | the v9 - v7 MIM capacitor | v7 behind puts 9.00 V across it at tt, 9.45 V at ff_cold (order 6) |
| v7 - v4 | at most 5.0 V | the v7 - v4 MIM capacitor | v4 behind puts 7.00 V across it at tt, 7.35 V at ff_cold, and 9.00 V on the A_HI shifter's 5 V gate (order 8) |
| v5 - v2 | at most 5.0 V | the v5 - v2 MIM capacitor | v5 ahead, v2 behind or v2 falling first puts 5.25 V across it at ff_cold (orders 9, 12 and 18) |
| v4 | at most 5.5 V | the gate of the v4 - vss MOS capacitor | no order reaches it, v4 is at most 4.2 V in every run |
| v5 | at most 5.5 V | the v5 - vss VPP capacitor | no order reaches it, at most 5.263 V (order 9 at ff_cold) |
| v2 | at most 5.0 V | the v2 - vss MIM capacitor | no order reaches it, v2 is at most 2.1 V in every run |
| v4 - v9 | at most 0.3 V | the top shifters' p-well to deep n-well junctions | at 105 C the macro's v4 conducts 0.95 uA forward at 0.3 V and 1 uA at 0.302 V (ff_hot, 0.303 V at ss_hot); v9 behind gives 1.0 A (orders 4 and 14 at ff_hot) |
| v7 - v9 | at most 0.3 V | side A's junctions and channels to the n-well on v9 | at 105 C the macro's v7 conducts 0.46 uA at 0.3 V and 1 uA at 0.336 V (ff_hot); v7 ahead gives 153 mA in A_LO's junctions at tt (order 5) |
| clk, rst_n, en, fire while vdd is below 1.62 V | low | the wake latch's input gate | rst_n held at 1.98 V while vdd falls gives 2.10 V across it at ff_cold (order 15) |

In normal operation v9 - v4 is 4.75 to 5.25 V at the pins. The top shifters' latch nodes swing beyond it, by the floating supply's overshoot and the clamps' depth together: at most 0.111 V in the CI benches (burst at ff_cold, commit 8db3697) and 0.120 V after a reset just after a make at ff_cold (`doc/resets.md`). With every rail fed through 0.5 Ohm and 1 nH, v9 - v4 at the pins may therefore be at most 5.5 - 0.120 = 5.38 V while the macro runs, 0.13 V above the operating range. With 1 Ohm and 2 nH on every rail the burst at ff_cold gives 0.131 V (bench burst_feed of `datasheet/plate_swing_datasheet.toml`, commit 3dc4026), so a softer supply uses up more of that margin. The 5.5 V limit of the table is the devices' own rating. In normal operation the chain capacitors hold at most 2.1 V (v9 - v7), 3.15 V (v7 - v4) and 3.15 V (v5 - v2). The two 0.3 V limits are set by the forward current of 1 uA at 105 C, where a junction conducts about 800 times more than at 27 C. At tt and 27 C the p-well junctions carry 1.2 nA at 0.3 V.

## Operation

Times are 5 ns clocks of the gated clock (gclk). A top switch is made by a two-clock set pulse and broken by a two-clock clear pulse into its shifter's latch. A bottom switch follows its level. Every transition breaks at one clock and makes at the next, and side B moves three clocks after side A, so each side moves while the other is held by a switch.

| Clock from the first break | Side A | Side B |
|---|---|---|
| 0 | break A_LO, make A_HI at 1 | |
| 20, 60 | break A_HI, make A_LO at 21, 61 | break B_LO at 23, 63, make B_HI at 24, 64 |
| 40 | break A_LO, make A_HI at 41 | break B_HI at 43, make B_LO at 44 |
| 80 | | break B_HI at 83, make B_LO at 84 |

### Wake-up

en sets the wake latch without a clock, and the latch opens the clock gate. The sequencer leaves reset two clocks later and raises bias_en, and its first clock makes B_LO, so side B is held whatever state the top latches were left in. At clock 80, 405 ns after bias_en, the refresh breaks A_HI and makes A_LO a clock apart. The bias settles in at most half of that time (100 to 159 ns over the corners), so the clear pulse has its full current. ready then rises, and a fire edge starts the burst on the next clock.

![Wake-up at tt](wake_tt.png)

| Event, from en rising | Time at tt |
|---|---|
| gclk starts | 2.1 ns |
| bias_en rises | 12.4 ns |
| refresh, A_HI clear pulse | 417.5 ns |
| ready rises | 432.3 ns |
| fire rises (bench) | 550.0 ns |
| outa's first edge, 8 V | 575.4 ns |

The times come from the wake run of `make datasheet` at tt (`datasheet/wake.sp`, at commit 8db3697, sequencer through d_cosim), where the macro is first reset and sent to sleep and en then rises alone. The first edge follows fire by 25 ns: two clocks of synchronisation, the burst's first clock and the shifter's delay. With en and fire rising together after the 10 us rail ramp, the first correct edge comes 444 to 447 ns after en at the five corners (row wake).

### Sleep and reset

With en low and no burst running, the sequencer runs the same refresh, lowers bias_en, and clears the wake latch while clk is low, so gclk stops after a whole pulse. A pin reset breaks B_HI and every top pulse at once, and the top latches keep their state. B_LO is kept and made on the reset's second clock, a whole clock after B_HI broke, so side B holds outb while a top shifter finishes a pulse that was under way. Its release runs the whole wake order before the macro sleeps again, unless en is high.

| Condition | en | rst_n | Wake latch | gclk | Bias | A_HI | A_LO | B_HI | B_LO | outa | outb |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Asleep | 0 | 1 | clear | stopped, low | off | off | on | off | on | 7 V | 0 V |
| Waking, before the refresh | 1 | 1 | set | running | on | as left | as left | off | on | as left | 0 V |
| Awake, idle | 1 | 1 | set | running | on | off | on | off | on | 7 V | 0 V |
| Burst | 1 | 1 | set | running | on | by the burst table | by the burst table | by the burst table | by the burst table | 7 to 9 V | 0 to 2 V |
| en low during a burst | 0 | 1 | set until sleep | running until sleep | on until sleep | burst ends, then asleep | | | | | |
| Reset held | x | 0 | set | running | off | as left | as left | off | on from the second clock | as left | 0 V |
| Reset released with en low | 0 | 1 | set, then clear | running, then stopped | on, then off | wake order, refresh, then asleep | | | | | |

The top latches hold their state with no bias current, because they are static latches on the floating supply. The 3 kOhm bleeders (outa to v7, outb to ground) hold a side whose switches are both off, during the rail ramp, the dead time and a reset.

A reset inside a burst leaves side A as its top latches are until the refresh that follows the release, about 440 ns later (`doc/resets.md`, runs at tt and ff_cold from both latch states, in one burst and in the second of two back to back):

- A reset that cuts an A_HI set pulse short, one clock after A_LO was broken, leaves both top switches off, and side A rests on its bleeder for about 446 ns. At burst clock 1, where B_LO holds outb at ground, outa stays within 0.05 V of v7 from the preset state, and within 0.13 V when the transducer still rings from a refresh that moved side A just before the burst.
- At burst clock 41 B_HI holds outb at 2 V, so such a reset leaves both sides floating until B_LO makes on its second clock. B_LO's pull of outb to ground then carries outa 1.6 to 1.7 V below v7, and up to 2.1 V below it in the second of two bursts back to back. outa rings about v7 on its bleeder until the refresh.
- A reset that cuts A_LO's set pulse at burst clock 61 leaves outa on its bleeder from 9 V. It falls and rings about v7, up to 0.44 V below it, and rises at most 0.1 V above v9.
- A reset while A_HI is on, or as it makes, leaves outa at 9 V for about 440 ns. The bleeder then draws 0.67 mA from v9.
- A reset as an A_HI make starts with B_HI on breaks B_HI at once, so outb floats while outa rises and is carried up to 0.28 V above v2 (tt and ff_cold) until B_LO makes two clocks later.

No junction is forward biased in these cases. outa below v7 and outb above v2 reverse-bias the switches' drains further, and outa above v9 and outb below ground stay within 0.1 and 0.21 V, inside the 0.3 V junction margin.

The hold-over is not shortened, because the reset turns the bias off and the refresh must wait for it to settle. Every burst after such a reset is correct.

## Power sequencing

The rails may come up and go down in any order that keeps every limit of the absolute maximum ratings at every instant. The lines below give what that means for each pair of rails, and the rail orders of the sequencing record behind each (bench sequencing, commit cbe20c6, at tt, ss_cold and ff_cold).

- v9, v7 and v4 rise and fall together. Rails that follow v9 in proportion (v7 at 7/9 and v4 at 4/9 of v9) meet every limit below, and so does every rail ramped together (order 0).
- v9 - v4 at most 5.5 V at every instant, since every device of the top shifters sits between them (orders 3, 8 and 15 break it).
- v9 - v7 at most 5.0 V at every instant, for the v9 - v7 MIM capacitor. v7 2 us behind the others, v9 2 us ahead or v9 falling 2 us after the others put all of v9 across it (orders 6, 3 and 15).
- v7 - v4 at most 5.0 V at every instant, for the v7 - v4 MIM capacitor. v4 2 us behind puts all of v7 across it (order 8), and v7 2 us ahead up to 7.08 V at ff_cold (order 5).
- v4 and v7 at most 0.3 V above v9 at every instant, for the junctions to v9's wells (orders 4, 5, 7 and 14 break it).
- v5 - v2 at most 5.0 V at every instant, for the v5 - v2 MIM capacitor. v2 must therefore come up with or before v5 and go down with or after it wherever v5 is above 5.0 V. v5 2 us ahead of v2, v2 2 us behind and v2 falling 2 us before the others put all of v5 across it, 5.25 V at ff_cold and 5.00 V at tt (orders 9, 12 and 18). v5 lagging, v2 leading and v5 falling first keep it within 3.16 V (orders 10, 11 and 17).
- v4, v5 and v2 to vss within 5.5, 5.5 and 5.0 V, for the v4 MOS, v5 VPP and v2 MIM capacitors. Their own ranges keep these in every order.
- vdd may come up and go down in any order, before, with or after the other rails. vdd first, vdd last with the clock held or running, and vdd falling first keep every 5 V gate, drain and capacitor within its rating, give at most 1.28 uA through both switches of a side, and fire a correct first burst after a power-up (orders 1, 2, 13 and 16). Their thin-oxide figures at ff_cold are those of Known limits, 1.993 V at power-up in every order, order 0 among them, and 2.17 V after the reset that precedes a power-down.
- vdd may ramp as fast as 1 ns as far as ps_bias is concerned (bench sequencing_bias, 1 ns to 1 us at the five corners, commit cbe20c6). In the gate-level run with a 100 ns ramp the largest thin-oxide pair during the ramp is 2.24 V at tt, a stack node of the sequencer's clock tree (bench sequencing_gates, case 2), which is the kit-cell stress of Known limits.
- rst_n must be low from the start of vdd's ramp until vdd has reached 1.62 V, and low again before vdd falls. The clock may run or be held meanwhile. The sequencer has no power-on reset, and with rst_n high its registers keep whatever state they came up in (bench sequencing_gates).
- With the high rails up first and vdd off, the preset leaves A_HI broken and A_LO made, and both side B switches stay off until the reset makes B_LO. outa and outb are then held by their 3 kOhm bleeders.
- After the rails and the reset, en and fire start a wake and a burst as in normal operation, with the first edge 445 to 447 ns after en.

## Electrical characteristics

Every row of the specification is held at the five corners below. The drawn cells (ps_ls_top and ps_sw_a) are simulated from their extracted layout, capacitance only. ps_bias, ps_ls_bot, ps_sw_b and the upper level are schematics with junction areas and estimated wire loads, and the upper level's kit cells come from their extracted layout. The sequencer runs through d_cosim, which draws no current, in every bench but the two sleep benches. These run at ff_hot, where the power-down row is named, and carry the sequencer's routed netlist from the flow, with every kit cell from its extracted layout and each net's routed capacitance.

| Corner | Process | vdd | Temperature | v9 | v7 | v4 | v5 | v2 |
|---|---|---|---|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | 9.0 V | 7.0 V | 4.0 V | 5.0 V | 2.0 V |
| ss_hot | ss, high R and C | 1.62 V | 105 C | 8.55 V | 6.45 V | 3.8 V | 4.75 V | 2.1 V |
| ss_cold | ss, high R and C | 1.62 V | -40 C | 8.55 V | 6.45 V | 3.8 V | 4.75 V | 2.1 V |
| ff_hot | ff, low R and C | 1.98 V | 105 C | 9.45 V | 7.35 V | 4.2 V | 5.25 V | 2.1 V |
| ff_cold | ff, low R and C | 1.98 V | -40 C | 9.45 V | 7.35 V | 4.2 V | 5.25 V | 2.1 V |

| Row of the specification | Limit | Least | Typical (tt) | Greatest | From |
|---|---|---|---|---|---|
| Burst fires, differential level error | at most 0.1 V | 0.017 V (ff_cold) | 0.021 V | 0.033 V (ss_hot) | extracted core |
| Per-side slew, 10 to 90 %, worst edge | at least 0.5 V/ns (stretch 0.8) | 1.45 V/ns (ss_hot) | 1.75 V/ns | 2.00 V/ns (ff_cold) | extracted core |
| Shoot-through charge, worst conduction episode | at most 4 pC | 0.31 pC (ff_cold) | 0.32 pC | 0.33 pC (ss_cold) | extracted core |
| Duty cycle, side A | 47 to 53 % | 49.52 % (ss_hot) | 49.71 % | 49.78 % (ff_cold) | extracted core |
| Duty cycle, side B | 47 to 53 % | 49.94 % (ss_hot) | 49.96 % | 49.96 % (tt) | extracted core |
| Wake-up, enable to first correct edge, after the rail ramp | at most 1000 ns | 445 ns (ff_cold) | 446 ns | 447 ns (ss_hot) | extracted core |
| Ramp: current through both switches of a side | at most 10 uA | 0.30 uA (ss_cold) | 0.67 uA | 1.19 uA (ff_cold) | extracted core |
| Ramp: outa from the 7 V rail | at most 0.2 V | 0.071 V (ff_hot) | 0.083 V | 0.090 V (ss_cold) | extracted core |
| Power-down current, all rails, ff at 105 C | at most 5 uA (stretch 0.5) | | | 0.42 uA, 0.70 uA from the flipped latch state, continuous model set (0.80 uA with the binned set) | extracted core, sequencer's kit cells |
| Average power, one burst a 106.4 us frame | at most 60 uW | | 37.6 uW, 42.8 uW with the logic (commit 3063a08) | | extracted core, sequencer in d_cosim (with the logic: burst_gates) |
| Bias start-up | at most 400 ns | 100 ns (ff_cold) | 122 ns | 159 ns (ss_cold) | schematic |
| Model slew against the transistors, worst edge | within 15 % | 7.2 % (ss_hot) | 9.9 % | 10.4 % (ff_cold) | model against extracted core |

In the 10-sample mismatch run at tt the level error spans 0.02130 to 0.02136 V, the shoot-through charge 0.3152 to 0.3154 pC and the bias settling time 117 to 131 ns. With vdd at 1.62 V and v5 at 5.25 V the burst at tt meets every row of the burst but held side A, with a level error of 0.021 V, a slew of 1.75 V/ns and its latest crossing 4.59 ns after its clock edge. The figures come from `signoff run signoff/plate_swing.toml` in the CI run of commit 8db3697 on a fresh clone, 24 December 2026. The sleep figures are simulated with the kit's continuous model set (libs.tech/combined), as every CI bench is. Of the 0.42 uA at ff_hot the sequencer's own supply draws 0.088 uA, v9 0.25 uA and v2 0.047 uA. With the kit's binned model set (libs.tech/ngspice) the same bench gives 0.80 uA, 0.38 uA of it the logic's (`make sleep-binned`, commit ec8be84, recorded in [sleep_model_sets.md](sleep_model_sets.md)). The average power of CI leaves out the sequencer's own energy, because the burst bench runs it through d_cosim (see Known limits).

The full table of every row at every corner, with the mismatch spread and the rails, is in [electrical.md](electrical.md).

![Slew and sleep current against corner, continuous model set](corners.png)

![Burst at tt](burst_tt.png)

## Behavioural model

`model/plate_swing.va` is a Verilog-A model of the output stage for OpenVAF, driven by the four switch commands and bias_en as voltages. Each command passes through an RC delay of time constant td and is sliced at its midpoint, which gives the shifter's delay. The slice switches a gate driver, a current i that falls off within vk of its rail, onto the switch's gate. Each switch is a square-law channel with gain k, threshold vt, mobility reduction theta and, for A_LO and B_HI, a linear body effect gamma, with its gate capacitance split into cg, cgd and the channel's cch. The bleeders, the bias current, the charge of a top pulse and the decoupling complete it. The model has no leakage and no logic.

The model bench (`model/bench.py`) fits every constant at each corner from block runs of the switches and the shifters through the corner's netlists, with the drawn cells extracted, and never from the burst that it is compared with. It then runs its own transistor burst (ps_analog with its commands driven by the burst's schedule) and the model on the same commands, and prints the error of each edge's 10 to 90 % slew.

The figures are from the model bench of the CI run of commit 8db3697. CPU is the span of each run folder, an upper bound, with eight runs sharing the machine.

| Corner | outa rise | outa fall | outb rise | outb fall | slew_error_pct | CPU |
|---|---|---|---|---|---|---|
| tt | 1.33 % | 4.86 % | 0.93 % | 9.86 % | 9.86 % | 36 s |
| ss_hot | 0.23 % | 4.88 % | 0.11 % | 7.16 % | 7.16 % | 36 s |
| ss_cold | 2.06 % | 1.57 % | 1.25 % | 8.91 % | 8.91 % | 38 s |
| ff_hot | 0.58 % | 7.68 % | 1.08 % | 9.17 % | 9.17 % | 36 s |
| ff_cold | 2.18 % | 9.20 % | 1.54 % | 10.36 % | 10.36 % | 38 s |

Constants fitted at tt, from the same run:

| Constant | A_HI | A_LO | B_HI | B_LO |
|---|---|---|---|---|
| on-resistance (Ohm) | 10.59 | 11.75 | 5.45 | 3.10 |
| k (A/V2) | 0.0521 | 0.0786 | 0.219 | 0.285 |
| vt (V) | 1.015 | 0.898 | 0.932 | 1.015 |
| theta (1/V) | 0.301 | 0.253 | 0.564 | 0.632 |
| gamma (V/V) | | 0.303 | 0.230 | |
| cg, cgd, cch (pF) | 0.998, 0.125, 0.333 | 0.852, 0.211, 0.549 | 0.606, 0.146, 0.335 | 0.746, 0.175, 0.371 |
| td make, break (ns) | 3.72, 3.03 | 2.90, 3.35 | 3.81, 4.82 | 3.79, 4.84 |
| i make, break (mA) | 7.67, 8.97 | 7.25, 7.24 | 6.18, 6.70 | 4.19, 7.60 |

The bleeders fit at 3.06 kOhm, the output junctions at 0.52 pF (outa) and 0.14 pF (outb), the bias at 40.7 uA and a top pulse at 0.91 pC. At tt the model's slews are 1.850, 1.666, 1.808 and 3.221 V/ns against the transistors' 1.826, 1.751, 1.791 and 2.932 V/ns.

The model runs what is too long for the transistors. Over a hundred frames (`make power-record`, one 400 ns burst a 106.4 us frame, the commands as one PWL with no clock) it gives 3.80 nJ a frame with returned energy not credited, or 35.7 uW, against 36.9 uW from the transistor burst, which also counts the wake and the sleep current. v7 takes back 2.17 nJ a frame. The burst's spectrum (`make spectrum`) peaks at 4.50 MHz, and the model lies within 0.34 dB of the transistors wherever their spectrum is within 40 dB of its peak. Both were made at tt at commit 33876f8 and are recorded in [model_power_record.md](model_power_record.md) and [model_spectrum.md](model_spectrum.md).

![Power record](model_power_record.png) ![Burst spectrum](model_spectrum.png)

## Sequencer

ps_seq (`rtl/ps_seq.sv`) goes through the stock OpenROAD flow on sky130_fd_sc_hd (`make flow`, `flow/config.mk`, `flow/ps_seq.sdc`) at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) corners with a 5 % derate and a 5 ns clock. It is routed with no DRC or antenna violation, with 0.049 ns of setup slack and 0.086 ns of hold slack, in 212 cells. Synthesis maps for 2.5 ns and leaves out the four-input OR and NOR cells, because the wake latch clear leaves a falling-edge register and has half a period.

The self-checking bench (`verif/sequencer_bench.sv`, Verilator) runs ps_seq with the wake latch, the clock gate and a switch model around it, 210 cases, and checks at every clock that no side breaks and makes together, one clock of dead time, side B's lag, the burst table, the wake and sleep orders, ready, and the state after a reset in every state and at many steps. It reports no failure and two listed misses (below). The Icarus reset test (`verif/reset_test.sv`) starts with every register unknown and leaves no output unknown after a reset. A planted fault that drops side B's dead time (`tests/faults/sequencer_no_dead_time_b.patch`) fails 436 checks.

## Layout

ps_sw_a is 50.8 um by 54.6 um and ps_ls_top 118.1 um by 81.5 um. Both are clean in KLayout's and Magic's DRC and match their schematics in LVS (`signoff run signoff/plate_swing_core.toml`, SIGNOFF PASS).

![ps_sw_a](layout_ps_sw_a.png) ![ps_ls_top](layout_ps_ls_top.png)

## Known limits

The rows below stay unmet after three recorded attempts each, with their best figures. Each attempt has a note in `doc/notes/`.

| Row | Limit | Best figure | Cause |
|---|---|---|---|
| Held side A, outa moved while side B slews | at most 0.5 V | 0.82 V (tt), 1.06 V (ss_cold) | outa moves by its holding switch's 12 to 20 Ohm times 20 pF times side B's slew |
| Thin oxide in the macro benches | at most 1.98 V | 2.01 to 2.05 V (tt), 2.23 V (ff_hot), 2.25 V (ff_cold) | stack nodes inside the kit's and2 clock gate and a21o wake latch, pushed past a rail by their own gate edges |
| Thin oxide in ps_bias and ps_ls_bot at ff_hot | at most 1.98 V | 1.9884 and 1.9849 V | vdd itself is 1.98 V there, and nodes pass it by 5 to 9 mV on their own edges |

Two more limits apply to the use of the macro:
- The burst bench of CI runs the sequencer through d_cosim, so the average power row leaves out the logic's own energy. Its twin burst_gates, with the sequencer from the flow at transistor level, takes about an hour a run and stays outside CI (`make gates`). At tt (commit 3063a08, 23 December 2026) it gives 42.8 uW against 36.9 uW without the logic, which takes 5.6 uW (13 %, 0.59 nJ a frame on vdd), so the row holds with it. The sleep benches include the logic, 0.090 of the 0.41 uA at ff_hot with the continuous model set, which meets the 0.5 uA stretch. With the kit's binned model set the logic draws 0.38 uA and the macro 0.80 uA at ff_hot, which misses the stretch and meets the 5 uA row. At the Liberty's own 100 C and 1.95 V the kit's Liberty gives 1.18 uA for the sequencer's cells, 18 times the 0.065 uA of the continuous set and 4.1 times the 0.29 uA of the binned set. Power-gating the sequencer in sleep would take the macro to about 0.32 uA at ff_hot with the continuous set and 0.42 uA with the binned set, so only gating meets the stretch with both. It was measured and not built (note 'ps_seq: power gating in sleep, measured and not built', record [sleep_model_sets.md](sleep_model_sets.md)).
- A pin reset breaks B_HI at once but makes B_LO only on its second clock. A reset that comes within a shifter delay after A_HI's make at burst clock 41 therefore lets outa rise while side B floats at 2 V, which carries outb up to 0.28 V above v2 at tt and ff_cold (`doc/resets.md`). No junction is forward biased that way. The sequencer bench keeps the two cases as listed misses.
