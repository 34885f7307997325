Lock point of the ten-cycle runs
================================

The loop bench reads the sign of the correction and the whole loop's static
offset from two ten-cycle runs of the whole macro on transistors. Both start
from the lock point of the settling run that the same script makes at the same
corner. That lock point is the mean phase error over the settling run's last 16
reference cycles, with the mean levels of hold, cp_out and vctrl over the same
cycles. One run starts with fb 50 ps late of that error (run late), the other
with fb 50 ps early (run early). They run side by side, one thread each, once
the settling run has ended. The probe run of the macro (pump at code 0) runs
beside the settling run.

The correction sign counts every cycle of both runs whose phase error lies more
than 5 ps from the lock point. The net charge of each counted cycle must have
the sign of its error measured from the lock point, so that a late fb is pushed
up and an early fb down. Cycles nearer the lock point carry no sign and are
left out.

.. list-table::
   :header-rows: 1

   * - Figure
     - Run
     - Meaning
   * - lock_error_ps
     - settling
     - largest phase error over the last 16 reference cycles
   * - step_error_pct
     - settling and model
     - largest difference of the model from the run over the first 2 us, in % of the 1 ns step
   * - step_error_edge_pct
     - settling and model
     - largest difference of the model from the run over the first 2 us, in % of the run's own error, over the edges where that error exceeds 10 ps
   * - lock_point_ps
     - settling
     - mean phase error over the last 16 reference cycles
   * - ratio_error_ppm
     - late and early
     - the larger of the two runs' ratio errors over their last 8 fb cycles
   * - correction_sign
     - late and early
     - the sign counted from the lock point
   * - correction_sign_zero
     - late and early
     - the same cycles counted from zero with the same 5 ps floor, as the bench counted before
   * - static_offset_ps
     - late and early
     - phase error at which the net charge of a cycle crosses zero
   * - power_mw
     - late and early
     - the larger of the two runs' supply power over their last four reference cycles

Reason for the change
---------------------

The earlier ten-cycle run started at the fitted lock vctrl with fb 150 ps late
of zero and counted every cycle beyond 5 ps from zero. At ff_cold the whole
loop has no net charge with fb about 12 ps early, so a cycle between that point
and 5 ps early was pushed up while fb was early, and the count read -1 although
the loop corrected toward its own lock point. The note "Static offset of the
whole loop" gives those runs and the attempts to move the offset itself. The
count now asks whether the loop returns to its own lock point, and the offset
of that point from zero is a figure of its own with the project's row
loop_static_offset (within 15 ps, as the pump's row).

Static offset
-------------

static_offset_ps is the zero of the net charge per cycle over the cycles of
both ten-cycle runs, interpolated between the two cycles either side of the
sign change (a straight line through the overlap is fitted where cycles of
both signs overlap). It is taken from the ten-cycle runs rather than from the
settling run for three reasons:

* The ten-cycle runs are the whole macro on transistors, with the macro's own
  divider and fb driver. The settling run's fb comes from a behavioural
  divider through clkinv_1 and clkinv_2, and the note "Static offset of the
  whole loop" shows that fb's edge moves the offset by several picoseconds.
* The zero of the charge depends on the PFD and pump alone, not on whether
  the oscillator starts exactly at 4.0 GHz.
* At 2.1 us the settling run is still on the slow tail of the filter (0.01 ps
  a cycle at ff_cold), so its settled error is not yet the final one.

The measurement is sound while the runs place cycles on both sides of the zero
and near it. At ff_cold the two cycles either side lie 10 ps apart. Over the
seven cycles within 35 ps of the zero the charge follows a straight line within
0.4 fC, and a line through all 18 cycles puts the zero at -12.2 ps, 0.8 ps from
the interpolated one.
The settling run's figure is still printed as lock_point_ps.

Note that the sign counted from the settling run's lock point can fail where
the lock point lies more than 5 ps from the macro's own zero of charge, because
the cycles between the two are then counted with the sign of the wrong side.
At ff_cold the two lie 2.9 ps apart, and at tt 3.4 ps.

Start of the runs
-----------------

Three corrections place the start at the intended error. They were found in
turn at ff_cold (loop bench, schematic), and the table gives the first counted
error of each run.

* The reference reaches the PFD 14.9 ps later than the fixed estimate of the
  reference source. The probe run now carries reference edges from 10 ns, and
  the delay it measures places the reference.
* The macro's oscillator at the settling run's vctrl runs 6.96 MHz fast, which
  moves fb about 14 ps early in every cycle. The filter now starts at the
  settling run's levels less the probe's frequency error over Kvco (18 mV at
  ff_cold).
* fb's first period after the tank's start is 8.020 ns against 7.986 ns next,
  so the error at the first counted edge is about 34 ps larger than at the
  first edge. The error is now aimed at the first counted edge, the second
  one, with the probe's fb edge scaled by the frequency error.

.. list-table::
   :header-rows: 1

   * - Commit
     - Change
     - late (ps)
     - early (ps)
     - correction_sign
     - correction_sign_zero
     - static_offset_ps
   * - b97e834
     - settling run's levels and a fixed reference delay
     - +45.2
     - -51.0
     - 1
     - -1
     - -11.94
   * - 0e0249a
     - measured reference delay and the frequency shift
     - +78.5
     - -17.7
     - 1
     - -1
     - -11.68
   * - 6327eef
     - aimed at the first counted edge
     - +39.5
     - -57.0
     - 1
     - -1
     - -11.35

The aim was +41.5 and -58.5 ps (the lock point at -8.46 ps plus and minus
50 ps). In the first run the early run drifted from -51 to -76 ps, and the
late run crossed zero to -52 ps, both through the frequency error. In the
second the early run started 9 ps from the lock point. With the kept start the
late run falls from +39.5 to +25.6 ps over the ten cycles, and the early run
rises from -57.0 ps through the lock point to +10.6 ps.

Results
-------

Loop bench at commit 6327eef (``signoff sim`` of the loop bench, schematic).
correction_sign and correction_sign_zero are the new and the old count on the
same cycles of the same run.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_cold
     - tt
   * - lock_error_ps (settling)
     - 8.50
     - 1.20
   * - lock_point_ps (settling)
     - -8.46
     - +1.12
   * - ratio_error_ppm (ten-cycle)
     - 121
     - 277
   * - correction_sign, from the lock point
     - 1
     - 1
   * - correction_sign_zero, from zero
     - -1
     - 1
   * - static_offset_ps (ten-cycle)
     - -11.35
     - -2.27
   * - step_error_pct (model)
     - 2.37
     - 2.75
   * - step_error_edge_pct (model)
     - 101
     - 61
   * - power_mw (ten-cycle)
     - 40.46
     - 32.13
   * - cpu_minutes
     - 45.0
     - 51.0
   * - wall time (minutes)
     - 25.4
     - 28.8

At ff_cold the old count fails on the early run's cycle at -8.08 ps, which
carries +1.32 fC. That cycle lies 0.4 ps from the lock point and is not
counted by the new count. The zero of the charge lies between that cycle and
the one at -18.10 ps (-2.74 fC). At tt both counts give 1. There the runs
start at +49.7 and -47.6 ps against an aim of +51.1 and -48.9 ps, the reference
reaches the PFD 30.2 ps later than the source's estimate, the macro's
oscillator runs 6.72 MHz fast at the settling run's vctrl, and the zero of the
charge lies between the cycles at -8.10 ps (-1.68 fC) and -2.16 ps (+0.03 fC).

step_error_edge_pct reads 101 % at ff_cold on the edge at 1.35 us, where the
settling run is 10.0 ps early and the model 0.1 ps late. The settling run
approaches its static offset, which the model does not contain, so edges just
past the 10 ps floor on the tail read near 100 %. 112 of the 168 edges above
the floor differ by more than 20 %. At tt the figure is 61 %, on the edge at
0.92 us (run -10.0 ps, model -16.1 ps), and 84 of 116 edges differ by more
than 20 %.

Run time
--------

The settling run must end before the ten-cycle runs start, so the bench's wall
time now includes the settling run in place of the probe run. In the runs at
ff_cold on commits b97e834 and 6327eef the settling run took 9.6 and 9.9
minutes and the probe beside it 4.1 and 5.0 minutes, so the bench's wall time
grows by about 5 minutes. At tt the settling run took 10.8 minutes and the
probe 5.6. The two ten-cycle runs side by side took 11.4 and 13.5 minutes at
ff_cold and 16.0 at tt. Other runs shared the machine during them.
They were not shortened. Each keeps ten counted cycles, and the ratio is read
over the last eight fb cycles of one run, which the specification's ten
reference cycles cover. The second run adds its CPU time (about 11 minutes at
ff_cold) to the bench. ss_hot, the longest corner, was not run.

Start state of the dividers
---------------------------

The whole CI run on commit ef74cb2 stopped the loop bench at tt with "the cycles do not carry charge of both signs". Both ten-cycle runs started about 1 ns early (first counted errors -939.8 and -1037.9 ps against aims of +42.6 and -57.4 ps), so every cycle carried down charge and the zero of the net charge could not be found. fb's first edge came at 3.849 ns in both ten-cycle runs and at 4.838 ns in the probe, four tank cycles apart. The probe runs at the fitted lock voltage with the pump off, while the ten-cycle runs start from the settling run's levels with code 4, and that difference alone chose another start state of the dividers at the reset's release. ss_hot and ff_cold started as aimed in the same run.

The ten-cycle runs now take fb's first edge from a start run of their own deck, stopped one reference period after the reset's release, with the reference held low so that the detector cannot act before that edge. The two ten-cycle runs of the failed run, whose references differ by 100 ps, gave the same first edge to 0.1 ps, and the start deck written from them by hand gave 3.849 ns again in 3.0 CPU minutes. The probe still gives the reference's lag and the length of fb's first period.
