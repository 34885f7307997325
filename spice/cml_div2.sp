.subckt cml_div2 clk_p clk_n out_p out_n ibias vb_tap rst vdd vss

* tank taps
xc_clkp clk_p cp sky130_fd_pr__cap_mim_m3_1 w=12 l=12 ; 300 ff, eight times the clock gates
xc_clkn clk_n cn sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xr_cp cp vb_tap vss sky130_fd_pr__res_high_po_0p35 l=28.5 ; 29 kohm high_po, light on the tank
xr_cn cn vb_tap vss sky130_fd_pr__res_high_po_0p35 l=28.5

* bias
* each device is written in the fingers that the layout draws, because the kit bins its
* models by finger width: one 56 um tail drew 18 % more current than 28 fingers of 2 um
xm_ref ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=2 mult=2 ad=0.2 as=0.2 pd=1.4 ps=1.4 ; 25 ua diode
xm_copy nb ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=2 mult=2 ad=0.2 as=0.2 pd=1.4 ps=1.4 ; 1:1 copy
xm_nb nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.4 as=0.4 pd=2.4 ps=2.4 ; tail reference
xm_tail_m tail_m nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.35 m=28 mult=28 ad=0.4 as=0.4 pd=2.4 ps=2.4 ; x28, about 0.66 ma a latch at tt
xm_tail_s tail_s nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.35 m=28 mult=28 ad=0.4 as=0.4 pd=2.4 ps=2.4

* clock pairs
xm_ck_mt track_m cp tail_m vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 m=4 mult=4 ad=0.6 as=0.6 pd=3.4 ps=3.4 ; lvt and wide, so the tail keeps about 0.2 v at ss_hot
xm_ck_mh hold_m cn tail_m vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 m=4 mult=4 ad=0.6 as=0.6 pd=3.4 ps=3.4
xm_ck_st track_s cn tail_s vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 m=4 mult=4 ad=0.6 as=0.6 pd=3.4 ps=3.4
xm_ck_sh hold_s cp tail_s vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 m=4 mult=4 ad=0.6 as=0.6 pd=3.4 ps=3.4

* master latch, fed from the inverted slave
xm_d_mp m_p out_n track_m vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=4 mult=4 ad=0.3 as=0.3 pd=1.9 ps=1.9 ; steers the whole tail with the other latch's 0.65 v swing
xm_d_mn m_n out_p track_m vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=4 mult=4 ad=0.3 as=0.3 pd=1.9 ps=1.9
xm_h_mp m_p m_n hold_m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4 mult=4 ad=0.4 as=0.4 pd=2.4 ps=2.4 ; hold gain above 1 at ss_hot
xm_h_mn m_n m_p hold_m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4 mult=4 ad=0.4 as=0.4 pd=2.4 ps=2.4

* slave latch
xm_d_sp out_p m_p track_s vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=4 mult=4 ad=0.3 as=0.3 pd=1.9 ps=1.9
xm_d_sn out_n m_n track_s vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=4 mult=4 ad=0.3 as=0.3 pd=1.9 ps=1.9
xm_h_sp out_p out_n hold_s vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4 mult=4 ad=0.4 as=0.4 pd=2.4 ps=2.4
xm_h_sn out_n out_p hold_s vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4 mult=4 ad=0.4 as=0.4 pd=2.4 ps=2.4

* loads
xr_m_p1 vdd m_p vss sky130_fd_pr__res_high_po_0p35 l=1.6 ; three strips, about 850 ohm, 0.65 v swing
xr_m_p2 vdd m_p vss sky130_fd_pr__res_high_po_0p35 l=1.6
xr_m_p3 vdd m_p vss sky130_fd_pr__res_high_po_0p35 l=1.6
xr_m_n1 vdd m_n vss sky130_fd_pr__res_high_po_0p35 l=1.6
xr_m_n2 vdd m_n vss sky130_fd_pr__res_high_po_0p35 l=1.6
xr_m_n3 vdd m_n vss sky130_fd_pr__res_high_po_0p35 l=1.6
xr_out_p1 vdd out_p vss sky130_fd_pr__res_high_po_0p35 l=1.6
xr_out_p2 vdd out_p vss sky130_fd_pr__res_high_po_0p35 l=1.6
xr_out_p3 vdd out_p vss sky130_fd_pr__res_high_po_0p35 l=1.6
xr_out_n1 vdd out_n vss sky130_fd_pr__res_high_po_0p35 l=1.6
xr_out_n2 vdd out_n vss sky130_fd_pr__res_high_po_0p35 l=1.6
xr_out_n3 vdd out_n vss sky130_fd_pr__res_high_po_0p35 l=1.6

* reset holds m_p low, so out_p settles high
xm_rst m_p rst vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.4 as=0.4 pd=2.4 ps=2.4 ; a few hundred ohm on, well under the load
xm_rst_dummy m_n vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.4 as=0.4 pd=2.4 ps=2.4 ; loads m_n like m_p

.ends cml_div2
