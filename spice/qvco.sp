.subckt qvco i_p i_n q_p q_n vctrl band0 band1 band2 vb_var0 vb_var1 vb_var2 ibias en vdd vss

* i drives q directly, q drives i crossed
xcore_i i_p i_n q_n q_p vctrl band0 band1 band2 vb_var0 vb_var1 vb_var2 ibias vdd vss qvco_core
xcore_q q_p q_n i_p i_n vctrl band0 band1 band2 vb_var0 vb_var1 vb_var2 ibias vdd vss qvco_core

* enable
xm_off ibias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the mirror gates to vdd, both tails off

cw_ibias ibias vss 15f
cw_en en vss 2f
.ends qvco
