Timing noise of the divider and the phase detector
==================================================

The fb edge at the phase detector passes through the CML divider, its buffer,
four TSPC stages, the fb driver and the detector's flip-flops, and each of
these adds its own device noise to the edge's time. An estimate of that noise
as one more source of the jitter estimate, divider_pfd, taken at the PFD in
reference radians, was built into the model bench in commit d94115e
(``benches/edge_noise.py``) and run at every corner. It was taken out again in
the next commit and the jitter estimate still leaves this noise out, for two
reasons. Its detector figure of about 1.1 ps a PFD edge at tt is some twenty
times what the kT/C noise of a femtofarad node over the slew of a kit gate
gives, and the kicks that give it are not small enough to be linear (single
nets depart by up to 64 %, below). And it doubled the model bench's CPU time,
which would take CI past its 360 CPU minutes. The method and the runs are kept
here for the next attempt.

Method
------

The path is cut into units, each a stage with its real load:

========== ================================================ ==================================
Unit       Copy                                             Timed edge
========== ================================================ ==================================
divider    cml_div2 (extracted), its cml2cmos, a tspc_div2  div2 rising
buffer     cml2cmos, a tspc_div2                            div2 rising
tspc1..3   tspc_div2, the next tspc_div2                    out rising
tspc4      tspc_div2, the fb driver's two kit inverters     out rising
detector   fb driver, the detector's up and dn path         width of up less width of dn
========== ================================================ ==================================

The divider is clocked by the I tank's waveform at the lock point, rebuilt
from its first three harmonics as the ISF run of the noise bench reads them.
The buffer's inputs copy the divider's outputs through ideal controlled
sources, so every kicked copy sees the same input without loading it. The
first tspc stage is clocked by one period of div2 repeated, the later stages
and fb_div by square waves with the first stage's own rising and falling
edges, each at its own rate. In the detector's deck ref is a copy of fb, so
up and dn start together as at lock, and the up side's nets, whose cells and
loads are those of the dn side, are read from the dn side's. The lock
window's flip-flops and delay lines, which never set up or dn, are left out.

Each deck holds a reference copy of each unit and one copy a noisy net (a
fet's drain or source, a resistor's end) of the unit's own stage. A copy is
kicked at six offsets (twelve in the detector), once a timed cycle, with a
charge of 0.2 fC (divider and buffer) or
0.02 fC (tspc and detector) in a 4 ps pulse, at offsets from the timed edge
that run from half the unit's delay before its input edge to just past its
output. The detector's offsets are placed where its nets slew fastest,
because its window holds both the rise and the reset. The shift of the timed
edge against the reference copy, per unit charge, is the sensitivity h. The
last cycle repeats the middle offset with twice the charge to check that the
kicks are small.

A kick on a tap or a bias line of the divider or its buffer decays over
nanoseconds and reaches the next cycles, so those copies are kicked every
other cycle, and the shift of the unkicked cycle before is taken off.

At every offset a noise deck holds every net of the unit at its voltage in
the reference copy and runs .noise of the current into each noisy net at
10 kHz and 1 GHz, which gives a white level W and a flicker coefficient K
(K / f). A unit's edge then has the white variance

    sum over nets of 1/2 integral h^2 W dt

and the flicker part (integral h sqrt(K) dt)^2 / f, summed over nets. Each
unit's edge comes once a reference cycle, so the source at the PFD is

    S_phi(f) = (2 pi f_ref)^2 (2 sigma^2 / f_ref + F / f)

in reference radians (``edge_phase_noise`` in the model of d94115e).

Results
-------

``signoff sim signoff/bloquad.toml model --corner CORNER`` on d94115e, on the
extracted divider and the schematic of every other block (the tt run started
from the working tree of that commit before three edits that change no
result: an import moved, a dead branch and an unused argument removed).
Edge figures are the white rms of each unit's edge at the PFD, once a
reference cycle; flicker is given as its density over the white one at
10 kHz.

=================================== ============ ============ ============
Figure                              tt           ss_hot       ff_cold
=================================== ============ ============ ============
divider, white (fs)                 78.7         127.4        59.9
buffer, white (fs)                  118.9        169.4        90.3
tspc1, white (fs)                   115.8        175.5        125.5
tspc2 to tspc4, white (fs)          134 to 138   208 to 209   132 to 135
detector, white (fs)                1085.0       1510.1       800.0
all units, white (fs)               1125.0       1577.0       849.4
flicker over white at 10 kHz        3.6 to 36    3.3 to 37    3.7 to 49
linearity, largest single net       0.494        0.198        0.635
divider_pfd at the output (fs)      383.6        503.9        319.4
divider_pfd share of the variance   41.9 %       46.5 %       30.5 %
jitter_ps (limit 1.5)               0.593        0.739        0.579
cpu_minutes of the model bench      24.0         22.4         23.2
=================================== ============ ============ ============

With the source the jitter row stayed met at every corner. Without it the CI
run on 3cf45af read 0.45, 0.54 and 0.48 ps. The source is three to five times the
100 fs that the jitter budget gives the divider and the detector, and the
detector's flip-flops carry most of it. Their nets a_1283_21# (the slave's
inverted output) and a_1462_47# (the reset stack below it) lead, both driven
by 0.42 um devices of the kit's cell. The tspc stages' q, out and z nets lead
theirs. Flicker is 5 to 49 times the white density at 10 kHz in the tspc
stages and the detector, so it is kept in the source rather than left out.
The linearity figure is the largest single net's departure on the scale of
its unit's largest value; the check takes the rms over the unit's nets, which
stayed within 0.3.

The model bench took 11.7, 9.2 and 12.3 CPU minutes at tt, ss_hot and
ff_cold in the CI run on 87f1c3f, and about twice that now. These runs shared
the machine with other simulations, so their times are high by an unknown
share. In the trial runs the kicked copies of the divider and of the detector
took most of the added time.

Limits of the estimate
----------------------

Treating each net on its own leaves out the correlation of a device between
two nets: the channel noise of a stacked device enters both nets with
opposite signs, so its true weight is (h_a - h_b)^2 where the sum takes
h_a^2 + h_b^2. Where both nets move the edge the same way, as q and z of a
tspc stage do, the estimate is high. Slow noise on the divider's taps and bias
lines beyond the kick window (the 29 kohm clock taps hold a kick for about
9 ns) is counted only within the window. The divider and buffer take 25 uA
from ideal sources and their taps 1.0 V, as the divider's own bench does, and
the detector's copy leaves out one flip-flop's clock pin on fb and one data
pin each on up_q and dn_q.

Attempts
--------

The method took four trial runs at tt on a netlist of the extracted divider
and the schematic blocks (``benches/edge_noise.py`` driven by hand, tank drive
0.31 V a side, outside ``signoff``) before the model bench ran it.

======================================== ============================================== =====================================
Attempt                                  Seen                                           Kept
======================================== ============================================== =====================================
a kick every cycle in every copy         the divider's tap and bias nets read shifts    the divider's deck kicks every other
                                         growing from cycle to cycle (cp from 0.22 to   cycle and takes off the unkicked
                                         1.46 ps/fC), each kick still there at the      cycle's shift before
                                         next edges
drives copied point by point from the    a 22 ns tspc deck ran past 1.5 CPU minutes,    drives resampled on a 2.5 ps step
reference runs                           runs' points 0.1 ps apart at the edges all
                                         breakpoints
divider started in reset at its          at tt the div2 edge moved by about 2 ps over   operating point out of reset with
operating point                          the kicked cycles as the taps and the          the tank at its mean, then a 150 ps
                                         buffer's self-bias settled                     reset pulse, 2 ns before the kicks;
                                                                                        at ss_hot the edge still moved by
                                                                                        about 4 ps over the kicked cycles
eight kicks evenly over the detector's   1.2 ns window, kicks 174 ps apart, each net's  twelve kicks placed by the nets'
window                                   response a few samples wide                    summed slew
all 36 nets of the detector kicked       its deck was stopped after 7.7 CPU minutes     the down side kicked, the up side
                                                                                        read from it
======================================== ============================================== =====================================
