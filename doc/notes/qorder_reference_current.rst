Reference current of the order detector
=======================================

The first qorder reference used a standard-threshold PMOS diode (w=2, l=1) above
the 100 kohm poly resistor. The diode needed 1.22 V of source-gate voltage, so
the reference gave 5.5 uA instead of 10 uA and every latch tail about 33 uA. The
slave latches then swung only 56 mV, and their common mode sat at 1.62 V,
above the input range of the comparator (schematic, tt, qorder alone on four
sine sources at 0.62 V differential peak and 4 GHz).

The diode and its copy are now lvt PMOS devices, w=4 and l=1. The source-gate
voltage fell to 0.72 V, the reference to 10 uA and the tails to 60 uA, and the
slave swing grew to 0.27 V. The same run now switches order rail to rail in
both orders at tt, ss_hot (0.49 V at 3.5 and 4.6 GHz, 0.2 V at 4.6 GHz) and ff_cold
(0.9 V at 3.7 and 4.9 GHz).
