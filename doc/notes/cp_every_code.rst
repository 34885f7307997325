Pump at every code
==================

Each bit of the pump code (icp0 to icp3) has its own pair of steering
switches in each cell, sized at one 0.5 um finger a half unit, the ratio of the
replica's one finger to its half unit. Every used finger therefore carries the
replica's current and drops the replica's voltage, and the trim amplifier's
match holds at every code. Each switch gate has its own driver, a NOR of the
complementary PFD output and the bit's off signal (``on0_b`` to ``on3_b``).
An unused bit's switch gates are held at vss, so its switches neither conduct
nor turn at the edges, and each driver is scaled with the gate width that it
drives, so that every used bit sees the same edge at every code.

==========  ============  ===================  =========================================
Bit         Units         Switch fingers       Driver (nfet, each series pfet)
==========  ============  ===================  =========================================
icp0        1             2 of 0.5 / 0.15 um   0.42 um, 1 um
icp1        2             4                    2 x 0.42 um, 2 x 1 um
icp2        4             8                    4 x 0.42 um, 4 x 1 um
icp3        8             16                   8 x 0.42 um, 8 x 1 um
==========  ============  ===================  =========================================

The bit 0 driver gives its 1 um of switch gate about the pull-down and
pull-up that the PFD's inv_2 gave each micrometre of the shared switch's
4 um (0.42 um of nfet against 0.33 um, and two 1 um pfets in series against
0.5 um of high-vt pfet). The
ports of the pump, its sources, sinks, replica and amplifiers are unchanged.
At code 4 the pump differs from the earlier one only in the split switches
and their drivers.
The PFD now drives four NOR inputs on each of up, upb, dn and dnb whatever
the code, where it drove the shared switch's gates.

Normal operation
----------------

At the code of the register, only that code's bits switch. The up sources,
both cells and the dump sources scale with the code as before, and the up
and dn edges of every used bit come from identical drivers, so the two cells
still turn over together at zero phase error. The static offset at every
code therefore stays near the offset at code 4, and its remainder is the
charge of the common nodes' dips, as at code 4 (see "Matched switch cells of
the pump").

The idle current at out now scales with the code alone. The pump deck of the
fit (every code held from 0.45 to 1.25 V with the filter on out, tt,
schematic, run by hand on 2b1a6ef) gave these idle currents, against
-434 nA, +674 nA and +4.3 uA at 0.85 V for codes 1, 5 and 8 with the shared
switch (note "Matched switch cells of the pump").

========  ==========  ==========  ==========  ==============
Code      at 0.45 V   at 0.85 V   at 1.25 V   up and dn
========  ==========  ==========  ==========  ==============
1         -10.8 nA    +0.5 nA     +0.2 nA     50.2 uA
4         -43.6 nA    +1.8 nA     +0.5 nA     201.0 uA
5         -54.3 nA    +2.2 nA     +0.7 nA     251.2 uA
8         -87.3 nA    +3.4 nA     +1.0 nA     401.9 uA
15        -162.5 nA   +6.5 nA     +2.1 nA     753.6 uA
========  ==========  ==========  ==========  ==============

At 0.45 V each unit draws about 11 nA from out, as the four units of code 4
did before (leakage_low_na of -43.5 nA at tt on 745df03), and the cause of
that share was not looked into. Up and dn agree within 0.1 uA at 0.85 V at
every code.

Offset at every code
--------------------

The pump bench gives the static offset at each of the codes 1 to 15 at the
corner's lock point. Code 0 turns every unit off and has no offset. The
figures are ``static_offset_code1_ps`` to ``static_offset_code15_ps``, and
``code_offset_ps`` is the signed offset of the code farthest from zero, which
the row pump_code_offset holds within 15 ps.

A code's offset is read from one run of the PFD and pump, with the bias cell,
the pump's output held at the lock voltage by a source and no filter. fb
runs at a set offset for two settling cycles and two read cycles, 8 ps later
in the fifth cycle, and at the set offset again in two more read cycles. The
mean net charge into the source over the four read cycles is the charge at
the offset, the fifth cycle gives the charge per error, and the zero follows
from the two. A drift that is straight over the read cycles drops out of the
charge per error. A run is refused if its first two read cycles differ by
more than 2 ps of offset, if the charge falls as fb comes later, or if the
measured fb edges stray by more than 2 ps from the offsets set. The offsets
set at the sources are the errors, because the crossing times read from
20 ps time steps stray by up to 0.7 ps. The codes run in two interleaved
chains, the first code of each starting at the code 4 offset of the bench's
locked search and each later code at the zero of the one before. A zero
farther than the probe step from its start is run again from that zero. In
the runs below every code needed one run.

The runs use ``chgtol=1e-16``. With the default tolerance of 10 fC, two
runs of code 6 at ss_hot 1.16 ps apart gave a charge that fell as fb came
later, by 0.12 fC, and the same pair at 10 ps steps differed by 0.25 fC the
other way. The held output holds out exactly, so the figure differs from the
locked search with the filter by about 0.6 ps at code 4 (-4.11 ps against
-4.71 ps in the run at tt below).

The held runs are short of the pump's periodic steady state. The pulses
raise nbias by about 40 uV within three cycles, and the trim amplifier
follows with a slow, lightly damped response. In a 14-cycle held run of code
15 at tt (decks of the bench run by hand on the working tree of 990a438) the
charge a cycle went from -0.22 fC in the fourth cycle to -0.99 fC in the
eighth and back to -0.37 fC in the fourteenth, which is 1.1 ps of offset at
that code. The figures are therefore good to about 1 ps.

Results
-------

Pump bench at each corner (``signoff sim signoff/bloquad.toml pump --corner
CORNER`` on commit 2b1a6ef, schematic). The lock point, band and control
capacitance are fitted from the oscillator at that corner.

==================  ========  ========  ========
Figure              tt        ss_hot    ff_cold
==================  ========  ========  ========
code 1 (ps)         -4.24     -7.50     -2.67
code 2              -4.18     -6.06     -2.63
code 3              -3.70     -5.35     -2.02
code 4              -4.11     -5.58     -2.65
code 5              -3.01     -4.83     -1.82
code 6              -3.34     -4.25     -1.76
code 7              -2.22     -4.16     -1.27
code 8              -3.20     -5.40     -1.85
code 9              -2.66     -4.74     -1.29
code 10             -2.29     -4.10     -1.03
code 11             -2.08     -3.83     -0.81
code 12             -2.34     -4.06     -0.96
code 13             -1.93     -3.56     -0.56
code 14             -1.88     -3.43     -0.51
code 15             -1.47     -3.03     -0.49
code_offset_ps      -4.24     -7.50     -2.67
code_offset_code    1         1         1
static_offset_ps    -4.71     -5.75     -2.55
v_lock_v            0.781     0.916     0.914
cpu_minutes         7.95      7.60      7.14
==================  ========  ========  ========

The row pump_code_offset is met at all three corners, and its worst code is
code 1 at each, the code with the smallest charge per error. The offsets
fall towards code 15 by 2.2 to 4.5 ps. Every other row of the pump bench
keeps code 4.

The output current of the held runs was looked at for codes 1 and 15 at
ss_hot and ff_cold (the same runs). At each edge it is a pair of spikes that
nearly cancel, one as the PFD's outputs rise and one at its reset about
200 ps later. They peak at +52 and -25 uA at code 1 and +639 and -214 uA at
code 15 at ss_hot, and at +71 and -36 uA and +890 and -354 uA at ff_cold.
Between the edges the current is flat, and the probe cycle's spikes differ
from their neighbours' only by the 8 ps of error.

Attempts
--------

The table gives the static offset of the held runs (decks of the pump bench
run by hand at tt, lock point 0.781 V, schematic, on the working tree of
0586143 and the states before it). Those runs read four cycles and searched
by steps of false position, so each figure is good to about 1 ps.

====  =============================================  ==============================================
Step  Change                                         Offset at tt (ps)
====  =============================================  ==============================================
0     shared switch, replica at the code 4 share      -4.3 at code 4, -20.8 at code 5
1     a switch pair for each bit, gates fed from     -9.1, -14.1, -12.4, -23.6 and -33.2 at codes
      up, upb, dn and dnb through transmission       1, 4, 5, 8 and 15
      gates (nfet 0.42 um, pfet 0.84 um a bit 0)
2     as step 1 at code 4, with bit 2's gates wired  -4.5 at code 4
      to the PFD outputs directly
3     as step 1, with 40 fF on each bit 2 common     -10.2 at code 4
      node
4     a NOR driver for each switch gate, scaled      -3.9, -4.5, -4.5, -3.5 and -2.0 at codes 1, 4,
      with its gate width                            5, 8 and 15
====  =============================================  ==============================================

Step 2 showed that the split switches themselves were sound and that the
transmission gates cost the offset. A transmission gate in series with the
switch gates slows their edges, and both switches of a pair are then half
off for longer, so the common nodes dip deeper and exchange more charge with
out and dump. The PFD's inverters also drove every used bit's gates through
them, so the edges slowed further as the code rose. Step 3 confirmed the
common nodes' part. A driver for each gate restores the edges of the shared
switch and keeps the PFD's load the same at every code, and it was kept.

The first bench form searched each code from zero error by steps of false
position over runs that ended once two cycles agreed. At ss_hot on 0586143
two runs of code 6 1.16 ps apart gave a charge that fell as fb came later,
because of the charge tolerance above and because runs that ended after
different numbers of cycles read different points of the settling. The bench
stopped there. The probe cycle inside one run of fixed length replaced that
search. Its first form read one cycle either side of the probe after four
settling cycles, and at tt on 54246c3 it refused a run of code 4 whose two
last settling cycles differed by 1.03 ps of offset against a limit of 1 ps,
a step of 0.27 fC from the charge's numerical noise. Two read cycles either
side of the probe halve that noise in the figure, and the limit is now
2 ps.

CPU time
--------

The bench printed 7.95, 7.60 and 7.14 CPU minutes at tt, ss_hot and ff_cold
in the runs above, one corner at a time beside other work on the machine,
against 5.9 minutes at tt for the bench before this change (commit 745df03,
with no other work running). The fifteen held runs take about 3 to 4 of
those minutes. The locked runs of the window ends and the lock point now use
KLU and save only the vectors they write, and each ends once its mean charge over the last four cycles moves by less than
0.05 fC a cycle. At tt seven of the nine ended at the seventh of their
twelve reference edges. Against the run at tt on 990a438, where every locked
run took all twelve, this moved static_offset_ps from -4.86 to -4.71 ps,
static_offset_low_ps from -1.30 to -1.23 ps, static_offset_high_ps from
-4.72 to -4.42 ps and spur_dbc from -70.9 to -70.7 dBc.

The pfd_cp bench now runs at code 4, where it ran at code 5. At tt on
2b1a6ef (``signoff sim signoff/bloquad.toml pfd_cp --corner tt``, schematic)
it gave held currents of 200.34 uA up and down, a mismatch of 0.002 %, a
compliance error of 3.06 %, a reset overlap of 291 ps, a gain of 24.4 uA/ns
with the right correction sign, pwin at 1 ns and 0.687 mA for the PFD and
pump. The signoff sim command took 3.1 minutes of user time.

What was not run
----------------

The loop bench and the model bench were not run with this pump, and the
pfd_cp bench ran at tt only. The random mismatch of the split switches and
their drivers was not simulated, and the crossings were not run.
