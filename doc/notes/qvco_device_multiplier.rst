Device multiplier in the kit models
===================================

The first core used ``mult=70`` on the tail transistor and ``mult=8`` on the
switch and coupling pairs. The simulated supply current of the whole QVCO was
0.15 mA, the current of the bias mirrors alone, and the cores did not start.

In the combined sky130 models that the testbench header loads, ``mult`` of
``sky130_fd_pr__nfet_01v8`` and its relatives only scales the mismatch term and
never reaches the MOSFET card. ``m`` is the ngspice instance multiplier and
does scale the device. Every multiplied kit device in the oscillator now uses
``m``, and the operating point of the same testbench gives 6.85 mA for the two
cores (schematic, tt). ``mult`` on ``sky130_fd_pr__cap_mim_m3_1`` has the same
effect, so the bank repeats its unit capacitors as separate instances.

The mismatch term is the other half of the same behaviour. With ``m`` alone
the kit draws the mismatch of one finger for the whole device, so a device of
N fingers spreads as one finger does rather than about sqrt(N) times less. The
tool notes (ngspice) give twelve w=4 l=0.15 nfets with m=40 a spread of 3.7 %
in drain current, the same with mult=40 0.59 %, and one w=160 device 0.64 %
(tt, one seed). The tail, switch pair, coupling pair and mirror copy of
qvco_core, the bank switches and the qorder tails carried ``m`` alone, so the
mismatch run overstated them by up to 8 times. Every multiplied kit device now
carries ``m=N mult=N``, as the bias cell and the pump already did. The effect
on the quadrature figures is in the design note on quadrature error with
mismatch.
