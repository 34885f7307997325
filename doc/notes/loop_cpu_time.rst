CPU time of the closed loop
===========================

The loop bench runs these simulations at each corner. The oscillator is fitted from oscillator-only decks with the real tank loads (``benches/fit.py``): two to four 14 ns runs at vmid to find the two bands around 4.0 GHz, two more in the kept band at vmid ± 0.2 V, and one AC run for the control capacitance. The filter and the pump at the loop's code are measured by three short runs, and the pump's charge law by 20 short runs of the PFD, pump and filter. The model follows that law, which holds the charge of the PFD's reset, so the reset delay is not run. Then a 30 ns probe of the whole macro on transistors with the pump at code 0, which gives the first fb edges, the tank's frequency and the reference path's delay, runs beside the 2.1 us settling run with the behavioural oscillator and divider. The two ten-cycle runs follow side by side, because they start from the settling run's lock point (see "Lock point of the ten-cycle runs"). With one ten-cycle run beside the settling run, the bench's own ``cpu_minutes`` figure, which counts every ngspice run it starts, was 34.6 minutes at tt and 53.1 at ss_hot (schematic, pump code 4). The ten-cycle run is the longest part (about 18 minutes of wall time at tt and 31 at ss_hot, while other runs shared the cores), so ``make lock`` takes about 25 minutes of wall time at tt and misses its 10 minute aim. Before the settling run was lengthened from 1.5 to 2.1 us for the model comparison and the fits moved to oscillator-only decks, the bench took 34.5, 33.2 and 34.0 minutes at tt, ss_hot and ff_cold.

The whole loop on transistors, started 1 ns off and run for 1.1 us at 200 time steps a cycle, is ``make loop-whole``. It was started once at tt on this machine, on the circuits of the same commit as the loop figures. The fit and probe runs before it took 8 minutes. The 1.1 us run itself had used 136 minutes of CPU (144 minutes of wall time, while CI and other runs shared the cores) when the time for this work ran out, and it had not finished, so its lock figures and its full CPU time are not recorded. The measured lower bound already exceeds the 25 minutes of the plan more than five times over.

Because the whole run takes more than 136 minutes a corner, CI uses the two-run form: the settling run gives ``lock_error_ps``, and the two ten-cycle runs give ``ratio_error_ppm``, ``correction_sign``, ``static_offset_ps`` and ``power_mw``.
