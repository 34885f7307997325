.subckt bloquad ref fb pwin order clk0 clk90 clk180 clk270 en_bias en_vco clk_en rst_div preset
+ band0 band1 band2 icp0 icp1 icp2 icp3 vdd vss

* bias
xbias en_bias ib_vco ib_cp ib_div ib_buf vmid vb_var0 vb_var1 vb_var2 vb_tap vdd vss bias

* oscillator and its two coils
xqvco i_p i_n q_p q_n vctrl band0 band1 band2 vb_var0 vb_var1 vb_var2 ib_vco en_vco preset vdd vss qvco
xcoil_i i_p i_n vdd vdd vss coil
xcoil_q q_p q_n vdd vdd vss coil

* output buffers, two on each tank, each retiming clk_en on its own output
xbuf0 i_p i_n clk0 ib_buf vb_tap en_vco clk_en vdd vss cml2cmos
xbuf180 i_n i_p clk180 ib_buf vb_tap en_vco clk_en vdd vss cml2cmos
xbuf90 q_p q_n clk90 ib_buf vb_tap en_vco clk_en vdd vss cml2cmos
xbuf270 q_n q_p clk270 ib_buf vb_tap en_vco clk_en vdd vss cml2cmos

* phase order of the tanks, read by the sequencer
xqorder i_p i_n q_p q_n order vb_tap vdd vss qorder

* divide by 32, with the dummy input pair on the q tank
xdiv i_p i_n d_p d_n ib_div vb_tap rst_div vdd vss cml_div2
xdummy q_p q_n ib_div vb_tap vdd vss cml_div2_dummy
* clk_en tied high on the divider's buffer, since fb runs through band search
xbufdiv d_p d_n div2 ib_buf vb_tap en_vco vdd vdd vss cml2cmos
xtspc1 div2 div4 rst_div vdd vss tspc_div2
xtspc2 div4 div8 rst_div vdd vss tspc_div2
xtspc3 div8 div16 rst_div vdd vss tspc_div2
xtspc4 div16 fb_div rst_div vdd vss tspc_div2

* fb driver
* The last tspc stage alone gives fb a rise of 80 to 105 ps (20 to 80 %) at the pfd,
* against about 20 ps on ref, and the slow edge fired the dn flip-flop 20 to 35 ps late,
* so the loop locked with fb that much early. The two kit inverters drive fb as the
* reference driver of the loop bench drives ref.
xfb_a fb_div vss vss vdd vdd fb_b sky130_fd_sc_hd__clkinv_2 $ the reference driver's first stage
xfb_b fb_b vss vss vdd vdd fb sky130_fd_sc_hd__clkinv_4 $ the reference driver's second stage, for the 8 ff run to the pfd

* phase detector, pump and filter
xpfd ref fb up upb dn dnb pwin vdd vss pfd
xcp up upb dn dnb cp_out icp0 icp1 icp2 icp3 ib_cp en_vco vdd vss cp
xlf cp_out vctrl vmid preset vdd vss loop_filter

* estimated wire loads between blocks
* tanks: 150 um of top-metal pair from the cores to the coils and the five taps
cw_i_p i_p vss 12f
cw_i_n i_n vss 12f
cw_q_p q_p vss 12f
cw_q_n q_n vss 12f
* divider to its buffer and the tspc chain, short local runs
cw_d_p d_p vss 4f
cw_d_n d_n vss 4f
cw_div2 div2 vss 3f
cw_div4 div4 vss 2f
cw_div8 div8 vss 2f
cw_div16 div16 vss 2f
cw_fb_div fb_div vss 1f
* fb runs across the macro to the pfd
cw_fb fb vss 8f
* order runs to the logic's synchroniser, and clk_en back from it to the buffers
cw_order order vss 8f
cw_clk_en clk_en vss 8f
* pump output to filter and vctrl to both cores
cw_cp_out cp_out vss 5f
cw_vctrl vctrl vss 10f
.ends bloquad
