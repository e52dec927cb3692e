Design review
=============

The plan was read against the specification before any design work, by reviewers who had no part in it, by hand calculation and without simulation. A second reading of the plan and the specification later found four more cases (S1 to S4). A review of the first landing, which ran the benches with every node saved, ran cases that the benches did not, and mutated the measurement code, found R12 to R21. A review of the second landing, which tried power-up orders, resets inside pulses, a fifth corner and mutations of the measurement code, and started the project as a new user would, found R23 to R32. A reading of the third revision of the plan, by hand, found T1 to T5, and a review of the third landing, which read the capacitors' ratings, the power ratings against their runs, resets at more cut points, the model set behind the sleep figure and the CPU time of CI, found R33 to R37. Each case below is kept with the fix that went into the design and the test or run that covers it. Runs marked pending come with the corners, layout, model and flow work, and stand in ``signoff/pending`` until then.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Asleep at ff_hot, the synchroniser flops and the clock-gate latch still see the 200 MHz clock: 13 to 18 uA against the 5 uA row. The sequencer in d_cosim draws no current, so no bench would see it.
     - high
     - The clock is gated at the pin by one kit and2, enabled by a set-dominant wake latch that en or the pin reset sets without a clock. The sequencer's registers are held in reset while the latch is clear. The gate and the latch are kit cells at transistor level in ``ps_analog``.
     - sleep bench at ff_hot with clk running and the synthesised sequencer at transistor level (rows sleep_current and sleep_current_flipped). The burst runs it at transistor level only in the twin burst_gates outside CI, because a run takes about an hour.
   * - R2
     - At ss_cold the pulse-gating HV NMOS leaves about 0.4 V for the mirror, too little for a thin-oxide cascode. No set or clear current flows.
     - high
     - The HV NMOS is the mirror's cascode, and the thin-oxide mirror works with 0.3 V across it.
     - ls_top bench at ss_cold: mirror drain voltage, pulse current and flip time (project rows).
   * - R3
     - On middle edges both sides float in the dead time and the 20 pF drags the other side into a junction, 20 to 35 pC an edge.
     - high
     - Side B moves three clocks behind side A on every edge, so one side is always held.
     - burst bench: lowest outb and highest outa (project rows outb_above_ground and outa_below_v9) at every corner.
   * - R4
     - At ff_hot the pulse current is about 1.9 times nominal; a diode clamp to v4 lets a latch node 0.5 V below v4, which puts 5.75 V on the latch PMOS gates. Refresh pulses into a latch already in that state do the same.
     - high
     - The plan's NMOS clamps did not hold a flipping node (0.65 V below vlo at ff_hot, see the notes), so each pulse now reaches its node through a 5 V PMOS clamp whose gate is on vlo. A pulsed node stops about 1.5 V above vlo, and a NAND latch holds the state.
     - ls_top bench at ff_hot at twice the nominal current, refresh included (project rows); device stress in the burst bench.
   * - R5
     - One preset for both top shifters: A_HI must power up off and A_LO on. Either both conduct or A_LO stays off through the ramp.
     - high
     - ``ps_ls_top`` has a port ``pre``, tied to vhi for A_HI and to vlo for A_LO.
     - ls_top_ramp bench (project rows) and the ramp bench, which prints both gate states and both overlap currents at every corner.
   * - R6
     - Only the bleeder holds outa in the ramp until A_LO conducts: with 10 kOhm, 0.28 V at ss_hot against the 0.2 V row.
     - high
     - Both bleeders are 3 kOhm.
     - ramp bench, track_a_v at every corner.
   * - R7
     - Reset on a high plateau leaves A_HI latched on and the macro sleeps with 9 V on outa; a reset on a low plateau swaps B_HI for B_LO with no dead time.
     - high
     - Reset only breaks (all outputs low). Release runs the whole wake order and refresh, then sleeps unless en is high.
     - Every macro bench starts from a pin reset, and the reset and reset_flipped benches reset the macro in a high half-period at every corner. The sequencer bench resets it in every state, at many steps, in both clock phases (row sequencer_bench). Since R22 a reset keeps B_LO and makes it a clock after B_HI breaks.
   * - R8
     - The refresh cleared A_HI and set A_LO on the same clock, about 5 pC through an upset side.
     - medium
     - The refresh breaks A_HI and makes A_LO a clock later (clocks 41 and 42 of the wake order since R12).
     - Written into ``ps_seq``; the sequencer bench checks break before make and one clock of dead time on every transition, the refresh included (row sequencer_bench).
   * - R9
     - A signed min() of the two switch currents counts the breaking switch's gate charge against a real overlap, so 6 pC reads as 4 pC.
     - medium
     - The shoot-through figure integrates max(0, min(i_hi, i_lo)).
     - ``tests/test_measure.py``: a negative blip ahead of a known 6 pC overlap.
   * - R10
     - At ss_cold the pulse current is about 0.55 times nominal and the latch PMOS is stronger, so a 3 ns flip becomes 6 to 9 ns.
     - medium
     - The flip is budgeted at 0.5 times nominal within 6 ns, and the shifter delay at 8 ns.
     - ls_top bench at ss_cold at half the nominal current (project row); burst bench at ss_cold.
   * - R11
     - The hundred-frame model record with a 200 MHz clock would be about 40 million time points, and the ramp bench 2,500 clock periods.
     - high
     - The model record repeats one frame's switch commands as a PWL with no clock. The ramp bench stops clk during the ramp.
     - CI time, recorded at each landing; the model bench takes about 35 s of CPU a corner, and the power record is a make target outside CI.
   * - S1
     - When A_LO pulls outa from 9 V to 7 V, the 20 pF current flows through B_LO, which holds outb. At 25 Ohm and 1 V/ns outb goes to -0.5 V, and the drain junction injects into the substrate.
     - high
     - B_LO is 600 um (4 Ohm at ss 105 C), the top output stage is smaller, and a project row holds outb at or above -0.3 V.
     - burst bench, row outb_above_ground at every corner; switches bench prints each on-resistance.
   * - S2
     - Sleep reset the register that holds B_LO on, so outb floated on the 3 kOhm bleeder while the transducer still rang, about 1 V below ground.
     - high
     - Only the pin reset clears the b_lo_on register. A cleared wake latch holds the sequencer in its waking state, where b_lo_on keeps its value.
     - burst bench, which ends in sleep and holds outb at every corner; the sequencer bench's sleep-state check (row sequencer_bench).
   * - S3
     - en rising in the last sleep step leaves the wake latch with set and clear together; if set wins, the macro hangs with the bias off.
     - medium
     - The wake latch is set-dominant. In the last sleep steps the sequencer returns to the start of the wake order, with the clear withdrawn, whenever en is high or the latch did not clear.
     - Written into ``ps_seq`` and ``ps_analog``; the sequencer bench drops and raises en at each step of the sleep order (row sequencer_bench).
   * - S4
     - fire left high starts a burst after each wake or reset, which the port table did not say.
     - low
     - The port table states that fire high when reset leaves counts as a request, and that fire must be lowered before sleep or reset to avoid one.
     - The burst bench relies on it (en and fire rise together). The sequencer bench holds fire high across sleep and across a reset and counts the bursts (row sequencer_bench).
   * - R12
     - A 20 ns pin reset in the first high half-period cleared b_lo_on but left A_HI latched on. Side B floated on its bleeder for about 630 ns, then the refresh cleared A_HI a clock before it made B_LO, both sides floated for 5 ns and outb reached -0.57 V at tt. The burst and sleep benches hid the same fault with ``.ic``.
     - high
     - ``ps_seq`` makes B_LO on the first clock after the core reset (at least two clocks after a pin reset), the wake order is 40 clocks instead of 120 (the bias settles in at most 158 ns), and the refresh makes B_LO, breaks A_HI and makes A_LO a clock apart, in the wake and in the sleep order.
     - reset bench (reset in a high half-period), burst_flipped bench (top latches start in the opposite state, and its record up to en holds the sleep after that first wake), with rows on outb, outa, overlap, rest level and stress at every corner.
   * - R13
     - In ``ps_ls_bot`` each falling input kicked n1 0.54 V below ground, which put 5.54 V (tt) and 5.74 V (ff_hot) across the gates of XM5 and XM7.
     - high
     - Cross-coupled HV NMOS holders on the latch nodes and a slower input edge inside the cell (kit resistor and a short-channel input inverter). An HV cascode was tried and dropped (see the notes).
     - ls_bot bench stress rows; stress rows of every macro bench.
   * - R14
     - Device stress was watched on the switch gates and in the top shifter only, so R13 and R15 were seen by no row.
     - high
     - Every macro bench with the sequencer in d_cosim saves every node and prints the largest stress of each device class over its whole record, with the device that gives it (``measure/stress.py`` reads ngspice's expanded device listing).
     - rows ``*_stress_hv_gate``, ``*_stress_hv_drain`` and ``*_stress_thin`` of the burst, burst_flipped, reset, reset_flipped and ramp benches at every corner, and ``sleep_stress_*`` and ``sleep_flipped_stress_*`` from the burst and burst_flipped records up to en, which hold the reset's wake, the refresh and the sleep with the clock at the pin. The thin-oxide rows stay unmet inside the kit's clock gate and wake latch (2.01 to 2.05 V at tt, 2.22 V at ff_hot), out of reach after three recorded attempts.
   * - R15
     - The sense node of ``ps_bias`` floated for about 25 ns after each enable and was kicked below ground, which put up to 2.39 V across thin-oxide devices at ff_hot.
     - medium
     - A MIM capacitor holds sense, the injector's turn-off is delayed through a kit RC and the enable edge into the core is slowed.
     - bias bench rows bias_thin_stress and bias_below_ground; stress rows of the macro benches. bias_thin_stress stays unmet at ff_hot only (1.9885 V, where vdd is 1.98 V), out of reach after three recorded attempts.
   * - R16
     - Side B moved at 2.7 to 3.5 V/ns against side A's 1.3 to 2.2 V/ns, so the held outa moved by up to 1.16 V, and v9 dipped 415 mV on its 1 nH feed, leaving 4.49 V of floating supply at ss_hot.
     - high
     - On-chip MIM decoupling of v9, v7, v2 and vdd and between v9 and v4 (0.18 mm2), slower bottom switch gates, and a wider B_HI.
     - burst bench rows held_side_a, held_side_b (0.5 V) and floating_supply (0.25 V) at every corner. held_side_a stays unmet (0.83 V at tt, 1.05 V at ss_cold), out of reach after three recorded attempts.
   * - R17
     - The latch nodes q and qb of ``ps_ls_top`` had no common-mode clamps and went 0.27 V beyond their rails in the macro at tt, which the block bench, with quiet rails, did not see.
     - medium
     - Diode-connected clamps on q and qb, a common-mode step bench of the floating rails, and on-chip decoupling of the floating supply (R16). The deep n-well junction to the substrate and the p-well to deep n-well junction are in the analog upper level at their drawn sizes, the second from the kit's model with its series resistance scaled like its capacitance, because the kit writes rs for an area in m2 and the transient stops with it. The mirror's pulse current is read through a 20 Ohm sense resistor; at twice nominal at tt it led to mirror fingers of 0.55/1 um in strong inversion.
     - ls_top_common_mode bench (row latch_common_mode, no flip up to 16 V/ns); burst rows burst_latch_below_vlo and burst_latch_above_vhi (0.2 V); ls_top rows top_shifter_pulse_set and top_shifter_pulse_clear (100 to 400 uA) on the extracted cell.
   * - R18
     - The burst's windows were placed after the sequencer's own a_lo_clr pulses, so a 4 MHz burst (half-period of 25 clocks) passed every row.
     - high
     - Every expected edge comes from the bench's clock and the sequence (``measure/sequence.py``). Each 50 % crossing must lie within 15 ns after its make, and outa and outb must cross exactly twice each way after en.
     - ``tests/test_measure.py``: early, late, missing and extra edges, and a burst with a 25-clock half-period.
   * - R19
     - Levels were read at one instant and overlap in five windows, so a 40 ns dip in a plateau, a third outb pulse and 2 nC of overlap after the last window all passed.
     - high
     - Each plateau is read whole, from its make plus 15 ns to the next break, and both rest levels from the burst's end to the end of the record. Overlap charge is integrated in 10-clock tiles, in two tilings half a tile apart, over the whole record. The ramp bench checks both sides from en to the first edge and its overlap covers the wake refresh.
     - ``tests/test_measure.py``: a dip in each plateau on each side, a third pulse, overlap before, inside and after the burst.
   * - R20
     - 24 of 37 one-line mutations of ``measure/`` passed the tests, whose synthetic burst had equal edges, current on two rails and no wake energy.
     - medium
     - The synthetic burst follows the sequence on the bench's clock, makes each edge and each plateau the worst in turn, puts current on all six rails with v7 sinking, and adds a known wake energy.
     - ``tests/test_measure.py``.
   * - R21
     - About 2.2 nJ a frame flows back into v7 and was credited, as if the rail could sink it.
     - medium
     - Each rail's energy a frame is printed. A rail that takes energy back is not credited with it, and the credited figure is printed beside the binding one. The sleep share is read over 300 ns of settled sleep in the burst bench itself.
     - burst bench figures energy_*_nj and avg_power_credited_uw; ``tests/test_measure.py``.
   * - R22
     - The sequencer bench, with a top switch made 6 ns after its pulse, reset the macro within about 2 ns after a side A make pulse rose. The reset broke B_LO at once, so side A slewed 2 V with side B floating on its bleeder, in nine cases (burst steps 2, 22, 42 and 62 and refresh step 3, high clock phase). An A_LO make carries outb towards -2 V into the drain junctions of ``ps_sw_b``. The transistor benches reset in a high half-period only and did not see it.
     - high
     - A pin reset no longer breaks B_LO. It breaks B_HI and every top pulse at once and makes B_LO on its second clock edge, a whole clock after B_HI broke (the clock runs in reset, because the reset sets the wake latch). B_HI must still break without a clock, so a reset just after an A_HI make at burst step 42 lets side B float at 2 V while outa rises, which carries outb towards 4 V. No junction is forward biased that way and B_LO stays inside its ratings, by hand estimate only.
     - sequencer bench (row sequencer_bench) with the two step-42 cases listed as misses; reset, reset_flipped and ramp benches on the changed sequencer.
   * - R23
     - ``make burst`` on a fresh clone built the OpenROAD flow and the model, which the burst does not use, ran the burst, and then stopped with exit 2, because ``signoff sim`` exits non-zero on the out-of-reach rows. No plot was written.
     - medium
     - ``make burst`` builds only the netlists, the drawn cells and their extraction, the d_cosim library and the junction models. It prints every row of the burst with its verdict and writes its plot whenever the run wrote its record, and it fails only when there is no record.
     - ``.ci/run``, itself on a fresh clone, runs ``make burst`` first, so it builds what the burst needs from nothing, and checks its exit code and its plot.
   * - R24
     - The power-down rows were met with the sequencer in d_cosim, which draws no current, and the Liberty estimate of its leakage (1.15 uA at ff, 100 C) broke the 0.5 uA stretch.
     - high
     - The sleep and sleep_flipped benches carry the synthesised sequencer from the flow at transistor level, at ff_hot where their rows are named, with KLU, only the rail currents saved and each rail's charge integrated in the deck. The stress rows of the sleep read the burst and burst_flipped records up to en at every corner. The sleep current is 0.41 uA with the logic (0.090 uA of it), so the stretch is met without power-gating. A header and isolation were estimated (about 0.32 uA gated) and not built. The logic's share of the average power (0.59 nJ a frame, 42.8 uW in all at tt) comes from burst_gates, outside CI.
     - rows sleep_current, sleep_current_stretch and sleep_current_flipped; burst_gates and power_gate (``make gates``); note "ps_seq: power gating in sleep, measured and not built"; pending line average_power_logic.
   * - R25
     - No order of the rails was stated or simulated except the joint 10 us ramp. One rail leading or lagging by 2 us put up to 9.45 V on a top shifter's 5 V gate, forward-biased the top shifters' p-well to deep n-well junctions (about 1 A at ff_hot, where ngspice stops elsewhere) or A_LO's source junction (153 mA at tt with v7 first), and a power-up with rst_n high left the sequencer's registers in their power-up state.
     - high
     - Every such case comes from the three high rails (v9, v7, v4) moving apart, which no device on the chip can hold without fighting their supplies, or from logic inputs held high while vdd falls. The datasheet states them as absolute maximum ratings and a power sequencing rule (v9, v7 and v4 move together; vdd, v5 and v2 in any order; rst_n low until vdd is valid), each line backed by a run. A power-on reset was not added. No order made both switches of side B conduct, so the bottom shifters were left as they are.
     - ``make sequencing`` (16 orders at tt, ss_cold and ff_cold, the stopped ones at ff_hot) and ``make sequencing-gates`` (the gate-level sequencer with vdd last, the wake latch forced set and clear, and rst_n low), recorded in ``doc/sequencing.md``.
   * - R26
     - The refresh broke A_HI 205 ns after bias_en, and the bias settled in up to 158 ns. A bias still settling leaves the clear pulse the weakest, and A_HI could stay on while A_LO makes, v9 into v7 through side A. The bias bench also left out the 20 fF wiring of each output.
     - high
     - The wake order is 80 clocks, so the first refresh pulse comes 405 ns after bias_en, and a project row holds the settling time to 200 ns at every corner and in mismatch. The bias bench carries the wiring. The bias bench's real lowest and highest currents (6.6 uA at ss_cold, 15.9 uA at ff_hot) lie inside the top shifter bench's half and double runs, which stay its test points. Wake-up grows by 200 ns.
     - rows bias_settle_refresh and bias_settle_refresh_mismatch; note "ps_seq: the wake order waits twice the bias settling time".
   * - R27
     - The p+ substrate ring of ``ps_sw_a`` had no port, and the tap lines of ``ps_sw_a`` and the p-well tap of ``ps_ls_top`` were local interconnect reached through one contact (2.5 to 2.9 kOhm).
     - medium
     - The ring has a vss port in the layout, the schematic and ``ps_analog``. The two tap lines of ``ps_sw_a`` carry met1 with contacts all along them. The p-well tap of ``ps_ls_top`` cannot carry met1, because the gate stubs cross it, so it has a contact and a stub down to the vlo track wherever there is room between them.
     - ``signoff/plate_swing_core.toml`` (both DRC decks and LVS); the ls_top and sw_a rows on the extracted cells.
   * - R28
     - The strap widths of ``ps_sw_a`` rested on a 45 mA peak that no run printed.
     - medium
     - The burst bench prints the peak current of each switch. The peak is up to 81.5 mA (A_HI at ff_cold) but lasts about a nanosecond an edge, and the kit's limits are for average current. The comment beside the straps holds each segment to its limit with the RMS current of a switch over a burst (4.7 mA at most) and gives the peak.
     - burst bench figures i_a_hi_peak_ma to i_b_lo_peak_ma at every corner.
   * - R29
     - A reset about 0.3 ns into an A_HI set pulse left A_HI and A_LO off and side A on its bleeder until the refresh. A reset in a high half left outa at 9 V until the refresh. The reset just as an A_HI make starts, with B_HI on, stood as two listed misses of the sequencer bench on a hand estimate.
     - medium
     - No change. With the 80-clock wake order side A rests on its bleeder for 446 ns, or outa stays at 9 V for 440 ns, which the datasheet states. A reset as the make starts carries outb 0.58 V above v2 at tt, and no junction conducts. The hold-over is not shortened, because an earlier refresh would meet a bias that is still settling (R26).
     - ``make resets`` at tt and ff_cold from both latch states, recorded in ``doc/resets.md``.
   * - R30
     - The circuit fault that had to move a figure of the model (B_LO at a quarter of its width) was caught by a transistor row.
     - medium
     - A project row holds the model's own worst slew to the specification's 0.5 V/ns. The planted fault ``ls_bot_output_pmos_narrow`` enters the bottom shifter's output PMOS at 1 um instead of 12 um, and the model, fitted from the shifter's block runs, then slews side B at 0.38 V/ns at tt.
     - row model_slew_min and its fault.
   * - R31
     - Rising edges of fire during a burst merge into one request, whose burst follows the one in progress three clocks after its last make. The ports table did not say so.
     - low
     - The ports table of the README and the datasheet and the datasheet's input paragraph state it.
     - none (documentation).
   * - R32
     - One edge up to 10 ns late, and every side-B edge 5 or 10 ns late, passed, because an edge had only to cross 50 % within 15 ns after its make. A 5 pC overlap spread over 50 ns read 3.75 pC in the 10-clock tiles. A raw file whose header understated its point count was read, truncated. 42 of 97 one-line mutations of ``measure/`` passed the tests, ten of them moving a row's figure in the direction that hides a fault.
     - high
     - Each edge's delay from the bench clock edge of its make to its 50 % crossing is printed, and the latest is held to 7 ns (5.8 ns at ss_cold, the slowest corner; a side-B lag of four clocks reads 8.6 ns at tt). Overlap is integrated over each whole conduction episode, which supersedes the tiles of R19. Data past the header's point count, a missing vector and a NaN in a vector that a figure reads all fail. ``make mutants`` runs mutmut over ``measure/``. The score went from 78.8 to 84.6 %, every survivor that hid a fault is killed, and the 217 left are listed with their reasons.
     - rows edge_delay, edge_delay_flipped, reset_edge_delay and reset_flipped_edge_delay; ``tests/``; ``doc/mutants.md``.
   * - T1
     - A chain capacitor outside its rating in a rail order that the datasheet allowed: v9 and v4 up while v7 is still at 0 V puts 9.45 V across the v9 - v7 MIM, and v5 up with v2 at 0 V puts 5.25 V across the v5 - v2 MIM.
     - high
     - The datasheet's power sequencing has a line for each capacitor of the chain (for example v9 - v7 at most 5.0 V at every instant), each backed by the rail order that reaches it. Every rail-order run prints mim_v and vpp_v and fails beyond 5.0 and 5.5 V.
     - ``make sequencing`` (``doc/sequencing.md``).
   * - T2
     - The gate-stress budget stacked the floating supply's 0.25 V overshoot on the clamps' 0.2 V depth below vlo: 5.25 + 0.25 + 0.2 = 5.70 V at ff_cold against 5.5 V.
     - high
     - The decoupling chain holds the floating supply, and a latch node's distance from its opposite floating rail, less the DC v9 - v4, is printed as floating_excess_v and held to 0.25 V, with an aim of 0.15 V. The datasheet's v9 - v4 rating at the pins is 5.5 V less the largest excess, for the benches' supply impedance.
     - rows floating_excess, floating_excess_flipped and floating_excess_aim (stretch) at five corners.
   * - T3
     - With ps_analog extracted, the strap resistors at which shoot-through and the ramp's overlap read the switch currents would merge into one net in a capacitance-only extraction, so those binding rows could not run, or would run on the schematic.
     - high
     - Each strap is to be drawn as the kit's metal resistor with its marker layer between labelled nets, and the capacitor array taps each rail on the pin side of its strap.
     - not built yet: it comes with the assembly of the macro, which draws ps_analog.
   * - T4
     - The v4 - vss capacitor's worst case, 4.7 V with v9 high and v4 at the top of its tolerance, is a set that no corner applies, so a MIM there would be beyond its rating unseen.
     - medium
     - v4 - vss is a 5 V MOS capacitor (gate on v4, rated 5.5 V), which also holds about four times a VPP's capacitance on the same area; v5 - vss is a VPP capacitor.
     - rows \*_stress_hv_gate (the MOS capacitor is a g5v0d10v5 device) and \*_vpp at five corners.
   * - T5
     - A 5 V MOS preset capacitor in ps_ls_top is in depletion at the 0 V it holds through the ramp, about 40 % of its area value, so the preset that the ramp row relies on would lose more than half its margin.
     - medium
     - The preset capacitor is two MIM units in series, with a 270 kOhm poly resistor across each that holds the midpoint at half the latch's swing and carries no current in the preset state.
     - ls_top_ramp bench (preset margin figures and rows preset_off and preset_on at five corners); rows \*_mim.
   * - R33
     - Three of the five decoupling capacitors held more than the kit's MIM rating of 5.0 V in every burst (v9 to ground 9.45 V, v7 to ground 7.35 V, v9 - v4 5.49 V at ff_cold), and the preset capacitor of ps_ls_top 5.49 V, and 9 V with v9 leading. The stress figures read MOS devices only, so no figure showed it.
     - high
     - The decoupling is a chain between neighbouring rails: v9 - v7 and v7 - v4 MIM stacked on one footprint, v4 - vss a 5 V MOS capacitor, v5 - v2 and v2 - vss MIM stacked, v5 - vss VPP. The preset capacitor is two MIM units in series (T5). Every macro bench and rail order prints the largest voltage across a MIM and a VPP capacitor, classed by the kit subcircuit that made each capacitor in the deck's listing.
     - rows burst_mim, burst_vpp, burst_flipped_mim, burst_flipped_vpp, reset_mim, reset_vpp, reset_flipped_mim, reset_flipped_vpp, ramp_mim and ramp_vpp at five corners; ``tests/test_measure.py``; note "ps_analog: decoupling beyond the capacitors' ratings".
   * - R34
     - The datasheet let vdd, v5 and v2 go down in any order, but no power-down run moved them apart. It gave no minimum vdd ramp, while a 100 ns vdd ramp put 2.47 V for 20 ns on the thin-oxide node ndis of ps_bias (2.76 V at ff_hot, 12.1 V in a 1 ns ramp). Its 0.3 V junction limits (v4 - v9, v7 - v9) were argued at 27 C only, where the diode law gives about 1,400 times the current at 105 C.
     - high
     - Power-down orders with vdd, v5 and v2 each falling 2 us first. The datasheet now lets vdd go in any order and keeps v2 up with or before v5, and down with or after it, wherever v5 is above 5.0 V, because of the v5 - v2 MIM. A 3 um by 3 um MIM capacitor on ndis takes the channel charge of the device above it, so ndis rises at most 0.14 V in a 100 ns vdd ramp and 0.70 V in a 1 ns ramp, and no minimum ramp is needed. Stepping v4 and v7 above v9 at 105 C gives 0.95 uA and 0.46 uA at 0.3 V at ff_hot, so both 0.3 V ratings stand, the v4 one with about 2 mV to spare.
     - ``make sequencing`` (orders 16 to 18, and the benches sequencing_bias and sequencing_junctions of ``sequencing/plate_swing_sequencing.toml``), recorded in ``doc/sequencing.md``; bias rows at five corners; notes "ps_bias: ndis pumped above vdd by a fast vdd ramp" and "ps_analog: chain capacitors beyond their rating when rails part".
   * - R35
     - CI took about 240 CPU-minutes (37 to 42 minutes on 8 cores), so a two-core machine could not finish it within its 120 minutes. The ramp held a 0.1 ns step through 11 us with the clock stopped, the gate-level sleep ran 1.7 us on one thread, the sleep stress twins repeated the first microsecond of the bursts, the bursts kept idle time, CI built and ran the burst twice, and vdd's undamped feed rang at 1.1 GHz and set a 60 ps step in every macro bench.
     - high
     - The ramp's largest step is 1 ns and the clock's breakpoints set the small steps where it runs. The gate-level sleep starts asleep with the registers in reset and reads a short settled window. The sleep stress is read from the burst records up to en. en comes 80 ns earlier and the record ends at 1.87 us. CI runs make burst in its own fresh tree before make test. vdd's feed is damped as a board's logic supply is, and burst_undamped keeps the undamped feed's stress at ff_cold. No row, corner or mismatch sample was dropped.
     - the CPU time of each bench in the README, from ``make cpu-time`` over the CI run; rows burst_undamped_* at ff_cold; notes "Benches: the vdd feed rang on every clock edge" and "Benches: the ramp's 0.25 ns grid cut the refresh's overlap peak".
   * - R36
     - The reset record and the datasheet said that outa stays within 0.05 V of v7 after a reset that cuts a top pulse, from one cut point where nothing else moves.
     - medium
     - No change to the design. A reset at burst clock 41 (the B_HI make, both sides floating for a clock) carries outa 1.61 to 1.73 V below v7, and 2.01 to 2.12 V in the second of two bursts back to back. A reset at the A_LO set of clock 61 leaves outa at most 0.44 V below v7 and 0.10 V above v9. No junction is forward biased past 0.21 V and no device or capacitor passes its rating except the known thin-oxide stress inside kit cells. The record and the datasheet state what the runs show.
     - ``make resets`` (28 runs at tt and ff_cold from both latch states), recorded in ``doc/resets.md``; ``tests/test_reset_cases.py``.
   * - R37
     - The sleep figure named no model set. With the kit's binned set the sequencer's 167 cells draw 0.38 uA at ff_hot against 0.090 uA with the continuous set that signoff uses, and the whole macro 0.80 uA, past the 0.5 uA stretch; the Liberty gives 1.18 uA for the cells at its own 100 C and 1.95 V, 18 times the continuous figure there.
     - medium
     - Every sleep figure in the README and the datasheet names its model set. The power-gating estimate is revised: a gated macro would draw about 0.32 uA with the continuous set and 0.42 uA with the binned one, so only gating meets the stretch under both. Gating is still not built, and the stretch stays met with the continuous set only.
     - ``make sleep-binned`` (configuration ``gates/plate_swing_sleep_binned.toml``), recorded in ``doc/sleep_model_sets.md``; note "ps_seq: power gating in sleep, measured and not built".
   * - R38
     - With vdd 1.62 V and v5 5.25 V the bottom shifter could not be written, so both side B switches stayed on.
     - high
     - Input NMOS at W 16.
     - rows ``*_split``; note on the split supply.
