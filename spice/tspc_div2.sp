.subckt tspc_div2 clk out rst vdd vss

* input latch, transparent while clk is low
xp1 x q vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ stacked pull-up, twice the nmos width
xp2 a clk x vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ same as xp1
xn1 a q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ single pull-down, small load on q

* precharge stage, evaluates while clk is high
xp3 b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ precharges b in half a 2.4 ghz cycle
xn2 b a y vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ stacked evaluate path
xn3 y clk vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ same as xn2

* output latch with reset
xpr r rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ cuts the pull-up so reset has no contention
xp4 q b r vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ stacked with xpr
xn4 q clk z vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ stacked pull-down
xn5 z b vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ same as xn4
xnr q rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ static reset, minimum width

* output inverter, drives the next stage clock
xp5 out q vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 nf=1 $ about 5 ff of next stage clock gates
xn6 out q vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nf=1 $ half the pmos width

* estimated wire loads
cw_a a vss 0.5f
cw_b b vss 0.5f
cw_q q vss 1f
cw_out out vss 2f
.ends tspc_div2
