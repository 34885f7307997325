Loop gain bench and the model bench's CPU time
==============================================

The loop gain bench (``benches/loop_gain.py``, bench loop_gain) fits the model's loop at the lock point alone and prints its bandwidth and phase margin. It holds the project's rows loop_gain_bandwidth and loop_gain_phase_margin, with the limits of the specification's bandwidth and phase_margin rows, and the filter fault (``tests/faults/filter_r1_decimal.patch``) fails loop_gain_bandwidth. A fault reruns its row at every corner, so the faults check now reruns this bench in place of the whole model bench.

The specification's rows bandwidth, phase_margin and the three window rows name figures of the model bench (``model.bw_mhz`` and the rest) in the locked limits file, so they stay with the model bench, which computes them from its own runs beside the jitter, temperature_drift and lock_time rows. Moving them to the loop gain bench needs a change of the locked file.

Loop gain bench
---------------

.. list-table::
   :header-rows: 1

   * - Step
     - Runs
   * - vmid
     - one operating point of the oscillator deck in band 4
   * - band kept
     - the band walk of ``fit.bracket`` at vmid from bands 4 and 5, two runs where the two straddle 4.0 GHz, and the nearer of them
   * - lock point
     - the kept band on a grid of 0.1 V from vmid, three points about the lock estimated from vmid's frequency and 400 MHz/V, so two runs beside vmid's; a point is added while 4.0 GHz lies beyond the grid's ends, and a lock outside 0.45 to 1.25 V is refused
   * - Kvco and v_lock
     - ``fit.solve_control``, the parabola through the three points nearest the crossing
   * - control capacitance
     - one AC run at the lock point
   * - filter and pump
     - the two filter AC runs and the DC sweep of code 4 at the lock point
   * - charge slope
     - ``charge.measure_law`` at the lock point with the skew run and the points at 0, ±5, ±11 and ±25 ps

The loop is ``fit.loop_params`` with the law's slope at lock, as in the model bench. The tuning runs use the model bench's oscillator deck and stop on the same settling check, and the bench runs each of them itself.

A first grid pitch of 0.05 V gave a curvature of -85 MHz/V² at tt, where the model bench's points 0.2 V apart give +72. The settled frequency of a tuning run is good to about 1 MHz, which over 0.05 V moves the slope by several percent and the curvature by hundreds of MHz/V², so the pitch is 0.1 V.

.. list-table::
   :header-rows: 1

   * - Pitch (V)
     - v_lock (V)
     - Kvco (MHz/V)
     - curvature (MHz/V²)
     - bw_mhz
     - pm_deg
     - cpu_minutes
   * - 0.05
     - 0.776
     - 379.7
     - -84.8
     - 2.159
     - 60.24
     - 1.74
   * - 0.1
     - 0.776
     - 381.6
     - -131.4
     - 2.168
     - 60.20
     - 2.16

Both runs are ``signoff sim signoff/bloquad.toml loop_gain --corner tt`` on commit cb0ad76 (the first with the pitch edited to 0.05 V), schematic.

Model bench
-----------

The model bench keeps every row and figure it printed. Its CPU time was cut in three ways.

.. list-table::
   :header-rows: 1

   * - Change
     - Reason
   * - charge law at the lock point from the skew run and the points to ±25 ps, 8 runs in place of 20
     - the slope at lock reads the points within 6 ps of the lock error and the nearest beyond, so these points give the whole law's slope and lock error while the lock error lies within 25 ps (-9.2 ps at tt), and a lock error beyond them is refused
   * - the second law at 0.3 V left out, 6 runs
     - no figure of the bench reads it
   * - KLU in the ISF and overlap transients
     - the ISF deck is the bench's longest run; under KLU the tt ISF read the same jitter to four digits and the same linearity departure (0.0254)

KLU was tried on the oscillator's tuning decks too. Band 0 at vmid at tt then stopped at its first step with a varactor's cosh out of range and a time step too small (``signoff sim signoff/bloquad.toml model --corner tt`` on cb0ad76), while the same deck passes on the default solver. The tuning and short decks stay on the default solver.

Figures
-------

Every run below is ``signoff sim signoff/bloquad.toml BENCH --corner CORNER`` on the schematic, one bench at a time on a machine that other work loaded to a load average of 10 to 17 on eight cores, so the CPU figures carry some of that load. The last CI run is that on b835d8d.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - loop_gain bw_mhz
     - 2.168
     - 2.351
     - 2.745
   * - loop_gain pm_deg
     - 60.20
     - 62.23
     - 58.51
   * - loop_gain Kvco at lock (MHz/V)
     - 381.6
     - 378.1
     - 378.4
   * - loop_gain cpu_minutes
     - 2.24
     - 1.93
     - 2.60
   * - model bw_mhz (CI)
     - 2.236 (2.24)
     - 2.323 (2.32)
     - 2.773 (2.77)
   * - model pm_deg (CI)
     - 60.01 (60.0)
     - 62.39 (62.4)
     - 58.39 (58.4)
   * - model bw_window_min_mhz, bw_window_max_mhz (CI)
     - 2.147, 2.348 (2.15, 2.35)
     - 1.591, 2.251 (1.59, 2.25)
     - 1.886, 3.006 (1.89, 3.01)
   * - model pm_window_min_deg (CI)
     - 58.26 (58.3)
     - 59.46 (59.5)
     - 57.65 (57.7)
   * - model jitter_ps (CI)
     - 0.496 (0.50)
     - 0.559 (0.56)
     - 0.513 (0.51)
   * - model lock_us (CI)
     - 17.25 (17.25)
     - 17.25 (17.25)
     - 16.99 (16.99)
   * - model drift_margin_mv (CI)
     - 270.4 (270)
     - 130.2 (130)
     - 232.3 (232)
   * - model Kvco at lock (MHz/V)
     - 393.8
     - 372.9
     - 383.2
   * - model charge_lock_error_ps
     - -9.2
     - -12.3
     - -7.3
   * - model cpu_minutes
     - 9.43
     - 8.69
     - 8.09

Both benches ran on b7b0c9b at each corner. Before the cuts the model bench printed 13.97 CPU minutes at tt on 745df03, with the same figures. Every model figure equals that of the CI run to its printed digits. The loop gain bench's bandwidth lies within 3.5 % of the model bench's, the difference being Kvco, which the loop gain bench reads from points 0.1 V apart about the lock and the model bench from its window points 0.2 V apart.

Under the filter fault the loop gain bench at tt read R1 as 1.569 kohm and printed bw_mhz = 1.069 and pm_deg = 29.26 in 2.19 CPU minutes, so loop_gain_bandwidth and loop_gain_phase_margin were missed (a copy of b7b0c9b with the patch applied, ``signoff sim signoff/bloquad.toml loop_gain --corner tt``).
