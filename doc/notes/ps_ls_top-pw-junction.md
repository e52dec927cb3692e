# ps_ls_top: p-well to deep n-well junction not modelled

The cell first carried sky130_fd_pr__model__parasitic__diode_pw2dn (600 um2, 100 um) from vlo to vhi. With the models that the sign-off flow loads, any kit diode between vlo and vhi, this one or ps2dn or pw2nd, gives an operating point where vlo sinks 95.6 uA that no rail supplies, and the ls_top transient then stops at about 2 ps with a time step too small. A 1 GOhm resistor in the same place behaves, and the same diode with its anode on ground behaves, so the fault is in how the diode sits between two driven nodes, not in the cell.

We left that junction out, with a note in the schematic. The deep n-well to substrate diode (ps2dn, 1500 um2, 160 um, vss to vhi) is kept. The missing junction is a reverse-biased 5 V diode of about 0.13 pF, so it changes neither the ramp nor the pulse timing noticeably, but its leakage is missing from the sleep current at ff_hot. Seen with the ls_top testbench at tt.
