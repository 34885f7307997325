Crossings of the specification's ranges
=======================================

Each block's shortest testbench was run once, outside CI, at four corners that the specification's ranges allow and the three signoff corners do not reach. The runs use ``make crossings`` (``benches/crossings.py``), which writes a copy of the configuration with these corners into ``build/crossings`` and runs ``signoff sim`` on it. Every figure is from the schematic, nominal devices.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss_cold
     - ss
     - 1.71
     - -40
     - high
   * - ff_hot_low
     - ff
     - 1.71
     - 125
     - low
   * - ss_passives_low
     - ss
     - 1.71
     - 125
     - low
   * - ff_passives_high
     - ff
     - 1.89
     - -40
     - high

Results
-------

.. list-table::
   :header-rows: 1

   * - Testbench, figure
     - ss_cold
     - ff_hot_low
     - ss_passives_low
     - ff_passives_high
   * - bias, ib_vco (uA)
     - 43.6
     - 51.9
     - 58.8
     - 40.8
   * - bias, vmid (V)
     - 0.868
     - 0.815
     - 0.885
     - 0.820
   * - bias, start (us)
     - 0.60
     - 0.22
     - 0.29
     - 0.33
   * - tspc_div2, highest input divided (GHz)
     - 3.2
     - 5.0
     - 3.6
     - 5.0
   * - cml_div2, range divided (GHz)
     - 2.6 to 6.2
     - 2.6 to 6.2
     - 2.6 to 6.2
     - 2.6 to 6.2
   * - pfd_cp, up and down current at code 5 (uA)
     - 244.9, 245.9
     - 255.5, 253.9
     - 250.4, 251.9
     - 250.7, 253.7
   * - pfd_cp, reset overlap (ps)
     - 345
     - 157
     - 344
     - 176
   * - pump, band and vctrl for 4.0 GHz
     - 4, 0.803 V
     - 5, 0.862 V
     - 3, 0.821 V
     - 6, 0.819 V
   * - pump, reference spur (dBc)
     - -75.2
     - -76.1
     - -74.0
     - -75.0
   * - pump, static offset (ps)
     - -22.6
     - -2.2
     - 0.4
     - -10.0
   * - vco, fmin and fmax (GHz)
     - 3.607, 4.435
     - 3.597, 4.306
     - 3.734, 4.420
     - 3.455, 4.308
   * - vco, smallest band overlap (MHz)
     - 152.1
     - 225.7
     - 178.3
     - 213.5
   * - vco, Kvco ratio over the window
     - 1.44
     - 1.25
     - 1.23
     - 1.12
   * - vco, amplitude at vmid (V)
     - 1.04
     - 0.75
     - 0.89
     - 0.96
   * - vco, bank Q
     - 49.9
     - 44.0
     - 42.4
     - 81.9
   * - vco, supply current (mA)
     - 5.97
     - 7.39
     - 8.14
     - 5.95
   * - quad, band and vctrl for 4.0 GHz
     - 4, 0.808 V
     - 5, 0.856 V
     - 3, 0.828 V
     - 6, 0.815 V
   * - quad, quad error, nominal (deg)
     - -0.25
     - 0.10
     - 0.06
     - -0.26
   * - quad, smallest swing (% of vdd)
     - 90.7
     - 97.3
     - 96.0
     - 101.5
   * - quad, duty (%)
     - 43.6 to 43.7
     - 48.9 to 49.0
     - 48.1
     - 48.2
   * - loop, band and vctrl for 4.0 GHz
     - 4, 0.802 V
     - 5, 0.862 V
     - 3, 0.820 V
     - 6, 0.817 V
   * - loop, lock error (ps)
     - 27.1
     - 3.95
     - 2.78
     - 10.5
   * - loop, step error against the model (%)
     - 5.68
     - 6.28
     - 2.21
     - 3.07
   * - loop, ratio error (ppm)
     - 567
     - 394
     - 303
     - 378
   * - loop, correction sign
     - 1
     - 1
     - 1
     - -1
   * - loop, power (mW)
     - 24.8
     - 44.9
     - 33.7
     - 32.7

Every block works at every crossing, the loop's lock error stays within the row lock at each of them, and the reference spur stays below -74 dBc. Four results miss a row, and all four are listed in ``signoff/pending``:

* The pump's static offset is -22.6 ps at ss_cold, outside the project row pump_static_offset (±15 ps). The up and down currents match within 0.7 % there, so the offset is dynamic and comes from the timing of the out switches, as at the signoff corners (see the pump's static offset note). It is not mended yet.
* The CML-to-CMOS buffers at ss_cold have a duty of 43.6 to 43.7 % in the quad testbench, outside the project row clock_duty_low (at least 45 %), with a smallest swing of 90.7 % of vdd, just inside clock_swing. A hand run of one buffer on a 4 GHz sine of the ss_hot tank's amplitude gave 0.05 to 1.48 V with a duty of 42.5 % there. The divider's buffer still counts correctly at ss_cold, as the cml_div2 row shows. It is not mended yet.
* At ff_hot_low the ten-cycle run on transistors draws 44.9 mW, above the locked row power (40 mW). The bias cell sets its currents as a voltage over a resistor, so low resistors raise every current. The share of each block was not measured, and nothing was changed.
* At ff_passives_high the correction sign is -1. In the ten-cycle run fb starts 876 ps early, and the first counted cycle carries a net charge of +17.3 fC into the filter while fb is still 752 ps early. The eight cycles after it carry -52 to -111 fC and the error falls steadily to 304 ps, so the loop corrects in the right direction after that cycle. A rerun of the first 26 ns of the same deck with up and dn saved (ngspice by hand, outside signoff) shows why the first cycle differs. The PFD's operating point has dn asserted at t = 0, so dn stays high until the reset that follows the first reference edge at 5.13 ns, and that 5 ns pulse pulls cp_out down by 0.2 V and vctrl by 0.13 V. In the next cycle dn is high for 0.95 ns as expected, yet cp_out and vctrl both rise while no pump switch is on. The run therefore starts from a state that a settled loop never reaches, and the first counted cycle still carries its recovery. Which node supplies the positive charge (the pump's internal nodes recovering or a capacitance at cp_out that the charge count leaves out) was not found. The deck now starts with the PFD cleared (see "Start of the ten-cycle run"), and the loop was not run again at the crossings.

The vco and quad rows read at the crossings are otherwise met: range_low (3.734 GHz at most), range_high (4.306 GHz at least), band_overlap (152 MHz at least), quadrature (0.26 deg at most), clock_swing and clock_duty_high. The vco and quad runs came from ``make crossings BENCHES="quad vco loop"`` on a fresh clone of commit 1750da9, with ``--samples 0``, so no mismatch was run at the crossings. The quad runs took 1.2 to 1.6 CPU minutes a crossing and the vco runs 29 to 32.

The loop figures came from ``make crossings BENCHES="loop"`` on a fresh clone of commit 5706eb6, whose circuits are those of 1750da9. The runs took 29.5 to 34.1 CPU minutes a crossing.

The loop bench with the matched pump and the start of the ten-cycle runs past the tanks' step (commit 7bb8316) was started once at ff_passives_high, through a copy of the limits file with that corner and a copy of the configuration that includes it, both under ``build/``. It stopped in its first simulation, the operating point and AC run that read vmid and the control input, on the kit varactor model's "out of range for cosh" error (``xqvco.xcore_q.xv_var2_n``). ngspice reported the error on its first Newton attempt, then completed gmin stepping and printed vmid (0.820 V), but the error stands before the stepping note in the log, where the project's run check then accepted it only after that note, so the run was counted as failed. The pump bench stopped on the same error at this crossing. The check now also accepts such an error when it stands just before gmin stepping that completes, as the model bench's gain deck at ff_cold needed.

With that check, both benches were run at ff_passives_high on a clone of commit 592846c (``signoff sim`` of ``benches/crossings.py``'s configuration, one bench at a time, schematic with the extracted divider), and both ran to their end with every row met.

.. list-table::
   :header-rows: 1

   * - Figure at ff_passives_high
     - Value
   * - lock_sign (correction sign from the lock point, and from zero)
     - 1, 1
   * - loop_static_offset (ps)
     - -4.78
   * - lock, last 16 cycles of the settling run (ps)
     - 6.71
   * - lock_ratio (ppm)
     - 388
   * - model_agreement (%)
     - 8.03
   * - power, whole macro locked (mW)
     - 33.09
   * - band and vctrl at lock
     - 7, 0.768 V
   * - pump_static_offset and pump_code_offset, worst of codes 1 to 15 (ps)
     - -1.99, -2.90 (code 1)
   * - reference_spur (dBc)
     - -76.5
   * - loop bench and pump bench CPU time (minutes)
     - 48.4, 10.2
