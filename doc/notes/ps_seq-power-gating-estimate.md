# ps_seq: power gating in sleep, measured and not built

Until the sleep benches carried the sequencer from the flow, its sleep current was estimated from the kit's Liberty (ff, 100 C, 1.95 V) at about 1.15 uA, and the 167 cells of the present flow add up to 1.18 uA there. With the 0.32 uA of the rest of the macro at ff_hot, that would have kept the power-down row (5 uA) and missed its 0.5 uA stretch. The way proposed to meet the stretch was to power-gate the sequencer in sleep: a header on its vdd, off while the wake latch is clear, isolation cells holding every command at its sleep value (B_LO's on, every other low), a reset released only after the domain is up, and registers reset from rst_n, a power-on reset or a supply-up detector.

The current was measured before anything was built.

## Measurements

The sleep bench at ff_hot, with the routed sequencer at transistor level (every kit cell from its extracted layout and the flow's wire capacitance), gives 0.411 uA for the whole macro with the kit's continuous model set, which signoff simulates. The sequencer's own supply draws 0.090 uA of it, read through a separate source on its vdd. With the kit's binned model set the same bench gives 0.798 uA, 0.380 uA of it the logic's.

The Liberty and the transistors were compared at the Liberty's own temperature and supply, 100 C and 1.95 V, with the high rails of ff_hot. There the logic draws 0.065 uA with the continuous set and 0.291 uA with the binned set, against the Liberty's 1.18 uA: the Liberty gives 18 times the continuous figure and 4.1 times the binned one. The "about ten times" that this note first gave compared the Liberty at 100 C with a run at 105 C and 1.98 V, and with one cell (buf_2, 10.9 nW or 5.6 nA in the Liberty and 0.5 nA in the run below), which is not like with like. The runs and their configuration are recorded in `doc/sleep_model_sets.md`.

The bench power_gate of the gates configuration (`signoff sim gates/plate_swing_gates.toml power_gate --corner ff_hot`) puts the parts that gating would add in their sleep state, each group on its own supply source, and reads the mean over 200 to 300 ns of a transient. Its twin power_gate_binned runs it with the binned set.

| Part, ff_hot | Continuous set | Binned set |
|---|---|---|
| thin-oxide header, pfet_01v8_hvt L 0.15, gate on vdd, drain on ground | 0.027 nA per um of width | 0.032 nA per um of width |
| thick-oxide header, pfet_g5v0d10v5 L 0.5, gate on v5 | 0.0006 nA per um of width | 0.0005 nA per um of width |
| eight lpflow_inputiso0p_1 and one lpflow_inputiso1p_1, inputs low and sleep asserted | 2.7 nA | 15.4 nA |
| the nine output buffers of today that they would replace, in their sleep state | 4.5 nA | 17.6 nA |
| header driver (inv_1) | 0.05 nA | 0.18 nA |

The thin-oxide header drops 0.44 V at 1 mA with 10 um (0.31 V with the binned set), so about 100 um keeps the drop near 45 mV and leaks 2.7 nA (3.2 nA binned). The thick-oxide one, driven from 0 V, does not carry 1 mA with 10 um (its gate sees only vdd), so it would need a gate driven below ground or a much wider device.

## Estimate

The gated macro would draw about 0.411 - 0.090 + 0.003 - 0.005 + 0.003 = 0.32 uA at ff_hot with the continuous set, against 0.41 uA without gating. With the binned set it would draw 0.798 - 0.380 + 0.015 - 0.018 + 0.003 = 0.42 uA, against 0.80 uA.

## Why it was not built

With the continuous set that signoff judges, the stretch is met without gating (0.41 uA against 0.5 uA), so gating would only add 0.09 uA of margin. With the binned set the stretch is missed by 0.30 uA without gating and met by 0.08 uA with it. The runs do not tell which set is nearer to silicon, so the stretch is met with one set and missed with the other, and only gating meets it with both. In return gating adds the header's ramp to the wake time, a power-on or supply-up reset for every register (B_LO's register has no reset today), and new wake, race and reset runs at transistor level and in the Verilator and Icarus benches.

Gating would also save little at one burst a frame. A gated domain discharges only through its own leakage (0.09 uA at ff_hot, 6 nA at tt, with the continuous set), so a few pF of cells and 0.5 pF of routed wire take tens of microseconds at ff_hot, and far longer at tt, to fall. That is about as long as the 106.4 us frame, so most sleeps would end with the domain partly charged. That is the case where a wake-latch clear is too short to drop the rail, which the reset must not rely on.

The flipped sleep bench read 0.69 uA at ff_hot with the continuous set at commit 3063a08, of which 0.29 uA on v7 is the transducer still ringing after the refresh has moved side A. That bench judges only the power-down row (5 uA). The continuous figures at ff_hot first came from the sleep bench at commit 3063a08 and the power_gate bench run beside it, and `make sleep-binned` repeated them at commits ec8be84 (sleep) and 41a7cc8 (power_gate) with the same results. The binned figures and those at 100 C come from the same runs of `make sleep-binned`.
