plate-swing power gate of the sequencer, header and isolation in sleep

* SOURCES
* Each group has its own vdd source, so its current is read alone.
vbuf vdd_buf 0 {vdd}
viso vdd_iso 0 {vdd}
vthin vdd_thin 0 {vdd}
vthick vdd_thick 0 {vdd}
vdrive vdd_drive 0 {vdd}
von_thin vdd_on_thin 0 {vdd}
von_thick vdd_on_thick 0 {vdd}
vhigh high 0 {v5}

* OUTPUT BUFFERS AS TODAY
* In sleep every command is low but B_LO's, and the wake latch's inverter sees a low clear.
xb1 0 0 0 vdd_buf vdd_buf b1 sky130_fd_sc_hd__buf_2
xb2 0 0 0 vdd_buf vdd_buf b2 sky130_fd_sc_hd__buf_2
xb3 0 0 0 vdd_buf vdd_buf b3 sky130_fd_sc_hd__buf_2
xb4 0 0 0 vdd_buf vdd_buf b4 sky130_fd_sc_hd__buf_2
xb5 0 0 0 vdd_buf vdd_buf b5 sky130_fd_sc_hd__buf_2
xb6 vdd_buf 0 0 vdd_buf vdd_buf b6 sky130_fd_sc_hd__buf_2
xb7 0 0 0 vdd_buf vdd_buf b7 sky130_fd_sc_hd__buf_2
xb8 0 0 0 vdd_buf vdd_buf b8 sky130_fd_sc_hd__buf_2
xb9 0 0 0 vdd_buf vdd_buf b9 sky130_fd_sc_hd__inv_2

* ISOLATION IN THEIR PLACE
* The collapsed domain leaves every input low, and the sleep input is the inverted wake latch.
xi1 0 vdd_iso 0 0 vdd_iso vdd_iso i1 sky130_fd_sc_hd__lpflow_inputiso0p_1
xi2 0 vdd_iso 0 0 vdd_iso vdd_iso i2 sky130_fd_sc_hd__lpflow_inputiso0p_1
xi3 0 vdd_iso 0 0 vdd_iso vdd_iso i3 sky130_fd_sc_hd__lpflow_inputiso0p_1
xi4 0 vdd_iso 0 0 vdd_iso vdd_iso i4 sky130_fd_sc_hd__lpflow_inputiso0p_1
xi5 0 vdd_iso 0 0 vdd_iso vdd_iso i5 sky130_fd_sc_hd__lpflow_inputiso0p_1
xi6 0 vdd_iso 0 0 vdd_iso vdd_iso i6 sky130_fd_sc_hd__lpflow_inputiso1p_1
xi7 0 vdd_iso 0 0 vdd_iso vdd_iso i7 sky130_fd_sc_hd__lpflow_inputiso0p_1
xi8 0 vdd_iso 0 0 vdd_iso vdd_iso i8 sky130_fd_sc_hd__lpflow_inputiso0p_1
xi9 0 vdd_iso 0 0 vdd_iso vdd_iso i9 sky130_fd_sc_hd__lpflow_inputiso1p_1

* HEADERS OFF
* 10 um each, drain on ground: the bound for a domain that has collapsed. The thin-oxide
* header's gate is on vdd. The thick-oxide one's is on v5, which needs a level shifter.
xthin vgnd_thin vdd_thin vdd_thin vdd_thin sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xthick vgnd_thick high vdd_thick vdd_thick sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
vgnd_thin vgnd_thin 0 0
vgnd_thick vgnd_thick 0 0

* HEADER DRIVER
* The wake latch low puts the header's gate on vdd.
xdrive 0 0 0 vdd_drive vdd_drive drive sky130_fd_sc_hd__inv_1

* HEADERS ON
* 1 mA drawn through each, to size the header for the domain's current.
xon_thin vr_thin 0 vdd_on_thin vdd_on_thin sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xon_thick vr_thick 0 vdd_on_thick vdd_on_thick sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
iload_thin vr_thin 0 1m
iload_thick vr_thick 0 1m

.control
* The first 200 ns are left out, so the means are of settled currents.
tran 1n 300n 200n
let buf_ua = -mean(i(vbuf)) * 1e6
let iso_ua = -mean(i(viso)) * 1e6
let header_thin_na_per_um = -mean(i(vthin)) * 1e9 / 10
let header_thick_na_per_um = -mean(i(vthick)) * 1e9 / 10
let drive_ua = -mean(i(vdrive)) * 1e6
let drop_thin_v = mean(v(vdd_on_thin) - v(vr_thin))
let drop_thick_v = mean(v(vdd_on_thick) - v(vr_thick))
print buf_ua iso_ua header_thin_na_per_um header_thick_na_per_um drive_ua drop_thin_v drop_thick_v
.endc
.end
