CPU time of CI
==============

Run on d07f7b4
--------------

``.ci/run`` on a fresh clone of commit d07f7b4, whose circuits are those of ec08b43 and whose benches differ from them only in the edge-noise deck's net naming, the ISF run's fallback to the default solver and the noise bench's end on a failed ISF run; ``make test`` now runs the drawn divider's configuration beside the macro's. Nothing else ran on the machine. The whole run took 83.2 minutes of wall time on eight cores: the spec check 78.6 and the faults check 4.1, with the divider's configuration (SIGNOFF PASS, its spec check 3.1 minutes) in the first minutes beside them. It ended SIGNOFF OPEN with every fault caught, and left open the five items of the run on ec08b43 with the same figures. The bench runs printed 596.4 CPU minutes in the spec check, 17.2 in the faults check and 8.3 in the divider's configuration, about 622 in all. The loop benches ended 38 to 42 minutes into the spec check and the model benches 47 to 57.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ff_cold
   * - vco
     - 9.68
     - 8.90
     - 11.26
   * - vco_order
     - 16.55
     - 17.16
     - 17.26
   * - vco_split
     - 9.08
     - 9.36
     - 9.48
   * - cml_div2
     - 2.37
     - 2.35
     - 2.55
   * - tspc_div2
     - 0.41
     - 0.41
     - 0.43
   * - loop
     - 65.41
     - 65.22
     - 67.52
   * - loop_gain
     - 4.74
     - 4.22
     - 5.89
   * - model
     - 37.73
     - 33.09
     - 37.19
   * - pump
     - 11.29
     - 10.29
     - 13.51
   * - quad, nominal with the coil, clk_en and en_vco cases
     - 8.36
     - 9.11
     - 8.20
   * - quad, each of the eight mismatch samples
     - 3.00 to 4.85
     - 2.40 to 4.37
     - 2.47 to 7.21
   * - logic
     - 0.83
     -
     -
   * - flow
     - 12.46
     -
     -

The run before it, on 3b378f6, with the fits' tuning decks under KLU, was stopped after 99 minutes: the model bench at ss_hot had hung on its failed ISF run (note "Run time of the oscillator benches", section "The buffers' retiming"). Its other benches took 0.8 to 1.5 times the CPU time of this table at the hours they ran, the loop bench 75.8, 78.8 and 77.1 CPU minutes and vco_order 24.1, 25.7 and 22.3, so this machine's speed varied by up to half over the day. The CI service stopped the run of cd4b3f2, whose benches differ from those of ec08b43 only in the edge-noise deck's net naming, at its 120 minutes, with the pump bench at tt and a quad sample at ss_hot not ended after 110.

Run on ec08b43
--------------

``.ci/run`` on a fresh clone of commit ec08b43, with the output buffers' enable and clk_en retiming and the divider's and detector's edge noise in the model bench. Nothing else ran on the machine. The whole run took 82 minutes of wall time on eight cores: the spec check 77.3 and the faults check 2.9, after the divider's own configuration (SIGNOFF PASS). It ended SIGNOFF OPEN with every fault caught. The bench runs printed 575.7 CPU minutes in the spec check, 12.8 in the faults check and 4.8 in the divider's configuration, about 593 in all, far above the 360 aimed at.

Each buffer's two flip-flops and latch are clocked at 4 GHz by its own driver, and every transient that holds the five buffers now takes about twice its earlier CPU time: the vco, vco_order and vco_split benches and the model bench's fits and noise runs. The edge noise takes about 7 CPU minutes of the model bench at each corner. The loop bench's ten-cycle runs started first and ran alongside the model and order runs, and the quad mismatch samples started about 50 minutes into the spec check, after them.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ff_cold
   * - vco
     - 8.47
     - 9.01
     - 12.51
   * - vco_order
     - 16.03
     - 15.94
     - 15.2
   * - vco_split
     - 10.94
     - 9.63
     - 10.75
   * - cml_div2
     - 1.78
     - 1.72
     - 1.88
   * - tspc_div2
     - 0.34
     - 0.33
     - 0.32
   * - loop
     - 63.77
     - 64.83
     - 66.84
   * - loop_gain
     - 4.39
     - 3.41
     - 4.39
   * - model, of which the edge noise 7.0, 7.1 and 6.9
     - 35.94
     - 30.34
     - 34.88
   * - pump
     - 8.92
     - 8.23
     - 10.37
   * - quad, nominal with the coil, clk_en and en_vco cases
     - 7.24
     - 8.68
     - 8.92
   * - quad, each of the eight mismatch samples
     - 3.30 to 5.21
     - 2.52 to 4.50
     - 2.42 to 7.64
   * - logic
     - 0.4
     -
     -
   * - flow
     - 10.4
     -
     -

Run on 0592314
--------------

``.ci/run`` on a fresh clone of commit 0592314, with the varactor and tap strings at 50 uA. The whole run took 64.5 minutes of wall time on eight cores: the spec check 61.6 and the faults check 2.0, after the divider's own configuration (SIGNOFF PASS). It ended SIGNOFF OPEN with every fault caught. ``make loop-whole`` ran beside it at raised priority for its first 46 minutes, so nine simulations shared the eight cores for most of the spec check, and the times below are high by an unknown share against the run on 87f1c3f. The bench runs printed 383.9 CPU minutes in the spec check and 9.0 in the faults check, about 397 in all with the drawn divider's configuration, above the 360 aimed at. Nine of the 24 quad mismatch samples stopped on the run check of that commit (see the README) and printed no CPU time, so a whole run would have taken more.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ff_cold
   * - vco
     - 5.0
     - 4.4
     - 5.4
   * - vco_order
     - 8.2
     - 9.1
     - 9.4
   * - vco_split
     - 5.7
     - 4.5
     - 5.2
   * - cml_div2
     - 1.3
     - 1.3
     - 1.4
   * - tspc_div2
     - 0.3
     - 0.3
     - 0.3
   * - loop
     - 57.6
     - 59.1
     - 58.5
   * - loop_gain
     - 4.1
     - 3.6
     - 4.6
   * - model
     - 14.0
     - 11.4
     - 15.8
   * - pump
     - 12.2
     - 10.1
     - 13.2
   * - quad, nominal with the coil case
     - 4.4
     - 2.4
     - 2.5
   * - quad, mismatch samples that ended
     - 2.1 to 8.0 (4 of 8)
     - 1.3 to 3.0 (8 of 8)
     - 1.5 to 2.7 (3 of 8)
   * - logic
     - 0.4
     -
     -
   * - flow
     - 11.5
     -
     -

Runs outside CI
---------------

These runs are make targets and design runs that CI does not make. Each figure is the bench's own ``cpu_minutes``, from ``signoff sim`` on the commit named, while other simulations shared the machine.

.. list-table::
   :header-rows: 1

   * - Run
     - Commit
     - CPU minutes
   * - ``make loop-whole``, the whole loop on transistors for 1.1 us at tt
     - 592846c
     - 212.8
   * - ``make lock`` on a fresh clone with an empty HOME, the loop bench at tt (19.1 minutes of wall time)
     - 2801575
     - 36.2
   * - the same, with the buffers' enable (26 minutes of wall time)
     - 6dacaa8
     - 50.2
   * - the same, on a fresh clone (28.3 minutes of wall time)
     - 1ceafe6
     - 54.9
   * - ``make temperature-sweep``, vco at -40, 0, 27, 85 and 125 C
     - 592846c
     - 4.18, 4.24, 4.21, 2.95, 3.65
   * - the same, quad without mismatch
     - 592846c
     - 3.57, 3.39, 2.78, 3.36, 3.32
   * - ``make vco CORNER=tt`` (vco_sweep)
     - 592846c
     - 5.96
   * - pump and loop at ff_passives_high (``benches/crossings.py``'s configuration)
     - 592846c
     - 10.2, 48.4
   * - ``make filter-start`` at ss_hot and ff_cold, strings at 5 uA
     - cef23bd
     - 19.0, 30.3
   * - ``make filter-start`` at ss_hot and ff_cold, strings at 50 uA
     - 06bb54d
     - 17.9, 27.9
   * - model with the divider's and detector's edge noise, tt, ss_hot, ff_cold (not kept)
     - d94115e
     - 24.0, 22.4, 23.2

Run on 87f1c3f
--------------

``.ci/run`` on a fresh clone of commit 87f1c3f, the same way, with the tspc_div2 bench given 110 minutes. The whole run took 47.5 minutes of wall time on eight cores: the spec check 44.6 and the faults check 2.0, after the divider's own configuration (SIGNOFF PASS). The bench runs printed 329 CPU minutes in the spec check and 8.7 in the faults check, about 342 with the drawn divider's configuration, inside the 360 aimed at and the 50 minute goal, and above the 30 minute aim. The spec check ended OPEN with every figure equal to the run on 3cf45af. The run ended SIGNOFF FAIL on the faults check alone: under the tspc fault of that commit (the precharge gate on q) the stage divided at no frequency, so the bench printed no figure, and signoff counts a row without a value as no catch. The commits after it plant the fault as a slipped decimal in the evaluate foot's length, which leaves the stage dividing up to 2.0 GHz at tt and 1.4 GHz at ss_hot, and read the stage's range from the lowest frequency that divides, so such a stage prints its range.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ff_cold
   * - vco
     - 4.4
     - 3.8
     - 4.3
   * - vco_order
     - 6.7
     - 6.8
     - 7.1
   * - vco_split
     - 2.8
     - 4.2
     - 3.5
   * - cml_div2, on the extracted divider
     - 1.1
     - 1.2
     - 1.2
   * - tspc_div2
     - 0.3
     - 0.3
     - 0.3
   * - quad
     - 3.0
     - 2.4
     - 3.6
   * - quad, 24 mismatch samples together
     - 32.1
     -
     -
   * - pump
     - 11.0
     - 10.5
     - 12.4
   * - model
     - 11.7
     - 9.2
     - 12.3
   * - loop_gain
     - 3.3
     - 3.0
     - 4.2
   * - loop
     - 50.1
     - 50.3
     - 51.1
   * - flow
     - 10.6
     -
     -

On a machine with two cores these 342 CPU minutes would take at least 171 minutes, longer than CI's 120, so CI cannot yet land there. The loop bench's two ten-cycle runs are the largest single share.

Run on 3cf45af
--------------

``.ci/run`` on a fresh clone of commit 3cf45af beside a copy of the shared documents, with ``CI=true`` and an empty HOME. This is the first whole run in which every bench runs its own simulations, with no cache. ``make test`` built the divider's layout, ran the unit tests, ``signoff run signoff/cml_div2.toml`` (SIGNOFF PASS in about a minute) and then ``signoff run signoff/bloquad.toml``, whose spec check took 47.5 minutes and faults check 1.9 minutes on eight cores. The whole run took 50.3 minutes of wall time. Its bench runs printed 352 CPU minutes in the spec check and 8.1 in the faults check, about 364 with the drawn divider's configuration, against the 360 aimed at. It ended SIGNOFF FAIL, because the tspc_div2 bench at tt, unranked and waiting for free cores behind the long chains, reached its default time-out of 30 minutes before it ran; the next commit gives that bench the others' 110 minutes.

The table gives each run's own ``cpu_minutes`` (the script and every simulation it started, waits for a core excluded) and, in brackets, the minute of the spec check at which it ended.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ff_cold
   * - vco
     - 4.5 (40)
     - 3.3 (43)
     - 4.8 (38)
   * - vco_order
     - 8.7 (11)
     - 8.7 (16)
     - 8.2 (7)
   * - vco_split
     - 3.9 (39)
     - 3.6 (44)
     - 3.9 (42)
   * - cml_div2, on the extracted divider
     - 1.2 (37)
     - 1.2 (39)
     - 1.2 (40)
   * - tspc_div2
     - not run (time-out)
     - 0.3 (40)
     - 0.3 (41)
   * - quad
     - 2.2 (37)
     - 2.2 (36)
     - 3.6 (41)
   * - quad, each mismatch sample
     - 1.0 to 1.8 (11.1 in all)
     - 0.8 to 1.6 (9.9)
     - 1.1 to 1.5 (10.1)
   * - pump, with the static offset of codes 1 to 15
     - 8.8 (46)
     - 9.3 (45)
     - 8.8 (48)
   * - model
     - 13.5 (25)
     - 12.2 (25)
     - 13.9 (32)
   * - loop_gain
     - 3.6 (42)
     - 3.0 (44)
     - 4.2 (43)
   * - loop
     - 55.8 (31)
     - 56.9 (33)
     - 57.2 (34)
   * - flow
     - 11.8 (9)
     -
     -
   * - logic
     - 0.4 (1)
     -
     -

The loop bench printed its parts as well. At tt the ten-cycle runs on transistors took 35.8 CPU minutes, the settling run 8.5, the probe 4.2, the pump, filter and charge law 5.8, the oscillator fit 1.2 and the start run 1.0; ss_hot and ff_cold were within 2 minutes of these in each part. Alone on the machine with one other helper's runs, the same bench took 30.8, 24.5 and 31.4 CPU minutes (``signoff sim`` on 7bb8316), so eight simulations at a time cost the loop bench about 1.9 times its CPU time here, most of it in the ten-cycle runs (20.1 against 35.8 at tt). The faults check ran the loop_gain bench at three corners under the filter fault (2.3 to 2.8 CPU minutes each), the logic bench under the logic fault (0.5) and the tspc_div2 bench under the tspc fault.

The loop bench's ten-cycle runs are the largest share (about 107 of the 364).

Run on eca28cd
--------------

``.ci/run`` on a fresh clone of commit eca28cd, with ``make test`` starting every bench run at once, one simulation a core with the loop bench's first and then the model's and the order runs', and the run's simulations cached for the faults check. The whole run took 41.9 minutes of wall time on eight cores: the spec check 38.0 and the faults check 3.5, after about a quarter of a minute of unit tests. It ended SIGNOFF OPEN. The bench runs of the spec check printed 288 CPU minutes in all, 35 of them in the 24 mismatch samples. CI meets the 50 minute goal and misses the 30 minute aim.

The table gives each run's own ``cpu_minutes`` (the script and every simulation it started) and, in brackets, the minute of the spec check at which it ended.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ff_cold
   * - vco
     - 3.9 (31)
     - 3.5 (34)
     - 4.4 (34)
   * - vco_order
     - 9.6 (16)
     - 10.4 (7)
     - 10.1 (14)
   * - vco_split
     - 4.9 (33)
     - 4.8 (33)
     - 5.3 (31)
   * - cml_div2
     - 0.6 (28)
     - 0.6 (30)
     - 0.7 (31)
   * - quad
     - 2.6 (33)
     - 2.7 (35)
     - 2.7 (29)
   * - pump
     - 5.9 (38)
     - 7.2 (36)
     - 8.8 (38)
   * - model
     - 10.6 (23)
     - 9.2 (22)
     - 12.0 (22)
   * - loop
     - 43.2 (26)
     - 42.1 (24)
     - 46.7 (28)
   * - quad, each mismatch sample
     - 1.2 to 1.8
     - 1.0 to 1.7
     - 1.3 to 1.8
   * - logic
     - 0.7 (1)
     -
     -

The run on b835d8d, whose benches differ from those of eca28cd only in the model bench's noise.json, printed every row figure unchanged and took 47.9 minutes: the spec check 43.7 and the faults check 3.9, with 325 CPU minutes in its bench runs, the loop 48 to 53 CPU minutes a corner ending 28 to 32 minutes in, and the model 11.5 to 14.0.

Against the run on eb954ce the spec check fell from 74.2 to 38.0 minutes. The split-supply runs now hold preset through their start, so the bias filters settle shorted and each run ends flat at 125 ns rather than running to 500 ns (note "Split supply run with the bias filters"); they took 5 to 6 CPU minutes a corner, where with the filters in from the start the run on a2cb6f7 ran them to 500 ns (17.5 CPU minutes at ff_cold alone in ``signoff sim``). Every bench printed less CPU time than in the run on eb954ce, the loop 42 to 47 against 86 to 89 and a mismatch sample 1.0 to 1.8 against 2.6 to 4.0, for decks that changed only in the oscillator's periphery. Why the run on eb954ce printed more was not found: on this machine eight copies of a 4 ns deck of the whole loop, run at once, took 37 to 44 CPU seconds each against 48 for one run beside two other simulations, so eight simulations at a time do not slow each other here. The ISF deck of the model bench is twice as long as before (note "Kick linearity check against the wrong kick"). The loop benches ended 24 to 28 minutes in, and the pump benches, unranked, last.

The CI run on a2cb6f7 took 118.5 minutes on the CI service and ended SIGNOFF FAIL: the model bench stopped at two corners on its kick check, and the split runs ran to 500 ns. Its table was not kept.

Run on eb954ce
--------------

``.ci/run`` on a fresh clone of commit eb954ce, with ``make test`` starting every bench run at once, one simulation a core with the loop bench's first and then the model's and the order runs', and the run's simulations cached for the faults check. The whole run took 81.3 minutes of wall time on eight cores: the spec check 74.2 and the faults check 6.7, after about a minute of unit tests. The bench runs of the spec check printed 569 CPU minutes in all, 83 of them in the 24 mismatch samples. The run ended SIGNOFF FAIL only because the pending row of quadrature_early_mismatch had its key run into its reason; every other failure was on the pending list. CI misses its aim of 30 minutes, the goal of 50 and the aim of 300 CPU minutes.

The table gives each run's own ``cpu_minutes`` (the script and every simulation it started) and, in brackets, the minute of the spec check at which it ended.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ff_cold
   * - vco
     - 5.6 (58)
     - 5.3 (50)
     - 6.4 (59)
   * - vco_order
     - 18.8 (27)
     - 19.5 (23)
     - 19.6 (14)
   * - vco_split
     - 9.9 (69)
     - 9.6 (43)
     - 10.4 (60)
   * - cml_div2
     - 1.0 (61)
     - 0.9 (66)
     - 0.9 (50)
   * - quad
     - 6.8 (71)
     - 6.3 (67)
     - 6.5 (60)
   * - pump
     - 12.9 (71)
     - 12.7 (72)
     - 16.1 (74)
   * - model
     - 19.5 (32)
     - 16.4 (32)
     - 17.4 (27)
   * - loop
     - 87.7 (48)
     - 86.3 (55)
     - 88.6 (56)
   * - quad, each mismatch sample
     - 3.2 to 4.0
     - 2.6 to 4.0
     - 2.9 to 4.2
   * - logic
     - 0.9 (1)
     -
     -

The loop benches' chains of fit, settling run, start run and two ten-cycle runs took 48 to 56 minutes with the first free cores; at tt the ten-cycle runs took the last 24 of them. The pump benches, unranked in this run, waited behind the mismatch samples and ended last, 71 to 74 minutes in, although each needs 13 to 16 CPU minutes. The faults check reran the model bench at three corners under the filter fault, taking every deck that the filter does not reach from the cache, and the logic bench under the logic fault.

Against the run on 14b5f11 the oscillator's benches fell by about half a run (vco 5.3 to 6.4 CPU minutes a corner against 8.7 to 12.1, quad samples 2.6 to 4.2 against 5.0 to 6.8, loop 86 to 89 against 117 to 119), because the periphery's bias feeds are high_po strips now (note "Bias feed resistors"), and the model bench, ranked after the loop, ended 27 to 32 minutes in with 16 to 20 CPU minutes.

Run on ef7f105
--------------

The next commit, ef7f105, corrected the pending row and gave the pump bench a third level, after the model and order benches. Its whole run on a fresh clone ended SIGNOFF OPEN after 87.1 minutes of wall time: the spec check 78.5 and the faults check 8.2. Every figure printed equalled that of eb954ce, and the bench runs printed 615 CPU minutes. The pump benches ended 59 to 63 minutes in (15.5, 16.8 and 22.5 CPU minutes), but the model benches 46 to 49 minutes in (18.5, 17.8 and 19.1), the vco, quad and split runs later, and the last mismatch sample 78.5 minutes in (3.2 to 4.9 CPU minutes each). The loop benches took 88.0, 88.2 and 90.4 CPU minutes and ended 48 to 50 minutes in. Since the spec check ended later, the pump bench is unranked again after ef7f105, as in the run on eb954ce.

Run on 14b5f11
--------------

``.ci/run`` on a fresh clone of commit 14b5f11, with ``make test`` starting every bench run at once (``-j 48``), one simulation a core shared by all benches with the loop bench's first, and the run's simulations cached. The run was stopped at 97 minutes of wall time, before the spec check ended, because it could not end inside the 120 minutes of the CI service and the figures had to be recorded. By then 36 of the 49 bench runs of the spec check had printed their figures, 661 CPU minutes in all; the three model and three pump runs, vco_order at ss_hot and six mismatch samples had not, and the faults check had not started. The table gives each finished run's own ``cpu_minutes`` (the script and every simulation it started); a blank cell is a run that had not ended.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ff_cold
   * - vco
     - 9.7
     - 8.7
     - 12.1
   * - vco_order
     - 38.0
     - 
     - 40.0
   * - vco_split
     - 17.5
     - 17.2
     - 19.3
   * - cml_div2
     - 1.8
     - 1.6
     - 1.8
   * - quad
     - 10.6
     - 11.8
     - 11.7
   * - pump
     - 
     - 
     - 
   * - model
     - 
     - 
     - 
   * - loop
     - 118.9
     - 116.7
     - 118.7
   * - quad, each mismatch sample that ended
     - 5.4 to 6.7 (7 of 8)
     - 5.0 to 6.4 (7 of 8)
     - 5.6 to 6.8 (4 of 8)
   * - logic
     - 0.9
     - 
     - 

Eight simulations ran for the whole run, so each took about twice the CPU time it takes alone (a quad mismatch sample: 5.0 to 6.8 CPU minutes, against 181 CPU seconds measured alone for the former 16 ns deck). The loop benches began their chain at once and ended theirs after about 64 minutes, 117 to 119 CPU minutes each; their ten-cycle runs took six of the eight cores for about 35 minutes, while the other benches shared the two left. At the rates of this run the spec check holds about 920 CPU minutes (the 661 printed, and about 260 for the runs that had not ended, at the rates of the run on 0e76d29), so eight such cores cannot end it inside 120 minutes, let alone the aim of 30 or the goal of 50. The reason and the cuts made for it are in the note "Run time of the oscillator benches", section "A slower machine".

The first whole run on 0e76d29, with eight bench runs at a time in the order of the rows, was stopped after 58 minutes: its loop benches started 47 minutes in and then shared the cores with the order and split runs. Its finished runs printed vco 11.1, 9.6 and 12.3, cml_div2 1.7, 1.6 and 1.7, model 42.9, 40.1 and 43.1, pump 15.3, 16.1 and 21.2, quad nominal 12.2, 11.0 and 11.4 CPU minutes at tt, ss_hot and ff_cold, and 4.7 to 7.1 for each of the 16 mismatch samples at tt and ss_hot.

Run on ef74cb2
--------------

The table gives each bench's own ``cpu_minutes`` figure (the script and every simulation it starts) from the whole run of ``.ci/run`` on a fresh clone of commit ef74cb2. The whole run took 79.4 minutes of wall time on eight cores, of which the spec check took 63.1 and the faults check 16.0, and the benches printed 354 CPU minutes in the spec check without the loop bench at tt, which stopped before it printed its figure. The faults check runs the model bench again at three corners under the filter fault and the logic bench under the logic fault. The largest single process held 4.8 GB. CI misses its aim of 30 minutes and the 50 minute goal, and the run ended SIGNOFF FAIL on the loop bench at tt (note "Lock point of the ten-cycle runs").

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ff_cold
   * - vco
     - 7.6
     - 6.9
     - 8.1
   * - vco_order
     - 13.8
     - 13.6
     - 15.0
   * - vco_split
     - 9.2
     - 9.1
     - 8.0
   * - quad
     - 1.3
     - 1.2
     - 1.1
   * - quad, eight mismatch samples together
     - 13.4
     - 11.0
     - 10.3
   * - pump
     - 7.0
     - 7.6
     - 8.5
   * - model
     - 23.4
     - 25.1
     - 21.8
   * - loop
     - not printed (the bench stopped)
     - 63.9
     - 63.8
   * - cml_div2
     - 0.8
     - 0.7
     - 0.8
   * - logic
     - 0.4
     - 
     - 

Against the run on 382aa6d, the vco bench fell from 36 to 39 CPU minutes a corner to 7 to 8, the order runs from 21 to 22 to 14 to 15, the split-supply runs from 17 to 20 to 8 to 9 and the mismatch samples from 13 to 16 to 10 to 13. The loop bench rose from 38 to 41 to 64, because it now measures the pump's charge law and runs two ten-cycle runs, and the model bench rose from 19 to 22 to 22 to 25 with the charge law. The machine ran up to 14 processes on its eight cores during the spec check, which lengthens CPU time as well as wall time.

signoff starts the bench runs in the order of the rows it judges, eight at a time. The loop bench's rows follow the quad bench's, so the loop runs started 19 minutes into the spec check, after the 24 mismatch runs, and its ten-cycle runs ended the spec check 44 minutes later. The wall time therefore follows the loop bench's start and length more than the total of CPU minutes.

Every tuning run of the oscillator (in the vco, vco_sweep and vco_drift benches and in the fits of the model, loop and pump benches) ends once its frequency has settled, and every deck saves only the vectors it writes. The vco bench runs each of the eight bands at 0.45 and 1.25 V, the points that its range and overlap rows read, and the five-point sweep of every band with the gain, amplitude, current and bank figures is the vco_sweep bench, which no row reads and ``make vco`` runs. The order starts and restarts end once the specified order has settled, the split-supply runs end once the supply current is flat, and the quad search starts at the band and vctrl that the bench keeps at the corner. The model bench takes every band at vmid and its fits through the same settling check. The runs behind these changes are in the design note "Run time of the oscillator benches".

The model bench now runs two simulations at a time with the lock point's chain first, and the vco_order bench starts its two restarts first on two workers. Where the model bench's time goes, and its runs before and after, are in the same note, sections "Where the model bench's time goes" and "Simulations side by side". The table above still holds the figures of ef74cb2.

``make lock`` was last run on a fresh clone of commit 382aa6d, before these changes. It exited 0 after 24.8 minutes of wall time, with 38.0 CPU minutes for the loop bench. The loop bench now runs the settling run before the ten-cycle runs, because they start from its lock point, so ``make lock`` takes longer than that run.

Later runs before 14b5f11
~~~~~~~~~~~~~~~~~~~~~~~~~

The CI service reported the run on the commit after ef74cb2's record (bc9b978) as passed in 93.9 minutes; its log is not kept, so its table is not known.

A whole run of ``.ci/run`` on a fresh clone of da7261b was stopped after 83 minutes, before any loop bench had printed, because it could not end inside the 120 minute limit. The loop benches started 65 minutes into the spec check, against 19 minutes on ef74cb2, behind the quad bench's 24 mismatch samples. Two changes of that commit caused it. Each sample's deck swept its four load inverters' inputs over 0.3 to 0.7 of the supply before the transient, and every point of that sweep needed gmin stepping: alone on the machine the sample deck took 302 CPU seconds, of which about 100 were the sweep, against 181 without the sweep and 118 at the former 128 points a cycle. The model bench ran three simulations at a time and the order runs three, so the machine carried up to 19 processes on eight cores, and every bench's CPU figure rose by two to three times (vco 18 to 21 CPU minutes a corner against 7 to 8, model 57 to 65 against 22 to 25, mismatch samples 6 to 10 each). The figures printed by that run are in the table below; they measure the crowding as much as the benches.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ff_cold
   * - vco
     - 19.6
     - 17.9
     - 21.5
   * - quad, nominal with the coil case
     - 15.8
     - 14.4
     - 15.9
   * - quad, each of eight mismatch samples
     - 7.0 to 10.2
     - 6.1 to 8.1
     - 6.6 to 8.6
   * - pump
     - 20.3
     - 22.2
     - 26.7
   * - model
     - 65.2
     - 56.9
     - 63.5
   * - cml_div2
     - 1.9
     - 1.9
     - 2.0

After that run the sweep was narrowed to 0.40 to 0.56 of the supply, where the thresholds of every corner and sample lay between 0.44 and 0.52, and the model bench and the order runs went back to two simulations at a time. ``signoff sim signoff/bloquad.toml quad --corner ss_hot --samples 0`` on 34c80ad, with nothing else running, read clk0's threshold at 0.85132 V against 0.851313 V with the wide sweep, printed the same quarters, and took 9.8 CPU minutes, of which the two coil runs took about 6 and the sweep 9 seconds. No whole run has been made since.
