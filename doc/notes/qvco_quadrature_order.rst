Quadrature order of the S-QVCO
==============================

The I core's coupling pair is driven by the Q tank crossed (q_n, q_p) and the Q
core's by the I tank directly (i_p, i_n). Two phase orders meet the phase
condition of this loop. In the specified order q_p lags i_p by 90 degrees, so
clk90 follows clk0 by a quarter period.

The order was tested with the vco testbench's deck at vctrl = 0.85 V, with the
bias cell and the real tank loads, 40 ns long. The I coil starts with a current
and a 10 ps differential current kick sets the Q tank a quarter cycle away, its
sign choosing the order. The tank resonance is taken as the frequency of one
core alone with its coupling gates at vdd and the second core hung on its tank
as the load, so that both see the same large-signal loading. All figures are
from the schematic. The ss_hot rows come from an earlier state of the same
design (40 fF in place of the tank loads, 60 ns), before the last change of the
bank and varactor sizes.

.. list-table::
   :header-rows: 1

   * - Corner, band
     - Specified order (GHz)
     - Reverse order (GHz)
     - One core alone (GHz)
     - Reverse start ends in
   * - tt, 0
     - 3.745
     - 4.04
     - 3.869
     - specified order within 10 ns
   * - tt, 7
     - 4.320
     - 4.77
     - 4.481
     - specified order within 5 ns
   * - ss_hot, 0
     - 3.584
     - not sustained
     - 3.692
     - specified order within 5 ns
   * - ss_hot, 7
     - 4.189
     - not sustained
     - 4.365
     - specified order within 5 ns
   * - ff_cold, 0
     - 3.83
     - 4.27
     - 3.93
     - reverse order, held for 40 ns
   * - ff_cold, 7
     - 4.32
     - 4.87
     - 4.42
     - reverse order, held for 40 ns

At ff_cold the supply current of the two cores still rose from 8.8 to 10.9 mA
over the 40 ns, with the bias cell's output, so the ff_cold frequencies are
given to 10 MHz.

The specified order is the lower of the two states. It runs 2.3 to 4.0 % below
the tank's resonance, and its amplitude is larger than that of the reverse
order (0.98 against 0.54 V in band 0 at tt). The measured phase of q_p after
i_p is between +87.9 and +90.0 degrees in every case, the divider on the I
tank and its dummy on the Q tank accounting for the rest. The reverse order
runs 4 to 10 % above the resonance. Note that this is the opposite of the placement assumed in the
frequency plan, so the offset from resonance grows downwards as the coil's Q
falls with temperature.

At ff_cold the reverse order is a second stable state once it exists at full
amplitude. Started from a tenth or a thousandth of the full kick in the
reverse order, the oscillator comes up in the specified order within 5 ns in
both bands, because that order grows faster from small signals (earlier
design state with 40 fF loads, ff_cold). The tails are
enabled from rest, so every start-up passes through the small-signal regime.
For this reason no forced start-up circuit was added. A disturbance that sets
up the reverse order at full amplitude at ff_cold persists until the next
enable.

The remedy is a restart. qorder reads the order, and when the sequencer finds
order low after the oscillator has settled, it drops en_vco for 100 ns and
raises it again. en pulls the mirror gates to vdd, and the tanks then decay to
a tenth of their amplitude in about 10 ns and below 1 mV within 20 ns (band 0,
every corner). At ff_cold the reverse order gives way to the specified order
during this decay, and the oscillator grows again from rest in the specified
order in bands 0 and 7 (restart_q_lag_deg 89.5, schematic, the order part of
the vco testbench). The detector and the restart runs are described in the
note on the quadrature-order detector.

Series gate resistors in the coupling pair (100 ohm, generic poly) and in the
switch pair (200 ohm) were tried at ff_cold to make the reverse order decay.
Neither did, and both reduced the amplitude of the specified order, so
neither was kept.
