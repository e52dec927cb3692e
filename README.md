# plate-swing

plate-swing is a SKY130 hard macro that fires 5 MHz bursts into a capacitive ultrasonic transducer, for air-coupled ranging and flow metering. It drives the transducer differentially from four g5v0d10v5 switches, so the differential voltage rests at 7 V and pulses to 9 V and 5 V with about 1.2 V/ns or more on each side into 20 pF. The two top gates float between the 9 V and 4 V rails and are driven by current-regulated, pulse-triggered level shifters. The macro sleeps between bursts with its clock gated at the pin and its bias off.

```
 clk --> and2 clock gate --gclk--> ps_seq --> kit buffers --+-- b_hi_on ------> ps_ls_bot --> B_HI gate --+
 en, rst_n --> wake latch ----+    (SystemVerilog;          +-- b_lo_on ------> ps_ls_bot --> B_LO gate --+-- ps_sw_b --> outb --+
 fire ---------------------------> d_cosim in benches)      +-- a_hi_set/clr -> ps_ls_top --> A_HI gate --+                     transducer
                                                            +-- a_lo_set/clr -> ps_ls_top --> A_LO gate --+-- ps_sw_a --> outa --+
                                                            +-- bias_en ------> ps_bias --> iref0, iref1 (to the two ps_ls_top)
```

## Results

The figures below come from `signoff run signoff/plate_swing.toml` in the CI run of commit 8db3697 on a fresh clone, at the five corners tt, ss_hot, ss_cold, ff_hot and ff_cold, with the 10-sample mismatch run at tt. The burst also runs at tt with vdd at 1.62 V and v5 at 5.25 V, and the bottom shifter's bench there and at ss_cold and ss_hot, because the two supplies may sit at opposite ends of their ranges. The two drawn cells, ps_ls_top and ps_sw_a, are simulated from their extracted layout (capacitance only, fingers merged by `layout/merge_fingers.py`). ps_bias, ps_ls_bot, ps_sw_b and ps_analog are schematics with junction areas and estimated wire loads, and the kit boundary cells come from their extracted layout. The two sleep benches, sleep and sleep_flipped, carry the sequencer from the flow at transistor level, with every kit cell from its extracted layout and the routed wire capacitance, so the power-down figures include the logic. Like every figure here they use the kit's continuous model set (libs.tech/combined), which signoff simulates with. With the kit's binned set (libs.tech/ngspice) the macro draws 0.80 uA at ff_hot, 0.38 uA of it the logic's, which misses the 0.5 uA stretch (`make sleep-binned`, `doc/sleep_model_sets.md`). They run at ff_hot only, where their rows are named. Every other macro bench runs the sequencer through d_cosim, which draws no current, so the average power leaves out the logic. Its share was measured once in the twin burst_gates (`make gates`, outside CI, because a run takes about an hour): at tt it adds 0.59 nJ a frame on vdd (5.6 uW), and the average power becomes 42.8 uW, 13 % of it the logic's, against the 60 uW row. The datasheet, with the wake-up timing, the power-down truth table and the model, is `doc/datasheet.md`.

| Row of the specification | Limit | tt | Worst (corner) | From | Status |
|---|---|---|---|---|---|
| Burst fires, differential level error | at most 0.1 V | 0.021 V | 0.033 V (ss_hot), 0.021 V in mismatch | extracted core | met |
| Per-side slew, 10 to 90 %, worst edge | at least 0.5 V/ns (stretch 0.8) | 1.75 V/ns | 1.45 V/ns (ss_hot) | extracted core | met |
| Shoot-through charge, worst conduction episode | at most 4 pC | 0.32 pC | 0.33 pC (ss_cold), 0.32 pC in mismatch | extracted core | met |
| Duty cycle, side A and side B | 47 to 53 % | 49.71 and 49.96 % | 49.52 % (ss_hot) | extracted core | met |
| Wake-up, enable to first correct edge, after the rail ramp | at most 1000 ns | 446 ns | 447 ns (ss_hot) | extracted core | met |
| Ramp: current through both switches of a side | at most 10 uA | 0.67 and 0.36 uA | 1.19 uA (ff_cold) | extracted core | met |
| Ramp: outa from the 7 V rail | at most 0.2 V | 0.083 V | 0.090 V (ss_cold) | extracted core | met |
| Power-down current, all rails, ff at 105 C | at most 5 uA (stretch 0.5) | | 0.42 uA, 0.088 uA of it the logic's; 0.70 uA after a wake from the flipped latch state, where the transducer still rings on v7; continuous model set | extracted core and the sequencer's kit cells | met, stretch met with the continuous model set (0.80 uA with the binned set) |
| Average power, one burst a 106.4 us frame | at most 60 uW | 37.6 uW, 42.8 uW with the logic (burst_gates, commit 3063a08) | | extracted core | met, logic excluded in CI |
| Bias start-up | at most 400 ns | 122 ns | 159 ns (ss_cold) | schematic | met |
| Model slew against transistors, worst edge | within 15 % | 9.9 % | 10.4 % (ff_cold) | model against extracted core | met |
| Sequencer bench failures, Verilator | none | 0 | | RTL, 210 cases | met, two listed misses |
| Sequencer outputs unknown after reset, Icarus | none | 0 | | RTL | met |
| Sequencer setup and hold slack, slow and fast, 5 % derate | at least 0 ns | 0.052 and 0.106 ns | | routed netlist | met |
| Sequencer routing and DRC violations | none | 0 | | routed netlist | met |

Shoot-through is the charge of the largest single episode in which both switches of a side conduct in the rail-to-rail direction. The 10-clock tiles used before read about twice as much at tt (0.72 pC), because a tile summed side A's own edge with the disturbance that side B's edge, 15 ns later, causes in side A.

Average power counts each rail's energy a frame and credits no rail that takes energy back. At tt, v9 delivers 3.25 nJ a frame, v2 0.54 nJ, v5 0.12 nJ and vdd 0.10 nJ, while v7 takes back 2.17 nJ and v4 0.16 nJ, which the supply must be able to sink. With those returns credited the figure would be 15.7 uW.

The project's own rows hold each block to its budget and the macro to what the specification implies. Every macro bench prints the largest stress of each device class. The ones that matter most:

| Project row | Limit | tt | Worst (corner) | Status |
|---|---|---|---|---|
| Latest 50 % crossing after the bench clock edge of its make | at most 7 ns | 3.83 ns | 5.54 ns (ss_hot) | met |
| outb below ground, burst, reset and flipped benches | at most 0.3 V | 0.18 V | 0.19 V (ff_hot) | met |
| outa above v9 | at most 0.3 V | 0.04 V | 0.07 V (ff_cold) | met |
| Held side A, moved while side B slews | at most 0.5 V | 0.82 V | 1.06 V (ss_cold) | missed, out of reach after three attempts |
| Held side B, moved while side A slews | at most 0.5 V | 0.35 V | 0.43 V (ss_hot) | met |
| Floating supply v9 - v4 from its DC value | at most 0.25 V | 0.13 V | 0.18 V (ff_cold) | met |
| Latch node from its opposite floating rail, less the DC v9 - v4 | at most 0.25 V (aim 0.15 V) | 0.087 V | 0.111 V (ff_cold) | met, aim met |
| Top latch nodes beyond their rails, in the macro | at most 0.2 V | 0.06 V | 0.07 V (ff_hot) | met |
| g5v0d10v5 gate to source or body, every macro bench | at most 5.5 V | 5.14 V | 5.403 V (ff_hot) | met, 0.10 V inside |
| g5v0d10v5 drain to source or gate to drain | at most 10.5 V | 9.10 V | 9.57 V (ff_cold) | met |
| MIM capacitor, between plates, every macro bench | at most 5.0 V | 3.13 V | 3.32 V (ff_cold, v5 - v2) | met |
| VPP capacitor, between plates, every macro bench | at most 5.5 V | 5.05 V | 5.31 V (ff_cold, v5 - vss) | met |
| Thin oxide, any two terminals, every macro bench | at most 1.98 V | 2.01 to 2.05 V | 2.25 V (ff_cold) | missed inside kit cells, out of reach after three attempts |
| Thin oxide in ps_bias and ps_ls_bot, block benches | at most 1.98 V | 1.81 V | 1.9935 and 1.9862 V (ff_cold, where vdd is 1.98 V) | missed, out of reach after three attempts |
| Bias settled within half the time to the refresh's first pulse | at most 200 ns | 122 ns | 159 ns (ss_cold), 131 ns in mismatch | met |
| Top latch holds through common-mode steps of the floating rails | at least 2 V/ns | no flip up to 16 V/ns | | met |
| Top shifter pulse current, set and clear, extracted cell | 100 to 400 uA | 258 and 256 uA | 331 uA (ff_cold) | met |
| The model's own worst slew | at least 0.5 V/ns | 1.67 V/ns | 1.37 V/ns (ss_hot) | met |
| Bottom shifter written with vdd 1.62 V and v5 5.25 V, make and break delay | at most 8 ns | 3.69 and 4.09 ns | 4.16 and 4.69 ns (ss_hot, ss_cold) | met |
| Burst at tt with vdd 1.62 V and v5 5.25 V, every row of the burst | as at the corners | level error 0.021 V, slew 1.75 V/ns, latest crossing 4.59 ns | | met, but for held side A (0.84 V) |

The worst gate stress is gate to body of A_HI (x0 of ps_sw_a's extracted netlist) at ff_hot, 5.403 V, and gate to source of B_LO at ff_cold, 5.389 V, where v5 and the floating supply move most. The decoupling chain took it down from 5.489 V. Rows still open, with their best figure and reason, are listed in `signoff/pending`, which CI prints. The drawn-core configuration, `signoff/plate_swing_core.toml`, gives SIGNOFF PASS at the five corners: both cells are clean in KLayout's and Magic's DRC, match their schematics in LVS, and meet their own rows. ps_sw_a is 50.8 um by 54.6 um and ps_ls_top 118.1 um by 81.5 um.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| clk | in | 1.8 V | 200 MHz clock; in sleep only the clock gate's input sees it |
| rst_n | in | 1.8 V | asynchronous reset, active low |
| en | in | 1.8 V | wakes the macro; low sends it to sleep after the burst in progress |
| fire | in | 1.8 V | a rising edge requests one burst, held until the macro is ready; edges during a burst merge into one request |
| ready | out | 1.8 V | awake, latches refreshed, no burst running |
| outa | out | 7 to 9 V | transducer terminal, side A |
| outb | out | 0 to 2 V | transducer terminal, side B |
| vdd, vss | supply | 1.8 V, 0 V | logic |
| v9, v7, v4 | supply | 9 V, v9 - 2 V, v9 - 5 V | side A rails and the floating shifter rails |
| v5, v2 | supply | 5 V, 2 V | bottom gate drive and side B rail |

Note that fire already high when a reset ends counts as a request, so a macro that wakes with fire held high fires once. Lower fire before sleep or reset to avoid that burst.

## Operation

Times are 5 ns clocks of the gated clock. en (or a reset) sets the wake latch without a clock, the clock runs, and the sequencer leaves reset two clocks later with the bias enabled. Its first clock makes B_LO, so side B is held from then on whatever state the top latches are in. At clock 80 the refresh makes B_LO, breaks A_HI at 81 and makes A_LO at 82, so both top latches are in a known state before every burst and one side is always held. The clear pulse comes 405 ns after bias_en, and the bias settles in at most half of that (100 to 159 ns over the corners), because a bias still settling would leave the clear pulse the weakest and A_HI could stay on while A_LO makes. A burst then follows the fire request, 87 clocks after the first clock that en sees:

| Clock from the first break | Side A | Side B |
|---|---|---|
| 0 | break A_LO, make A_HI at 1 | |
| 20, 60 | break A_HI, make A_LO at 21, 61 | break B_LO at 23, 63, make B_HI at 24, 64 |
| 40 | break A_LO, make A_HI at 41 | break B_HI at 43, make B_LO at 44 |
| 80 | | break B_HI at 83, make B_LO at 84 |

Side B moves three clocks after side A, so each side moves while the other is held by a switch. With en low the macro runs the same refresh, drops bias_en, and clears the wake latch while clk is low. It sleeps with A_LO latched on and B_LO held on, at no bias current. A pin reset breaks B_HI and every top pulse at once and keeps the top latches as they are. It keeps B_LO and makes it on its second clock, a whole clock after B_HI broke, so side B holds outb while a top shifter finishes a pulse that was under way. Its release runs the whole wake order before the macro sleeps again unless en is high. wake_clear is low in reset.

## Blocks

| Block | Source | Function |
|---|---|---|
| ps_seq | `rtl/ps_seq.sv` | wake, refresh, burst and sleep orders; `rtl/ps_seq_cosim.sv` wraps it for d_cosim, `verif/` holds its Verilator bench and Icarus reset test, `flow/` its OpenROAD flow and the generator of its transistor-level netlist |
| model | `model/plate_swing.va` | Verilog-A model of the output stage for OpenVAF; `model/` also holds its bench, fit, power record and spectrum |
| ps_analog | `spice/ps_analog.spice` | upper level: the leaves, the kit clock gate, wake latch and output buffers, rail straps (res_generic_m4), estimated wire loads, the deep n-well and p-well junctions of the top shifters at their drawn size (the p-well one from the kit's pw2dn with its series resistance scaled for an area in um2 by `spice/junctions.py`), and the decoupling as a chain between neighbouring rails, each capacitor inside its rating: MIM pairs stacked on one footprint for v9 - v7 and v7 - v4 (200 pF each) and for v5 - v2 (20 pF) and v2 - vss (150 pF), a 5 V MOS capacitor of 290 pF from v4 to vss, 52 pF of VPP from v5 to vss under the MIM, and 20 pF of MIM on vdd |
| ps_bias | `xschem/ps_bias.sch` | beta multiplier with start-up and power-down, two 10 uA outputs held by MIM capacitors, slowed enable edges |
| ps_ls_top | `xschem/ps_ls_top.sch`, `layout/ps_ls_top.tcl` | current-regulated pulse-triggered shifter: thin-oxide 1:20 mirror of 0.55/1 um fingers in strong inversion, cascoded by the pulse-gated HV NMOS, PMOS limiters with their gates on vlo, a NAND set-reset latch with diode-connected common-mode clamps and a buffer, floating between vhi and vlo in deep n-well, preset by the port pre |
| ps_ls_bot | `xschem/ps_ls_bot.sch` | cross-coupled 1.8-to-5 V shifter with input NMOS sized to write the latch from vdd 1.62 V against v5 5.25 V, HV holders on the latch nodes, a slowed input edge and a buffer chain |
| ps_sw_a | `xschem/ps_sw_a.sch`, `layout/ps_sw_a.tcl` | A_HI (480 um) and A_LO (800 um) PMOS switches, 3 kOhm bleeder to v7 |
| ps_sw_b | `xschem/ps_sw_b.sch` | B_HI (500 um) and B_LO (600 um) NMOS switches, 3 kOhm bleeder to ground |

Design failures met on the way, with their causes and fixes, are kept in `doc/notes/`. The review of the plan is in `doc/design_review.rst`.

## Layout

The core that the specification names is drawn by two short Magic scripts, `layout/ps_ls_top.tcl` and `layout/ps_sw_a.tcl`, which share their drawing procedures (`layout/draw.tcl`) and place the kit's own device generators. `make layout` writes the GDS into `build/layout/`. No GDS is committed.

- ps_sw_a: A_HI as one row of 48 fingers and A_LO as two rows of 40, 10 um each, in one n-well on v9 with an n+ ring and two tap lines strapped in met1, and a p+ substrate ring outside on the vss port. The source and drain straps are held to the kit's average current limits with the RMS switch current of a burst (4.7 mA), and the comment beside them gives the 81.5 mA peak of the burst bench at ff_cold. The bleeder lies beside the rows.
- ps_ls_top: the 1:20 mirror as one common-centroid row of 0.55/1 um fingers with a dummy at each end, the cascodes and R1 in the substrate, and the limiters, latch, clamps, preset and buffer in one deep n-well on vhi with the p-well on vlo. The preset capacitor is two 9 by 9 um MIM units in series, each holding half the floating swing, with a balancing poly resistor across each, in the substrate right of the deep n-well. The p-well tap is contacted to the vlo track wherever the gate stubs leave room. Weakly held nodes are routed beside quiet tracks and shields.

![ps_sw_a](doc/layout_ps_sw_a.png) ![ps_ls_top](doc/layout_ps_ls_top.png)

The pictures are written by `make pictures` (`layout/picture.py`). A planted fault (`tests/faults/sw_a_no_source_via.patch`, a missing via2 row on A_LO's sources) is caught by LVS in the drawn-core configuration.

## Benches

Every bench is a plain ngspice deck in `benches/`. The high rails come through 0.5 Ohm and 1 nH, and vdd through the same feed damped by 10 Ohm across its inductance, as a board's logic supply is (`benches/common.spice`), logic inputs through 50 Ohm with 0.2 ns edges, and outa and outb drive the transducer model (20 pF in parallel with 4 pF, 253 uH and 1.59 kOhm). The Python package `measure/` reads each raw file and prints the figures.

| Bench | What it runs |
|---|---|
| burst | reset, sleep, then en and fire together: wake, one burst, en low, sleep; its record up to en gives the device stress of the reset's wake, the refresh, the sleep order and the sleep; also at tt with vdd 1.62 V and v5 5.25 V |
| burst_flipped | the same from the top latch state opposite to the preset |
| burst_undamped | the burst with vdd's feed undamped, ringing at 1.1 GHz on every edge, for the device stress; ff_cold only |
| burst_feed | the burst with every rail fed through 1 Ohm and 2 nH, for the datasheet's v9 - v4 rating at the pins; outside CI (`datasheet/plate_swing_datasheet.toml`) |
| reset | a 20 ns pin reset in the first high half-period, with fire still high, so a whole burst follows the release |
| ramp | the high rails ramp together from 0 in 10 us with en low, then en and fire |
| sleep, sleep_flipped | asleep with the sequencer's registers in reset and the bias just dropped as the sleep order leaves it, clk at the pin, with the sequencer from the flow at transistor level and each rail's charge integrated; sleep_flipped adds the transducer's ringing from the refresh that follows a wake from the flipped latch state; ff_hot only |
| bias | ps_bias with two mirror-input loads, en stepped |
| ls_top, ls_top_ramp, ls_top_common_mode | one top shifter at 0.5, 1 and 2 times the nominal pulse current and from the flipped state; both presets through the rail ramp, with each latch's preset margin; common-mode steps of the floating rails at 0.25 to 16 V/ns |
| ls_bot, switches | bottom shifter edges, each output against its rail 48 ns after each input edge, leakage and stress, also with vdd 1.62 V and v5 5.25 V at tt, ss_cold and ss_hot; switch on-resistance and a burst with stand-in top gate drive |
| sw_a, ls_top_core | the drawn cells alone, in the drawn-core configuration |
| model | command: block runs of the switches and shifters, the model's fit, its own transistor burst and the model on the same commands; slew error of each edge |
| sequencer | command, no corners: the Verilator bench and the Icarus reset test of ps_seq |
| flow | command, no corners: reads the final reports of the OpenROAD flow that `make` runs into `build/flow` |
| burst_gates, power_gate | the burst with the sequencer from the flow at transistor level and its own supply current; the leakage of a header and isolation cells for a power-gated sequencer; outside CI (`gates/plate_swing_gates.toml`) |
| sequencing, sequencing_gates, sequencing_junctions, sequencing_bias | every rail leading and lagging by 2 us, vdd first and last, the rails falling asleep with v9, vdd, v5 or v2 first, vdd last with the gate-level sequencer, v4 or v7 stepped above v9, and ps_bias with vdd ramping; outside CI (`make sequencing`, `sequencing/plate_swing_sequencing.toml`, record in `doc/sequencing.md`) |

The macro benches take every edge time from the bench's own clock and the sequence (`measure/sequence.py`), never from the sequencer's commands. Those with the sequencer in d_cosim save every node, and `measure/stress.py` reads ngspice's expanded device listing to print the largest stress of each device class with the device that gives it: g5v0d10v5 gate to source or body against 5.5 V and drain to source or gate to drain against 10.5 V, thin oxide between any two terminals against 1.98 V. The macro benches that start the top latches with `.ic` have a twin from the other state. The model bench's own transistor burst has none, because it drives the switch commands directly, without the wake refresh, and its first break and make only move the switches from the state that the preset gives.

## Use

The project needs the SKY130 PDK (sky130A under `$PDK_ROOT`), ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog, OpenVAF, Yosys, OpenROAD with OpenROAD-flow-scripts (`$FLOW_HOME`), xschem, Magic, KLayout (for the layout pictures), Python 3 with numpy, scipy and matplotlib, and the `signoff` command, which is the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. The current verdict is SIGNOFF OPEN, because the rows and parts in `signoff/pending` are not done yet.

On a fresh machine two commands do all:

```
make burst   # builds the netlists, the drawn cells and the sequencer's d_cosim library, fires one burst at tt and writes build/burst_tt.png
make test    # what CI runs: signoff run on every configuration, the pending list, and the tests
```

CI must end within 120 minutes on a machine that may have only two cores, so its whole CPU time is held under 120 CPU-minutes. On 24 December 2026 the whole of CI (`.ci/run` on a fresh clone of commit 8db3697, with `make burst` and `make test` inside it) took 18 min 48 s on 8 cores and 101.4 CPU-minutes (98.9 min user and 2.5 min system time, from `time` around `.ci/run`). The same runs take 10 to 20 % longer from one CI run to the next on this machine. Commit 2340306, before the largest steps of the ls_bot and ls_top_common_mode benches were set, took 115.1 CPU-minutes on 8 cores, and 62 min 43 s and 115.8 CPU-minutes when held to two cores with `taskset -c 0,1`. Every ngspice run is one thread, so a run's CPU time is at most the span from the first file of its run folder to the last, which `make cpu-time` prints for each bench and corner of the last `signoff run`. The table below is its output for the CI run of 8db3697, in minutes. The spans count time spent waiting for a core when more runs than cores were under way, so they are upper bounds. The rest of the 101.4 minutes is the build with the OpenROAD flow, signoff's extraction of the kit cells, the four planted faults, the drawn-core configuration, `make burst`'s own burst and pytest.

| Bench | tt | ff_cold | ff_hot | ss_cold | ss_cold_v5_5.25_vdd_1.62 | ss_hot | ss_hot_v5_5.25_vdd_1.62 | tt_v5_5.25_vdd_1.62 | tt samples | Total |
|---|---|---|---|---|---|---|---|---|---|---|
| bias | 0.0 | 0.0 | 0.0 | 0.0 |  | 0.0 |  |  | 0.1 | 0.2 |
| burst | 1.9 | 2.0 | 2.0 | 1.8 |  | 1.7 |  | 1.5 | 17.8 | 28.8 |
| burst_flipped | 1.8 | 1.9 | 2.0 | 1.8 |  | 1.7 |  |  |  | 9.1 |
| burst_undamped |  | 3.1 |  |  |  |  |  |  |  | 3.1 |
| flow | 0.0 |  |  |  |  |  |  |  |  | 0.0 |
| ls_bot | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 |  | 0.9 |
| ls_top | 0.4 | 0.4 | 0.4 | 0.4 |  | 0.4 |  |  |  | 2.0 |
| ls_top_common_mode | 0.6 | 0.6 | 0.6 | 0.6 |  | 0.6 |  |  |  | 3.0 |
| ls_top_ramp | 0.1 | 0.1 | 0.1 | 0.1 |  | 0.1 |  |  |  | 0.3 |
| model | 0.6 | 0.6 | 0.6 | 0.6 |  | 0.6 |  |  |  | 3.1 |
| ramp | 1.8 | 2.1 | 2.0 | 1.8 |  | 1.7 |  |  |  | 9.4 |
| reset | 2.1 | 2.5 | 2.3 | 2.1 |  | 1.8 |  |  |  | 10.8 |
| reset_flipped | 2.3 | 2.4 | 2.5 | 2.1 |  | 2.0 |  |  |  | 11.4 |
| sequencer | 0.4 |  |  |  |  |  |  |  |  | 0.4 |
| sleep |  |  | 1.7 |  |  |  |  |  |  | 1.7 |
| sleep_flipped |  |  | 5.2 |  |  |  |  |  |  | 5.2 |
| switches | 0.0 | 0.0 | 0.0 | 0.0 |  | 0.1 |  |  |  | 0.2 |
| All |  |  |  |  |  |  |  |  |  | 89.7 |

`make burst` prints the burst figures and every row of the burst with its verdict at the typical corner, and plots outa, outb and the differential voltage. It holds vdd and v5 at tt's values, so the split-supply rows are judged there on the same burst and the split-supply burst itself runs only in `make test`. It ends with exit 0 whenever the simulation wrote its record, because the rows that stay out of reach (held_side_a, burst_stress_thin) make `signoff sim` exit non-zero, and it fails only when the simulation did not run. It needs neither the OpenROAD flow nor the model. `make test` runs `signoff run` on `signoff/plate_swing.toml` (kind models: every row on the transistors, with the drawn cells extracted) and on `signoff/plate_swing_core.toml` (kind analog: DRC, LVS and one row on each drawn cell alone). Other targets are `make flow` (the sequencer through the stock OpenROAD flow, part of the build), `make power-record` and `make spectrum` (the model's hundred-frame record and burst spectrum), `make gates` (the gate-level burst and the power-gating leakage estimate), `make sequencing` and `make sequencing-gates` (the rail orders, `doc/sequencing.md`), `make resets` (pin resets at burst clocks 1, 41 and 61 and just after a make, `doc/resets.md`), `make sleep-binned` (the sleep bench with the kit's binned model set, `doc/sleep_model_sets.md`), `make mutants` (mutmut over `measure/`, `doc/mutants.md`), `make datasheet` (its figures and tables from the last `signoff run`), `make layout` (the drawn cells from their Magic scripts into `build/layout/`), `make pictures` (the layout PNGs in `doc/`), `make cpu-time` (each bench's time at each corner in the last `signoff run`, from the first to the last file of its run folders) and `make crossings`, which runs each block's shortest bench at the crossings of the specification's ranges that CI does not run (`doc/crossings.md`). Both targets install the Python packages that the project imports (`requirements.txt`). `.ci/run` also installs the Debian packages that the build uses, runs `make burst` in its own tree, which is a fresh clone, so that it builds what the burst needs from nothing, and then calls `make test`, which builds the rest.

![Burst at tt](doc/burst_tt.png)

The plot is written by `make burst` (`measure/plot.py`) and copied to `doc/`.
