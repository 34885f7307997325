.subckt qvco_core t_p t_n c_p c_n vctrl band0 band1 band2 vb_var0 vb_var1 vb_var2 tail_gate vdd vss

* tail
xc_tail tail vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ about 0.8 pf, holds the tail through the second harmonic
xm_tail tail tail_gate vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 m=70 mult=70 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 3.5 ma at 0.2 v saturation voltage, long channel for output resistance

* switch pair
xm_sw_p s_p t_n tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=12 mult=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 48 um, overdrive about 0.25 v at ss_hot for start-up in band 0
xm_sw_n s_n t_p tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=12 mult=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as its pair

* coupling pair
xm_cp_p t_p c_p s_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=40 mult=40 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low vt and 160 um keep vgs below the switch's vt, so the switch is not in deep triode
xm_cp_n t_n c_n s_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=40 mult=40 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as its pair

* bank
xbank t_p t_n band0 band1 band2 vdd vss cap_bank

* varactor, p side
xc_var0_p t_p g0_p sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ about twice the section's largest capacitance
xv_var0_p g0_p vctrl vss sky130_fd_pr__cap_var_lvt w=3 l=0.18 vm=62 $ shortest channel for q, 62 fingers give the reach at the window's ends
xr_var0_p g0_p vb_var0 vss sky130_fd_pr__res_high_po_0p35 l=28.5 $ 29 kohm high_po, a light load on the tank
xc_var1_p t_p g1_p sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ about twice the section's largest capacitance
xv_var1_p g1_p vctrl vss sky130_fd_pr__cap_var_lvt w=3 l=0.18 vm=62 $ shortest channel for q, 62 fingers give the reach at the window's ends
xr_var1_p g1_p vb_var1 vss sky130_fd_pr__res_high_po_0p35 l=28.5 $ as var0
xc_var2_p t_p g2_p sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ about twice the section's largest capacitance
xv_var2_p g2_p vctrl vss sky130_fd_pr__cap_var_lvt w=3 l=0.18 vm=62 $ shortest channel for q, 62 fingers give the reach at the window's ends
xr_var2_p g2_p vb_var2 vss sky130_fd_pr__res_high_po_0p35 l=28.5 $ as var0

* varactor, n side
xc_var0_n t_n g0_n sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ about twice the section's largest capacitance
xv_var0_n g0_n vctrl vss sky130_fd_pr__cap_var_lvt w=3 l=0.18 vm=62 $ shortest channel for q, 62 fingers give the reach at the window's ends
xr_var0_n g0_n vb_var0 vss sky130_fd_pr__res_high_po_0p35 l=28.5 $ as var0
xc_var1_n t_n g1_n sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ about twice the section's largest capacitance
xv_var1_n g1_n vctrl vss sky130_fd_pr__cap_var_lvt w=3 l=0.18 vm=62 $ shortest channel for q, 62 fingers give the reach at the window's ends
xr_var1_n g1_n vb_var1 vss sky130_fd_pr__res_high_po_0p35 l=28.5 $ as var0
xc_var2_n t_n g2_n sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ about twice the section's largest capacitance
xv_var2_n g2_n vctrl vss sky130_fd_pr__cap_var_lvt w=3 l=0.18 vm=62 $ shortest channel for q, 62 fingers give the reach at the window's ends
xr_var2_n g2_n vb_var2 vss sky130_fd_pr__res_high_po_0p35 l=28.5 $ as var0

* estimated wire loads
cw_t_p t_p vss 10f
cw_t_n t_n vss 10f
cw_s_p s_p vss 3f
cw_s_n s_n vss 3f
cw_tail tail vss 6f
cw_g0_p g0_p vss 12f
cw_g1_p g1_p vss 12f
cw_g2_p g2_p vss 12f
cw_g0_n g0_n vss 12f
cw_g1_n g1_n vss 12f
cw_g2_n g2_n vss 12f
.ends qvco_core
