Divider stall at ss_hot
=======================

The first divider had 8 um clock pairs (nfet_01v8_lvt), 5 um data and hold
pairs and loads of about 720 ohm. At ss_hot with the tank's 0.49 V differential
peak it settled, a few cycles after reset was released, to a balanced state in
which both latches sat at the same level (out_p and out_n within 10 mV of each
other) and never toggled. Between 2.6 and 3.6 GHz the cml2cmos output stayed
near mid-rail, and the divider counted correctly only from 3.8 GHz up, where it
still ran as an injection-locked ring (schematic, cml_div2 testbench at ss_hot).

The tail node sat at 0.16 V, so the tail transistor was close to the triode
region and the latch current fell to about 0.6 mA. With that current and the
narrow hold pair, the hold loop gain was too low to make the balanced state
unstable. The clock pairs were widened to 12 um so the tail keeps about 0.2 V
at ss_hot, the hold pairs to 8 um and the data pairs to 6 um, and the loads were
raised to about 850 ohm. The divider now divides from 1.2 to 7.6 GHz at ss_hot
with 0.49 V input, in a wider sweep (1.2 to 9.2 GHz) of the same testbench
run outside signoff (schematic).
