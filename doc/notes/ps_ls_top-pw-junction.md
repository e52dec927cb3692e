# ps_ls_top: p-well to deep n-well junction stopped the transient

The cell first carried sky130_fd_pr__model__parasitic__diode_pw2dn (600 um2, 100 um) from vlo to vhi. With that diode the ls_top transient stops within a few femtoseconds with a time step too small, at every corner. Kit diodes from q and qb to vlo (pw2nd_05v5) and to vhi (pd2nw_05v5), tried as latch clamps, stop it the same way.

The cause is the diode series resistance. The kit writes rs as 900e-12 (981e-12 for pw2nd), scaled for an area given in square metres, while the capacitance and saturation current are scaled for an area in square micrometres, which is how the kit's own devices give it. ngspice divides rs by the area, so a 600 um2 diode gets about 1.5e-12 Ohm. Between two driven nodes that conductance leaves the matrix ill-conditioned. With rs set to zero in a local copy of the diode model file, the same cell with all five diodes ran the ls_top transient at ff_hot. The substrate diode ps2dn has the same rs but one terminal on vss, which a source fixes, and it runs.

An earlier reading of vlo sinking 95.6 uA at the operating point was the latch settled at its metastable point, which the diode's presence let Newton reach. That is now avoided by the `.ic` in the testbench, but the transient still stops with the diode in place.

We leave the junction out, with a note in the schematic, until the kit model or the flow scales rs the same way as cj. It is a reverse-biased 5 V diode of about 0.13 pF, so it changes neither the ramp nor the pulse timing noticeably, but its leakage is missing from the sleep current at ff_hot.

## Fix: the kit model with rs scaled for an area in um2

The junction is now in the analog upper level, one for each top shifter from v4 to v9, at the drawn size of the p-well inside the deep n-well (1258 um2, 143.5 um, read from the GDS as deep n-well less n-well). Magic gives no device for it, as for the deep n-well junction to the substrate, so it cannot sit in the cell without failing LVS. The model is the kit's own pw2dn, copied at build time by `spice/junctions.py` into `build/models/ps_junctions.spice` under the name ps_diode_pw2dn, with rs multiplied by 1e12 and ik and ikr divided by 1e12, so that all of its area-scaled parameters take the area in um2 as the kit's capacitance and saturation current do (rs 900 Ohm um2, 0.7 Ohm at this size). The configuration includes the file in every run, and the kit's corner parameters still set the capacitance.
