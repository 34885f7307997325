.subckt qorder i_p i_n q_p q_n order vb_tap vdd vss

* clock taps at vb_tap
xc_ck_i_p i_p ck_i_p sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 ; about 40 fF, eight times the two clock gates
xc_ck_i_n i_n ck_i_n sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc_ck_q_p q_p ck_q_p sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc_ck_q_n q_n ck_q_n sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xr_ck_i_p ck_i_p vb_tap vss sky130_fd_pr__res_high_po_0p35 l=28.5 ; 29 kohm high_po, light on the tank
xr_ck_i_n ck_i_n vb_tap vss sky130_fd_pr__res_high_po_0p35 l=28.5
xr_ck_q_p ck_q_p vb_tap vss sky130_fd_pr__res_high_po_0p35 l=28.5
xr_ck_q_n ck_q_n vb_tap vss sky130_fd_pr__res_high_po_0p35 l=28.5

* data taps at vb_data
* every tank node carries one clock tap and one data tap, so the i and q tanks see the same load
xc_dt_i_p i_p dt_i_p sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 ; as the clock taps
xc_dt_i_n i_n dt_i_n sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc_dt_q_p q_p dt_q_p sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc_dt_q_n q_n dt_q_n sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xr_dt_i_p dt_i_p vb_data vss sky130_fd_pr__res_high_po_0p35 l=28.5
xr_dt_i_n dt_i_n vb_data vss sky130_fd_pr__res_high_po_0p35 l=28.5
xr_dt_q_p dt_q_p vb_data vss sky130_fd_pr__res_high_po_0p35 l=28.5
xr_dt_q_n dt_q_n vb_data vss sky130_fd_pr__res_high_po_0p35 l=28.5

* reference
* vb_tap falls to vss when the bias cell is disabled, and xm_en then turns the detector off with it
xm_pg pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 8 uA diode at tt, lvt so the resistor sets the current
xr_ref pg ren vss sky130_fd_pr__res_xhigh_po_0p35 l=18 ; about 130 kohm
xm_en ren vb_tap vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; triode, about 10 mV
xm_copy nb pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1:1
xm_nb nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit sink
xc_nb nb vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 ; keeps the tails' kick off the mirror

* data tap bias, about one latch swing below vdd
xr_data vdd vb_data vss sky130_fd_pr__res_xhigh_po_0p35 l=6 ; about 45 kohm, 0.38 V at tt
xm_data vb_data nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one unit
xc_data vb_data vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 ; holds vb_data against the four taps

* tails, 45 uA a latch at tt
xm_tail_am tail_am nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=6 mult=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; six units, 45 uA a latch
xm_tail_as tail_as nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=6 mult=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; six units, 45 uA a latch
xm_tail_bm tail_bm nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=6 mult=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; six units, 45 uA a latch
xm_tail_bs tail_bs nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=6 mult=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; six units, 45 uA a latch

* flop a, clocked by i, samples q at the rising i crossing
xm_ck_amt track_am ck_i_n tail_am vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lvt, the tail keeps its headroom under vb_tap
xm_ck_amh hold_am ck_i_p tail_am vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_d_amp am_n dt_q_n track_am vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_d_amn am_p dt_q_p track_am vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_h_amp am_n am_p hold_am vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_h_amn am_p am_n hold_am vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr_am_p vdd am_p vss sky130_fd_pr__res_high_po_0p35 l=5.2 ; about 6 kohm, 0.27 V swing
xr_am_n vdd am_n vss sky130_fd_pr__res_high_po_0p35 l=5.2

xm_ck_ast track_as ck_i_p tail_as vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_ck_ash hold_as ck_i_n tail_as vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_d_asp a_n am_p track_as vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_d_asn a_p am_n track_as vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_h_asp a_n a_p hold_as vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_h_asn a_p a_n hold_as vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr_a_p slave_top a_p vss sky130_fd_pr__res_high_po_0p35 l=5.2
xr_a_n slave_top a_n vss sky130_fd_pr__res_high_po_0p35 l=5.2

* flop b, clocked by q, samples i at the rising q crossing
xm_ck_bmt track_bm ck_q_n tail_bm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_ck_bmh hold_bm ck_q_p tail_bm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_d_bmp bm_n dt_i_p track_bm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_d_bmn bm_p dt_i_n track_bm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_h_bmp bm_n bm_p hold_bm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_h_bmn bm_p bm_n hold_bm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr_bm_p vdd bm_p vss sky130_fd_pr__res_high_po_0p35 l=5.2
xr_bm_n vdd bm_n vss sky130_fd_pr__res_high_po_0p35 l=5.2

xm_ck_bst track_bs ck_q_p tail_bs vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_ck_bsh hold_bs ck_q_n tail_bs vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_d_bsp b_n bm_p track_bs vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_d_bsn b_p bm_n track_bs vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_h_bsp b_n b_p hold_bs vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_h_bsn b_p b_n hold_bs vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr_b_p slave_top b_p vss sky130_fd_pr__res_high_po_0p35 l=5.2
xr_b_n slave_top b_n vss sky130_fd_pr__res_high_po_0p35 l=5.2

* both slaves hang from one resistor, which lowers their common mode into the comparator's input range
xr_shift vdd slave_top vss sky130_fd_pr__res_high_po_0p35 l=1.5 ; about 2.4 kohm, 0.22 V at tt

* comparator, both flops summed
xm_in_ap left a_p common vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_in_bp left b_p common vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_in_an right a_n common vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_in_bn right b_n common vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_tail_in common nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; two units
xm_load_l left left vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt, leaves the input pair its drain headroom
xm_load_r right left vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* second stage and output
xm_gain level right vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; several times the sink at the low input
xm_sink level nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one unit
xm_out_p order level vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the synchroniser's flop
xm_out_n order level vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wire loads
cw_ck_i_p ck_i_p vss 2f
cw_ck_i_n ck_i_n vss 2f
cw_ck_q_p ck_q_p vss 2f
cw_ck_q_n ck_q_n vss 2f
cw_dt_i_p dt_i_p vss 2f
cw_dt_i_n dt_i_n vss 2f
cw_dt_q_p dt_q_p vss 2f
cw_dt_q_n dt_q_n vss 2f
cw_am_p am_p vss 2f
cw_am_n am_n vss 2f
cw_bm_p bm_p vss 2f
cw_bm_n bm_n vss 2f
cw_a_p a_p vss 3f
cw_a_n a_n vss 3f
cw_b_p b_p vss 3f
cw_b_n b_n vss 3f
cw_pg pg vss 2f
cw_nb nb vss 5f
cw_vb_data vb_data vss 3f
cw_level level vss 1f
cw_order order vss 2f
.ends qorder
