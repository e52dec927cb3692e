# Benches: the switches bench stopped on a timestep too small

After the bottom shifter's input NMOS went to W 16, the switches bench at the ss_passives_low crossing stopped at 220 ns with "Timestep too small" on v7's feed node, at the corner of the PWL that breaks A_LO. With the old cell the same run completed. Nothing in side A changed, and the run stops at a source breakpoint, so we took it for a failure of the trapezoidal rule's step control and not a circuit fault.

A 0.1 ns largest step, in place of 0.2 ns, completed that run but stopped the planted fault b_lo_quarter_width at tt, at 135 ns on the corner of B_LO's input PWL, so CI failed on the fault. 0.15 ns stopped another crossing. Gear integration at the 0.2 ns step completes every corner of CI, all twelve crossings and the planted fault at six corners, and the fault still reads 13.0 Ohm at tt. At the five corners of CI the bench's figures move by at most 0.08 % against the trapezoidal rule (side B rise slew 3.120 against 3.123 V/ns at ff_cold), so the bench now uses gear.
