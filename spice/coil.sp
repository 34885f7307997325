.subckt coil a b ct vdd vss inductance_scale=1

* series loss sets q = 10 at 4 ghz and 27 c, and follows the top metal's 3.5e-3/k
* inductance_scale sets one coil apart from its pair for the matching case, with q held
l_a a na {1n*inductance_scale}
r_a na ct r={2*pi*4e9*1n*inductance_scale/10*(1 + 3.5e-3*(temper - 27))}
l_b b nb {1n*inductance_scale}
r_b nb ct r={2*pi*4e9*1n*inductance_scale/10*(1 + 3.5e-3*(temper - 27))}

* oxide capacitance of each half to the substrate, split over the ends and the tap
c_a a vss 30f
c_b b vss 30f
c_ct ct vss 20f
.ends coil
