Temperature sweep at tt
=======================

``make temperature-sweep`` runs the vco bench and the quad bench without
mismatch at -40, 0, 27, 85 and 125 C, at the typical process and 1.8 V. It
was run on a clone of commit 592846c (schematic with the extracted divider).
In that commit the target stopped after the vco bench, because ``signoff
sim`` fails on the missed startup_efold row, so the quad line was run on its
own with the same arguments. The target now runs both benches and fails if
either misses a row. The first try of the vco line had three of its five
runs reach the bench's 110 minutes while they waited for free cores behind
the release run, and was run again once the machine was free.

.. list-table::
   :header-rows: 1

   * - Figure
     - -40 C
     - 0 C
     - 27 C
     - 85 C
     - 125 C
   * - lowest band at 0.45 V (GHz)
     - 3.598
     - 3.588
     - 3.582
     - 3.578
     - 3.582
   * - highest band at 1.25 V (GHz)
     - 4.336
     - 4.341
     - 4.343
     - 4.340
     - 4.334
   * - smallest band overlap (MHz)
     - 193.2
     - 199.7
     - 201.8
     - 195.3
     - 187.4
   * - startup_efold, band 0 at 0.45 V (ns)
     - 0.465
     - 0.500
     - 0.519
     - 0.634
     - 0.779
   * - supply pushing at the lock point (MHz/V)
     - -269
     - -257
     - -240
     - -217
     - -217
   * - band and vctrl at 4.0 GHz (V)
     - 5, 0.808
     - 5, 0.807
     - 5, 0.811
     - 5, 0.821
     - 5, 0.820
   * - worst quarter, nominal (deg)
     - 0.27
     - 0.22
     - 0.18
     - 0.14
     - 0.12
   * - shortest quarter, nominal (deg)
     - -0.24
     - -0.19
     - -0.16
     - -0.11
     - -0.12
   * - quarter with the I coil 0.2 % off (deg)
     - 1.02
     - 0.75
     - 0.64
     - 0.50
     - 0.44
   * - I tank amplitude (V)
     - 1.34
     - 1.16
     - 1.05
     - 0.86
     - 0.75
   * - output swing, smallest (% of vdd)
     - 101.5
     - 101.2
     - 100.8
     - 99.6
     - 98.2
   * - output duty, lowest and highest (%)
     - 46.7, 46.7
     - 47.5, 47.5
     - 47.9, 47.9
     - 48.5, 48.5
     - 48.7, 48.8
   * - vco bench CPU time (minutes)
     - 4.18
     - 4.24
     - 4.21
     - 2.95
     - 3.65
   * - quad bench CPU time (minutes)
     - 3.57
     - 3.39
     - 2.78
     - 3.36
     - 3.32

Every row of the two benches holds over the whole temperature range except
startup_efold, which is met only at -40 C and which the note "Start-up margin
at ss_hot" covers. The envelope's growth slows as the coil's loss rises with
temperature. The tuning range moves by less than 20 MHz at either end, since
the varactor biases follow the varactors' drift. The coil's quarter error
and the duty are largest at -40 C, where the tank's amplitude is largest.
