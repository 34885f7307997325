.subckt qvco i_p i_n q_p q_n vctrl band0 band1 band2 vb_var0 vb_var1 vb_var2 ibias en preset vdd vss

* i drives q directly, q drives i crossed
xcore_i i_p i_n q_n q_p vctrl band0 band1 band2 var_bias0 var_bias1 var_bias2 tail_gate vdd vss qvco_core
xcore_q q_p q_n i_p i_n vctrl band0 band1 band2 var_bias0 var_bias1 var_bias2 tail_gate vdd vss qvco_core

* tail reference, one for both cores
xm_diode ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ the old finger's w/l at four times its area, 25 ua a finger, the same headroom for the bias sink
xm_copy nbias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=8 mult=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four times the diode, 200 ua into the nmos reference
xm_ref nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 m=4 mult=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ four tail fingers at 50 ua each, so each tail of 70 fingers carries 17.5 times the reference

* tail gate filter
* the reference's 200 ua recharges this node after a restart, and 10 pf took 40 ns
* there, so the restart run's 60 ns ended before the tanks grew back
xr_tail nbias tail_gate vss sky130_fd_pr__res_high_po_0p35 l=497 $ 500 kohm, no dc current since it feeds gates only
xc_tail tail_gate vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pf, with xr_tail a corner near 160 khz, well below the loop bandwidth
xt_tail_n nbias preset tail_gate vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shorts xr_tail while preset is high; a few kohm moves tail_gate within tens of ns
xt_tail_p nbias preset_b tail_gate vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as its pair
xm_tail_off tail_gate en_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drains tail_gate in a few ns, well inside the 100 ns restart

* varactor bias filters
* the varactor string charges these capacitors from its 5 ua alone, shorted or not,
* so they are 1 pf behind 1 mohm: three 10 pf would take about 6 us after en_bias
xr_var0 vb_var0 var_bias0 vss sky130_fd_pr__res_high_po_0p35 l=994 $ 1 mohm, feeds the varactor gate resistors only
xc_var0 var_bias0 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pf, corner near 160 khz
xt_var0_n vb_var0 preset var_bias0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shorts xr_var0 while preset is high
xt_var0_p vb_var0 preset_b var_bias0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the upper taps, up to 1.6 v, where the nmos is off
xr_var1 vb_var1 var_bias1 vss sky130_fd_pr__res_high_po_0p35 l=994 $ as xr_var0
xc_var1 var_bias1 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ as xc_var0
xt_var1_n vb_var1 preset var_bias1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xt_var0_n
xt_var1_p vb_var1 preset_b var_bias1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xt_var0_p
xr_var2 vb_var2 var_bias2 vss sky130_fd_pr__res_high_po_0p35 l=994 $ as xr_var0
xc_var2 var_bias2 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ as xc_var0
xt_var2_n vb_var2 preset var_bias2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xt_var0_n
xt_var2_p vb_var2 preset_b var_bias2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xt_var0_p

* control inverters
xinv_preset_p preset_b preset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xinv_preset_n preset_b preset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xinv_en_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xinv_en_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic

* enable
xm_off ibias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the mirror gates to vdd, reference off

cw_ibias ibias vss 15f
cw_nbias nbias vss 4f
cw_tail_gate tail_gate vss 20f
cw_var_bias0 var_bias0 vss 20f
cw_var_bias1 var_bias1 vss 20f
cw_var_bias2 var_bias2 vss 20f
cw_preset_b preset_b vss 3f
cw_en_b en_b vss 2f
cw_en en vss 2f
cw_preset preset vss 4f
.ends qvco
