.subckt pfd ref fb up upb dn dnb pwin vdd vss

* phase-frequency detector
xflop_up ref vdd reset_b vss vss vdd vdd up_q sky130_fd_sc_hd__dfrtp_1
xflop_dn fb vdd reset_b vss vss vdd vdd dn_q sky130_fd_sc_hd__dfrtp_1
xboth up_q dn_q vss vss vdd vdd both_b sky130_fd_sc_hd__nand2_1

* reset delay
* two inverters keep reset_b low after q has fallen, so both kit flip-flops
* see a full reset pulse even when one of them clears first
xdelay1 both_b vss vss vdd vdd reset_n1 sky130_fd_sc_hd__inv_1
xdelay2 reset_n1 vss vss vdd vdd reset_b sky130_fd_sc_hd__inv_1

* complementary up outputs
xup1 up_q vss vss vdd vdd up_n1 sky130_fd_sc_hd__inv_1
xup2 up_n1 vss vss vdd vdd up sky130_fd_sc_hd__inv_2
xupn_tgn up_q vdd up_t vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ always-on gate, matches the delay of xup1
xupn_tgp up_q vss up_t vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ same as xupn_tgn
xupn up_t vss vss vdd vdd upb sky130_fd_sc_hd__inv_2

* complementary down outputs
xdn1 dn_q vss vss vdd vdd dn_n1 sky130_fd_sc_hd__inv_1
xdn2 dn_n1 vss vss vdd vdd dn sky130_fd_sc_hd__inv_2
xdnn_tgn dn_q vdd dn_t vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ always-on gate, matches the delay of xdn1
xdnn_tgp dn_q vss dn_t vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ same as xdnn_tgn
xdnn dn_t vss vss vdd vdd dnb sky130_fd_sc_hd__inv_2

* lock window
* up_q is sampled 1.8 ns after ref and dn_q 1.8 ns after fb (about 1 ns of error once
* the reset path is counted), so every comparison rewrites its flag and no short
* pulse has to pass a delay line. clkdlybuf4s50 is used because dlygate4sd3 holds an
* nfet (w 0.42, l 0.5) whose model fails its parameter check at ss and 125 c
xwin_ref1 ref vss vss vdd vdd ref_d1 sky130_fd_sc_hd__clkdlybuf4s50_1
xwin_ref2 ref_d1 vss vss vdd vdd ref_d2 sky130_fd_sc_hd__clkdlybuf4s50_1
xwin_ref3 ref_d2 vss vss vdd vdd ref_d3 sky130_fd_sc_hd__clkdlybuf4s50_1
xwin_ref4 ref_d3 vss vss vdd vdd ref_d4 sky130_fd_sc_hd__clkdlybuf4s50_1
xwin_ref5 ref_d4 vss vss vdd vdd ref_win sky130_fd_sc_hd__dlygate4sd1_1
xwin_fb1 fb vss vss vdd vdd fb_d1 sky130_fd_sc_hd__clkdlybuf4s50_1
xwin_fb2 fb_d1 vss vss vdd vdd fb_d2 sky130_fd_sc_hd__clkdlybuf4s50_1
xwin_fb3 fb_d2 vss vss vdd vdd fb_d3 sky130_fd_sc_hd__clkdlybuf4s50_1
xwin_fb4 fb_d3 vss vss vdd vdd fb_d4 sky130_fd_sc_hd__clkdlybuf4s50_1
xwin_fb5 fb_d4 vss vss vdd vdd fb_win sky130_fd_sc_hd__dlygate4sd1_1
xlate ref_win up_q vdd vss vss vdd vdd late sky130_fd_sc_hd__dfrtp_1
xearly fb_win dn_q vdd vss vss vdd vdd early sky130_fd_sc_hd__dfrtp_1
xwide late early vss vss vdd vdd wide sky130_fd_sc_hd__or2_1
xflag ref wide vdd vss vss vdd vdd pwin sky130_fd_sc_hd__dfrtp_1

* fb clock load
* a copy of xflag on fb, so ref and fb each clock three flip-flops and reach the
* detector's flip-flops at the same time
xflag_fb fb wide vdd vss vss vdd vdd pwin_fb sky130_fd_sc_hd__dfrtp_1

* estimated wire loads
cw_reset reset_b vss 3f
cw_up_q up_q vss 2f
cw_dn_q dn_q vss 2f
cw_up up vss 4f
cw_upb upb vss 4f
cw_dn dn vss 4f
cw_dnb dnb vss 4f
cw_pwin pwin vss 5f
cw_pwin_fb pwin_fb vss 5f
.ends pfd
