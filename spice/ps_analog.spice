* plate-swing analog upper level

.subckt ps_analog clk rst_n en fire ready outa outb vdd vss v9 v7 v4 v5 v2
+ gclk wake seq_a_hi_set seq_a_hi_clr seq_a_lo_set seq_a_lo_clr seq_b_hi_on seq_b_lo_on
+ seq_bias_en seq_ready seq_wake_clear

* CLOCK GATE AND WAKE LATCH
* The latch is an a21o with its output fed back: wake = set | (wake & keep), so set wins.
xset en rst_n vss vss vdd vdd wake_set sky130_fd_sc_hd__nand2b_1
xlatch wake keep wake_set vss vss vdd vdd wake sky130_fd_sc_hd__a21o_1
xgate clk wake vss vss vdd vdd gclk sky130_fd_sc_hd__and2_1
cw_gclk gclk vss 40f
cw_wake wake vss 10f

* SEQUENCER OUTPUT BUFFERS
xb_a_hi_set seq_a_hi_set vss vss vdd vdd a_hi_set sky130_fd_sc_hd__buf_2
xb_a_hi_clr seq_a_hi_clr vss vss vdd vdd a_hi_clr sky130_fd_sc_hd__buf_2
xb_a_lo_set seq_a_lo_set vss vss vdd vdd a_lo_set sky130_fd_sc_hd__buf_2
xb_a_lo_clr seq_a_lo_clr vss vss vdd vdd a_lo_clr sky130_fd_sc_hd__buf_2
xb_b_hi_on seq_b_hi_on vss vss vdd vdd b_hi_on sky130_fd_sc_hd__buf_2
xb_b_lo_on seq_b_lo_on vss vss vdd vdd b_lo_on sky130_fd_sc_hd__buf_2
xb_bias_en seq_bias_en vss vss vdd vdd bias_en sky130_fd_sc_hd__buf_2
xb_ready seq_ready vss vss vdd vdd ready sky130_fd_sc_hd__buf_2
* wake_clear is low in reset, so the clear is inverted here.
xb_keep seq_wake_clear vss vss vdd vdd keep sky130_fd_sc_hd__inv_2
cw_a_hi_set a_hi_set vss 15f
cw_a_hi_clr a_hi_clr vss 15f
cw_a_lo_set a_lo_set vss 15f
cw_a_lo_clr a_lo_clr vss 15f
cw_b_hi_on b_hi_on vss 15f
cw_b_lo_on b_lo_on vss 15f
cw_bias_en bias_en vss 10f

* BIAS
xbias bias_en iref0 iref1 vdd vss ps_bias
cw_iref0 iref0 vss 20f
cw_iref1 iref1 vss 20f

* SIDE A
xls_a_hi a_hi_set a_hi_clr iref0 v9 gate_a_hi v9 v4 vdd vss ps_ls_top
xls_a_lo a_lo_set a_lo_clr iref1 v4 gate_a_lo v9 v4 vdd vss ps_ls_top
cw_gate_a_hi gate_a_hi vss 60f
cw_gate_a_lo gate_a_lo vss 60f
* Deep n-well of each top shifter to substrate, with the drawn area and perimeter.
* Magic's extraction gives no device for this junction, so it is kept at this level.
xdnw_a_hi vss v9 sky130_fd_pr__model__parasitic__diode_ps2dn area=2345 perim=194
xdnw_a_lo vss v9 sky130_fd_pr__model__parasitic__diode_ps2dn area=2345 perim=194
* P-well (vlo, v4) to deep n-well (vhi, v9) of each top shifter, with the drawn p-well area
* and perimeter. The kit's pw2dn scales rs for an area in m2, which stops the transient, so
* this is the kit model with rs and ik rescaled (build/models/ps_junctions.spice, written by
* spice/junctions.py).
xpw_a_hi v4 v9 ps_diode_pw2dn area=1258 perim=143.5
xpw_a_lo v4 v9 ps_diode_pw2dn area=1258 perim=143.5
xsw_a gate_a_hi gate_a_lo outa strap_a_hi strap_a_lo v7 v9 vss ps_sw_a

* SIDE B
xls_b_hi b_hi_on gate_b_hi v5 vdd vss ps_ls_bot
xls_b_lo b_lo_on gate_b_lo v5 vdd vss ps_ls_bot
cw_gate_b_hi gate_b_hi vss 60f
cw_gate_b_lo gate_b_lo vss 60f
xsw_b gate_b_hi gate_b_lo outb strap_b_hi strap_b_lo vss vss ps_sw_b

* RAIL STRAPS
* Benches read each switch current through these straps, whose names survive
* the extraction of the leaves.
rstrap_a_hi v9 strap_a_hi sky130_fd_pr__res_generic_m4 w=20 l=30
rstrap_a_lo strap_a_lo v7 sky130_fd_pr__res_generic_m4 w=20 l=30
rstrap_b_hi v2 strap_b_hi sky130_fd_pr__res_generic_m4 w=20 l=30
rstrap_b_lo strap_b_lo vss sky130_fd_pr__res_generic_m4 w=20 l=30

* DECOUPLING
* No kit capacitor holds 9 V, so the rails are decoupled as a chain between neighbours, each
* capacitor inside its rating at the top of every supply range (MIM 5.0 V and VPP 5.5 V between
* plates, a 5 V gate 5.5 V). MIM units are 30 um by 30 um, 1.82 pF each at tt. Each pair of MIM
* stacks on one footprint, cap2m (m3_2) over capm (m3_1), with the shared met4 plate on v7 or v2,
* and the MOS and VPP capacitors lie under the MIM. The floating supply v9 - v4 is held through v7.
* Worst voltage beside each, from the burst at ff_cold (commit 8b217c4).
xc_v9_v7 v9 v7 sky130_fd_pr__cap_mim_m3_2 W=30 L=30 m=110                  $ 200 pF, 2.19 V
xc_v7_v4 v7 v4 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=110                  $ 200 pF, 3.25 V
* v9's return to ground runs through the chain, so v4 - vss is the dense 5 V MOS capacitor,
* in inversion from its gate on v4. v4 never exceeds 4.7 V at the top of the ranges.
xc_v4 vss v4 vss vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1 m=1000    $ 290 pF, 4.28 V
* v5 - v2 is kept small, because v2 takes back the transducer's charge while B_HI holds outb,
* and a large capacitor drags v5 and the bottom shifters' gates up with it.
xc_v5_v2 v5 v2 sky130_fd_pr__cap_mim_m3_2 W=30 L=30 m=11                   $ 20 pF, 3.33 V
xc_v2 v2 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=82                     $ 150 pF, 2.23 V
xc_v5 v5 vss vss sky130_fd_pr__cap_vpp_11p5x11p7_l1m1m2_noshield m=555     $ 52 pF, 5.31 V
xc_vdd vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=11                   $ 20 pF, 1.98 V

* OUTPUT WIRING
cw_outa outa vss 250f
cw_outb outb vss 250f

.ends ps_analog
