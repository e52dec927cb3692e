# ps_analog: decoupling beyond the capacitors' ratings

The first decoupling of ps_analog put kit MIM capacitors from v9 (up to 9.45 V), v7 (7.35 V) and v2 to ground, and 51 pF between v9 and v4 (5.25 V, and 5.49 V with the overshoot at ff_cold). The kit rates a MIM capacitor for 5.0 V between its plates and a VPP capacitor for 5.5 V (SkyWater SKY130 documentation, device details, sections MiM Capacitor and Vertical Parallel Plate capacitors), so three of the five held more than their rating in every burst, and no figure showed it, because the stress figures read MOS devices only.

No kit capacitor holds 9 V, so the decoupling is now a chain between neighbouring rails. v9 - v7 and v7 - v4 are MIM units stacked on one footprint (cap2m over capm, the shared met4 plate on v7), and so are v5 - v2 and v2 - vss (the shared plate on v2). v4 - vss and v5 - vss are VPP units of li, met1 and met2, which lie under the MIM. The floating supply v9 - v4 is held through v7. Every macro bench now prints mim_v and vpp_v, the largest voltage across any capacitor of each class, from the kit subcircuit that each capacitor comes from in the deck's listing.

The first sizes (200 pF each for v9 - v7 and v7 - v4, 100 pF each for v5 - v2 and v2 - vss, 70 pF of VPP on v4 and 35 pF on v5) gave a floating supply 0.15 V from its DC value at ff_cold, against 0.24 V before, and lifted the slowest edge at tt from 1.52 to 1.86 V/ns. They also tied v5 to v2. v2 takes back the transducer's charge while B_HI holds outb, and through 100 pF v5 followed it, so the B_LO shifter's output PMOS saw 5.43 V gate to source at ff_cold and v5's VPP 5.43 V. v5 - v2 was cut to 20 pF, because v5's supply current returns to ground and not to v2.

Moving the larger VPP footprint to v5 then cost side A its speed: the slowest edge at tt fell to 1.44 V/ns. A_HI's charge returns from ground to v9 through the chain, and the VPP on v4 (35 pF by then) was its smallest link. v4 - vss became a 5 V MOS capacitor, which holds about four times the VPP's capacitance on the same area (290 pF in 0.1 mm2) and stays in inversion, since v4 is at least 4.2 V whenever the macro runs. The burst of commit 8b217c4 gives a slowest edge of 1.75 V/ns at tt and 1.44 V/ns at ss_hot, a floating excess of 0.11 V at ff_cold against the 0.15 V aim, 5.39 V of gate stress and 5.31 V on v5's VPP at ff_cold, and every MIM within 3.33 V.
