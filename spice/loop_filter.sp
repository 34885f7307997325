.subckt loop_filter in vctrl vmid preset vdd vss

* zero and integrating capacitor
* r1 is the same poly as the bias reference resistor, so icp times r1 tracks
xr1 in hold vss sky130_fd_pr__res_high_po_0p35 l=6.068 $ 7.0 kohm at tt, about 965 ohm of heads plus 995 ohm per um
xc1a hold vss sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5 $ 10.0 pf a unit, six for 60 pf
xc1b hold vss sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5 $ same as xc1a
xc1c hold vss sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5 $ same as xc1a
xc1d hold vss sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5 $ same as xc1a
xc1e hold vss sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5 $ same as xc1a
xc1f hold vss sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5 $ same as xc1a

* shunt capacitor
xc2 in vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 $ 0.5 pf, the pump's own output adds about 0.6 pf, and the margin at lock counts the charge law's slope

* ripple pole
* no capacitor is placed on vctrl, because the varactor wells of both cores put
* 1.5 to 2.2 pf there and form c3 by themselves, a pole near 80 mhz with r3
xr3 in vctrl vss sky130_fd_pr__res_high_po_0p69 l=1.22 $ 1.1 kohm at tt, the wider poly because 0p35 would need l under 0.5 um

* preset switches
xpreset_p preset_b preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
xpreset_n preset_b preset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xhold_n hold preset vmid vss sky130_fd_pr__nfet_01v8 w=32 l=0.3 nf=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ about 150 ohm on c1 at ss_hot, l above minimum for leakage
xhold_p hold preset_b vmid vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ carries the upper end of the window
xin_n in preset vmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only c2 on this node
xin_p in preset_b vmid vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xin_n
xvctrl_n vctrl preset vmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only the oscillator input
xvctrl_p vctrl preset_b vmid vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xvctrl_n

* estimated wire loads
cw_in in vss 20f
cw_hold hold vss 20f
cw_vctrl vctrl vss 10f
cw_vmid vmid vss 10f
.ends loop_filter
