* gain sets a 10 to 90 % edge of about 50 ps at 125 MHz
.subckt behavioural_divider excess out vdd vss f_nominal=4e9 ratio=32 delay=0 gain=56
b_out raw vss v = v(vdd,vss)*0.5*(1 + tanh({gain}*sin(2*pi*({f_nominal}*(time - {delay}) + v(excess,vss))/{ratio})))
r_out raw out 50
c_out out vss 5f
.ends behavioural_divider
