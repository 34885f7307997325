Slow noise through measured pushing
===================================

The jitter estimate took the tails' slow noise through the mean of the
impulse sensitivity function, which the charge kicks cannot resolve, and gave
0.64 ps at tt where measured pushing gave about 1.75 ps. The noise bench now
takes every bias line's slow noise through its measured frequency
sensitivity. Two 6 ns runs push 8 uA into and out of the shared tail gate
(2 uA into each core's gate before the shared reference), with preset high so
that the bias filters are shorted and the lines settle within the run; the
frequency change per ampere of the total tail current is the pushing. A copy
of the oscillator with a 0 V source in each tail's drain gives the tail
currents as node voltages, and one noiseless source sums the twelve varactor
gate voltages and the two tail currents, each weighted by its gain, so .noise
keeps every correlation. The bias cell's devices form the source bias, the
cores' varactor feeds vco_varactor and the cores' tail mirrors and tail
devices vco_tail. The tank's white noise still goes through the ISF's rms; no
slow noise goes through the ISF mean. The switch and coupling pairs' own
flicker is now left out. The bias line names are in ``BIAS_LINES`` in
``benches/noise_decks.py``.

The ISF transient has three doubled kicks between single kicks. Each one is
checked against the single kicks on either side of it in phase, and the bench
prints the largest departure as isf_linearity_departure, on the check's own
scale (the larger of the neighbours' value and the ISF's rms; the run fails
above 0.15). A unit test runs the weighted sum in ngspice on resistors whose
noise reaches two weighted nodes together and one node each, against the hand
answer; adding the shared resistor's two copies in power would read 20 % low.

Figures at tt. The run used the lock point and loop of the model bench's
whole run on ef7f105, whose circuit is unchanged at e3d1b05. The figures come
from the model on the schematic.

=================== ============= =============
Source              old (fs)      new (fs)
=================== ============= =============
vco                 from ISF      63
vco_varactor        36            36
vco_tail            (in vco)      420
bias_tail           324           (in bias)
bias_varactor       363           (in bias)
bias                              1802
pump                370           370
filter              148           148
total (ps)          0.64          1.89
=================== ============= =============

The tt run gave a pushing of -9.05 MHz/mA (-0.63 MHz/mV on the tail gates,
6.73 mA of tail current). The section gains were -83, -254 and -47 MHz/V.
Each doubled kick gave 1.02, 0.91 and 0.96 times the shift of its
neighbours. At 1.89 ps the total is above the 1.5 ps row. ss_hot and ff_cold
were not run. A global fit of the edges with a linear frequency drift was
tried on the tt run. It did not follow the oscillator's settling, and the
doubled kicks then disagreed, so the bench keeps the fit round each kick. That
fit has since taken a drift of its own, over a longer window round each kick
(note "Kick linearity check against the wrong kick"). The divider's and the
PFD's timing noise is still not simulated.

Run: ``python3 benches/noise.py LOCK.json`` at tt, outside signoff, with the
header and netlist of that run. The ISF and tank noise were read again from
the same run folder after the fit was changed; the committed bench on e3d1b05
gave the same 1.89 ps from one whole run (5.3 CPU minutes).

With the bias filters
---------------------

The same command at tt, with the same lock point and loop, on the circuits of
the note "Bias filters and the shared tail reference" (model, schematic):

=================== ========= ========= =========
Source (fs)         e6deed4   34f13a1   2ea1bb7
=================== ========= ========= =========
vco                 66        66        64
vco_varactor        78        41        41
vco_tail            116       116       133
bias                362       343       253
pump                370       370       370
filter              148       148       148
total (ps)          0.56      0.54      0.50
pushing (MHz/mA)    -8.62     -8.62     -8.92
CPU (minutes)       6.7       10.8      11.5
=================== ========= ========= =========

e6deed4 has 10 pF behind 100 kohm on every line, 34f13a1 1 pF behind 1 Mohm on
the varactor biases, and 2ea1bb7 2 pF behind 500 kohm on the tail gate. The
CPU minutes of the last two were taken beside six other ngspice runs. The
figures at ss_hot and ff_cold come from the model bench of the whole CI run.
