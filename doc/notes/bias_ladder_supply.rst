Bias ladder supply sensitivity
==============================

The first voltage ladder was a separate leg: a 5 uA PMOS mirror output fed the
resistor string from vb_var2 down to vss. The mirror output had only 0.26 to
0.44 V of drain headroom below vb_var2, and its current followed the supply. In
the schematic at tt, vmid read 825, 840 and 852 mV at vdd = 1.71, 1.80 and
1.89 V (operating point of the bias testbench with vdd overridden), about
0.15 V/V.

The ladder now returns through the reference resistor into the core node nr,
which the xm1-xm2 loop holds at vgs(xm1) whatever current enters it. Each tap is
vgs(xm1) plus the drops across its own resistors, so the mirror error moves a
tap only by its share of those drops. The same runs on the present schematic
give 847 and 852 mV at 1.71 and 1.89 V (about 0.03 V/V), and the sink outputs
change by 2 % over that range.

The return path closes a second loop through the PMOS mirror into nr. With
0.8 pF on vm_ref this loop oscillated near 7 MHz, with the pump output current
swinging between about 7 and 85 uA (schematic, tt, bias testbench). A 1 pF MIM
capacitor on n1 is now the dominant pole of the core and removes the
oscillation at every corner.
