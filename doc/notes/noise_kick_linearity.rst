Kick linearity check against the wrong kick
===========================================

The ISF transient of the noise bench ends with a kick of twice the charge,
which must move the phase twice as far as a single kick at the same phase. The
first version compared it with the first kick, on the assumption that both sat
at the start of a cycle. The oscillator ran at 4.008 GHz rather than 4.0 GHz
in that run (tt, band 3, 0.91 V), so the kick times, planned on a 250 ps
period, walked by about 4.6 degrees a window, and the doubled kick landed
65 degrees away from the first one. The check read 2.38 times the shift and
failed, although the response was linear: against the single kick nearest in
phase (0.2 degrees apart) the ratio was 1.01.

The check now compares the doubled kick with the single kick nearest to it in
phase, and fails when the ratio of the shifts per unit charge is more than
15 % from one. Every kick's phase is measured from the zero crossings of its
own run, so the planned times only need to spread the kicks over the cycle.

Kicks read before they had settled
----------------------------------

In the whole CI run on a2cb6f7 the model bench stopped at ss_hot, and at one
other corner, on this check: the doubled kick at 160 degrees read 17.5 % of
the ISF's rms beyond its neighbours (the limit is 15 %). The kicks were small.
Their shifts had not settled: each kick had eight cycles, the shift was fitted
from the fifth cycle on, and at ss_hot the I tank's phase still moved by about
0.01 to 0.03 ps a cycle there while the pair returned to quadrature, against
a shift of about 0.15 ps. Read from the third, fourth and fifth cycle, the
same kicks gave shifts 10 to 20 % apart (isf.txt of ``signoff sim`` of the
model bench at ss_hot on a2cb6f7, read again by hand).

Each kick now has 16 cycles and is read from the tenth, and the fit takes the
five edges before the kick and those after it with one period and one drift
of that period (a term in the square of the cycle count), so a slow change of
frequency across the window no longer reads as a step. On the ss_hot run with
the longer window, the shifts read from the sixth, eighth, tenth and twelfth
cycle agreed within about 2 %, and the three doubled kicks departed by 0.024,
0.005 and 0.004 of the scale.

The whole CI run on 8278afc, with that fit, then stopped at tt: a doubled kick
departed by 1.19. Two faults of the run showed once the kicks were read
against each other by phase. A kick whose centre fell 0.14 ps after a rising
edge (0.2 degrees) had already moved that edge, and as the last edge before
the kick it set the shift to the wrong sign; with the drift term the fit
carried that error across the window. And the first three kicks, from 4 ns,
read shifts 1.2 to 2.8 times those of later kicks at the same phase at tt and
ff_cold, because the oscillator was still settling from its start. The fit
now leaves out any edge within 3 ps before a kick's centre, and the kicks
begin at 16 ns. The model bench at tt (``signoff sim``, schematic, 8278afc
with these changes) then read every kick within its neighbours, and the
doubled kicks departed by 0.020, -0.006 and -0.025. The ISF deck runs 108 ns
against 50 before, about two more CPU minutes a corner.
