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
