CPU time of CI
==============

The table gives each bench's own ``cpu_minutes`` figure (the script and every simulation it starts) from the whole run of ``.ci/run`` on a fresh clone of commit b351e0d. The whole run took 69.5 minutes of wall time on eight cores, of which the spec check took 59.5, and the benches printed 453 CPU minutes in all. The faults check then runs the model bench again at three corners under the filter fault and the logic bench under the logic fault. CI therefore misses its aim of 30 minutes on eight cores by a wide margin.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ff_cold
   * - vco
     - 40.1
     - 38.9
     - 42.5
   * - vco_order
     - 19.1
     - 17.9
     - 20.1
   * - vco_split
     - 17.0
     - 15.8
     - 14.7
   * - quad
     - 2.3
     - 2.3
     - 2.4
   * - quad, eight mismatch samples together
     - 14.0
     - 11.7
     - 14.0
   * - pump
     - 5.2
     - 5.8
     - 5.5
   * - model
     - 22.6
     - 19.4
     - 20.3
   * - loop
     - 33.4
     - 32.8
     - 33.1
   * - cml_div2
     - 0.9
     - 0.9
     - 0.9
   * - logic
     - 0.3
     - 
     - 

The vco bench's 40 tuning runs, the loop bench's ten-cycle run on transistors and the order starts are the largest parts. The runs were made under a load of about 20 processes on eight cores, so the CPU minutes include some of the cost of that sharing.

``make lock`` was run once on a fresh clone of commit 1750da9, before the varactor gate biases were changed, and was not run again. It exited 0 after 25.6 minutes of wall time and 38 CPU minutes, printed the lock figures of the loop testbench at tt and wrote the lock plot. The oscillator fits took 2.5 minutes with two runs side by side, the probe run 6 minutes, and the settling run (11 minutes) and the ten-cycle run on transistors (17 minutes) then ran together. The ten-cycle run on one thread is therefore the floor of the target's wall time, and the 10 minute aim is missed.
