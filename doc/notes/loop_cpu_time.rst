CPU time of the closed loop
===========================

The loop bench runs these simulations at each corner, all of the whole macro on transistors unless named otherwise: eight 16 ns runs at vmid, one for each band, to find the band nearest 4.0 GHz; two more in that band at vmid ± 0.15 V, to fit the oscillator; a 30 ns probe run with the pump at code 0, which gives the first fb edges; and then, side by side, the ten-cycle run started in lock and the settling run with the behavioural oscillator and divider. The bench's own ``cpu_minutes`` figure, which counts every ngspice run it starts, was 34.5 minutes at tt, 33.2 at ss_hot and 34.0 at ff_cold. Those runs shared the machine's eight cores with other runs, so their wall times (about 27 minutes) are only a guide.

The whole loop on transistors, started 1 ns off and run for 1.1 us at 200 time steps a cycle, is ``make loop-whole``. WHOLE_RESULT

Because the whole run takes far more than 25 minutes a corner, CI uses the two-run form: the settling run gives ``lock_error_ps``, and the ten-cycle run gives ``ratio_error_ppm``, ``correction_sign`` and ``power_mw``.
