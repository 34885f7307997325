Device voltages at ff_cold
==========================

At ff_cold the tank amplitude is largest, because the coil's Q rises to 9.8 at
-40 C and the amplitude is set by the tail current. With the first bank and
tail, band 7 at vctrl = 1.25 V reached 1.78 V differential peak, and two
devices saw more than the 1.95 V allowed between two terminals (schematic,
vco testbench deck, ff_cold):

- the switch pair, 2.03 V gate to source and 1.97 V gate to drain, because the
  tail node followed the second harmonic of the tank down to 0.1 V;
- the off bank switches, whose floating nodes were pulled to vdd through the
  bias resistors and then carried most of the tank swing, 2.6 V against a gate
  at vss.

A 0.8 pF MIM capacitor on the tail node now holds it through the second
harmonic (lowest value 1.0 V in the same run), and every floating node of the
bank has a second resistor of the same value to vss. An off switch then sits
at vdd/2, which keeps its junctions reverse biased through the swing and its
gate to drain voltage below 1.6 V. An on switch is still held at vss by both
resistors, so its resistance is unchanged.

With these changes, and with the bias cell and the real tank loads in the
testbench, band 7 at vctrl = 1.25 V and ff_cold settles at 1.70 V differential
peak (8.8 mA in the two cores). The largest voltage between two terminals of
any 1.8 V device in that run is 1.76 V (switch gate to source), and the off
bank switch sees at most 1.62 V. The drains of the coupling pair swing up to
about 2.75 V above vss, which the drain junction to the substrate sees. That is
a junction, not an oxide, voltage.
