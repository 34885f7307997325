Timing noise of the divider and the phase detector
==================================================

The fb edge at the phase detector passes through the CML divider, its buffer,
four TSPC stages, the fb driver and the detector's flip-flops, and each of
these adds its own device noise to the edge's time. The model bench estimates
that noise as source divider_pfd of the jitter estimate, taken at the PFD in
reference radians (``benches/edge_noise.py``). The detector carries most of
it: about 0.59 ps a PFD edge at tt, against about 0.1 ps for each of the
other units.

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
edges. In the detector's deck ref is a copy of fb, so up and dn start together
as at lock. The lock window's flip-flops and delay lines, which never set up
or dn, are left out. The detector is idle from the end of its reset to the
next fb edge, so its deck runs at a 2.5 ns period, with a step bound of 20 ps.

Each deck holds a reference copy of each unit and one copy a kicked net. A
copy is kicked once a timed cycle, at six offsets (twelve in the detector),
with a charge of 0.1 fC (divider), 0.2 fC (buffer) or 0.02 fC (tspc and
detector) in a 4 ps pulse. The offsets run from half the unit's delay before
its input edge to just past its output, and the detector's are placed where
its nets slew fastest. The shift of the timed edge against the reference
copy, per unit charge, is the net's sensitivity h. The last cycle repeats,
with twice the charge, the offset nearest the unit's input edge, where its
sensitivity peaks (in the detector the middle offset, which already lies where
its nets move). The divider's latches hold part of a kick for the next
cycles, so its copies are kicked every third cycle and the shift of the
unkicked cycle before is taken off.

Only the nets that carry most of a unit's noise are kicked:

========== =============================================== ==================================================
Unit       Kicked nets                                     Left out
========== =============================================== ==================================================
divider    track_s, hold_s, tail_s, m_n, d_p, d_n          master latch, taps, bias lines
buffer     s0, s1, tail, div2                              taps, self-bias, bias line, the other half
tspc       q, z, out                                       the first two stages' nodes, the reset stack
detector   fb_b, dn_q, dn_n1, dn_t, dn, and a_27_47#,      the shared reset path, the flip-flop's master and
           a_761_289#, a_1108_47#, a_1283_21# and          clock nodes, fb, dnb, and the up side, whose
           a_1462_47# of the dn flip-flop                  devices are read from the down side's
========== =============================================== ==================================================

Kicked one by one with every other net at tt, the nets left out carried
1.7 % of the divider's variance, 2.9 % of the buffer's, 0.4 % of a tspc
stage's and 1.1 % of the detector's down side (the per-net sums of the
method of d94115e for the divider, buffer and tspc stages, the device sums
below for the detector, in hand runs). The reset path's nets move the ends
of up and dn alike, so they cancel in the width difference: reset_b moved it
by 0.04 ps/fC, against 20 ps/fC on the flip-flop's own nodes.

At every offset a noise deck holds every net of the unit at its voltage in
the reference copy, and .noise of the current into one end of each device at
10 kHz and 1 GHz gives that device's white level W and flicker coefficient K
(K / f). A device's noise current leaves one end and enters the other, so it
moves the edge by the difference of its ends' sensitivities, h_a - h_b, with h
taken as zero on a supply, an input or a net that is not kicked. A unit's
edge then has the white variance

    sum over devices of 1/2 integral (h_a - h_b)^2 W dt

and the flicker part (integral (h_a - h_b) sqrt(K) dt)^2 / f, summed over
devices. The up side's devices are those of the down side. Each unit's edge
comes once a reference cycle, so the source at the PFD is

    S_phi(f) = (2 pi f_ref)^2 (2 sigma^2 / f_ref + F / f)

in reference radians (``edge_phase_noise`` in ``model/noise.py``).

A unit's figures are refused when the doubled kicks depart from the single
ones by more than 0.3 of the unit's largest sensitivity in rms over its nets,
or by more than 0.5 on a net that carries more than 5 % of the unit's
variance.

Results
-------

``signoff sim signoff/bloquad.toml model --corner CORNER`` on c1d277c, on the
extracted divider and the schematic of every other block. Edge figures are
the white rms of each unit's edge at the PFD, once a reference cycle. The
figures are model estimates from simulated sensitivities and device noise.

=================================== ============ ============ ============
Figure                              tt           ss_hot       ff_cold
=================================== ============ ============ ============
divider, white (fs)                 44.3         75.3         35.4
buffer, white (fs)                  92.3         135.0        71.1
tspc1, white (fs)                   97.0         135.1        119.8
tspc2 to tspc4, white (fs)          107 to 115   152 to 155   123 to 126
detector, white (fs)                593.8        994.3        417.2
all units, white (fs)               639.4        1049.7       491.3
flicker over white at 10 kHz        5.4 to 40    4.5 to 38    2.3 to 32
linearity, rms over nets, largest   0.041        0.029        0.038
linearity, largest carrying net     0.087        0.064        0.068
divider_pfd at the output (fs)      219.1        337.1        170.2
divider_pfd share of the variance   17.9 %       26.7 %       10.3 %
jitter_ps (limit 1.5)               0.518        0.652        0.530
jitter_ps of the other sources      0.470        0.558        0.501
edge chain (CPU minutes)            4.31         4.56         5.01
model bench (CPU minutes)           13.6         13.6         15.7
=================================== ============ ============ ============

The jitter row stays met at every corner. The source is 1.7 to 3.4 times the
100 fs that the jitter budget gives the divider and the detector, and the
detector carries most of it. Its leading devices are the dn flip-flop's
stack of x11 and x22, which holds a_1283_21# (the slave's inverted output)
low until the reset, the slave's clock gate x10 and the 0.42 um pull-up x26
that sets the reset edge. These are small devices driving 4 to 5 fF through
slow edges of about 10 mV/ps. The tspc stages' q, out and z nets lead theirs.
Flicker is 2 to 40 times the white density at 10 kHz, so it is kept in the
source. The linearity figures are the departures of the doubled kicks on the
scale of the unit's largest sensitivity, and the jitter of the other sources
is the same run's jitter with divider_pfd's part taken out in quadrature.

The edge chain adds 4.3 to 5.0 CPU minutes to the model bench (figure
edge_cpu_minutes), a little above the 4 minutes aimed at. The same work at tt
read 3.55 CPU minutes in a run on 2a6a4e1 shortly before, so the figure moves
by about a fifth with the load of the shared machine. At tt the model bench
took 10.5 CPU minutes without the source on a3b7264.

Limits of the estimate
----------------------

A net that is not kicked is taken as not moving the edge, so a device
between it and a kicked net is weighted by the kicked end alone. The kick
windows cut off part of the sensitivity of the buffer and the tspc stages,
whose first and last window steps carry 24 to 33 % of their variance at tt
(the end share in the bench's details), so those units read low. Slow noise
on the divider's taps and bias lines beyond the window is left out. The
divider and buffer take 25 uA from ideal sources and their taps 1.0 V, as
the divider's own bench does, and the detector's copy leaves out one
flip-flop's clock pin on fb and one data pin each on up_q and dn_q. Twelve
offsets in the detector give 8 % more than twenty-four (542 and 503 fs in
hand runs of its deck at tt).

Attempts
--------

The method took four trial runs at tt on a netlist of the extracted divider
and the schematic blocks (``benches/edge_noise.py`` driven by hand, tank drive
0.31 V a side, outside ``signoff``) before the model bench ran it in commit
d94115e. That version read the detector at 1085 fs a PFD edge at tt, some
twenty times a gate's kT/C estimate, with single nets departing from linear
by up to 64 %, and doubled the model bench's CPU time, so it was taken out
again. The runs from the kicks of 0.01 fC on led to the method above. They
drove the edge chain and the detector's deck by hand at tt with
``benches/edge_noise.py`` as it stood at each step, the kit header that
signoff writes, and the tank waveform of a model bench run at tt on a3b7264,
outside ``signoff``. The detector's hand deck was clocked by a 40 ps pulse
rather than the tspc stage's edge, so its figures are some 10 % below the
bench's.

The detector's first figure was high for one reason and failed its check for
another. The sum over nets counted a stacked device at both of its nets'
full sensitivities, where it moves the edge by their difference, and weighting
by device brought the hand deck from 934 to 542 fs. A 40 ps step bound let up
and dn move by up to 12 ps from cycle to cycle, which put the doubled kick on
a steep part of the sensitivity. What remains is the flip-flop's own noise: a
hand estimate of its reset edge agrees with the kicks within a factor of two.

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
detector kicked with 0.01 and 0.005 fC   926 to 930 fs at all three charges, and the    0.02 fC
against 0.02 fC                          same departures (-0.56 on a_1462_47#, -0.46
                                         on a_1283_21#): not the kicks' size
detector's reference run read cycle by   with a 40 ps step bound (an 8 ns period's      the detector at a 2.5 ns period and
cycle                                    two-hundredth) up and dn rose up to 12 ps      a 20 ps step bound (anchors within
                                         early or late from cycle to cycle, fb within   0.5 ps, 1.5 s a copy); with 10 ps
                                         0.3 ps, so kicks landed off their offsets;     at 8 ns every departure fell below
                                         the doubled kick sat where the reset stack     0.02 and the figure stayed at 934 fs
                                         turns off and h rises from 0.4 to 18 ps/fC
shared reset path and mirrored up side   reset_b, reset_n1 and both_b gave 1.2, 1.1     the reset path left out, the up side
                                         and 9.5 fs, against 408 fs on a_1283_21#:      still read from the down side
                                         they cancel in up less dn as they should
noise weighted by device, h_a - h_b      542 fs with twelve kicks, 503 fs with          kept; the per-net sum counted the
                                         twenty-four (2.5 ns, 20 ps bound)              stacked device between a_1283_21#
                                                                                        and a_1462_47# at both nets' full
                                                                                        sensitivity (20.2 and 20.1 ps/fC)
                                                                                        where it moves the edge by their
                                                                                        difference
hand estimate of the reset edge          the 0.42 um pull-up of a_1283_21# gives        the detector figure taken as real
                                         1.0 pA/rtHz into about 4.5 fF slewing 12
                                         mV/ps for about 200 ps: 2.3 mV over 12 mV/ps,
                                         190 fs; the kicks give 98 fs for it, and
                                         1/(C slew) 18.5 ps/fC against 17 to 20 read
divider kicked every cycle with its      departures of 1.37 and 0.81 on track_s and     every third cycle, 100 steps a tank
quiet nets left out                      d_n; every other cycle 0.49 and 0.37 at both   cycle: departures 0.33 and 0.34,
                                         0.1 and 0.2 fC, so the latches' memory and     44.3 and 92.3 fs for divider and
                                         not the charge                                 buffer against 45.7 and 94.3 at 200
.noise with each device's share          the detector's noise deck took 54 s of CPU,    each run's plots destroyed once
                                         since every kept plot slowed the next run      written: 3.5 s
model bench at ff_cold on 2a6a4e1        failed its check: d_n of the divider departed  the doubled kick next to the input
                                         by 0.55 at the window's middle offset, where   edge (the divider's departures 0.07
                                         the sensitivity had fallen to a tenth of its   and less, the buffer's 0.02, in a
                                         peak; at the busiest offset instead the        hand run of that group at ff_cold)
                                         buffer's s0 departed by 0.6 on the falling
                                         slope before div2
======================================== ============================================== =====================================

By hand at tt the edge chain of d94115e took 682 CPU seconds, of which the
detector's kicks took 337 s and the divider's and buffer's 266 s.
