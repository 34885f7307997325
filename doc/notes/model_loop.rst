Phase-domain model of the loop
==============================

Loop equations
--------------

The model (``model/loop.py``) is a type-II third-order charge-pump loop in the phase domain. The filter is R1 in series with C1, C2 across the pump output, and a ripple pole R3 into vctrl. Its transimpedance from pump current to vctrl is

.. math::

   Z(s) = \frac{1}{sC_2 + \frac{1}{R_1 + 1/(sC_1)} + \frac{1}{R_3 + 1/(sC_3)}} \cdot \frac{1}{1 + sR_3C_3}

and the open-loop gain at the PFD is

.. math::

   G(s) = \frac{I_{cp}}{2\pi} \, Z(s) \, \frac{2\pi K_{vco}}{s} \, \frac{1}{N}

with N = 32. Icp here stands for the pump's measured charge slope at lock, which is 1.35 to 1.5 times the DC current (see the design note on the pump's charge law near lock). The bandwidth is the frequency where the magnitude of G is 1, and the phase margin is 180 degrees plus the phase of G there. C3 is the capacitance on vctrl, which is the oscillator's varactor wells, the filter's own switches and the estimated wire of the top level, because the filter places no capacitor there.

The step response (``step_errors``) is sampled once a reference cycle. Given a measured charge law, each cycle delivers the law's charge at that cycle's phase error. Without one, in each cycle the pump drives one pulse as wide as that cycle's phase error, up for a late fb and down for an early one, followed by both sources for the PFD's reset delay, and the leakage flows all the time. The filter is advanced through each constant-current interval in its own modes with exact integrals, and the oscillator's excess cycles are integrated with it.

Parameters
----------

The model bench (``benches/model.py``, bench ``model``) measures every parameter at its own corner through the kit's models and the project's netlist. None is an estimate.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Deck
     - Measurement
   * - f(band, vctrl), Kvco and its curvature
     - oscillator alone with its tank loads (``vco.deck``), 14 ns
     - frequency of the i tank over the last 20 cycles, refused if it moved more than 0.1 % from the 20 before
   * - the band that band search keeps
     - the same, every band at the bias cell's vmid
     - the band whose frequency at vmid is nearest 4.0 GHz
   * - tuning at -40 and 125 C
     - the same, with the analysis temperature overridden
     - the kept band at the five window points
   * - control capacitance
     - the same deck at its operating point, vctrl driven by an AC source
     - imaginary part of the current at 3 MHz, refused if it moves over 10 % from 1 to 10 MHz
   * - R1, C1, C2, R3 and the filter's own C3
     - bias, pump (off) and filter, AC into the pump output, vctrl free and vctrl held
     - R3 from the held current, R1 C1 and R3 C3 from the division at hold and vctrl, C1 and C2 by least squares on the input admittance
   * - Icp up and down, leakage
     - bias, pump and filter, DC sweep of the held output for every code
     - up and down currents less the current with both off, and that current as the leakage
   * - reset delay
     - PFD, pump and filter with ref and fb arriving together through the kit's inverters
     - mean width of the up and dn pulses
   * - wire loads on cp_out and vctrl
     - ``spice/bloquad.sp``
     - sum of the cw_* capacitors on the net

The pump current in the window rows is taken at each window point from the same DC sweep, so its compliance is included.

Figures of the model bench
--------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``bw_mhz``, ``pm_deg``
     - bandwidth and phase margin at the lock point in the kept band, pump code ``pump_code``
   * - ``bw_window_min_mhz``, ``bw_window_max_mhz``, ``pm_window_min_deg``
     - extremes over the window points 0.45, 0.65, vmid, 1.05 and 1.25 V in the kept band, with Kvco, Icp and the control capacitance of each point
   * - ``pm_sampled_deg``
     - phase margin with half a reference period of delay, which no row reads
   * - ``charge_slope_ratio``, ``charge_slope_zero_ratio``, ``charge_lock_error_ps``
     - the pump's charge slope at lock and at zero error over its DC current, and the error where its charge per cycle is zero, from ``benches/charge.py`` at the lock point
   * - ``drift_margin_mv``
     - the drift run below
   * - ``jitter_ps`` and ``jitter_NAME_pct``
     - integrated jitter from 10 kHz to 62.5 MHz and each source's share of its variance, from ``benches/noise.py`` and ``model/noise.py``, an estimate from device noise and simulated sensitivities
   * - ``lock_us``, ``cold_start_band``
     - cold start of the logic and the bring-up library in Icarus around the plant written from the fits (``tb/coldstart.py``)

The bench also prints the pump code table, which gives the bandwidth and margin over the window for every code at its corner. One code must meet the three window rows at every corner, and ``fit.PUMP_CODE`` holds it for the model, loop and pump benches.

The plant of the cold start has the kept band's measured curve. Every other band has that curve moved to its own measured frequency at vmid, which is all that band search counts.

Drift run
---------

The band is searched at one end of the temperature range and lock is held while the oscillator moves to the other end, in both directions, at the corner's process and supply. The kept band's curves at -40 and 125 C are moved together by any amount that still lets the search keep that band, which is the target anywhere within half a band step of the band's vmid frequency plus one count (15.6 MHz for 256 reference cycles) of search error. The band step is the larger of the kept band's two steps at the corner. ``drift_margin_mv`` is the least distance of the lock point from the ends of the 0.45 to 1.25 V window over all of these cases, and it is negative when the lock point falls outside.

Step response against the settling run
--------------------------------------

The loop bench measures the same filter, pump and reset delay at its own lock point and code, and gives the model the settling run's own capacitance on vctrl (the filter's and the behavioural oscillator's measured control capacitance). The model starts from the settling run's first phase error, which is 945 ps rather than 1 ns at tt because ref and fb reach the PFD through different gates. ``step_error_pct`` is the largest difference of the two at every reference edge over the first 2 us, in percent of the 1 ns step. The bench writes both series to ``step_model.txt`` in its run folder, and ``benches/plot_lock.py`` draws them.

.. list-table::
   :header-rows: 1

   * - Figure of the loop bench
     - tt
     - ss_hot
     - ff_cold
   * - step_error_pct
     - 7.3
     - 2.6
     - 2.7
   * - lock_error_ps (settling run)
     - 29.5
     - 3.3
     - 9.0
   * - first phase error of the settling run (ps)
     - 945
     - 1043
     - 1040
   * - control capacitance given to the behavioural oscillator (pF)
     - 1.72
     - 1.72
     - 2.24

Each column is one run of ``signoff sim signoff/bloquad.toml loop --corner CORNER`` with pump code 4 (schematic for the PFD, pump, bias and filter, behavioural oscillator and divider fitted at the corner). The tt run was made before the change to the correction sign's charge, which touches none of these figures. At tt the largest difference falls three cycles after the step, where the settling run has already corrected 66 ps more than the model, and the two then differ by the settling run's static phase error of about 26 ps, which the model's leakage and pump mismatch do not explain.

Results
-------

Every figure below comes from the model fitted to the schematic. Each column is one run of ``signoff sim signoff/bloquad.toml model --corner CORNER`` with pump code 4. The tt run was made before the filter, pump and reset measurements moved from ``benches/model.py`` into ``benches/fit.py``, which changed no figure.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - kept band
     - 3
     - 5
     - 3
   * - vmid (V)
     - 0.847
     - 0.822
     - 0.860
   * - lock point (V)
     - 0.910
     - 0.894
     - 0.927
   * - Kvco at the lock point (MHz/V)
     - 463
     - 375
     - 387
   * - control capacitance at the lock point (pF)
     - 1.72
     - 1.72
     - 2.25
   * - R1 (kohm), C1 (pF)
     - 7.00, 59.9
     - 8.14, 67.0
     - 6.03, 53.2
   * - C2 with the pump output and wire (pF)
     - 1.31
     - 1.47
     - 1.17
   * - R3 (kohm)
     - 1.10
     - 1.28
     - 0.94
   * - Icp up and down (uA)
     - 202.7, 205.4
     - 169.8, 172.0
     - 238.3, 241.5
   * - reset delay (ps)
     - 272
     - 385
     - 180
   * - bandwidth at the lock point (MHz)
     - 2.94
     - 2.33
     - 2.53
   * - phase margin at the lock point (deg)
     - 60.3
     - 61.1
     - 60.0
   * - bandwidth over the window (MHz)
     - 1.88 to 2.88
     - 1.83 to 2.33
     - 1.99 to 2.55
   * - least phase margin over the window (deg)
     - 59.5
     - 57.9
     - 58.0
   * - phase margin with half a reference period of delay (deg)
     - 56.0
     - 57.8
     - 56.3
   * - drift_margin_mv
     - -20
     - -134
     - 54
   * - jitter, estimate (ps)
     - 1.84
     - 0.83
     - 1.02
   * - lock_us
     - 13.18
     - 13.18
     - 13.18
   * - cpu_minutes
     - 11.7
     - 16.6
     - 17.9

The pump code tables give these codes as meeting the three window rows: 4 and 5 at tt, 4 alone at ss_hot and 3 to 6 at ff_cold, so code 4 is the one code for every corner. Code 5 misses at ss_hot with 54.7 degrees. The jitter figures and their shares come from the noise bench's sources and are estimates. The bench's CPU time is above the 8 minutes that the model bench aims at, because 17 to 22 oscillator runs of about 35 s each and the noise runs (about 6 minutes at ss_hot) add up.
