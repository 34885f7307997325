Bank switch resistance
======================

The bank's switched capacitance had a quality factor of 28.3 at tt and 15.8
at ss_hot at 4 GHz, against the 30 that the tank budget assumes. In band 0 at
ss_hot, where start-up and amplitude are weakest, the bank added about 11 % to
the tank's loss. The switches were 20 um per unit (nfet_01v8, l = 0.15 um),
and at ss_hot and 1.71 V their on-resistance dominated the unit's loss.

The switches are now 40 um per unit (m = 8 on bit 0, 16 on bit 1 and 32 on
bit 2). The switched quality factor is 57.1 at tt and 30.2 at ss_hot. The
wider switches add drain capacitance to every unit when it is off, which
lowers the switched capacitance from 205 to 178 fF (tt) and so the band step
by about 13 %. The fixed capacitor xcf went from 7.9 to 6.9 um square to give
back the frequency that the extra off capacitance and the larger varactor
took.

The figure is the oscillator bench's bank_q: one AC run of the bank alone,
both plates at vdd and driven differentially at 4.0 GHz, with the quality
factor taken from the admittance of band 0 less that of band 7, so the fixed
capacitor and the off units do not count.
