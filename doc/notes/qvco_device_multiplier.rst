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
