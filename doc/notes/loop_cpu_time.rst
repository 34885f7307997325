CPU time of the closed loop
===========================

The loop bench runs these simulations at each corner, all of the whole macro on transistors unless named otherwise: eight 16 ns runs at vmid, one for each band, to find the band nearest 4.0 GHz; two more in that band at vmid ± 0.15 V, to fit the oscillator; a 30 ns probe run with the pump at code 0, which gives the first fb edges; and then, side by side, the ten-cycle run started in lock and the settling run with the behavioural oscillator and divider. The bench's own ``cpu_minutes`` figure, which counts every ngspice run it starts, was 34.5 minutes at tt, 33.2 at ss_hot and 34.0 at ff_cold. Those runs shared the machine's eight cores with other runs, so their wall times (about 27 minutes) are only a guide.

The whole loop on transistors, started 1 ns off and run for 1.1 us at 200 time steps a cycle, is ``make loop-whole``. It was started once at tt on this machine, on the circuits of the same commit as the loop figures. The fit and probe runs before it took 8 minutes. The 1.1 us run itself had used 136 minutes of CPU (144 minutes of wall time, while CI and other runs shared the cores) when the time for this work ran out, and it had not finished, so its lock figures and its full CPU time are not recorded. The measured lower bound already exceeds the 25 minutes of the plan more than five times over.

Because the whole run takes more than 136 minutes a corner, CI uses the two-run form: the settling run gives ``lock_error_ps``, and the ten-cycle run gives ``ratio_error_ppm``, ``correction_sign`` and ``power_mw``.
