* gain sets a 10 to 90 % edge of about 50 ps at 125 MHz
* c_out makes the output pole 20 ps, no faster than the settling run's step,
* because trapezoidal integration rings on a pole under half the step and the
* fb edge then moves with the time grid
.subckt behavioural_divider excess out vdd vss f_nominal=4e9 ratio=32 delay=0 gain=56
b_out raw vss v = v(vdd,vss)*0.5*(1 + tanh({gain}*sin(2*pi*({f_nominal}*(time - {delay}) + v(excess,vss))/{ratio})))
r_out raw out 50
c_out out vss 0.4p
.ends behavioural_divider
