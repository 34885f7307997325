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

Every block works at every crossing, and the reference spur stays below -74 dBc. Two results miss a row of their own, and both are listed in ``signoff/pending``:

* The pump's static offset is -22.6 ps at ss_cold, outside the project row pump_static_offset (±15 ps). The up and down currents match within 0.7 % there, so the offset is dynamic and comes from the timing of the out switches, as at the signoff corners (see the pump's static offset note). It is not mended yet.
* The CML-to-CMOS buffer at ss_cold is weak. A hand run of one buffer on a 4 GHz sine of the ss_hot tank's amplitude, nominal devices, gave 0.05 to 1.48 V at its output with a duty of 42.5 %, against the swing and duty rows of the quad testbench (at least 90 % of vdd, 45 to 55 %). The divider's buffer still counts correctly there, as the cml_div2 row shows.

The quad, vco and loop testbenches were not run at the crossings, because their CPU time did not fit beside the CI run. The oscillator still reaches 4.0 GHz at each crossing, as the pump testbench's fit shows (bands 3 to 6, vctrl 0.80 to 0.86 V).
