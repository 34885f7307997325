.subckt cml2cmos in_p in_n out ibias vb_tap en clk_en vdd vss

* enable
xm_enn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, en is static
xm_enp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* tank taps
xc_inp in_p gp sky130_fd_pr__cap_mim_m3_1 w=8 l=8 ; 133 ff, five times the pair's gate
xc_inn in_n gn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xr_gp gp vb_tap vss sky130_fd_pr__res_high_po_0p35 l=13.6 ; 15 kohm high_po, settles the tap in 2.5 ns and still light on the tank
xr_gn gn vb_tap vss sky130_fd_pr__res_high_po_0p35 l=13.6

* bias
* the tail current moves the pair's output waveform and with it the delay, so the
* mirror is long-channel: 2 um devices here gave 0.65 ps of delay sigma at ss_hot
xm_ref ibias ibias ref_on vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 25 ua diode
xm_copy nb ibias copy_on vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1:1 copy
xm_nb nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; tail reference
xm_tail tail nb vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 ; x20, 0.5 ma
xm_ref_on ref_on enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; opens the diode with en low
xm_copy_on copy_on enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; opens the copy
xm_nb_off nb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; tail off

* input pair
xm_inp s0b gp tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; lvt for tail headroom, 16 um for offset
xm_inn s0 gn tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xr_s0b1 vdd s0b vss sky130_fd_pr__res_high_po_0p35 l=2 ; two strips, 1.5 kohm
xr_s0b2 vdd s0b vss sky130_fd_pr__res_high_po_0p35 l=2
xr_s01 vdd s0 vss sky130_fd_pr__res_high_po_0p35 l=2
xr_s02 vdd s0 vss sky130_fd_pr__res_high_po_0p35 l=2

* self-biased inverters
* both inverters are ac-coupled and held at their own threshold by a feedback resistor.
* dc-coupled stages after a partial swing turned each threshold mismatch into
* delay (5.7 ps sigma), and their thresholds did not track across the corners.
* one wide stage feeds the driver straight from s0, because every further stage
* added 0.4 to 0.6 ps of delay sigma. the s0b side carries a matched dummy.
xc_1 s0 g1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8 ; 133 ff, seven times the gate
xr_1 f1 g1 vss sky130_fd_pr__res_high_po_0p35 l=13.6 ; 15 kohm high_po
xm_1n s1 g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; wide for matching, fanout 1.3 into the driver
xm_1p s1 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=13.5 l=0.15 ad=3.915 as=3.915 pd=27.58 ps=27.58 ; short pfet, the lvt one (0.35 um) was too slow at ss_hot
xc_1b s0b g1b sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xr_1b f1b g1b vss sky130_fd_pr__res_high_po_0p35 l=13.6
xm_1bn s1b g1b vss vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; loads s0b as the used side loads s0
xm_1bp s1b g1b vdd vdd sky130_fd_pr__pfet_01v8 w=13.5 l=0.15 ad=3.915 as=3.915 pd=27.58 ps=27.58

* power-down of the inverters
* en low opens each feedback resistor and takes each input to ground, so no stage
* sits at its threshold and every node rests at a rail
xm_1fn s1 en f1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; in series with 15 kohm
xm_1fp s1 enb f1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_1off g1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static pull-down
xm_1bfn s1b en f1b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the used side
xm_1bfp s1b enb f1b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_1boff g1b enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* driver
xc_3 s1 g3 sky130_fd_pr__cap_mim_m3_1 w=14 l=14 ; 400 ff
xr_3 f3 g3 vss sky130_fd_pr__res_high_po_0p35 l=13.6
xm_3n c g3 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; the output gate and every clock of the retiming
xm_3p c g3 vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
xm_3fn c en f3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the inverters' switches
xm_3fp c enb f3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_3off g3 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static pull-down

* output gate, out = c and gate
xm_xn1 x c xm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; next to x, as c switches every cycle; 3 um in both moved the duty to 40 %
xm_xn2 xm gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_xp1 x c vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; pulls x up into the output inverter's 20 um of gate
xm_xp2 x gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; only holds x high while gated
xm_on out x vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; clkinv_4 and 30 ff rail to rail at ss_hot
xm_op out x vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 ; 14 um sets the duty at 50 %, 18 um gave 53 %

* retiming clock
xm_cbn cb c vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; clocks eight gates of the flip-flops and latch
xm_cbp cb c vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* synchroniser, two flip-flops taking clk_en as c rises
* each master is dynamic and each slave kept by a clocked feedback. en low clears
* the masters while c is held high, and the slaves follow
xm_master1n clk_en cb master1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 3 um gates, so each stage settles within half a cycle at ss_hot
xm_master1p clk_en c master1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm_mr1 master1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, clears the master with en low
xm_mi1n master1b master1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives one slave gate
xm_mi1p master1b master1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_slave1n master1b c slave1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm_slave1p master1b cb slave1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm_si1n q1 slave1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the next master or the latch
xm_si1p q1 slave1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_sk1n slave1k q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum keeper, overdriven by the slave gate
xm_sk1p slave1k q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_sf1n slave1k cb slave1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_sf1p slave1k c slave1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_master2n q1 cb master2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; as the first flip-flop
xm_master2p q1 c master2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm_mr2 master2 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_mi2n master2b master2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_mi2p master2b master2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_slave2n master2b c slave2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm_slave2p master2b cb slave2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm_si2n q2 slave2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_si2p q2 slave2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_sk2n slave2k q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_sk2p slave2k q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_sf2n slave2k cb slave2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_sf2p slave2k c slave2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gating latch
* it opens while c is low, when out is low whatever gate does, and q2 moves only
* while it is shut, so gate never cuts a pulse
xm_gtn q2 cb gate vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_gtp q2 c gate vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; gate settles 35 to 90 ps after c falls
* keeper, while c is high
xm_gkn gateb gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum keeper
xm_gkp gateb gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_gfpd gate_kp gateb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, so the 2 and 4 um gate overdrives it
xm_gfpc gate cb gate_kp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_gfnc gate c gate_kn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_gfnd gate_kn gateb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_goff gate enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; en low takes the output low at once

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
cw_c c vss 2f
cw_x x vss 2f
cw_out out vss 2f

.ends cml2cmos
