CPU time of CI
==============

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

Later runs
----------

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
