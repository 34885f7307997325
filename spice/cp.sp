.subckt cp up upb dn dnb out icp0 icp1 icp2 icp3 ibias en vdd vss

* bias input and nmos reference
xbias ibias ibias bias_s vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ two fingers for 25 ua, low vt for headroom
xref_p ref_d ibias ref_s vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ copies 25 ua into the nmos diode
xref_en ref_d en nbias vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cuts the nmos reference when en is low
xref_enp ref_d en_b nbias vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ with xref_en a transmission gate, because the nmos alone nearly turns off at ss and -40 c
xref_n nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two fingers for 25 ua
xbias_sw bias_s vss vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ a half unit's code switch, so the diode sees the units' drop
xref_sw ref_s vss vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xbias_sw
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

* sink gates
* an unused unit's gate is held at vss, so with its code switch it forms a stack
* of two off devices and leaks nothing from out
xng0_on ng0 on0 nbias vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low resistance, so a tail gate kicked by its common node returns to nbias within the cycle
xng0_off ng0 on0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds an unused unit off
xng1_on ng1 on1 nbias vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low resistance, so a tail gate kicked by its common node returns to nbias within the cycle
xng1_off ng1 on1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds an unused unit off
xng2_on ng2 on2 nbias vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low resistance, so a tail gate kicked by its common node returns to nbias within the cycle
xng2_off ng2 on2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds an unused unit off
xng3_on ng3 on3 nbias vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low resistance, so a tail gate kicked by its common node returns to nbias within the cycle
xng3_off ng3 on3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds an unused unit off

* source gates
* an unused unit's gates are held at vdd, because its code switch alone leaks
* about 45 na into out at ss and 125 c
xpg0_on pg0 on0_b ibias vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ passes ibias, no current
xpg0_off pg0 on0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds an unused unit off
xtg0_on tg0 on0_b trim vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ passes trim, no current
xtg0_off tg0 on0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds an unused unit off
xdtg0_on dtg0 on0_b dtrim vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ passes dtrim, no current
xdtg0_off dtg0 on0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds an unused unit off
xpg1_on pg1 on1_b ibias vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ passes ibias, no current
xpg1_off pg1 on1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds an unused unit off
xtg1_on tg1 on1_b trim vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ passes trim, no current
xtg1_off tg1 on1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds an unused unit off
xdtg1_on dtg1 on1_b dtrim vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ passes dtrim, no current
xdtg1_off dtg1 on1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds an unused unit off
xpg2_on pg2 on2_b ibias vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ passes ibias, no current
xpg2_off pg2 on2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds an unused unit off
xtg2_on tg2 on2_b trim vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ passes trim, no current
xtg2_off tg2 on2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds an unused unit off
xdtg2_on dtg2 on2_b dtrim vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ passes dtrim, no current
xdtg2_off dtg2 on2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds an unused unit off
xpg3_on pg3 on3_b ibias vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ passes ibias, no current
xpg3_off pg3 on3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds an unused unit off
xtg3_on tg3 on3_b trim vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ passes trim, no current
xtg3_off tg3 on3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds an unused unit off
xdtg3_on dtg3 on3_b dtrim vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ passes dtrim, no current
xdtg3_off dtg3 on3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds an unused unit off

* up sources, 50 ua a unit
* every scaled device here is a multiple of the replica's own, because the kit's
* multi-finger devices differ from single ones by about 1 %. A unit is three
* quarters on ibias and a quarter on trim, which the trim amplifier sets so that a
* unit sources exactly what a sink unit draws.
xsrc0 out pg0 src0 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=3 m=2 mult=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ three quarters of one unit, in half units like the replica
xtrim0 out tg0 src0 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ the trimmed quarter
xsrc1 out pg1 src1 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=3 m=4 mult=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ two units, three quarters of it
xtrim1 out tg1 src1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ the trimmed quarter
xsrc2 out pg2 src2 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=3 m=8 mult=8 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ four units, three quarters of it
xtrim2 out tg2 src2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 m=8 mult=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ the trimmed quarter
xsrc3 out pg3 src3 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=3 m=16 mult=16 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ eight units, three quarters of it
xtrim3 out tg3 src3 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 m=16 mult=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ the trimmed quarter
xcode_p0 src0 on0_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ standard vt, an off lvt switch leaks 30 ua at ff and 125 c
xcode_p1 src1 on1_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ scaled with the unit count
xcode_p2 src2 on2_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 m=8 mult=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ scaled with the unit count
xcode_p3 src3 on3_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 m=16 mult=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ scaled with the unit count

* dump sources
* copies of the up sources, so the dn cell's idle current into dump is met
* without the replica amplifier. Their trim holds dump at out in DC, because
* every millivolt between them moves the switches' common nodes at each edge.
xdsrc0 dump pg0 dsrc0 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=3 m=2 mult=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ matches xsrc0
xdtrim0 dump dtg0 dsrc0 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xtrim0
xdsrc1 dump pg1 dsrc1 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=3 m=4 mult=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ matches xsrc1
xdtrim1 dump dtg1 dsrc1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xtrim1
xdsrc2 dump pg2 dsrc2 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=3 m=8 mult=8 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ matches xsrc2
xdtrim2 dump dtg2 dsrc2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 m=8 mult=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xtrim2
xdsrc3 dump pg3 dsrc3 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=3 m=16 mult=16 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ matches xsrc3
xdtrim3 dump dtg3 dsrc3 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 m=16 mult=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xtrim3
xdcode_p0 dsrc0 on0_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xcode_p0
xdcode_p1 dsrc1 on1_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xcode_p1
xdcode_p2 dsrc2 on2_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 m=8 mult=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xcode_p2
xdcode_p3 dsrc3 on3_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 m=16 mult=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xcode_p3

* up cell
xusnk0 usnk0 ng0 vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit
xusnk1 usnk1 ng1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two units
xusnk2 usnk2 ng2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 m=8 mult=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four units
xusnk3 usnk3 ng3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 m=16 mult=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ eight units
xucode_n0 pa0 on0 usnk0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit, in the replica's 1 um devices
xucode_n1 pa1 on1 usnk1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ scaled with the unit count
xucode_n2 pa2 on2 usnk2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ scaled with the unit count
xucode_n3 pa3 on3 usnk3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ scaled with the unit count

* dn cell
xdsnk0 dsnk0 ng0 vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xusnk0
xdsnk1 dsnk1 ng1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xusnk1
xdsnk2 dsnk2 ng2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 m=8 mult=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xusnk2
xdsnk3 dsnk3 ng3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 m=16 mult=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xusnk3
xdcode_n0 pb0 on0 dsnk0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xucode_n0
xdcode_n1 pb1 on1 dsnk1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xucode_n1
xdcode_n2 pb2 on2 dsnk2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xucode_n2
xdcode_n3 pb3 on3 dsnk3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xucode_n3

* steering switch drivers
* each code bit has its own switch pairs, and each of their gates has its own
* nor of the complementary pfd output and the bit's off signal. An unused bit's
* gates are held at vss, so its switches neither conduct nor turn at the edges,
* and every used bit's gates see the same edge at every code, because each
* driver is scaled with the gate width it drives.
xupb0_n upb0 up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the least width, near the inv_2's 0.33 um of pull-down per um of the shared switch's gate
xupb0_p upb0 up upb0_m vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series give the inv_2's 0.5 um of pull-up per um of gate
xupb0_en upb0_m on0_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on while the bit is used
xupb0_off upb0 on0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds an unused bit's switches off
xup0_n up0 upb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xupb0_n
xup0_p up0 upb up0_m vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xupb0_p
xup0_en up0_m on0_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xupb0_en
xup0_off up0 on0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xupb0_off
xdn0_n dn0 dnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xupb0_n
xdn0_p dn0 dnb dn0_m vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xupb0_p
xdn0_en dn0_m on0_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xupb0_en
xdn0_off dn0 on0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xupb0_off
xdnb0_n dnb0 dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xupb0_n
xdnb0_p dnb0 dn dnb0_m vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xupb0_p
xdnb0_en dnb0_m on0_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xupb0_en
xdnb0_off dnb0 on0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xupb0_off
xupb1_n upb1 up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with the gate width
xupb1_p upb1 up upb1_m vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ scaled with the gate width
xupb1_en upb1_m on1_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ scaled with the gate width
xupb1_off upb1 on1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xupb0_off
xup1_n up1 upb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with the gate width
xup1_p up1 upb up1_m vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ scaled with the gate width
xup1_en up1_m on1_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ scaled with the gate width
xup1_off up1 on1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xupb0_off
xdn1_n dn1 dnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with the gate width
xdn1_p dn1 dnb dn1_m vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ scaled with the gate width
xdn1_en dn1_m on1_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ scaled with the gate width
xdn1_off dn1 on1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xupb0_off
xdnb1_n dnb1 dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with the gate width
xdnb1_p dnb1 dn dnb1_m vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ scaled with the gate width
xdnb1_en dnb1_m on1_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ scaled with the gate width
xdnb1_off dnb1 on1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xupb0_off
xupb2_n upb2 up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with the gate width
xupb2_p upb2 up upb2_m vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ scaled with the gate width
xupb2_en upb2_m on2_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ scaled with the gate width
xupb2_off upb2 on2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xupb0_off
xup2_n up2 upb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with the gate width
xup2_p up2 upb up2_m vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ scaled with the gate width
xup2_en up2_m on2_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ scaled with the gate width
xup2_off up2 on2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xupb0_off
xdn2_n dn2 dnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with the gate width
xdn2_p dn2 dnb dn2_m vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ scaled with the gate width
xdn2_en dn2_m on2_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ scaled with the gate width
xdn2_off dn2 on2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xupb0_off
xdnb2_n dnb2 dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with the gate width
xdnb2_p dnb2 dn dnb2_m vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ scaled with the gate width
xdnb2_en dnb2_m on2_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ scaled with the gate width
xdnb2_off dnb2 on2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xupb0_off
xupb3_n upb3 up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with the gate width
xupb3_p upb3 up upb3_m vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ scaled with the gate width
xupb3_en upb3_m on3_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ scaled with the gate width
xupb3_off upb3 on3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xupb0_off
xup3_n up3 upb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with the gate width
xup3_p up3 upb up3_m vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ scaled with the gate width
xup3_en up3_m on3_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ scaled with the gate width
xup3_off up3 on3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xupb0_off
xdn3_n dn3 dnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with the gate width
xdn3_p dn3 dnb dn3_m vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ scaled with the gate width
xdn3_en dn3_m on3_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ scaled with the gate width
xdn3_off dn3 on3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xupb0_off
xdnb3_n dnb3 dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with the gate width
xdnb3_p dnb3 dn dnb3_m vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ scaled with the gate width
xdnb3_en dnb3_m on3_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ scaled with the gate width
xdnb3_off dnb3 on3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xupb0_off

* steering switches
* both cells are the same pairs at the same nodes. The up cell conducts to out
* while up is low and cancels the up sources, so at zero phase error the up
* cell turns off exactly as the dn cell turns on, whatever the edges look like.
* Each bit's switches carry a half unit a finger, as the replica's one finger
* does, so every code meets the replica's drop.
xup_out0 out upb0 pa0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 m=2 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ narrow and short for little channel charge, a finger a half unit
xup_dump0 dump up0 pa0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 m=2 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches xup_out0
xdn_out0 out dn0 pb0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 m=2 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches xup_out0
xdn_dump0 dump dnb0 pb0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 m=2 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches xup_out0
xup_out1 out upb1 pa1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 m=4 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ scaled with the unit count
xup_dump1 dump up1 pa1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 m=4 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches xup_out1
xdn_out1 out dn1 pb1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 m=4 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches xup_out1
xdn_dump1 dump dnb1 pb1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 m=4 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches xup_out1
xup_out2 out upb2 pa2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 m=8 mult=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ scaled with the unit count
xup_dump2 dump up2 pa2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 m=8 mult=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches xup_out2
xdn_out2 out dn2 pb2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 m=8 mult=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches xup_out2
xdn_dump2 dump dnb2 pb2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 m=8 mult=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches xup_out2
xup_out3 out upb3 pa3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ scaled with the unit count
xup_dump3 dump up3 pa3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches xup_out3
xdn_out3 out dn3 pb3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches xup_out3
xdn_dump3 dump dnb3 pb3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches xup_out3

* replica of one half unit at out
xrep_src replica ibias rep_src vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=3 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ half of xsrc0
xrep_trim replica trim rep_src vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half of xtrim0
xrep_code_p rep_src vss vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half of xcode_p0, always on
xrep_sw replica vdd rep_sw vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one finger of xup_out0, always on
xrep_code_n rep_sw vdd rep_snk vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of xucode_n0, always on
xrep_snk rep_snk nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half of xusnk0

* trim amplifier
* a slow single stage on the trim gates. Its transconductance is kept low and its
* capacitor large, because the replica node is a high impedance and forms the
* second pole.
xta_in ta_d replica ta_s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion at 0.5 ua, common mode down to 0.45 v
xta_fb trim out ta_s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xta_in
xta_ld ta_d ta_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load
xta_lo trim ta_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xta_ld
xta_tail ta_s nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1.6 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about 1 ua
xta_off trim en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the trim off when en is low
xta_cap trim vdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50 mf=1 $ about 5 pf to vdd, the dominant pole

* dump trim amplifier
xdta_in dta_d dump dta_s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xta_in
xdta_fb dtrim out dta_s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xta_in
xdta_ld dta_d dta_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xta_ld
xdta_lo dtrim dta_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xta_ld
xdta_tail dta_s nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1.6 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about 1 ua
xdta_off dtrim en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the dump trim off when en is low
xdta_cap dtrim vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1 $ about 1.8 pf, the only pole, since the follower holds dump

* replica amplifier, unity-gain follower from out to dump
* its tail (100 ua) is less than the steered current, so the dump capacitor carries
* the difference during a long pulse and the amplifier restores dump within the cycle
xamp_in amp_d out amp_s vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=12 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ low vt, common mode down to 0.45 v
xamp_fb dump dump amp_s vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=12 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ matches xamp_in
xamp_ld amp_d amp_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror load, headroom at 1.25 v
xamp_lo dump amp_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xamp_ld
xamp_tail amp_s nbias vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ eight fingers for 100 ua
xdump dump vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38 mf=1 $ about 2.9 pf, dump moves about 0.35 v in a 2 ns pulse

* estimated wire loads
cw_out out vss 20f
cw_pa0 pa0 vss 1f
cw_pa1 pa1 vss 2f
cw_pa2 pa2 vss 4f
cw_pa3 pa3 vss 8f
cw_pb0 pb0 vss 1f
cw_pb1 pb1 vss 2f
cw_pb2 pb2 vss 4f
cw_pb3 pb3 vss 8f
cw_replica replica vss 5f
cw_trim trim vss 10f
cw_dtrim dtrim vss 10f
cw_dump dump vss 15f
cw_ibias ibias vss 10f
cw_nbias nbias vss 10f
.ends cp
