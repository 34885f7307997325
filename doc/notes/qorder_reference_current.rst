Reference current of the order detector
=======================================

The first qorder reference used a standard-threshold PMOS diode (w=2, l=1) above
the 130 kohm poly resistor. The diode needed 1.22 V of source-gate voltage, so
only 0.57 V was left across the resistor, and the reference and every latch
tail carried about half of their present currents. The slave latches then
swung only 56 mV, which left the comparator that follows them little margin
for offset (schematic, tt, qorder alone on four sine sources at 0.62 V
differential peak and 4 GHz).

The diode and its copy are now lvt PMOS devices, w=4 and l=1. The source-gate
voltage fell to 0.72 V, the reference rose to 8.1 uA and the tails to 45 uA,
and the slave swing grew to 0.27 V. The same run now switches order rail to
rail in both orders at tt, at ss_hot (0.49 V at 3.5 and 4.6 GHz, 0.2 V at
4.6 GHz) and at ff_cold (0.9 V at 3.7 and 4.9 GHz).
