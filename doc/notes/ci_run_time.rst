Run time of the oscillator benches
==================================

Every tuning run of the oscillator is now a staged transient. ngspice runs in pipe mode (``spice.run_until``), halts at each check time, writes its table and resumes only while the run has not settled, so a run costs the time it needs and no more. The tuning runs are checked every nanosecond from 10 ns and stop once the last two windows of 20 I-tank cycles agree in frequency within 2e-4 (0.8 MHz at 4 GHz). A run halts at 20 ns at the latest, and one that is still moving there fails its bench. Each halt is checked against the time of the table's last row, so a step that ngspice aborted is never read as a settled run. The rule was chosen from the 40 runs of 20 ns of the vco bench at tt on commit 0fe3122 (schematic). Replayed on those runs it stops them between 12 and 15 ns, and their frequencies there are within 0.36 MHz of those over the last 40 cycles of 20 ns.

The oscillator deck and its settling check are in ``benches/oscillator.py``, which the vco, order, quad, noise and fit modules import, so ``vco.py`` and ``order.py`` no longer import each other. Every deck of these benches names in a ``save`` line exactly the vectors that it writes.

What each bench runs
--------------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Before
     - Now
     - Why its rows keep
   * - vco
     - 40 runs of 20 ns (eight bands at five control voltages) and the bank's AC run
     - 16 runs, each band at 0.45 and 1.25 V, each ended once settled
     - range_low, range_high and band_overlap read only the two ends of each band. The five-point sweep with the gain, amplitude, current and bank figures is the vco_sweep bench, which no row reads and ``make vco`` runs.
   * - vco_order
     - two starts of 60 ns and two restarts of 220 ns (60 ns held, 100 ns off, 60 ns on)
     - a start ends once the specified order has settled, and a restart likewise once it has settled after en_vco rises again, checked every 2 ns from 16 ns and at most as long as before
     - A run ends early only when the last two windows of 20 cycles both lie within 10 degrees of 90 at a steady frequency and amplitude. The specified order at full amplitude is a stable state that no run has left. A reverse order, which has given way up to 40 ns late, runs the full time, and the 60 ns hold and the 100 ns off time are unchanged.
   * - vco_split
     - two runs of 500 ns at a 10 ps step (25 points a cycle), read from 150 ns
     - two runs at 4 ps (50 points a cycle at 5 GHz), each ended once its supply current, in means over 16 cycles, stays within 1 uA over the last 100 ns, checked every 25 ns from 100 ns and at most 500 ns
     - The row guards against the ring of the old tap loop, whose period was near 0.46 us. A swing at the row's 0.1 mA limit with a period up to 1 us moves those means by 2.4 uA or more in any 100 ns, so a flat window excludes it. A run that never flattens is read from 150 ns to 500 ns as before. The figures of a flat run come from its last 100 ns.
   * - quad
     - band search from band 3 at 0.85 V
     - search from the band and vctrl that the bench keeps at the corner (band 4 at 0.92 V at tt, band 5 at 0.886 V at ss_hot, band 4 at 0.874 V at ff_cold), mismatch samples included
     - Every kept point is measured. The middle of the window is measured as well when the band choice estimated along the search gain, taken within 25 %, lies near halfway between two bands.
   * - model
     - band walk from band 3, then the other bands at vmid, each run 14 ns
     - every band at vmid, each run ended once settled; since 79f5e2f side by side (section "Simulations side by side")
     - The same points are run; the cold start reads every band at vmid.

Runs before and after
---------------------

Each bench was run alone with ``signoff sim signoff/bloquad.toml BENCH --corner tt -j 1`` (``-j 2`` for the quad mismatch samples) on at most two cores, before on commit 0fe3122 (whose benches and circuits are those of 382aa6d) and after on the commits named. The figures are the benches' own ``cpu_minutes`` (schematic). They are lower than those of the CI table, where eight benches shared the eight cores.

.. list-table::
   :header-rows: 1

   * - Bench at tt
     - Before (0fe3122)
     - After
     - Simulated before and after
   * - vco
     - 21.15
     - 5.44 (20fe4b0)
     - 800 ns, 193 ns
   * - vco_sweep, the former vco bench
     - 21.15
     - 14.52 (a8e4a64)
     - 800 ns, 493 ns
   * - vco at ss_hot
     - not run here (35.9 in the CI table)
     - 5.70 (c643215)
     - 184 ns after
   * - vco_order
     - 13.77
     - 10.45 (20fe4b0)
     - 560 ns, 416 ns
   * - vco_split
     - 12.68
     - 6.54 (20fe4b0)
     - 1000 ns at 10 ps, 250 ns at 4 ps
   * - quad, nominal
     - 2.01
     - 1.14 (c643215)
     - 
   * - quad, nominal and eight mismatch samples
     - 18.90
     - 12.44 (c643215)
     - 
   * - model
     - 14.19
     - 15.40 (bd5f7e5)
     - 22 fit runs, 308 ns and 258 ns

The figures that the benches print moved as follows (tt).

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - vco fmin_ghz, fmax_ghz
     - 3.5925, 4.3727
     - 3.5927, 4.3727
   * - vco overlap_mhz
     - 203.97
     - 203.89
   * - vco_sweep amplitude_v, kvco_ratio, kvco_mhz_per_v, q_lag_deg, current_ma, bank_q
     - 0.935, 1.0674, 383.47, 89.96, 6.784, 57.12
     - 0.939, 1.0618, 384.14, 89.95, 6.808, 57.12
   * - vco at ss_hot, fmin_ghz, fmax_ghz and overlap_mhz (before from the CI run on 382aa6d)
     - 3.525, 4.317, 147.3
     - 3.5246, 4.3165, 147.24
   * - vco_order start, held and restart q lag (deg)
     - 89.989, 89.989, 90.003
     - 89.942, 89.989, 90.003
   * - vco_order rest amplitude (mV), qorder levels (V), qorder current (mA)
     - 0.324, 1.80 and 5.0e-5, 0.230
     - unchanged
   * - vco_split current swing (mA)
     - 0.00015
     - 0.00051
   * - vco_split frequency swing (MHz)
     - 3.47
     - 1.37
   * - quad band and vctrl, quad_error_deg, swing_min_pct, duty_min_pct
     - 4, 0.9227 V, -0.142, 100.89, 47.974
     - 4, 0.92 V, -0.142, 100.89, 47.976
   * - quad mismatch, worst quarter over eight samples (deg)
     - 4.203 and -2.628
     - 4.203 and -2.628
   * - model v_lock_v, kvco_mhz_per_v, curvature_mhz_per_v2
     - 0.7601, 395.97, 46.9
     - 0.7597, 397.49, 42.9
   * - model bw_mhz, pm_deg
     - 2.4743, 59.09
     - 2.4824, 59.05
   * - model bw_window_min_mhz, bw_window_max_mhz, pm_window_min_deg
     - 2.4428, 2.6547, 57.13
     - 2.4273, 2.6452, 57.21
   * - model drift_margin_mv, jitter_ps, lock_us
     - 258.97, 0.556, 17.02
     - 259.27, 0.545, 17.02

The vco and quad figures moved by less than their settling accuracy. The sweep's amplitude and supply current, read over 20 cycles at the end of a shorter run, are 0.4 % higher, because both still grow slowly after the frequency has settled. The split figures come from a different window. The current swing is still under 1 % of the row's limit, and the frequency swing, which no row reads, was a slow settling over 100 to 450 ns rather than a swing. The model's fits were read at 14 ns before, where two windows were only held within 1e-3, so part of their change (Kvco by 0.4 %, the curvature by 9 % and the window figures by under 1 %) is the settling error of the old fits. The jitter estimate moved by 2 %.

The model bench gained no CPU time. Its fits already stopped at 14 ns and now stop at 11 to 15 ns, and the ISF transient and the noise runs are unchanged. Per simulated nanosecond its fit runs took 2.1 s of wall time after against 1.7 s before, and its ISF run 226 s against 202 s, while more runs of other benches shared the machine, so the two totals are not comparable to better than about 15 %. The vco bench, run under lighter load, spent 1.69 CPU seconds a simulated nanosecond in staged runs against 1.59 before.

Where the model bench's time goes
---------------------------------

The model bench was run alone at tt on commit bc9b978 with ``signoff sim signoff/bloquad.toml model --corner tt`` (schematic), two simulations at a time, while benches of other work shared the eight cores (up to 14 processes). It took 40.0 minutes of wall time and printed 63.4 CPU minutes, against 23.4 in the CPU table, since the shared cores ran every simulation slower. The table gives each group's ngspice time from the times of its deck and log files. Each ngspice runs on one thread, so the shares hold for CPU time as well.

.. list-table::
   :header-rows: 1

   * - Runs
     - Decks
     - Minutes
     - Share
   * - tuning, every band at vmid
     - 8
     - 8.1
     - 12 %
   * - tuning, the kept band at the four other window points
     - 4
     - 4.7
     - 7 %
   * - tuning, the kept band at the five window points at -40 and 125 C
     - 10
     - 11.7
     - 18 %
   * - control capacitance (AC) at vmid of band 3 and at six voltages
     - 7
     - 0.3
     - 0.5 %
   * - filter (AC)
     - 2
     - 0.1
     - 0.1 %
   * - pump, 15 codes, each up, down and off swept over the window in DC
     - 1
     - 3.5
     - 5 %
   * - reset delay, three reference cycles at a 2 ps step
     - 1
     - 2.0
     - 3 %
   * - charge law at the lock point, the skew and 19 points of three cycles
     - 20
     - 14.3
     - 22 %
   * - charge law at 0.3 V, six points
     - 6
     - 4.8
     - 7 %
   * - impulse sensitivity, 21 kicks in one run of 46 ns at 200 points a cycle
     - 1
     - 11.7
     - 18 %
   * - section gains, four runs of 6 ns
     - 4
     - 2.5
     - 4 %
   * - pump overlap
     - 1
     - 1.0
     - 1.5 %
   * - noise (tank, varactor and pump sweeps and their peaks)
     - 6
     - 0.8
     - 1.2 %
   * - cold start in the logic simulator
     - 
     - 0.1
     - 0.2 %

The 22 tuning runs take 37 % and the two charge laws 29 %. The impulse sensitivity run is the longest single run. 679 of the pump deck's 765 DC points converge only after dynamic gmin stepping, so the sweep costs 0.27 s a point. Raising itl2 to 400 made the chosen code's sweep slower (22 s against 14 s), with currents equal within 1e-10 relative.

Simulations side by side
------------------------

The bench now runs its simulations three at a time (``spice.share``), each ngspice on one thread and under its own file names. The lock point's chain comes first in the queue (``spice.at_rank``): the first three bands at vmid, the window points of the band that two finished neighbours straddle, then the rest of the bands, and from the lock point on the noise runs. The impulse sensitivity run starts as soon as the lock point is known, since the noise runs take the chosen pump code (4) instead of the code nearest the pump's measured current, which is the same code at tt. The filter and the chosen code's pump sweep come next, then the long runs off the chain (the other codes, the reset run and the temperature ends), and last the charge laws' short runs and the cold start, so that the bench does not end on a long run. The noise bench runs its three chains (impulse sensitivity and tank noise, section gains and varactor noise, overlap and pump noise) side by side. The search over all eight bands decides the kept band as before; a window started on another band would be run again.

The same decks are run with the same names and seeds, so the figures are unchanged. The pump deck split into three decks (the chosen code, codes 1 to 8 and codes 9 to 15) gives the same tables to the last digit, because each DC sweep starts from its own operating point.

The bench was run at tt before on commit bc9b978 and after on commit 79f5e2f, each with ``signoff sim signoff/bloquad.toml model --corner tt`` while other work shared the eight cores (schematic). The load was heavier during the run after: the same tuning run took about 65 s of wall time in the first and 100 to 160 s in the second.

.. list-table::
   :header-rows: 1

   * - Model bench at tt
     - Before (bc9b978)
     - After (79f5e2f)
   * - simulations at once
     - 2
     - 3
   * - wall time (minutes)
     - 40.0
     - 31.6
   * - ``cpu_minutes``
     - 63.4
     - 72.2
   * - ngspice time of all decks (minutes)
     - 65.4
     - 93.9
   * - mean number of decks running
     - 1.6
     - 3.0
   * - impulse sensitivity run: start, length (s)
     - 1645, 702
     - 546, 991

Every figure the bench printed is the same in both runs to the printed digits, and so is every table it printed (charge laws, code table, lock figures, window points, filter, drift and jitter shares): band 5, v_lock_v 0.759665, bw_mhz 2.21845, pm_deg 59.6714, pm_sampled_deg 56.4769, bw_window_min_mhz 2.14704, bw_window_max_mhz 2.384, pm_window_min_deg 58.0768, drift_margin_mv 259.273, jitter_ps 0.647055, lock_us 17.25, reset_delay_ps 318.836 and charge_slope_ratio 0.88971. An earlier run of these changes at tt, stopped after 29 minutes, wrote every table of the tuning, control, filter, pump, charge law and noise runs equal byte for byte to those of the run before, apart from the shortened reset and low charge law runs, whose readings were equal.

Three decks ran at once for the whole run after, so the bench's wall time is its ngspice time over three; on an idle machine it takes about a third of its CPU time. The lock point still waits for all eight bands at vmid, because the search over all of them keeps the band, so the impulse sensitivity run starts after four rounds of three tuning runs; the run after ended on the charge laws, 4.1 minutes after the noise runs. Holding the other bands back until the window has started does not shorten this, since the twelve runs take four rounds in either order, and in the run after the window's first point lost its slot to two bands queued a moment later. Starting the noise runs from the straddled band before the other bands finish, and running them again in the rare case that the search keeps another band, would save about two rounds; it was not made.

CPU cuts
--------

.. list-table::
   :header-rows: 1

   * - Run
     - Before
     - Now
     - Why its figures keep
   * - reset delay
     - 26 ns
     - 20 ns
     - The delay is read from the pulses at the second and third reference edges, 10 and 18 ns, and a pulse over 2 ns is refused, so the run ends 2 ns after the third edge. At tt (bc9b978's filter level) the shortened run gave 318.836 ps, equal to the full run, in 100.6 s of wall time against 118.8 s.
   * - charge law at 0.3 V
     - three cycles, 24.5 ns
     - two cycles, 16.5 ns
     - The low law is read in its first cycle, and cycle_charges needs two whole cycles.

No other run was cut. The charge law at the lock point reads its third cycle and checks it against the second, the tuning runs already end once settled, the temperature ends are read at every window point by the drift search, and the impulse sensitivity run keeps its 200 points a cycle and its kick schedule. Every code's pump sweep feeds the printed code table, from which the chosen code was taken.

Order runs, restarts first
--------------------------

The vco_order bench runs its two restarts (up to 220 ns each), its two starts (up to 60 ns) and the qorder level run (30 ns). On two workers the second worker took the starts and then the restart of band 7 after them, so the bench lasted about one start, plus the other start, plus a restart. It was moved to three workers with the two restarts first, so that the starts and the level run would share the third worker and the bench would last about one restart. The decks, their names and their checks are unchanged, so its figures (start_q_lag_deg, held_q_lag_deg and restart_q_lag_deg in bands 0 and 7) are too. The bench was not run alone after this change.

Back to two at a time
---------------------

In the whole CI run on da7261b the model bench's three simulations, the order runs' three workers and the other benches put up to 19 processes on the eight cores, and every bench's CPU figure rose two to three times (doc/cpu_time.rst, section "Later runs"); the run was stopped after 83 minutes. The model bench and the order runs now take two simulations at a time, the queue order above unchanged. Neither bench has been run alone on two since.

Splitting the model bench
-------------------------

The filter fault fails the bandwidth row, so the faults check reruns the whole model bench at three corners. The bandwidth, phase_margin, bandwidth_window_low, bandwidth_window_high and phase_margin_window rows need only the band walk at vmid, the kept band's window points, the control capacitance, the filter and the pump. A bench of those alone would take about 3 CPU minutes a corner at tt on this machine, against 14 to 15 for the whole model bench, whose ISF, noise runs, temperature ends and cold start would stay with the jitter, temperature_drift, lock_time and jitter_stretch rows. The faults check would then save about 33 CPU minutes, and the spec check would spend about 10 more on the fits that both benches repeat. The split was not made, because the figure names of those rows would change. The loop gain bench later took the filter fault on rows of the project's own, with those rows left on the model bench (note "Loop gain bench and the model bench's CPU time").

Not run
-------

The whole CI run was not made, so the CPU table still holds the figures of 382aa6d. The order, split, quad and model benches were run after the change at tt alone (the quad nominal also at ss_hot and ff_cold, to find its starts), the vco bench at tt and ss_hot, the vco_sweep bench at tt, and the loop and pump benches, whose oscillator fits now go through the same settling check, were not run after it.

The loop bench
--------------

The loop bench is the longest part of CI: 63.9 and 63.8 CPU minutes at ss_hot and ff_cold in the run of the CPU table, and signoff runs it at all three corners. The table gives where its time goes, from a run of ``signoff sim signoff/bloquad.toml loop --corner tt`` on commit bc9b978 (schematic). Each deck's time is the wall time between its deck file and the last write of its log, while 8 to 12 ngspice runs shared the eight cores, so every figure is three to four times what the same deck took in the runs of the note "Lock point of the ten-cycle runs". The shares hold better than the seconds.

.. list-table::
   :header-rows: 1

   * - Part
     - Runs
     - Simulated
     - Deck seconds
   * - oscillator fit
     - five tuning runs and two control-input runs
     - 11 to 15 ns each
     - 325
   * - filter
     - two AC runs
     - 
     - 3
   * - pump
     - one deck, 15 codes by three states, each a DC sweep
     - 
     - 249
   * - reset delay
     - one
     - 26 ns at 2 ps
     - 127
   * - charge law
     - 20 (the skew alone, then 19 points two at a time)
     - 24.5 ns at 10 ps each
     - 771
   * - probe, beside the settling run
     - one
     - 30 ns at 1.25 ps
     - 975
   * - settling run
     - one
     - 2.1 us at 10 ps (213161 points)
     - 2783
   * - start run
     - one
     - 11 ns at 1.25 ps
     - 384
   * - ten-cycle runs, side by side
     - two
     - 88 ns at 1.25 ps each (about 70400 points)
     - not finished, about 3100 each at the start run's rate

The ten-cycle runs of that run were stopped after 9.7 CPU minutes each and printed no figures. At the start run's rate of 8800 points in 384 s they take about 3100 deck seconds each, so the two hold about half of the bench's time (52 %), the settling run a quarter (24 %), the probe 8 %, the charge law 7 %, the start run, the fit and the pump and reset decks 3 % each. The settling run is the longest single deck and lies on the bench's path with the ten-cycle runs after it. It held 3.1 GB near its end, because each deck saved every node and branch of the circuit although it wrote only five to eight vectors.

No log of these runs holds "timestep too small", and each run's number of points is its length over its step (the breakpoints of the sources aside), so the steps stayed at their largest value throughout. The count of rejected points was not read.

Changes
~~~~~~~

.. list-table::
   :header-rows: 1

   * - Part
     - Before
     - Now
     - Why the rows keep
   * - oscillator fit
     - band walk from bands 3 and 4
     - walk from bands 4 and 5, which hold 4.0 GHz at tt
     - The walk ends at the same two bands from either start, and the kept band is the nearer of those, so the fit runs the same kept-band decks. One tuning run fewer at tt.
   * - pump
     - every code
     - code 4, the code of the loop and its model, with the same sweep
     - model_params reads code 4 alone. Its three sweeps are identical to the file.
   * - reset delay
     - a 26 ns run
     - not run
     - The model's pump follows the measured charge law, which holds the reset's charge. The reset delay enters only a model without a law, and step_error_pct recomputed on the settling run of bc9b978 is 9.131391 % with and without it.
   * - start run
     - 11 ns
     - halted every 0.25 ns from the reset's release and ended 0.1 ns after fb's first rise (``spice.run_until``), at most 11 ns
     - fb's first edge is all it reads, and the steps up to that edge are unchanged.
   * - probe, settling run, start run, ten-cycle runs, charge law
     - every vector saved, ngspice's default sparse solver
     - a ``save`` line of the vectors each deck writes, and ``.options klu``
     - The waveforms agree to 1 mV on the tank and 12 fs on fb's edge (table below).

Measured effect of the ``save`` line and of KLU on the start deck (whole macro on transistors, tt, commit 5424451). The two 11 ns runs ran side by side, and the three 6 ns runs one after another, each alone beside other work.

.. list-table::
   :header-rows: 1

   * - Deck
     - Solver
     - Vectors saved
     - Seconds
     - Difference of the tables
   * - 11 ns
     - sparse
     - all
     - 399 (wall)
     - 
   * - 11 ns
     - sparse
     - eight written
     - 344 (wall)
     - identical file
   * - 6 ns
     - sparse
     - eight written
     - 211 and 238 (CPU)
     - 
   * - 6 ns
     - KLU
     - eight written
     - 166 (CPU)
     - fb's edge 12 fs, tanks 0.64 mV

The settling deck over its first 100 ns took 152 s with the sparse solver and 127 s with KLU side by side, and its tables agree to 19 nV. Over the 20 charge law points of the bench, KLU moved the phase errors by up to 0.0006 ps and the charges by up to 0.0001 fC. The fit decks and the three pump sweeps of the bench on 5424451 are identical to the files of the run on bc9b978.

Candidates measured and not taken
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

* The probe's tank has not settled at 30 ns: its frequency over the last 20 cycles is 6.46 MHz fast at 20 ns against 6.06 MHz at 30 ns in the run on bc9b978. Ending it at 20 ns would move the ten-cycle runs' start vctrl by 1 mV, about 0.8 ps of fb a reference cycle, which is a change of method. The probe runs beside the settling run, so its length adds CPU time but no wall time.
* The settling run must cover the 2 us of the model comparison after the step. Ended at 2.01 us, the run on bc9b978 gives a lock_error_ps of 7.72 against 7.51 and a lock point of -7.58 ps against -7.40 ps, because the loop is still on its slow tail, for 4 % of the run. Not taken.
* The settling run's errors at tt lie between -183 ps and +1045 ps, so the charge law's points at -3000, -1348.5 and +3000 ps do not enter the model at tt, and three of the 20 charge law runs could go. The overshoot at ss_hot and ff_cold was not read, and the model refuses an error outside the law, so the points stay.
* The ten-cycle runs' first reference edge comes about 4 ns into each 88 ns run, after the tank's start and the reset's release, so there is little pre-roll to cut. Their ten counted cycles are the method of the rows. The charge law runs already run two at a time. Its skew point runs alone first, because every other point's offset is taken from it.

Figures before and after
~~~~~~~~~~~~~~~~~~~~~~~~

The bench on 5424451 was started twice at tt with ``signoff sim signoff/bloquad.toml loop --corner tt``. The first run ran the fit, the model's decks and the probe and was ended by a signal from outside the bench (exit 143) during its settling run. The second was stopped during its fit, so that the settling deck that the first run had written, the start run and the late ten-cycle deck could run alone, two at a time, with the same tt header and netlist. The start and late decks took the lock point, the probe's figures and the fit of the run on bc9b978. No run of the whole bench on 5424451 has ended, so its ten-cycle figures and its ``cpu_minutes`` are not known.

.. list-table::
   :header-rows: 1

   * - Deck at tt
     - Before (bc9b978), deck seconds
     - After (5424451), deck seconds
   * - oscillator fit
     - 325, seven runs
     - 319, six runs, under heavier load
   * - pump and reset delay
     - 249 and 127
     - 16 and none
   * - charge law
     - 771
     - 710
   * - probe
     - 975
     - 929
   * - settling run
     - 2783
     - 1948 (1939 CPU seconds)
   * - start run
     - 384
     - 124 (ended at 4.0 ns)
   * - late ten-cycle run (70417 points)
     - not finished, about 3100 at the start run's rate
     - 1966 (1960 CPU seconds)
   * - whole bench, the early ten-cycle run counted as the late one
     - about 11800
     - about 8000

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Before (bc9b978)
     - After (5424451)
   * - lock_error_ps (settling run)
     - 7.51448
     - 7.51448
   * - lock_point_ps (settling run)
     - -7.40360
     - -7.40360
   * - step_error_pct (model on the settling run)
     - 9.13139
     - 9.13139
   * - fb's first edge in the start run (ns)
     - 3.850999
     - 3.850983
   * - the probe's tank frequency (MHz above 4 GHz)
     - 6.0594
     - 6.0594
   * - late run alone: first counted error (ps), ratio error over its last 8 fb cycles (ppm), supply power over its last four reference cycles (mW)
     - not printed
     - 35.49, 274.2, 32.43
   * - ratio_error_ppm, correction_sign, static_offset_ps, power_mw, cpu_minutes
     - not printed (the ten-cycle runs were stopped)
     - not run

The deck seconds give a cut of about a third of the bench's time, most of it from the ``save`` lines and KLU in the settling and ten-cycle runs. Scaled to the 64 CPU minutes of the CPU table, that is about 43 CPU minutes a corner, an estimate that no whole run has confirmed.

The after figures of the settling run are read from the deck's own table with the model of the first run on 5424451 (its fit, filter, pump at code 4 and charge law), and they agree with the before figures to 1e-7 of their values. The start run's edge moved by 17 fs with KLU, and the late deck was written from it.

A slower machine
----------------

The CI service stopped the run of commit db5ea4d at its limit of 120 minutes. On the machine of the runs below an oscillator deck took 16.5 ms a time point with one other simulation beside it, against 6.8 ms a point in the runs of 20fe4b0 in the table "Runs before and after" (the vco bench there: 5.44 CPU minutes for 193 ns; here 19.8 for the same 193 ns with four benches at once). The netlists of the oscillator's cells are those of 20fe4b0 apart from ``mult``, which moved the deck's time by under 10 % side by side. About half of each deck's time goes to ngspice's evaluation of behavioural expressions, which the kit's xhigh_po resistors (one B source each for the body's voltage coefficient) and varactors bring: 77 resistors, 24 varactor sources and the coils' four temperature-dependent resistors in an oscillator deck (``perf`` on a 3 ns run of band 3).

Eight copies of one 6 ns oscillator deck side by side took 1.36 times the CPU time of one alone, and sixteen took 1.56 times.

Profile on db5ea4d
~~~~~~~~~~~~~~~~~~

``signoff sim signoff/bloquad.toml BENCH --corner tt`` on a fresh clone of db5ea4d, four benches at once (up to nine simulations on the eight cores). The figures are the benches' own ``cpu_minutes`` (schematic).

.. list-table::
   :header-rows: 1

   * - Bench at tt
     - CPU minutes
     - Where it goes
   * - vco
     - 19.8
     - 16 tuning runs of 11 to 13 ns, 65 to 110 s each
   * - vco_order
     - 33.2
     - two restarts of 192 ns, 935 and 918 s; two starts, 74 s each
   * - vco_split
     - 23.5
     - two runs of 125 ns, 720 and 742 s
   * - quad, nominal with the coil case
     - 15.3
     - two search runs of 33 s, then the quad run and the two coil runs of 16 ns one after another, 273, 297 and 284 s
   * - pump
     - 15.1
     - 
   * - model
     - 60.4
     - 22 tuning runs 43 %, ISF run 22 %, charge law 15 %, pump codes and reset delay 10 %
   * - cml_div2
     - 1.7
     - 
   * - loop
     - not read: its ten-cycle runs were stopped
     - fit 4.5 minutes, pump, filters and charge law 6.7, probe 13, settling run 33 (10 ps steps), start run 1.3, ten-cycle runs at least 13 each

At these rates the spec check of a whole run holds about 1000 CPU minutes with the 24 mismatch samples, and the faults check 180 more, which eight cores cannot end inside 120 minutes.

Cuts
~~~~

.. list-table::
   :header-rows: 1

   * - Part
     - Before
     - Now
     - Evidence
   * - oscillator tuning runs (vco, model, loop and pump fits)
     - two 20-cycle windows, checks from 10 ns
     - two 10-cycle windows within 2e-4, checks every nanosecond from 5 ns
     - Replayed on the 48 vco tables of the stopped run of da7261b, the runs end at 6 to 8 ns, within 1.1 MHz of the 20-cycle reading at 11 to 15 ns. The order runs keep their 20-cycle windows.
   * - model bench, pump
     - every code, and the reset delay
     - code 4 alone; ``make codes`` runs every code for the table by code
     - No row reads another code or the reset delay; the pfd_cp bench prints the reset delay.
   * - loop bench, blocks
     - after the fit, before the probe and the settling run
     - beside the settling run, which needs the oscillator's fit alone
     - The same decks.
   * - settling run
     - 10 ps steps
     - 20 ps steps
     - The whole 2.1 us at tt on the deck of the profile run: every phase error within 3.6 ps, the lock point -10.66 ps against -7.40 ps, lock_error 10.83 ps against 7.51 ps, 1072 s against 1980 s.
   * - probe
     - 30 ns
     - ended once fb has risen twice, from 20 ns
     - At tt fb rose at 4.84 and 12.89 ns; the tank's frequency over 15 to 20 ns is 0.40 MHz above that over 25 to 30 ns, 1 mV of the ten-cycle runs' start vctrl. The section above left this cut out as a change of method; it is taken now for time.
   * - loop bench, fit
     - vmid and vmid +-0.2 V
     - vmid, 0.65 and 1.05 V, the model bench's window points
     - The same quadratic through three points; with the cache the decks are the model bench's.
   * - quad runs
     - 16 ns, the coil case after the quad run
     - 14 ns, the coil case beside it
     - Re-read on the 27 quad runs of the stopped run of da7261b: quarters within 0.05 deg and duties within 0.04 % of those at 16 ns.
   * - split runs
     - flat over the last 100 ns, first check at 100 ns
     - flat over the last 75 ns
     - A swing at the row's limit with a period up to 1 us moves the 16-cycle mean by 1.4 uA or more in any 75 ns, its crest included, above the 1 uA of a flat run.

Cache and tokens
~~~~~~~~~~~~~~~~

``make test`` keeps the run's simulations in a folder outside the tree (``benches/cache.py``). A run's key is a digest of its deck with every project include written out, the kit's files by path, the subcircuits of the netlist that the deck reaches (a change to another cell keeps the key), ``.spiceinit``, the ngspice binary, the bench sources and, for a staged run, its check times and settling test; its tables are stored by their order, so that two benches that name one run apart share it. A run whose table lies outside its folder is not cached. The faults check's copy changes one cell, so the filter fault's model runs take every oscillator, noise and control deck from the spec check and simulate again the filter, pump, charge law and cold start decks that reach the filter. In the spec check the loop bench's fit and the model bench's window share their runs.

``make test`` also gives the benches one token a core (a locked file each), so that the eight benches that signoff runs at once start no more simulations than there are cores, against up to sixteen before.

Runs after
~~~~~~~~~~

On 54c400f, with the cache and without tokens, ``signoff sim`` at tt of the model, loop, quad and vco_split benches at once (schematic):

* model: 17.5 CPU minutes against 60.4; 8 of its 20 charge law points came from the loop bench's runs in the cache. The kept band moved from 5 to 4, because 4.0 GHz lies almost midway between the bands at vmid (band 4 at 3965.4 MHz, band 5 at 4035.0 MHz, against 3964.8 and 4034.4 MHz with the 20-cycle windows), so the model's figures at tt are those of band 4: v_lock 0.936 V, bw 2.403 MHz, pm 61.6 deg, window 2.267 to 2.509 MHz, window margin 58.6 deg, jitter 0.824 ps, drift margin 250.6 mV, lock 16.99 us, every row met.
* quad: 12.8 CPU minutes against 15.3, quadrature -0.163 deg against -0.142, coil case 0.602 deg against 0.581.
* vco_split: 558 s of wall time, split current 0.504 uA peak to peak, as before.
* loop: its fit came from the cache, the probe ended at 20 ns and ran beside the settling run, which took 18 minutes; lock_error 10.90 ps, step_error 7.51 %, lock point -10.74 ps (band 4). It was stopped in its ten-cycle runs so that the whole run could start, so its ten-cycle figures on 54c400f are those of the whole run below.

The first whole run on 0e76d29 was stopped after 58 minutes: signoff starts eight bench runs at a time in the order of the rows, so the loop benches started 47 minutes in, behind the 24 mismatch samples, and then shared the eight tokens with the order and split runs, whose restarts and split runs hold a core for 15 to 20 minutes each. ``make test`` now passes ``-j 48`` to signoff, so every bench run starts at once, and the loop bench's simulations take the first free token (``spice.first``), so its chain of fit, settling run, start run and ten-cycle runs begins at once. Every CI bench's ``minutes`` is 110, because a run's time now holds its waits for a core.

In the whole run on 14b5f11 (stopped before its spec check ended, ``doc/cpu_time.rst``) the three loop benches ran their chains from the start and printed, at tt, ss_hot and ff_cold (schematic, settling run with the behavioural oscillator, ten-cycle runs on transistors):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - lock_error_ps
     - 10.90
     - 10.65
     - 5.01
   * - step_error_pct
     - 7.51
     - 8.80
     - 7.98
   * - ratio_error_ppm
     - 248
     - 569
     - 122
   * - correction_sign
     - 1
     - 1
     - 1
   * - static_offset_ps (whole loop)
     - -7.39
     - -12.27
     - -6.20
   * - power_mw
     - 32.36
     - 26.30
     - 40.84
   * - cpu_minutes
     - 118.9
     - 116.7
     - 118.7

Every loop row is met at each corner (power is judged at tt alone). Each bench took about 64 minutes of wall time, of which the ten-cycle runs took about 35.


Bias feeds and levels
~~~~~~~~~~~~~~~~~~~~~

``perf`` had put about half of an oscillator deck's time in behavioural expressions. The 75 xhigh_po feeds of the periphery were most of them: with high_po strips of equal resistance a 5 ns run of band 4 took 10.1 s of transient against 18.0 s, and the vco bench at tt 4.73 CPU minutes against 8.74, the two benches side by side (note "Bias feed resistors"). The varactors keep their expressions.

The levels of ``spice.first`` order the waiting benches: the loop bench at level 0, the model bench and the order runs at 1, and the rest unranked, served as their polls come. The pump bench sat at level 2 in ef7f105 only (see below). A waiter takes a free token only while no live process of an earlier level waits.

The whole run on eb954ce took 81.3 minutes, with the spec check at 74.2 and 569 CPU minutes in its bench runs (the CPU time table). The model benches ended 27 to 32 minutes in, against more than 110 at tt in the run of 20e9118, the loop benches 48 to 56 minutes in, and the pump benches, then unranked, last. The whole run on ef7f105, whose pump bench sat at level 2, ended SIGNOFF OPEN after 87.1 minutes, with the spec check at 78.5, the faults check at 8.2 and 615 CPU minutes, and printed every figure of eb954ce unchanged. Its pump benches ended 59 to 63 minutes in against 71 to 74, but the model benches 46 to 49 minutes in against 27 to 32, and the spec check 4.3 minutes later, so the pump bench is unranked again. This machine still cannot bring the run inside 50 minutes: the loop bench's chain alone takes about 50 with two cores, and its ten-cycle runs are fixed at ten cycles of 200 points.


The buffers' retiming
~~~~~~~~~~~~~~~~~~~~~

Each of the five buffers carries 39 devices of retiming: the clock's inverter, two flip-flops and the gating latch, clocked by the buffer's own driver. The deck of band 0 at 0.45 V at tt from ``signoff sim signoff/bloquad.toml vco --corner tt`` on cd4b3f2 was run by hand for 8 ns at the bench's 4 ps step, beside a copy whose buffers had these devices taken out and the gate tied high. Both took 2024 time points and about the same Newton iterations (7422 and 7967), and ngspice put most of each run in loading the matrix (30.1 s against 15.8 s in the first pair). In three pairs run side by side the copy took 45, 45 and 26 % less CPU time than the deck (42.4 against 23.5 s, 40.3 against 22.2 s, 29.7 against 21.9 s); the machine's load varied between the pairs, and repeated runs spread by up to 15 %. The copy is no product change, but it places most of the doubling of the oscillator, order, split, quad and model benches between the runs on 87f1c3f and ec08b43 in these devices.

.. list-table::
   :header-rows: 1

   * - Change tried on the same deck
     - Result
     - Taken
   * - abstol = 1e-10 A, vntol = 10 uV, both, reltol = 2e-3
     - 42.6, 42.8, 40.6 and 44.4 s against 42.4 s
     - no
   * - ``bypass = 1``
     - 38.6 s, with the tank voltages 3 mV away
     - no
   * - the slaves' and the gating latch's keepers out of a copy
     - 2, 18 and 21 % less CPU time in three pairs; the hand bench (``benches/buffer_enable.py``) gave no runt and no missed edge at tt, ss_hot and ff_cold, and the gate moved 54 to 75 ps after c fell at ss_hot
     - no: a slave without its keeper no longer regenerates a level near its threshold, so the synchroniser would resolve a late clk_en by its inverters' gain alone
   * - the divider's buffer without the retiming, its gate tied high, in a copy
     - 3, 13 and 26 % less CPU time in three pairs, too spread to size it
     - not built

Eight copies of the deck side by side took 41.3 to 44.5 s each against 42.4 s alone, so on that machine eight simulations at a time do not slow each other.

KLU in the fits' tuning decks, through the oscillator benches' fallback, was tried on 86ed62c and taken back. One tuning deck of the loop bench at tt (band 5 at 0.846 V, 12 ns, run by hand) took 52.6 s of CPU under KLU against 72.7 s, with its frequency equal to 6e-9. In the whole run on 3b378f6 the model bench's ISF run at ss_hot, which then ran under KLU without the fallback, stopped at its first step on a varactor's cosh, and the bench never ended: its edge chain waits for the tank's waveform, and the failed run never reached it. The ISF run now takes the fallback, and any failure of it ends the edge chain (tests in ``tests/test_noise.py``). With no whole run of the KLU fits left in this record, the fits stay on the default solver.

The other benches of that run ended, 48 of them with figures, on a machine on which they took more CPU time than in the run on ec08b43: the loop bench 75.8, 78.8 and 77.1 CPU minutes at tt, ss_hot and ff_cold against 63.8, 64.8 and 66.8, and vco_order 24.1, 25.7 and 22.3 against 16.0, 15.9 and 15.2. Its loop benches ended 52 minutes into the spec check and the rest but the hung model bench 91 minutes in.
