* The excess phase, in cycles, is integrated apart from the nominal 4.0 GHz ramp
* so that its node stays small and the simulator's relative tolerance keeps
* sub-picosecond accuracy over microseconds.
.subckt behavioural_oscillator vctrl excess vss
+ f_nominal=4e9 f_lock=4e9 v_lock=0.85 kvco=310e6 curvature=0 c_control=0.2p
b_phase vss excess i = {f_lock - f_nominal} + {kvco}*(v(vctrl,vss) - {v_lock})
+ + {curvature}*(v(vctrl,vss) - {v_lock})*(v(vctrl,vss) - {v_lock})
c_phase excess vss 1
c_control vctrl vss {c_control}
.ends behavioural_oscillator
