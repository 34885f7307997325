.subckt cml2cmos_trial in_p in_n out ibias vb_tap vdd vss

* tank taps
xc_inp in_p gp sky130_fd_pr__cap_mim_m3_1 w=8 l=8 ; 133 ff, five times the pair's gate
xc_inn in_n gn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xr_gp gp vb_tap vss sky130_fd_pr__res_high_po_0p35 l=13.6 ; 15 kohm high_po, settles the tap in 2.5 ns and still light on the tank
xr_gn gn vb_tap vss sky130_fd_pr__res_high_po_0p35 l=13.6

* bias
* the tail current moves the pair's output waveform and with it the delay, so the
* mirror is long-channel: 2 um devices here gave 0.65 ps of delay sigma at ss_hot
xm_ref ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 25 ua diode
xm_copy nb ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1:1 copy
xm_nb nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; tail reference
xm_tail tail nb vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 ; x20, 0.5 ma

* input pair
xm_inp s0b gp tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; lvt for tail headroom, 16 um for offset
xm_inn s0 gn tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xr_s0b1 vdd s0b vss sky130_fd_pr__res_high_po_0p35 l=2 ; two strips, 1.5 kohm
xr_s0b2 vdd s0b vss sky130_fd_pr__res_high_po_0p35 l=2
xr_s01 vdd s0 vss sky130_fd_pr__res_high_po_0p35 l=2
xr_s02 vdd s0 vss sky130_fd_pr__res_high_po_0p35 l=2

* self-biased inverter
* one ac-coupled stage held at its own threshold feeds the driver, as in cml2cmos.
* the s0b side carries gates only, so it loads the pair like the used side
* without switching current of its own; that current goes to a wider chain.
xc_1 s0 g1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8 ; 133 ff, five times the gate
xr_1 s1 g1 vss sky130_fd_pr__res_high_po_0p35 l=13.6 ; 15 kohm high_po
xm_1n s1 g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; fanout 1.8 into the driver
xm_1p s1 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 ; short pfet, ratio 3
xc_1b s0b g1b sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xr_1b vb_tap g1b vss sky130_fd_pr__res_high_po_0p35 l=13.6 ; holds the dummy gates near the used stage's level
xm_1bn vss g1b vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; gate load matching xm_1n
xm_1bp vdd g1b vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 ; gate load matching xm_1p

* output driver
xc_3 s1 g3 sky130_fd_pr__cap_mim_m3_1 w=14 l=14 ; 400 ff
xr_3 out g3 vss sky130_fd_pr__res_high_po_0p35 l=13.6
xm_3n out g3 vss vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; 1.5 times cml2cmos's driver for a steeper edge
xm_3p out g3 vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58 ; ratio 4, the rising edge is the one read

* wire loads, mim bottom plates included
cw_gp gp vss 2f
cw_gn gn vss 2f
cw_s0 s0 vss 2f
cw_s0b s0b vss 2f
cw_g1 g1 vss 2f
cw_g1b g1b vss 2f
cw_s1 s1 vss 2f
cw_g3 g3 vss 3f
cw_out out vss 2f

.ends cml2cmos_trial
