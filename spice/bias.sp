.subckt bias en ib_vco ib_cp ib_div ib_buf vmid vb_var0 vb_var1 vb_var2 vb_tap vdd vss

* enable inverter
xinv_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xinv_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic

* reference core, 10 uA = vgs(xm1) / r_ref
* xm1 sits near its zero-temperature-coefficient point, so vgs(xm1), and every tap
* built on it, moves less than 3 % over tt, ss_hot and ff_cold while the currents follow r_ref
xm1 n1 nr vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ w/l 0.5 puts 5 uA at the zero-tc vgs, about 0.83 V
xm2 pg n1 nr vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ low vt, weak inversion, keeps n1 below vdd - 0.3 V at 1.71 V
xr_ref_hi nr ref_mid vss sky130_fd_pr__res_high_po_0p35 l=2.05 $ 3.0 kohm, with xr_ref_lo the 89 kohm reference
xr_ref_lo ref_mid vss vss sky130_fd_pr__res_high_po_0p35 l=85.42 $ 86 kohm
xmp2 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mirror diode, 1.25 uA a finger; low vt leaves xm2 its drain headroom
xmp1 n1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 5 uA into xm1
xc_n1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, dominant pole of the xm1-xm2 loop, else nr rings with its load

* start-up, releases once nref rises
* the pull-up is two l=10 devices in series rather than one l=20, because at ss the
* kit's l=20 bin gives a negative pclm and the run stops with its parameter check on
xsu_pull_upper su_stack enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, half the weak pull-up's length
xsu_pull_lower su enb su_stack vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xsu_pull_upper, together well under 1 uA
xsu_sense su nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overpowers the pull-up once the core runs
xsu_kick vdd su n1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lifts n1 from the zero-current state

* output mirror reference
xmp3 nref pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 5 uA
xmn_ref nref nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.5 uA a finger, small so nref charges within the start-up time

* sink outputs, 2.5 uA a finger
xo_vco ib_vco nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=20 mult=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 50 uA, two cores
xo_cp ib_cp nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=10 mult=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 25 uA, pump
xo_div ib_div nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=20 mult=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 50 uA, divider and dummy
xo_buf ib_buf nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=50 mult=50 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 125 uA, five buffers

* vmid reference
* the ladder current returns through r_ref, so vm_ref is vgs(xm1) plus one
* resistor drop, and xmp_lad's drain-voltage error moves it only by that drop
xmp_lad vm_ref pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 5 uA
xr_mid vm_ref nr vss sky130_fd_pr__res_high_po_0p35 l=5.64 $ 6.6 kohm, lifts vgs(xm1) to the control window centre
xc_mid vm_ref vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, with xr_iso keeps the follower gate kick out of the core

* tap common mode
* a string of its own to vss, because the seven tank taps pump charge into vb_tap
* as the amplitude moves. On the ladder that charge reached r_ref and closed a
* loop through every sink and the oscillator's tail, which rang near 2 MHz.
xmp_tap vb_tap pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 m=40 mult=40 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 uA, charges the seven tap loads before the first band count
xr_tap vb_tap vss vss sky130_fd_pr__res_high_po_0p35 l=20.53 $ 21.4 kohm, a tenth, so the tap stays near 1.0 V at ten times the current
xc_tap vb_tap vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, holds the tap against the seven coupling networks

* varactor gate biases
* a string of their own to vss, because the varactor gates pump charge into their
* bias as the tank amplitude grows; fed back into r_ref it raised every current
* and the amplitude with it until the oscillator ran away
* xd_var at the foot of the string lowers every tap by about 1.7 mV/K, so the
* gates follow the varactor's capacitance drift with temperature; the resistor
* drops above it stay flat because they share r_ref's material
xmp_var vb_var2 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 m=40 mult=40 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 uA, at 5 uA the gates' 6 pF a tap were still 0.2 to 0.8 V low at the first band count
xr_var2 vb_var2 vb_var1 vss sky130_fd_pr__res_high_po_0p35 l=9.82 $ 10.7 kohm, a tenth, 0.48 V above vb_var1 as before, keeps the top section's step inside the window at ss_hot
xr_var1 vb_var1 vb_var0 vss sky130_fd_pr__res_high_po_0p35 l=8.71 $ 9.6 kohm, a tenth, 0.43 V above vb_var0
xr_var0 vb_var0 var_ctat vss sky130_fd_pr__res_high_po_0p35 l=0.62 $ 1.6 kohm, a tenth and mostly contact, sets vb_var0 near 0.6 V at tt so the window keeps its gain at both temperature ends
xd_var vss vss var_ctat var_ctat sky130_fd_pr__pfet_01v8_lvt w=10 l=1 m=20 mult=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion, 0.52 V and -1.7 mV/K at 45 uA, ten times as wide for the string's current; body at source in its own well
xc_var2 vb_var2 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, absorbs the gates' charge
xc_var1 vb_var1 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ as xc_var2
xc_var0 vb_var0 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ as xc_var2

* vmid buffer, class-ab source followers
xmp_str gn pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 5 uA
xmn_d gn gn vs vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ low vt keeps gn 0.3 V below vdd
xmp_d gp gp vs vs sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ body at source, else gp falls to vss
xmn_str gp nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 uA
xmn_f vdd gn vmid vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 m=8 mult=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 40 uA quiescent sets the last 50 mV of settling into 60 pF
xmp_f vss gp vmid vmid sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 m=8 mult=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ sinks when vctrl starts above vmid
xr_iso vm_ref vs vss sky130_fd_pr__res_high_po_0p35 l=20 $ 21 kohm, string mismatch costs about 3 mV across it

* disable, currents off and outputs to vss
xdis_pg pg en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirrors off
xdis_n1 n1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ core off
xdis_ref nref enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ sinks off
xdis_su su enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ start-up off
xdis_gn gn enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ follower off
xdis_mid vmid enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ discharges the filter preset node

* wire loads
cw_enb enb vss 2f
cw_n1 n1 vss 3f
cw_nr nr vss 5f
cw_ref_mid ref_mid vss 2f
cw_pg pg vss 15f
cw_su su vss 2f
cw_su_stack su_stack vss 1f
cw_nref nref vss 20f
cw_gn gn vss 5f
cw_gp gp vss 5f
cw_vm_ref vm_ref vss 5f
cw_vs vs vss 3f
cw_ib_vco ib_vco vss 60f
cw_ib_cp ib_cp vss 40f
cw_ib_div ib_div vss 40f
cw_ib_buf ib_buf vss 80f
cw_vmid vmid vss 40f
cw_vb_var0 vb_var0 vss 30f
cw_vb_var1 vb_var1 vss 30f
cw_vb_var2 vb_var2 vss 30f
cw_vb_tap vb_tap vss 60f
cw_var_ctat var_ctat vss 3f
.ends bias
