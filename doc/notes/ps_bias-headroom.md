# ps_bias: core out of headroom at ss_cold

The first cut used a PMOS mirror at W/L 4 (W 8, L 2) and an NMOS pair at W/L 1 and 4. In the bias bench at ss_cold (vdd 1.62 V, -40 C) the core settled with pbias at 0.28 V and nbias at 0.85 V. The diode-connected PMOS needed about 1.37 V of source-gate voltage, so MN2 was left in triode with 0.18 V across it. The current was set by the lack of headroom rather than by the resistor, and settle_ns came out at 597 ns.

The standard-threshold PMOS has a threshold near 1 V at ss_cold, so it must run close to weak inversion to fit a 1.62 V supply. The mirror devices were widened to W 20, L 1 (W/L 20, about 1.2 V source-gate at ss_cold) and the NMOS pair to W/L 2 and 8. MN2 now keeps about 0.3 V across it at ss_cold. The resistor was then shortened to 36 um to bring the tt current back to 10 uA.
