Jitter estimate
===============

The slow noise of the tails and of the bias lines now enters through the
oscillator's measured pushing in one weighted .noise sum, and the ISF's mean
is no longer used (note "Slow noise through measured pushing"). The sources
bias_tail and bias_varactor below became bias, vco_tail and vco_varactor
there. The rest of this note, the tank's white noise through the ISF, the pump
and the filter, still holds; its results table is that of the earlier method.

ngspice has no periodic noise analysis and its devices are silent in
transient, so the integrated jitter of bloquad is an estimate from device
noise and simulated sensitivities. The noise bench (``benches/noise.py``,
``measure(corner, folder, lock)``) runs its decks at the bench's own corner,
in the band and at the vctrl of the lock point, and returns one noise source
for each mechanism. The phase-domain model (``model/noise.py``, ``jitter``)
takes every source to the output through the closed loop and integrates the
output phase noise from 10 kHz to 62.5 MHz. The reference is taken as
noiseless, so the figure is the IP's own noise. Random jitter is never read
from a noiseless transient.

Sources
-------

G is the open loop at the PFD and N = 32.

================ ============================================ ============================
Source           Density                                      To the output
================ ============================================ ============================
vco              tank noise through the ISF, rad^2/Hz         1/(1+G)
vco_varactor     varactor gate feeds, Hz^2/Hz                 1/(f^2 (1+G))
bias_tail        bias cell through the tails, rad^2/Hz        1/(1+G)
bias_varactor    bias cell on the varactor gates, Hz^2/Hz     1/(f^2 (1+G))
pump             pump current at lock, A^2/Hz                 (2 pi N / Icp) G/(1+G)
filter           4kT R1 and 4kT R3 at the corner              Kvco T_R(f) / (f (1+G))
================ ============================================ ============================

T_R is the transfer from the thermal noise voltage in series with R1 or R3 to
vctrl with the pump open. Squared magnitudes are meant throughout.

Oscillator
----------

One transient of the oscillator deck with its real tank loads (trap, 200 steps
a cycle) carries 21 charge kicks of 20 fC on i_p, one every 8 cycles. The
phase shift of each kick is the step between two lines fitted with one common
period to the rising zero crossings of i_p less i_n, three before the kick and
those from 5 cycles after it. The kicks fall at 20 phases over the cycle,
which are interpolated onto 20 equal steps, and the last kick has twice the
charge. The run fails when the doubled kick's shift per unit charge differs by
more than 15 % from that of the single kick nearest to it in phase.

At each of the 20 phases the four tank nodes are held on sources at their
voltages from the cycle before the first kick, and .noise gives the short
circuit noise current into i_p. Its density at the oscillation frequency is
the white level. Its excess over the floor at 100 MHz, read at 1 kHz, is the
slow level, and a sweep at the phase where the tail feeds i_p gives the slow
noise's shape over offset. With h the phase shift per unit charge, the phase
noise is::

   S_phi(f) = (4 mean(h^2 S_white) + 4 mean(h sqrt(S_slow))^2 s(f)) / (4 pi^2 f^2)

The four tank nodes are equal by symmetry. The slow noise of a core's tail
reaches both of its nodes with one sign, so it is added in amplitude within a
core (the factor 4 of the second term), which is pessimistic for the switch
pair's own flicker. The devices of the bias cell are summed into bias_tail,
the rest into vco, and the deck's 1 kohm vctrl feed and 20 kohm pump load are
left out. The coils are simulated through a copy with the corner's
temperature written in (see "Silent coil resistors in .noise").

Four short runs of the oscillator deck (6 ns, 50 steps a cycle) give the gain
of each varactor section, three of them with one section's gate bias raised
by 20 mV through a source in series with its bias line. Each section's
capacitance follows its gate voltage less vctrl on the wells, so the gains
must be negative and add up to the fit's Kvco within 30 %. A noiseless
controlled source sums the twelve gate voltages, each weighted by a quarter of
its section's gain, and .noise of that sum is the frequency noise, with the
correlation between the gates kept. Its bias cell part is bias_varactor and
the rest (the 23 kohm gate feeds above all) is vco_varactor.

Slow sweeps run at 20 points a decade from 1 kHz to 100 MHz and then at 160
points over a span of 1.3 either side of the point that stands highest above
its neighbours, so that a resonance is integrated whole.

Pump and filter
---------------

The pump's noise comes from .noise at its output, held at the lock voltage,
with both sources steered to the output. A transient of the PFD and the pump,
with ref and fb driven in step through their own inverters, gives the width of
the reset pulse (about 270 ps at tt). The pump conducts for that time each
cycle, so its slow noise passes at the duty cycle squared and the white noise
folds in at the duty cycle.

The filter's R1 and R3 are those of the loop's parameters, at the corner's
temperature.

Not included
------------

The reference is noiseless, and supply noise is not modelled. The timing
noise of the divider and the PFD is left out of the results below. The model
bench estimates it as source divider_pfd, from kicks and .noise along each
edge of the fb path (note "Timing noise of the divider and the phase
detector").

Results
-------

Each column is one run of ``python3 benches/noise.py LOCK.json`` at the corner,
outside signoff, with a header of the form that signoff writes, the lock point
from ``benches/fit.py`` at the same corner and the plan's loop values (Icp
200 uA, R1 7.0 kohm, C1 60 pF, C2 1.2 pF, R3 1.1 kohm, C3 1.8 pF). The blocks
are those in which vb_tap has its own string in the bias cell. The figures are
model estimates on the schematic. The model bench uses the loop it
fits at the corner, so its figure supersedes these.

=============================== ======= ======= =======
Figure                          tt      ss_hot  ff_cold
=============================== ======= ======= =======
band                            4       5       4
vctrl at lock (V)               0.872   0.897   0.778
Kvco (MHz/V)                    391     375     379
section gains (MHz/V)           -29     -2      -118
                                -202    -124    -208
                                -139    -250    -49
doubled kick against single     0.98    1.02    0.96
differential amplitude (V)      1.06    0.64    1.52
reset pulse (ps)                270     385     194
vco (fs)                        143     132     326
vco_varactor (fs)               2       2       2
bias_tail (fs)                  409     319     951
bias_varactor (fs)              480     590     419
pump (fs)                       255     302     219
filter (fs)                     139     157     121
total (ps rms)                  0.71    0.76    1.12
CPU (minutes)                   6.3     6.3     6.7
=============================== ======= ======= =======

The row's limit of 1.5 ps is met at every corner, and the stretch figure of
0.3 ps is not. The bias cell gives the largest part everywhere, through the
varactor gate biases at tt and ss_hot and through the tails at ff_cold (see
"Bias cell noise peak near the loop bandwidth"). The CPU times were taken on a
machine loaded about 1.5 times its core count and are above the aim of
4 minutes a corner. About 4 of the minutes are the ISF transient.
