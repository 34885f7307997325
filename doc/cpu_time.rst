CPU time of CI
==============

The table gives each bench's own ``cpu_minutes`` figure (the script and every simulation it starts) from one whole run of ``.ci/run`` on a fresh clone of the commit that added this table's circuits. That run shared the machine's eight cores with a run of ``make crossings`` for its first 35 minutes, and it took 97 minutes of wall time. The benches printed 598 CPU minutes in all, and the faults check took 11 more minutes of wall time (the model bench again at three corners under the filter fault, and the logic bench under the logic fault). CI therefore misses its aim of 30 minutes on eight cores by a wide margin.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ff_cold
   * - vco
     - 54.9
     - 53.4
     - 58.4
   * - vco_order
     - 26.5
     - 25.1
     - 27.6
   * - vco_split
     - 24.0
     - 23.0
     - 18.2
   * - quad
     - 3.3
     - 3.3
     - 3.0
   * - quad, eight mismatch samples together
     - 17.4
     - 13.9
     - 14.8
   * - pump
     - 6.5
     - 7.4
     - 6.8
   * - model
     - 29.6
     - 25.7
     - 27.9
   * - loop
     - 42.5
     - 42.3
     - 42.2
   * - logic
     - 0.2
     - 
     - 

The cml_div2 bench prints no cpu_minutes figure yet, so it is not in the table. The vco bench's 40 tuning runs, the loop bench's ten-cycle run on transistors and the order starts are the largest parts. The runs were made under a load of 20 to 26 processes on eight cores, so the CPU minutes include some of the cost of that sharing.

``make lock`` was run once on a fresh clone of commit 1750da9. It exited 0 after 25.6 minutes of wall time and 38 CPU minutes, printed the lock figures of the loop testbench at tt and wrote the lock plot. The oscillator fits took 2.5 minutes with two runs side by side, the probe run 6 minutes, and the settling run (11 minutes) and the ten-cycle run on transistors (17 minutes) then ran together. The ten-cycle run on one thread is therefore the floor of the target's wall time, and the 10 minute aim is missed.
