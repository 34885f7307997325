Varactor quality factor
=======================

The first varactor sections used ``sky130_fd_pr__cap_var_lvt`` with w = 5 um
and l = 0.5 um. An AC analysis of one device at 4 GHz (schematic, tt) gave a
quality factor of 1.9 to 4.5 wherever the capacitance is above its minimum,
because the kit model's gate and well resistance rises steeply with both the
finger width and the length. With those sections the tank amplitude fell to
0.31 V in band 0.

The series resistance scales with w/l along the poly and with the length of the
well path, while the capacitance scales with w times l. Short, narrow fingers
are therefore used (w = 3 um, l = 0.18 um), whose lowest quality factor near
the capacitance step is 7.2 at 4 GHz. The capacitance ratio drops from about 5
to 2.7, which is recovered with more fingers (vm = 52 for each section). The
MIM coupling capacitor in series raises the section's effective quality factor
by about 1.5 again.
