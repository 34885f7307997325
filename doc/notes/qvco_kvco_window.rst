Kvco spread over the control window
===================================

With the varactor gate biases at 0.79, 1.08 and 1.38 V (tt), the largest over
smallest Kvco over vctrl 0.45 to 1.25 V was 1.36 at tt, 1.99 at ss_hot and 1.66
at ff_cold (oscillator bench, schematic). The loop's bandwidth follows Kvco,
so that spread set the window rows of the model.

The three sections' steps fell at about vctrl 0.49, 0.78 and 1.08 V at tt, all
inside the window. The step of one section, taken from a transient at 4 GHz
with the tank's swing on the tank side (schematic), is centred near 0.30 V
gate to well at tt, 0.37 V at ss_hot and 0.17 V at ff_cold. It is also much
wider at ff_cold, where the tank swings 0.71 V peak a side against 0.25 V at
ss_hot. So at ss_hot the top of the window ran off the last step, and at ff_cold the
bottom of the window ran off the first one. Within a band Kvco also scales
with the cube of the frequency, which lowers it at the window's low end by
about a fifth.

A sum of the measured section curves, with the tank capacitance of each band
fixed at vmid, reproduced the bench's ratios within 0.16 at all three corners
and was used to place the sections. The gate biases are now 0.55, 0.98 and
1.46 V (tt). The outer steps sit outside the window, so the window's ends stay
on a slope at both process corners, and the lowest section is closest to its
neighbour to offset the cube law. The top bias is 1.44 V at ss_hot, which leaves
xmp_var 0.27 V of drain headroom at 1.71 V, so it cannot go much higher. Each section grew from 52 to 62
fingers, with its coupling capacitor from 18.3 to 20 um square, to keep the
reach at the window's ends that the wider spacing would have cost.

With these biases the ratios fell as in the table (schematic, five points over
the window, worst band of those run). The ss_hot column is the whole 40-point
sweep of the oscillator bench. The tt column is the same sweep and the ff_cold
column covers bands 0 and 7, both run with the bench's own deck and
measurement outside signoff.

======= ====== =====
Corner  Before After
======= ====== =====
tt      1.36   1.12
ss_hot  1.99   1.26
ff_cold 1.66   1.23
======= ====== =====

Kvco at vmid in the band nearest 4.0 GHz fell from 457 to 387 MHz/V at tt and
from 427 to 364 MHz/V at ss_hot. The bands' vmid frequencies now run
from 3.74 to 4.22 GHz at tt, about 68 MHz apart.
