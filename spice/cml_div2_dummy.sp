.subckt cml_div2_dummy clk_p clk_n ibias vb_tap vdd vss

* tank taps
xc_clkp clk_p cp sky130_fd_pr__cap_mim_m3_1 w=12 l=12 ; 300 ff, eight times the clock gates
xc_clkn clk_n cn sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xr_cp cp vb_tap vss sky130_fd_pr__res_xhigh_po_0p35 l=4 ; about 25 kohm, light on the tank
xr_cn cn vb_tap vss sky130_fd_pr__res_xhigh_po_0p35 l=4

* bias
xm_ref ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 25 ua diode
xm_copy nb ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1:1 copy
xm_nb nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; tail reference
xm_tail_m tail_m nb vss vss sky130_fd_pr__nfet_01v8 w=56 l=0.35 ad=16.24 as=16.24 pd=112.58 ps=112.58 ; x28, about 0.78 ma a latch at tt
xm_tail_s tail_s nb vss vss sky130_fd_pr__nfet_01v8 w=56 l=0.35 ad=16.24 as=16.24 pd=112.58 ps=112.58

* clock pairs
xm_ck_mt vdd cp tail_m vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; same as the divider's, drains at vdd
xm_ck_mh vdd cn tail_m vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm_ck_st vdd cn tail_s vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm_ck_sh vdd cp tail_s vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* the divider's clock drains swing and add miller charge, so a lossy gate capacitor stands in for it
xr_trim_p cp trim_p vss sky130_fd_pr__res_high_po_0p35 l=1 ; 2 kohm, matches the divider's loss
xm_trim_p vss trim_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches the divider's input capacitance
xr_trim_n cn trim_n vss sky130_fd_pr__res_high_po_0p35 l=1
xm_trim_n vss trim_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads
cw_cp cp vss 3f
cw_cn cn vss 3f

.ends cml_div2_dummy
