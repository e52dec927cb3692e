# Benches: the switches bench stopped on a timestep too small

After the bottom shifter's input NMOS went to W 16, the switches bench at the ss_passives_low crossing stopped at 220 ns with "Timestep too small" on v7's feed node, at the corner of the PWL that breaks A_LO. With the old cell the same run completed. Nothing in side A changed, and the run stops at a source breakpoint, so we took it for a step-control failure and not a circuit fault.

The largest step is now 0.1 ns instead of 0.2 ns, and the run completes. On a copy of the bench at tt the figures moved by at most 0.03 % (side B rise slew 2.3607 against 2.3608 V/ns, B_LO gate rise 1.6526 against 1.6523 ns). Gear integration also completed the run and was not taken, since it changes every edge's damping.
