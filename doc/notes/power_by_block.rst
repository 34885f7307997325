Power by block at tt
====================

The row power reads the whole macro from one supply, 32.97 mW at tt in the
loop bench's ten-cycle runs of the CI run on commit b835d8d. The power_split
bench gives the same macro's power by block. It writes a copy of the macro in
which each instance's vdd pins sit on a net of their own, fed from vdd through
a 0 V source, and leaves every other line as it is. An instance on vdd that
belongs to no block, or a block whose instance is not on vdd, stops the bench.
The branch currents are grouped by block and averaged over the last four
reference cycles, and the bench fails when their sum differs from the supply's
current by more than one part in a million.

The run is the loop bench's ten-cycle run on the split macro. The band and the
lock point come from the oscillator fit, a probe of the macro corrects the
filter's start for the tank's own frequency, and a start run times fb's first
edge, so that the reference arrives aimed at fb. The settling run is not made,
so the run starts at zero phase error rather than beside the settling run's
lock point.

Run
---

``signoff sim signoff/bloquad.toml power_split --corner tt`` on commit 4929caf
(schematic, band 5, filter started at 0.763 V) printed 15.1 CPU minutes. The
phase error read -38.5 ps at the first reference edge and 8 ps at the second,
and stayed between 15.7 and 19.5 ps over the rest of the run. The supply gave 32.966 mW, and the sum of the
blocks equalled it.

.. list-table::
   :header-rows: 1
   :widths: 45 20 20

   * - Block
     - Power (mW)
     - Current (mA)
   * - bias
     - 0.139
     - 0.077
   * - oscillator cores, through the coil taps
     - 12.199
     - 6.777
   * - qvco, at its own vdd pin
     - 0.594
     - 0.330
   * - output buffers, four
     - 10.539
     - 5.855
   * - qorder
     - 0.417
     - 0.232
   * - cml_div2
     - 2.933
     - 1.629
   * - divider dummy
     - 2.933
     - 1.630
   * - divider buffer
     - 1.877
     - 1.043
   * - tspc stages, four
     - 0.171
     - 0.095
   * - fb driver
     - 0.011
     - 0.006
   * - pfd
     - 0.124
     - 0.069
   * - cp
     - 1.030
     - 0.572
   * - loop_filter
     - 0.000
     - 0.000
   * - total
     - 32.966
     - 18.315

Reading the currents
--------------------

Each branch was also read cycle by cycle over the whole run. Over the last
four cycles every block's power held within 0.03 % and the supply's within
0.01 %, except the fb driver's 11 uW (0.3 %) and the filter's leakage. The fb
driver's second inverter and the pfd settle over the first three cycles, the
pfd from 0.141 to 0.124 mW. From the third cycle on the phase error moved by
4 ps and no block but the fb driver and the filter moved by more than 0.12 %, so the figures
do not depend on where in the lock range the run sits.

The cores' tails reach vdd through the coils' centre taps, so the oscillator's
power is the taps' 12.2 mW and the 0.6 mW of qvco's tail reference. The bias
cell's outputs are current sinks, and each block's mirror draws its reference
from its own branch. The output buffers drew 2.634 to 2.635 mW each over the
last four cycles. The divider buffer draws 0.76 mW less than an output buffer,
because it drives the first tspc stage rather than clkinv_4 and 30 fF. The
tspc stages drew 91.6, 45.5, 22.8 and 11.2 uW, half at each stage with the
clock rate. The filter's branch carries leakage alone.

The output buffers, the divider and its dummy and buffer together draw 18.3 mW,
55 % of the macro, and the oscillator 12.8 mW, 39 %. The stretch row
power_stretch (30 mW at tt) is 2.97 mW below this total.
