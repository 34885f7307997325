CPU time of the closed loop
===========================

The loop bench runs these simulations at each corner, every one of its own:

* the oscillator fit from oscillator-only decks with the real tank loads, one operating point for vmid, two or more 14 ns runs at vmid to find the two bands around 4.0 GHz, two more in the kept band at 0.65 and 1.05 V and one AC run for the control capacitance,
* the filter and the pump at the loop's code, three short runs, and the pump's charge law, 18 short runs of the PFD, pump and filter,
* a probe of the whole macro on transistors with the pump at code 0, which gives the first fb edges, the tank's frequency and vctrl, the step that the tanks' start puts on cp_out, and the reference path's delay,
* the settling run with the behavioural oscillator and divider, beside the probe,
* the start run, which gives fb's first edge in the ten-cycle runs' own deck,
* the two ten-cycle runs of the whole macro on transistors, side by side.

The bench measures only what its settling run and its comparison need: the oscillator in the kept band, the pump at the loop's code and the charge law at the lock voltage.

Every ngspice run's own CPU time is read from the operating system when it ends, and the bench prints it by part as ``fit_cpu_minutes``, ``blocks_cpu_minutes``, ``probe_cpu_minutes``, ``settling_cpu_minutes``, ``start_cpu_minutes`` and ``sign_cpu_minutes`` (both ten-cycle runs), beside its total ``cpu_minutes``.

Where the minutes go
--------------------

The table gives the loop bench at ff_cold, ``signoff sim signoff/bloquad.toml loop --corner ff_cold`` (schematic), while other benches shared the machine (load about 11 on eight cores). The first column is commit 745df03, whose per-run figures were sampled from the process table every 5 s and are lower bounds. The second is commit 7bb8316, read by the bench itself.

.. list-table::
   :header-rows: 1

   * - Part
     - 745df03 (minutes)
     - 7bb8316 (minutes)
   * - oscillator fit
     - 1.0
     - 0.67
   * - filter, pump and charge law
     - 3.7
     - 3.10
   * - probe (20 ns of the macro)
     - 3.6
     - 2.74
   * - settling run
     - 7.7 (2.1 us)
     - 4.47 (1.6 us)
   * - start run
     - 0.55
     - 0.56
   * - two ten-cycle runs
     - about 24.5
     - 19.81
   * - bench total (``cpu_minutes``)
     - 41.3
     - 31.4
   * - wall time
     - 29.0
     - 16.5

On 7bb8316 the bench printed these figures at the other corners, under the same kind of load.

.. list-table::
   :header-rows: 1

   * - Part (minutes)
     - ff_cold
     - ss_hot
     - tt
   * - oscillator fit
     - 0.67
     - 0.38
     - 0.45
   * - filter, pump and charge law
     - 3.10
     - 2.37
     - 2.31
   * - probe
     - 2.74
     - 1.98
     - 2.51
   * - settling run
     - 4.47
     - 4.83
     - 4.95
   * - start run
     - 0.56
     - 0.39
     - 0.43
   * - two ten-cycle runs
     - 19.81
     - 14.51
     - 20.05
   * - bench total
     - 31.4
     - 24.5
     - 30.8
   * - wall time
     - 16.5
     - 12.8
     - 15.8

The ten-cycle runs are about two thirds of the bench. Each is 88 ns of the whole macro at 200 steps a tank cycle with KLU, which is the least that a timing figure allows, and both are kept, because the specification asks for ten reference cycles on transistors and the sign is counted on both sides of the lock point.

Changes
-------

* The settling run ends once the mean phase error of its last 16 cycles is within 0.5 ps of the 16 before, checked every 100 ns from 1.2 us, and the model is compared with it up to its end. At ff_cold it ended at 1.6 us. The largest difference of the model from the run came at 0.1 us in both runs (8.01 %), and the lock point moved from -4.97 to -5.51 ps.
* The charge law leaves out its two 3 ns points. The step overshot to -174 ps in the run and -188 ps in the model at ff_cold, and the model refuses an error outside the measured law, so a corner that needed them would fail rather than guess.

The difference in the probe and the charge law between the two columns is mostly the machine's load, since those runs did not change apart from the two law points.

The whole loop on transistors
-----------------------------

The whole loop on transistors, started with fb 1 ns late and run for 1.1 us at 200 time steps a cycle with KLU, is ``make loop-whole``. It ran to its end once at tt, on a clone of commit 592846c (schematic with the extracted divider), and took 212.8 CPU minutes, 3 hours 51 minutes of wall time, while the release run and other simulations shared the machine (it ran at raised priority and had 92 % of a core). An earlier start at tt had been stopped after 136 CPU minutes.

.. list-table::
   :header-rows: 1

   * - Figure of the whole run at tt
     - Value
   * - lock_error_ps, largest phase error over the last 16 cycles
     - 29.3
   * - ratio_error_ppm
     - 0.29
   * - correction_sign
     - 1
   * - power_mw
     - 32.01
   * - band and vctrl at lock
     - 5, 0.809 V

The phase error read from the run's ref and fb edges falls from 969 ps to -72 ps in the first 130 ns, overshoots to -226 ps at about 260 ns, and then decays slowly toward the loop's static offset: -104 ps at 515 ns, -47 ps at 771 ns and -22 ps at 1.09 us. The run meets the lock row (100 ps) with the tail still settling, and it agrees in sign and size with the two-run form's lock point at tt (-12.1 ps in the settling run of the CI run on 3cf45af). At about 213 CPU minutes against the two-run form's 56 to 58 in CI, CI keeps the two-run form and the whole run stays a make target.
