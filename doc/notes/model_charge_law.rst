Charge law of the pump near lock
================================

The model's phase detector delivers Icp times the phase error into the filter in each reference cycle. Near lock the pump on transistors delivers more. Counted from the settling run's filter nodes at tt, an up pulse carried about (0.914 w + 43 ps) Icp and a down pulse (0.95 w + 29 ps) Icp, although the pump's DC current is flat within 2 % over 0.6 to 1.25 V. The loop's gain at lock is set by the slope of that charge against the error, so the bandwidth, phase margin and jitter figures taken with the DC current understated it.

The model now takes the charge law measured on the schematic: the step response follows the law itself, and the bandwidth, phase margin, window figures and jitter take the law's slope at lock.

Pulse bench
-----------

``benches/charge.py`` measures the net charge per reference cycle against the phase error at the PFD. The model bench calls it at the corner's lock point, and the loop bench at its own lock point for the step model.

.. list-table::
   :header-rows: 1

   * - Part
     - Deck
   * - ref
     - a 50 ps edge through 50 ohm and the 0.4 pF pad, then clkinv_2 and clkinv_4, as in the loop bench
   * - fb
     - a 90 ps edge (the last tspc stage's) through 50 ohm, then the top level's clkinv_2 and clkinv_4 and its 8 fF of wire
   * - PFD, pump, filter
     - ``spice/pfd.sp``, ``spice/cp.sp`` with code 4, ``spice/loop_filter.sp``, the bias cell with its absent loads
   * - vctrl
     - the oscillator's control capacitance measured at the lock point, and the top level's wires on cp_out and vctrl
   * - start
     - filter nodes at the pump output voltage, both PFD flip-flops cleared

The charge is the integral of the current from the pump into the filter (a zero-volt source between them) over one period centred on each ref edge, so an early fb's pulse falls in the same window as its edge. Each point runs three cycles with a 10 ps largest step and trap integration. The last cycle is read, and the point is refused if the cycle before it differs by more than 0.5 fC plus 5 %. With 20 ps steps the measured error of a 25 ps point moved by 2.7 ps, and 10 ps steps came within 0.5 ps and 2 % of the charge of 5 ps steps.

A first run with ref and fb together measures the skew of the two clock paths (15 ps at ff_cold, fb late). Every other point is offset by its target less that skew, so the errors at the PFD land at 0, ±5 ps and then log-spaced to ±3 ns, nine points a sign. The skew run is kept as a further point. The model and loop gain benches run only the points to ±25 ps, which give the whole law's slope and lock error while the lock error lies within 25 ps, and refuse a law whose lock error lies beyond.

The slope is a least-squares line through the points within 6 ps of the error, widened to the nearest point on each side where needed. The lock error is where the law's charge crosses zero. The model takes the slope at the lock error. Both laws of one corner take about 3.5 CPU minutes.

Model
-----

``model/loop.py`` takes two optional parameters.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - Use
   * - ``charge_slope``
     - A (charge per second of error)
     - replaces Icp in the phase detector's gain, Kpd = charge_slope / 2pi, in ``open_loop`` and so in the bandwidth, phase margin and the pump's noise transfer
   * - ``charge_law``
     - s, C
     - rising errors and their charges per cycle. ``step_errors`` delivers Q(e) in each cycle as a pulse of Icp, ``abs(Q) / Icp`` wide, and the law's charge stands for the reset, mismatch and leakage. The law is interpolated and never extrapolated, and it is not made odd.

A slope equal to Icp gives the earlier figures exactly. In the model bench every window point and every code takes the lock point's ratio of slope to DC current times its own DC current. The law of code 3 gave the same ratio as code 4 within 0.02 at each corner (1.335, 1.377 and 1.502 at tt, ss_hot and ff_cold), which supports that.

Measured law
------------

Each column is one run of ``signoff sim signoff/bloquad.toml model --corner CORNER`` (schematic), ff_cold on commit 39f9883 and tt and ss_hot on commit 0563295, which changes neither the model bench nor the pulse bench. The charge is given as a ratio to Icp times the error.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - lock point (V)
     - 0.760
     - 0.895
     - 0.879
   * - Icp at the lock point, code 4 (uA)
     - 202.0
     - 170.9
     - 239.7
   * - charge at +5 ps
     - 1.89
     - 1.21
     - 5.69 (at +4.4 ps)
   * - charge at +25 ps
     - 1.49
     - 1.33
     - 2.33
   * - charge at +122 ps
     - 1.21
     - 1.21
     - 1.37
   * - charge at +606 ps
     - 0.97
     - 0.95
     - 0.99
   * - charge at +3 ns
     - 0.90
     - 0.83
     - 0.90
   * - charge at -5 ps
     - 0.98
     - 1.50
     - -1.47 (at -5.6 ps)
   * - charge at -25 ps
     - 1.29
     - 1.35
     - 0.91
   * - charge at -122 ps
     - 1.15
     - 1.16
     - 1.13
   * - charge at -3 ns
     - 0.89
     - 0.89
     - 0.91
   * - charge at zero error (fC)
     - 0.38
     - -0.12
     - 4.36 (at -0.7 ps)
   * - lock error (ps)
     - -1.4
     - 0.5
     - -11.1
   * - slope at zero error / Icp
     - 1.426
     - 1.358
     - 1.691
   * - slope at lock / Icp (``charge_slope_ratio``)
     - 1.350
     - 1.358
     - 1.499

Near lock the charge rises 1.35 to 1.5 times as fast as Icp times the error. From about 600 ps on it falls below Icp times the error, to 0.83 to 0.91 at 3 ns, where the pump output swings far enough to lose current. At ff_cold the pump delivers 4.4 fC with no error, so the loop locks with fb 11 ps early, and near zero error the charge does not scale with the error at all.

Rows with the measured law
--------------------------

Each pair is the DC current and the measured law from the same run, which prints both. The separate run at ff_cold on commit 0fe3122, before the change, gave the DC figures of that column exactly. Code 4 and the present filter.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, DC
     - tt, law
     - ss_hot, DC
     - ss_hot, law
     - ff_cold, DC
     - ff_cold, law
   * - bw_mhz
     - 2.474
     - 3.187
     - 2.305
     - 2.997
     - 2.492
     - 3.516
   * - pm_deg
     - 59.09
     - 55.41
     - 61.47
     - 57.46
     - 58.87
     - 54.86
   * - pm_sampled_deg
     - 55.53
     - 50.82
     - 58.15
     - 53.14
     - 55.28
     - 49.80
   * - bw_window_min_mhz
     - 2.443
     - 3.130
     - 1.605
     - 2.127
     - 1.786
     - 2.529
   * - bw_window_max_mhz
     - 2.655
     - 3.445
     - 2.293
     - 2.954
     - 2.761
     - 3.912
   * - pm_window_min_deg
     - 57.13
     - 53.24
     - 58.38
     - 53.98
     - 57.65
     - 54.78
   * - jitter_ps (estimate)
     - 0.556
     - 0.446
     - 0.902
     - 0.688
     - 1.010
     - 0.776

With the measured law, phase_margin_window is missed at all three corners and phase_margin at ff_cold. The bandwidth rows are still met, at most 3.91 MHz. The jitter falls because the higher gain holds down the bias cell's slow noise, which dominates the estimate. pm_sampled_deg, with half a reference period of delay, drops to 49.8 to 53.1 degrees.

Pump code and filter
--------------------

The pump code table of each run, with the law's ratio, gives code 3 as the one code that meets the three window rows at every corner. The figures below were computed with the model from each corner's measured law (code 3's own law for code 3) and the run's filter, Kvco and control capacitance. Every window point takes the DC current of the lock point, which puts the window bandwidth within 2 % of the bench's own. The range covers the lock point and the window at all three corners.

.. list-table::
   :header-rows: 1

   * - Change
     - Bandwidth (MHz)
     - Least margin (deg)
     - Least margin with the sampling delay (deg)
   * - none (code 4)
     - 2.15 to 3.92
     - 53.0
     - 48.5
   * - code 3
     - 1.67 to 3.07
     - 57.0
     - 53.4
   * - code 3, C2 0.8 times
     - 1.69 to 3.11
     - 58.1
     - 54.5
   * - code 3, C2 0.6 times
     - 1.70 to 3.14
     - 58.9
     - 55.6
   * - code 4, R1 and C2 0.8 times
     - 1.80 to 3.36
     - 58.0
     - 54.8

Code 3 alone restores every row at every corner. With the sampling delay counted, code 3 and C2 at 0.6 times its present value keep at least 55.6 degrees everywhere. C2 here includes the pump output and the wire, so the drawn xc2 would be about 0.67 pF in place of 1.2 pF. Neither change has been made, and a pump with less excess charge would move these figures again.

Low pump output
---------------

A -3 ns step takes the pump output to about 0.35 V. The second law starts the filter at 0.3 V and is read in the first cycle, because at 0.3 V a long down pulse drags vctrl to 0.09 V within three cycles, far below where a step takes it. Errors are 0, -5, -25, -122, -606 ps and -3 ns, and the charge is compared with the lock point's law at the same error. No figure reads this law, so the model bench no longer runs it, and ``python3 benches/charge.py`` still does.

.. list-table::
   :header-rows: 1

   * - Error
     - tt
     - ss_hot
     - ff_cold
   * - -3 ns, share of the lock law's charge
     - 0.84
     - 0.80
     - 0.82
   * - -606 ps, share of the lock law's charge
     - 0.73
     - 0.73
     - 0.75
   * - charge at zero error (fC)
     - 21.5
     - 18.5
     - 23.7

At 0.3 V the down pulses lose a sixth to a quarter of their charge, and the pump delivers about 20 fC of up charge with no error. The model's step response uses the lock point's law only, so a step that reaches the bottom of the window is corrected faster in the model than in the settling run.

Step response against the settling run
---------------------------------------

One run of ``signoff sim signoff/bloquad.toml loop --corner tt`` on commit f3eb3f3 (schematic pump, PFD, bias and filter, behavioural oscillator and divider) measured the law at its own lock point, 0.760 V, with a slope of 1.350 Icp at lock. The model with the DC current was computed afterwards from the same run's block tables and settling errors.

.. list-table::
   :header-rows: 1

   * - Model of the pump
     - step_error_pct
     - edges above 10 ps missed by more than 20 %
   * - DC current, reset, mismatch and leakage
     - 2.75
     - 84 of 116 (72 %)
   * - measured charge law
     - 1.06
     - 34 of 116 (29 %)

The same run gave lock_error_ps 1.2, correction_sign 1 and 38.5 CPU minutes. The loop bench was run at tt alone, and the per-edge share is worked from its ``step_model.txt`` and is not printed by the bench. The bandwidth and margin figures come from the model on schematic measurements, and the filter changes are model computations only.

Filter with the matched pump
----------------------------

The matched pump (note "Matched switch cells of the pump") delivers less excess charge near lock. The model bench at ff_cold with it and the 1.2 pF shunt capacitor (commit 6264fb3) measured a slope of 1.116 Icp at lock and met phase_margin at 55.41 and phase_margin_window at 55.33 degrees, 51.55 degrees with the sampling delay counted. The code table of that run showed the margin at its peak near codes 3 and 4 (55.75 and 55.33 degrees), so a pump code alone could not add margin, and the other codes are not fit for use with the matched pump. The shunt capacitor xc2 was therefore reduced from 1.2 to 0.5 pF, which the model put at 57.5 degrees over the window at ff_cold before it was simulated. The pump's own output adds about 0.6 pF to the simulated C2.

One run of the model bench at each corner with the 0.5 pF capacitor (the commit that made this change, schematic, model):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - charge_slope_ratio
     - 0.890
     - 1.001
     - 1.102
   * - bw_mhz
     - 2.22
     - 2.30
     - 2.72
   * - pm_deg
     - 59.67
     - 62.35
     - 57.98
   * - pm_sampled_deg
     - 56.48
     - 59.04
     - 54.07
   * - bw_window_min_mhz
     - 2.15
     - 1.61
     - 1.93
   * - bw_window_max_mhz
     - 2.38
     - 2.25
     - 3.03
   * - pm_window_min_deg
     - 58.08
     - 59.44
     - 57.38
   * - jitter_ps
     - 0.65
     - 0.94
     - 0.97

Every model row is met at the three corners. With the sampling delay counted, the margin at lock is still 0.9 degree short of 55 at ff_cold, and the window's lowest bandwidth at ss_hot stays 0.11 MHz above its limit, because the window's Kvco ratio there is unchanged.
