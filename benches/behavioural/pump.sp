.subckt behavioural_pump up dn out vdd vss icp=250e-6 mismatch=0
b_pump vss out i = {icp}*((1 + {mismatch}/2)*v(up,vss) - (1 - {mismatch}/2)*v(dn,vss))/v(vdd,vss)
.ends behavioural_pump
