.subckt cml_div2 clk_p clk_n out_p out_n ibias vb_tap rst vdd vss

* tank taps
xc_clkp clk_p cp sky130_fd_pr__cap_mim_m3_1 w=12 l=12 ; 300 ff, eight times the clock gates
xc_clkn clk_n cn sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xr_cp cp vb_tap vss sky130_fd_pr__res_high_po_0p35 l=28.5 ; 29 kohm high_po, light on the tank
xr_cn cn vb_tap vss sky130_fd_pr__res_high_po_0p35 l=28.5

* bias
xm_ref ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 25 ua diode
xm_copy nb ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1:1 copy
xm_nb nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; tail reference
xm_tail_m tail_m nb vss vss sky130_fd_pr__nfet_01v8 w=56 l=0.35 ad=16.24 as=16.24 pd=112.58 ps=112.58 ; x28, about 0.78 ma a latch at tt
xm_tail_s tail_s nb vss vss sky130_fd_pr__nfet_01v8 w=56 l=0.35 ad=16.24 as=16.24 pd=112.58 ps=112.58

* clock pairs
xm_ck_mt track_m cp tail_m vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; lvt and wide, so the tail keeps about 0.2 v at ss_hot
xm_ck_mh hold_m cn tail_m vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm_ck_st track_s cn tail_s vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm_ck_sh hold_s cp tail_s vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* master latch, fed from the inverted slave
xm_d_mp m_p out_n track_m vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; steers the whole tail with the other latch's 0.65 v swing
xm_d_mn m_n out_p track_m vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm_h_mp m_p m_n hold_m vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; hold gain above 1 at ss_hot
xm_h_mn m_n m_p hold_m vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* slave latch
xm_d_sp out_p m_p track_s vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm_d_sn out_n m_n track_s vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm_h_sp out_p out_n hold_s vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_h_sn out_n out_p hold_s vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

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
xm_rst m_p rst vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; a few hundred ohm on, well under the load
xm_rst_dummy m_n vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; loads m_n like m_p

.ends cml_div2
