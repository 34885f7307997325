.subckt cml2cmos in_p in_n out ibias vb_tap vdd vss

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
* both inverters are ac-coupled and held at their own threshold by a feedback resistor.
* dc-coupled stages after a partial swing turned each threshold mismatch into
* delay (5.7 ps sigma), and their thresholds did not track across the corners.
* one wide stage feeds the driver straight from s0, because every further stage
* added 0.4 to 0.6 ps of delay sigma. the s0b side carries a matched dummy.
xc_1 s0 g1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8 ; 133 ff, seven times the gate
xr_1 s1 g1 vss sky130_fd_pr__res_high_po_0p35 l=13.6 ; 15 kohm high_po
xm_1n s1 g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; wide for matching, fanout 1.3 into the driver
xm_1p s1 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=13.5 l=0.15 ad=3.915 as=3.915 pd=27.58 ps=27.58 ; short pfet, the lvt one (0.35 um) was too slow at ss_hot
xc_1b s0b g1b sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xr_1b s1b g1b vss sky130_fd_pr__res_high_po_0p35 l=13.6
xm_1bn s1b g1b vss vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; loads s0b as the used side loads s0
xm_1bp s1b g1b vdd vdd sky130_fd_pr__pfet_01v8 w=13.5 l=0.15 ad=3.915 as=3.915 pd=27.58 ps=27.58

* output driver
xc_3 s1 g3 sky130_fd_pr__cap_mim_m3_1 w=14 l=14 ; 400 ff
xr_3 out g3 vss sky130_fd_pr__res_high_po_0p35 l=13.6
xm_3n out g3 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; clkinv_4 and 30 ff rail to rail at ss_hot
xm_3p out g3 vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58

* wire loads, mim bottom plates included
cw_gp gp vss 2f
cw_gn gn vss 2f
cw_s0 s0 vss 2f
cw_s0b s0b vss 2f
cw_g1 g1 vss 2f
cw_g1b g1b vss 2f
cw_s1 s1 vss 2f
cw_s1b s1b vss 2f
cw_g3 g3 vss 3f
cw_out out vss 2f

.ends cml2cmos
