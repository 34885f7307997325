Quadrature-order detector
=========================

qorder reads the phase order of the running S-QVCO and gives it to the logic as
a static CMOS level. Two CML master-slave flip-flops sample the tanks crosswise.
Flop A is clocked by the I tank and samples the Q tank at the rising I
crossing, where the Q tank sits at its negative peak in the specified order and
at its positive peak in the reverse order. Flop B is clocked by the Q tank and
samples the I tank at the rising Q crossing. The decision margin of each flop is
therefore the tank amplitude and not a fraction of the period. Both flops are
wired so that their outputs are positive in the specified order, and a
comparator sums the two and drives order high.

Every tank node carries one clock tap and one data tap, each a MIM capacitor of
about 40 fF with a 25 kohm bias resistor, so the I and Q tanks see the same
load. The clock taps are biased at vb_tap like the other tank taps. The data
taps are biased at vb_data, about 0.38 V below vdd, so that the data pair
leaves the clock pair its drain headroom.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - i_p, i_n, q_p, q_n
     - input
     - tank nodes, AC-coupled inside the block
   * - order
     - output
     - high in the specified order (clk90 a quarter period after clk0), low in the reverse order
   * - vb_tap
     - input
     - tap common mode from the bias cell, also the block's enable
   * - vdd, vss
     - supply
     -

Circuit
-------

Each latch has a tail of 45 uA at tt (36 uA at ss_hot, 57 uA at ff_cold), lvt
clock pairs and 6 kohm poly loads, which give about 0.27 V of differential
swing at tt. The two slave latches hang from one shared 2.4 kohm resistor to
vdd. It lowers their common mode to about 1.4 V at tt, inside the input range
of the comparator, whose NMOS input devices work
into an lvt PMOS mirror. A PMOS gain stage with a current-sink load and an
inverter follow, so order swings rail to rail.

The block has its own reference of 8 uA at tt, an lvt PMOS diode and a
130 kohm poly resistor, returned to vss through an NMOS whose gate is vb_tap.
When the bias cell is disabled, vb_tap falls to vss and qorder draws under
1 nA (operating point at tt with the bias cell's en low).

order is valid only while the oscillator runs. While en_vco is low the latches
are left without a clock and order can drift to either level (it fell about
20 ns after the tanks stopped at ss_hot). The sequencer must therefore read it
only after the 0.5 us settling time that follows a rising en_vco.

Testbench
---------

The order part of the vco testbench runs the oscillator deck of the vco
testbench with qorder on the tanks, order loaded by a kit inverter and 10 fF,
and en_vco separated from the bias cell's enable. en_vco is driven through two
kit inverters, as the sequencer's flop would drive it. Bands 0 and 7 are run at
vctrl = 0.85 V in two ways:

- a small start in the reverse order (a tenth of the full kick), run for 60 ns;
- a full-amplitude start in the reverse order, held for 60 ns, then en_vco low
  for 100 ns and high again for 60 ns.

The q lag is taken over the 40 cycles before the hold ends and before the run
ends. A restart window whose first cycles are still below the minimum tank
amplitude is refused. The tank amplitude over the last 10 ns of the off time
shows that the tanks have stopped.

Because the reverse order gives way within 6 ns at tt and within 2 ns at
ss_hot, the oscillator runs read qorder in the reverse order for a whole hold
only at ff_cold. A
third run therefore drives qorder alone, with the bias cell, from four sine
sources through 100 ohm at 0.3 V differential peak and 5.0 GHz, below the
smallest tank amplitude and above the highest reverse-order frequency of any
corner. The q phase is reversed at 10 ns and restored at 20 ns. The level is
read from 5 ns after each change in this run, and in the oscillator runs from
5 ns after the tanks have entered an order. order_specified_v is the lowest of
these readings in the specified order and order_reverse_v the highest in the
reverse order. order_current_ma is the detector's mean supply current in the
source-driven run.

Results
-------

All figures are from the schematic. They come from ``benches/order.py``, the
order part of the vco testbench, run on its own at each corner with the corner
header that signoff writes and the cells of the vco bench with qorder added. The
whole vco bench was also started through ``signoff sim`` at tt and at ff_cold.
Both runs reached the bench's 30 minute limit on a shared machine, at tt in the
tuning sweep and at ff_cold in the order part, so neither gave figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - start_q_lag_deg
     - 89.6
     - 89.7
     - 89.5
   * - held_q_lag_deg
     - 89.6
     - 89.7
     - 270.3
   * - restart_q_lag_deg
     - 89.6
     - 89.7
     - 89.5
   * - rest_amplitude_mv
     - 0.34
     - 0.33
     - 0.41
   * - order_specified_v
     - 1.800
     - 1.710
     - 1.890
   * - order_reverse_v
     - 0.000
     - 0.000
     - 0.000
   * - order_current_ma
     - 0.229
     - 0.192
     - 0.286
   * - CPU time of the order part (min)
     - 21.9
     - 21.0
     - 20.6

The start lags equal those of the testbench before qorder was placed on the
tanks (89.6, 89.7 and 89.4 degrees) within 0.1 degree. In the source-driven
run at tt, order followed the reversal in 1.3 ns and the return in 2.0 ns. The
CPU times were taken on a shared machine with other simulations running.

At ff_cold, once en_vco falls, the reverse order gives way to the specified
order while the tanks decay, within about 8 ns, and order rises before the
tanks stop. The restart grows from the residue of that decay, 0.3 to 0.4 mV,
and comes up in the specified order in both bands. A restart from a residue in
the reverse order was not run.
