# ps_ls_top layout: deep n-well junction in LVS

The schematic carried the deep n-well to substrate junction as a kit diode (sky130_fd_pr__model__parasitic__diode_ps2dn, 1500 um2, 160 um) from vss to vhi. The first LVS of the drawn cell in the drawn-core configuration failed with that diode present in the schematic and absent from the layout.

Magic's sky130 extraction gives this device only under the photodiode marker layer. A drawn deep n-well gives no device, only area capacitance to the substrate, and sign-off LVS has no way to leave one device class out of the comparison.

We removed the diode from the schematic and put the junction, with the drawn area (2345 um2) and perimeter (194 um), on both top shifters in the analog upper level (spice/ps_analog.spice), so the macro testbenches keep its leakage and capacitance. The block testbenches drive vhi from a source, where the diode changes no figure. LVS of ps_ls_top now matches 37 devices and 9 ports.
