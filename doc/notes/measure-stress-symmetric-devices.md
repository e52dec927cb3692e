# Stress measurement: drain and source of extracted HV fingers

With the extracted ps_ls_top in the sleep testbench at tt, the HV gate stress read 9.05 V against 5.5 V (5.08 V on the schematic). The device was one finger of the set cascode M3, which Magic lists with drain and source swapped against the schematic (the other finger keeps the schematic order). The measurement took the listed source, so it reported the gate to drain voltage (9.05 V, limit 10.5 V) as gate to source.

The measurement now takes the source of an HV device from its bias at each time step, the lower terminal of an NMOS and the higher of a PMOS. A device listed the way it is biased gives the same figures as before, and a unit test covers the swapped case. The same run then read 5.08 V, as on the schematic.
