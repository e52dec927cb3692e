# ps_ls_top: preset capacitor beyond the MIM rating

The preset capacitor of ps_ls_top, one 5 by 5 um MIM unit from qb to pre, saw the whole floating swing vhi - vlo whenever the latch stood against its preset. That is 5.25 V at the ff corners, 5.49 V with the overshoot at ff_cold and 9 V in a rail order where v9 leads, while the kit rates its MIM capacitors for 0 to 5.0 V between plates (SkyWater SKY130 documentation, device details, section MiM Capacitor). A 5 V MOS capacitor was rejected, because it is in depletion at the 0 V that it holds through the ramp, where the preset acts, and keeps only about 40 % of its area value there.

The preset is now two 9 by 9 um MIM units in series, C1 from qb to a node mid and C2 from mid to pre, 84 fF in series at tt against 53 fF before. Units of twice the old area would give the old 53 fF, but mid adds about 5 fF to the substrate, and the fringe that the old unit had straight from pre to qb now also runs through mid. Two 270 kOhm high-resistance poly resistors, R2 and R3, lie across the units. A mid held only by the two units would be left to the operating point's gmin in simulation and to leakage in silicon. The resistors hold it at (qb + pre) / 2 in DC, so each unit holds half the floating swing in either latch state, and at most 4.5 V with the 9 V of the rail order where v9 leads (by construction; the sequencing benches were not run). They carry no current in the preset state, which is the state of both shifters asleep and awake between bursts. Against the preset, about 200 ns of each burst for each shifter, they pass about 10 uA from pre into qb, some 20 pJ a frame. Through the ramp they also pull qb toward pre, which more than doubles the margin of the instance with pre on vhi.

The units and resistors are drawn in the substrate right of the deep n-well, where the cell had room, so its outline stays 118.1 um by 81.5 um. C1 has mid on its bottom plate and C2 on its top plate, so only one plate of mid faces the substrate. `signoff run signoff/plate_swing_core.toml --only drc,lvs` finds no violation in either deck, and LVS matches 40 devices.

## Preset margin

ls_top_ramp now prints the preset margin of each instance. The latch's differential in the preset's direction (qb - q with pre on vhi, q - qb with pre on vlo) is taken from the point where the latch starts to regenerate, where the differential first grows faster than the floating swing, to the end of the run, and the margin is its smallest value. It is negative for a latch that resolves against its preset. Before the change the circuit of commit 9e03671 was run with the bench of commit cf18091, and after it the circuit of commit e772f1b, each from the extracted cell with one `signoff sim signoff/plate_swing.toml ls_top_ramp --corner C --samples 0`. The column of the units alone ran the same netlist with R2 and R3 replaced by 10 TOhm, a study outside the project's benches, to show that the units keep the margin by themselves.

| Corner | Before, pre on vhi | Before, pre on vlo | After, pre on vhi | After, pre on vlo | Units alone, pre on vhi | Units alone, pre on vlo |
|---|---|---|---|---|---|---|
| tt | 150 mV | 243 mV | 384 mV | 286 mV | 154 mV | 260 mV |
| ss_cold | 158 mV | 288 mV | 436 mV | 356 mV | 165 mV | 311 mV |
| ff_hot | 156 mV | 199 mV | 323 mV | 214 mV | 164 mV | 212 mV |
| ff_cold | | | 410 mV | 312 mV | | |

The latch decides at a floating swing of 0.53 to 1.18 V over these corners. The peak current of vhi in the ramp fell from 28.1 to 5.4 uA at tt and from 80.7 to 7.4 uA at ss_cold, since the latches leave mid-rail sooner.

## Other runs after the change

Each was one `signoff sim` at commit e772f1b.

| Bench | Corner | Result |
|---|---|---|
| ls_top | tt, ff_cold | every row met; set delay 2.65 and 1.99 ns against 2.40 and 1.82 ns before, from the larger load on qb |
| ls_top_common_mode | tt, ff_cold | holds at 16 V/ns |
| ls_top_ramp | tt, ss_cold, ff_hot, ff_cold | both presets on their rails |
| ls_top_core | tt, ff_cold | set delay 2.36 and 1.78 ns |
| ramp | ss_cold | every row met; outa from v7 0.090 V against 0.089 V before |
| burst | ff_cold | every row met but held side A (0.84 V) and thin-oxide stress (2.22 V), both missed at the figures that signoff/pending lists |
| burst_flipped | ff_cold | every row met but thin-oxide stress (2.22 V), as listed |

The operating point of burst, which starts both latches in their preset state with .ic, puts mid on pre. That of burst_flipped, which starts them against it, puts mid 2.625 V above v4 in both shifters, half of the 5.25 V swing, and ngspice reports no singular matrix. The largest voltage across a unit was 2.81 V (C1 of the A_LO shifter) in burst and burst_flipped at ff_cold, where the floating swing peaks at 5.48 V, and 2.54 V in ramp at ss_cold.
