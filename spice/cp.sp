.subckt cp up upb dn dnb out icp0 icp1 icp2 icp3 ibias en vdd vss

* bias input and nmos reference
* mirror fingers are 16 um by 2 um (pmos) and 4 um by 1 um (nmos), so every ratio
* is a count of equal fingers
xbias ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ two fingers for 25 ua, low vt for headroom
xref_p ref_d ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ copies 25 ua into the nmos diode
xref_en ref_d en nbias vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cuts the nmos reference when en is low
xref_enp ref_d en_b nbias vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ with xref_en a transmission gate, because the nmos alone nearly turns off at ss and -40 c
xref_n nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two fingers for 25 ua
xref_off nbias en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds every sink off when en is low

* code gating
xen_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
xen_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xg0_pa on0_b icp0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand of code bit and en
xg0_pb on0_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand of code bit and en
xg0_na on0_b icp0 g0_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked, twice minimum
xg0_nb g0_m en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked, twice minimum
xg0_ip on0 on0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
xg0_in on0 on0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xg1_pa on1_b icp1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand of code bit and en
xg1_pb on1_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand of code bit and en
xg1_na on1_b icp1 g1_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked, twice minimum
xg1_nb g1_m en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked, twice minimum
xg1_ip on1 on1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
xg1_in on1 on1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xg2_pa on2_b icp2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand of code bit and en
xg2_pb on2_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand of code bit and en
xg2_na on2_b icp2 g2_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked, twice minimum
xg2_nb g2_m en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked, twice minimum
xg2_ip on2 on2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
xg2_in on2 on2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xg3_pa on3_b icp3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand of code bit and en
xg3_pb on3_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand of code bit and en
xg3_na on3_b icp3 g3_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked, twice minimum
xg3_nb g3_m en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked, twice minimum
xg3_ip on3 on3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
xg3_in on3 on3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic

* up sources, 50 ua a unit
xsrc0 src0 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=4 ad=18.56 as=18.56 pd=128.6 ps=128.6 $ one unit, four fingers
xsrc1 src1 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=2 nf=8 ad=37.12 as=37.12 pd=256.6 ps=256.6 $ two units
xsrc2 src2 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=256 l=2 nf=16 ad=74.24 as=74.24 pd=512.6 ps=512.6 $ four units
xsrc3 src3 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=512 l=2 nf=32 ad=148.5 as=148.5 pd=1025 ps=1025 $ eight units
xcode_p0 pu on0_b src0 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ standard vt, an off lvt switch leaks 30 ua at ff and 125 c
xcode_p1 pu on1_b src1 vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ scaled with the unit count
xcode_p2 pu on2_b src2 vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=8 ad=18.56 as=18.56 pd=128.6 ps=128.6 $ scaled with the unit count
xcode_p3 pu on3_b src3 vdd sky130_fd_pr__pfet_01v8 w=128 l=0.15 nf=16 ad=37.12 as=37.12 pd=256.6 ps=256.6 $ scaled with the unit count

* down sinks, 50 ua a unit
xsnk0 snk0 nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ one unit, four fingers
xsnk1 snk1 nbias vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ two units
xsnk2 snk2 nbias vss vss sky130_fd_pr__nfet_01v8 w=64 l=1 nf=16 ad=18.56 as=18.56 pd=128.6 ps=128.6 $ four units
xsnk3 snk3 nbias vss vss sky130_fd_pr__nfet_01v8 w=128 l=1 nf=32 ad=37.12 as=37.12 pd=256.6 ps=256.6 $ eight units
xcode_n0 pd on0 snk0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 60 mv at one unit
xcode_n1 pd on1 snk1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ scaled with the unit count
xcode_n2 pd on2 snk2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ scaled with the unit count
xcode_n3 pd on3 snk3 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ scaled with the unit count

* steering switches
* the up and dn switches conduct at different points of their gate edges (a pfet
* from pu near 0.5 v on upb, an nfet from pd near 1.2 v on dn), so at zero phase error
* the pump leaves charge on the filter and the loop locks with a static offset. The
* nfet switches are sized to balance that charge near vmid, not for headroom.
xup_out out upb pu vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ about 140 mv at 250 ua, kept small for the pfd inv_2
xup_dump dump up pu vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ matches xup_out
xdn_out out dn pd vss sky130_fd_pr__nfet_01v8 w=14 l=0.35 nf=2 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ gate area set against xup_out so the dn pulse's edges and channel charge balance the up pulse's at lock, not for its drop
xdn_dump dump dnb pd vss sky130_fd_pr__nfet_01v8 w=14 l=0.35 nf=2 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ matches xdn_out

* replica amplifier, unity-gain follower from out to dump
* its tail (150 ua) is less than the steered current, so the dump capacitor carries
* the difference during a long pulse and the amplifier restores dump within the cycle
xamp_in amp_d out amp_s vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=12 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ low vt, common mode down to 0.45 v
xamp_fb dump dump amp_s vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=12 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ matches xamp_in
xamp_ld amp_d amp_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror load, headroom at 1.25 v
xamp_lo dump amp_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xamp_ld
xamp_tail amp_s nbias vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=12 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ twelve fingers for 150 ua
xdump dump vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38 mf=1 $ about 2.9 pf, dump moves about 0.35 v in a 2 ns pulse

* estimated wire loads
cw_out out vss 20f
cw_pu pu vss 15f
cw_pd pd vss 15f
cw_dump dump vss 15f
cw_ibias ibias vss 10f
cw_nbias nbias vss 10f
.ends cp
