# Sleep current with the kit's two model sets

The power-down row of the specification (at most 5 uA over all rails at ff and 105 C, stretch 0.5 uA) is judged by the sleep bench, which carries the sequencer from the flow at transistor level, every kit cell from its extracted layout. signoff simulates SKY130 with the kit's continuous model set (libs.tech/combined). The kit also ships a binned set (libs.tech/ngspice), whose thin-oxide devices leak several times more in subthreshold, and the Liberty of its standard cells gives a third figure for the sequencer. The sleep figures below name the model set that made them.

## Runs

`make sleep-binned` runs the configuration `gates/plate_swing_sleep_binned.toml`, which includes the gates configuration and adds three things.

| Part | What it does |
|---|---|
| corner ff_liberty | ff, 1.95 V and 100 C, the conditions of the kit's Liberty file sky130_fd_sc_hd__ff_100C_1v95, with the high rails of ff_hot |
| bench sleep_binned | bench sleep (`benches/sleep.sp`) with the binned set |
| bench power_gate_binned | bench power_gate (`benches/power_gate.sp`) with the binned set |

It runs bench sleep and sleep_binned at ff_hot and ff_liberty, power_gate and power_gate_binned at ff_hot, and `python3 -m flow.leakage`, which adds up the cell_leakage_power of the 167 cells of the sequencer's gate netlist in the Liberty file.

signoff has no key for the SPICE model set. A corner's lib key names a Liberty file, and spice.include only adds model files to its header. The two binned benches are therefore commands. `gates/binned_models.py` takes the header that signoff writes for the corner, puts the binned set's files for the same process, resistor and capacitor corners in place of the continuous set's includes, and runs the deck as it stands in `benches/` with signoff's netlist of the listed cells and its start-up file. The binned set needs three additions that leave its devices as they are. The deep n-well diode gets a subcircuit of its own name around the binned diode model, since ps_analog instantiates it as the continuous set's subcircuit. The VPP capacitors' subcircuits that the deck names are included from the kit's device files, which the binned library leaves out. The p-well junction of `build/models/ps_junctions.spice` takes its two capacitance parameters from the binned set's multipliers of the same diode.

The sleep figures come from `benches/sleep.sp` as it stands at commit ec8be84, a 1.7 us record whose last 1 us is the sleep window, with the sequencer of the flow of that commit and the chained decoupling with the MOS capacitor on v4. The sleep runs were made at commit ec8be84, and the power_gate runs at commit 41a7cc8, whose circuits are the same, on 24 December 2026.

## Results

| Model set | Corner | Whole macro | Logic (the sequencer's own vdd) | vdd | v9 | v4 | v2 |
|---|---|---|---|---|---|---|---|
| continuous | ff_hot | 0.411 uA | 0.090 uA | 0.098 uA | 0.252 uA | 0.013 uA | 0.047 uA |
| binned | ff_hot | 0.798 uA | 0.380 uA | 0.406 uA | 0.329 uA | 0.021 uA | 0.041 uA |
| continuous | ff_liberty | 0.325 uA | 0.065 uA | 0.070 uA | 0.205 uA | 0.010 uA | 0.038 uA |
| binned | ff_liberty | 0.628 uA | 0.291 uA | 0.310 uA | 0.268 uA | 0.017 uA | 0.033 uA |
| Liberty, ff_100C_1v95 | 100 C, 1.95 V | | 1.18 uA (2306 nW) | | | | |

v7 and v5 draw under 2 nA in every run. The logic's figure is its share of vdd.

Compared at the Liberty's own temperature and supply, the Liberty gives 18 times the logic's current with the continuous set and 4.1 times that with the binned set, and the binned set gives 4.5 times the continuous one. At ff_hot the binned set gives 4.2 times the continuous one for the logic and 1.3 times for v9, which feeds the side A switches' n-well and the top shifters. The Liberty's 1.18 uA against the 0.090 uA of ff_hot (13 times) is not like with like, because the Liberty is at 100 C and 1.95 V and ff_hot at 105 C and 1.98 V.

The parts that power-gating the sequencer would add, at ff_hot:

| Part | Continuous | Binned |
|---|---|---|
| nine output buffers of today, in their sleep state | 4.5 nA | 17.6 nA |
| eight lpflow_inputiso0p_1 and one lpflow_inputiso1p_1 in their place | 2.7 nA | 15.4 nA |
| thin-oxide header, pfet_01v8_hvt L 0.15, off | 0.027 nA per um | 0.032 nA per um |
| thin-oxide header drop at 1 mA, 10 um | 0.44 V | 0.31 V |
| header driver (inv_1) | 0.05 nA | 0.18 nA |

## What the figures mean

The power-down row holds with either set, 0.80 uA at most against 5 uA. The 0.5 uA stretch is met with the continuous set (0.41 uA) and missed with the binned set (0.80 uA), where the logic alone draws 0.38 uA. signoff judges the row with the continuous set, so its verdict stands, but the stretch rests on the model set and is not met with margin by both.

A power-gated sequencer would leave the macro at about 0.32 uA with the continuous set and 0.42 uA with the binned set at ff_hot: the whole macro less the logic, plus the isolation cells, a 100 um thin-oxide header and its driver, less the buffers that the isolation replaces. With the binned set that is 0.798 - 0.380 + 0.015 + 0.003 - 0.018 = 0.42 uA. Gating would thus meet the stretch with both sets, by 0.08 uA with the binned one. The note 'ps_seq: power gating in sleep, measured and not built' weighs that against its cost.
