CPU time of CI
==============

The table gives each bench's own ``cpu_minutes`` figure (the script and every simulation it starts) from the whole run of ``.ci/run`` on a fresh clone of commit 382aa6d. The whole run took 76.7 minutes of wall time on eight cores, of which the spec check took 64.4 and the faults check 12.2, and the benches printed 477 CPU minutes in all. The faults check then runs the model bench again at three corners under the filter fault and the logic bench under the logic fault. CI therefore misses its aim of 30 minutes on eight cores by a wide margin.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ff_cold
   * - vco
     - 37.2
     - 35.9
     - 39.4
   * - vco_order
     - 21.3
     - 21.3
     - 22.3
   * - vco_split
     - 19.7
     - 18.2
     - 17.4
   * - quad
     - 2.4
     - 2.0
     - 2.3
   * - quad, eight mismatch samples together
     - 15.9
     - 13.6
     - 12.9
   * - pump
     - 4.4
     - 4.9
     - 5.1
   * - model
     - 21.7
     - 18.6
     - 20.0
   * - loop
     - 38.4
     - 38.9
     - 40.5
   * - cml_div2
     - 0.9
     - 0.9
     - 0.9
   * - logic
     - 0.2
     - 
     - 

The vco bench's 40 tuning runs, the loop bench's ten-cycle run on transistors and the order starts are the largest parts. No other runs shared the machine during this run.

The table above predates the shorter oscillator runs, and the benches now run less. Every tuning run of the oscillator (in the vco, vco_sweep and vco_drift benches and in the fits of the model, loop and pump benches) ends once its frequency has settled, and every deck saves only the vectors it writes. The vco bench runs each of the eight bands at 0.45 and 1.25 V, the points that its range and overlap rows read, and the five-point sweep of every band with the gain, amplitude, current and bank figures is the vco_sweep bench, which no row reads and ``make vco`` runs. The order starts and restarts end once the specified order has settled, the split-supply runs end once the supply current is flat, and the quad search starts at the band and vctrl that the bench keeps at the corner. The model bench takes every band at vmid in one batch and its fits through the same settling check. The runs behind these changes are in the design note on the CI run time.

``make lock`` was last run on a fresh clone of commit 382aa6d. It exited 0 after 24.8 minutes of wall time, with 38.0 CPU minutes for the loop bench, printed the lock figures of the loop testbench at tt and wrote the lock plot. The settling run and the ten-cycle run on transistors run side by side after the oscillator fits and the probe run, and the ten-cycle run on one thread is the floor of the target's wall time, so the 10 minute aim is missed.
