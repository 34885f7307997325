Plant lost fb edges with fb aligned to the reference
====================================================

At lock an fb edge falls within a rounding error of a reference edge. When
the plant's next half cycle lay just beyond the end of a reference cycle, the
step was cut to the end of the cycle, the phase was carried past the half
cycle by rounding, and the edge was never produced. The lost edge gave a
7.92 ns up pulse, vctrl ran from 0.85 to 1.59 V and lock was lost. The 2 us
hold of the lock cases was too short to meet it.

.. list-table::
   :header-rows: 1

   * - Run
     - Result
   * - plant of commit 0fe3122, fb at exactly 125 MHz with preset held
       (test_fb_aligned_with_the_reference_keeps_every_edge)
     - 998 rising edges in 1000 cycles, 3998 in 4000
   * - plant of 0fe3122 (given only the switch that stops the reference) with
       the rest of commit 9a074a5, case long_hold
     - lock lost at 24.76, 35.26 and 44.22 us after reset release
   * - RTL and plant of 0fe3122, cases of commit b6d290d, case long_hold
     - lock lost at 500.64 and 522.07 us of simulated time, 21.4 us apart
   * - commit 6c756ae
     - 1000 and 4000 rising edges, no loss in the 30 us hold

The plant now compares the number of half cycles before and after each step
and gives an edge for every one that was passed, at the end of the step. An
edge found by the step that was aimed at it still snaps the phase to the exact
half cycle, as before. Only the plant changed. The logic bench case long_hold
holds lock for 30 us after a lock in band 3.
