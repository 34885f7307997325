.subckt cap_bank a b band0 band1 band2 vdd vss

* decode
xn_g0 g0 band0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter, drives only the gate
xp_g0 g0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice n for a balanced edge
xn_h0 h0 g0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, feeds only the bias resistors
xp_h0 h0 g0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice n
xn_g1 g1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xp_g1 g1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice n
xn_h1 h1 g1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xp_h1 h1 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice n
xn_g2 g2 band2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xp_g2 g2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice n
xn_h2 h2 g2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xp_h2 h2 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice n

* fixed part, differential
xcf a b sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 $ places band 7 at the top of the plan

* bit 0, one unit
xc0a a x0 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit sets the 80 mhz band step
xc0b b y0 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit
xs0 x0 g0 y0 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 40 um, 20 um left the switched q at 14 at ss_hot
* the bias feeds are high_po strips: the body of the kit's xhigh_po is a voltage-dependent
* expression that took half of an oscillator deck's time (design note on bias feed resistors)
xr0x x0 h0 vss sky130_fd_pr__res_high_po_0p35 l=73 $ 74 kohm, far above the unit's reactance
xr0x_down x0 vss vss sky130_fd_pr__res_high_po_0p35 l=73 $ equal, so an off switch sits at vdd/2
xr0y y0 h0 vss sky130_fd_pr__res_high_po_0p35 l=73 $ as bit 0
xr0y_down y0 vss vss sky130_fd_pr__res_high_po_0p35 l=73 $ as bit 0

* bit 1, two units
xc1a1 a x1 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit
xc1a2 a x1 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit
xc1b1 b y1 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit
xc1b2 b y1 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit
xs1 x1 g1 y1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=16 mult=16 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ two bit-0 switches
xr1x x1 h1 vss sky130_fd_pr__res_high_po_0p35 l=73 $ as bit 0
xr1x_down x1 vss vss sky130_fd_pr__res_high_po_0p35 l=73 $ as bit 0
xr1y y1 h1 vss sky130_fd_pr__res_high_po_0p35 l=73 $ as bit 0
xr1y_down y1 vss vss sky130_fd_pr__res_high_po_0p35 l=73 $ as bit 0

* bit 2, four units
xc2a1 a x2 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit
xc2a2 a x2 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit
xc2a3 a x2 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit
xc2a4 a x2 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit
xc2b1 b y2 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit
xc2b2 b y2 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit
xc2b3 b y2 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit
xc2b4 b y2 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ unit
xs2 x2 g2 y2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=32 mult=32 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ four bit-0 switches
xr2x x2 h2 vss sky130_fd_pr__res_high_po_0p35 l=73 $ as bit 0
xr2x_down x2 vss vss sky130_fd_pr__res_high_po_0p35 l=73 $ as bit 0
xr2y y2 h2 vss sky130_fd_pr__res_high_po_0p35 l=73 $ as bit 0
xr2y_down y2 vss vss sky130_fd_pr__res_high_po_0p35 l=73 $ as bit 0

* estimated wire loads, bottom plates included
cw_x0 x0 vss 4f
cw_y0 y0 vss 4f
cw_x1 x1 vss 8f
cw_y1 y1 vss 8f
cw_x2 x2 vss 16f
cw_y2 y2 vss 16f
cw_a a vss 6f
cw_b b vss 6f
.ends cap_bank
