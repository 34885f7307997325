.subckt cml2cmos in_p in_n out ibias vb_tap vdd vss

* tank taps
xc_inp in_p gp sky130_fd_pr__cap_mim_m3_1 w=8 l=8 ; 133 ff, ten times the pair's gate
xc_inn in_n gn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xr_gp gp vb_tap vss sky130_fd_pr__res_xhigh_po_0p35 l=4 ; about 25 kohm, light on the tank
xr_gn gn vb_tap vss sky130_fd_pr__res_xhigh_po_0p35 l=4

* bias
xm_ref ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 25 ua diode
xm_copy nb ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1:1 copy
xm_nb nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; tail reference
xm_tail tail nb vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; x20, 0.5 ma

* input pair
xm_inp xb gp tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; lvt, so the tail keeps 0.2 v under vb_tap
xm_inn x gn tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr_xb1 vdd xb vss sky130_fd_pr__res_high_po_0p35 l=2 ; two strips, 1.5 kohm, 0.75 v swing
xr_xb2 vdd xb vss sky130_fd_pr__res_high_po_0p35 l=2
xr_x1 vdd x vss sky130_fd_pr__res_high_po_0p35 l=2
xr_x2 vdd x vss sky130_fd_pr__res_high_po_0p35 l=2

* self-biased inverters
* the inverter sits at its own threshold behind a coupling capacitor, so the duty does not
* follow the pair's common mode. lvt devices keep its gain at ss and -40 c, where the
* standard pfet is nearly off at mid-rail.
xc_x x g1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8 ; 133 ff, ten times the inverter's gate
xc_xb xb g1b sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xr_f z g1 vss sky130_fd_pr__res_xhigh_po_0p35 l=2 ; 15 kohm, settles in about 2 ns
xr_fb zb g1b vss sky130_fd_pr__res_xhigh_po_0p35 l=2
xm_n1 z g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; gain about 2 at 4 ghz
xm_p1 z g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; threshold at the driver's
xm_n1b zb g1b vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; loads xb like x
xm_p1b zb g1b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output driver, the same devices as the first inverter
xm_n2 out z vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; fanout under 2 into clkinv_4 and 30 ff
xm_p2 out z vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; the first inverter's ratio, so both thresholds track

* wire loads
cw_gp gp vss 2f
cw_gn gn vss 2f
cw_x x vss 1f
cw_xb xb vss 1f
cw_g1 g1 vss 1f
cw_g1b g1b vss 1f
cw_z z vss 1f
cw_zb zb vss 1f
cw_out out vss 2f

.ends cml2cmos
