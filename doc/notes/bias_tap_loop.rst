Tap common mode in the bias core's loop
=======================================

With the oscillator's supply 50 mV below the bias cell's, the oscillator bench
deck (tt, band 3, vctrl 0.85 V, 700 ns) showed a steady swing of period near
0.46 us. The QVCO current moved between 5.71 and 7.96 mA and the frequency by
22 MHz peak to peak. With the supply 50 mV above, the swing was 5.86 to
8.15 mA and 23 MHz. The bias core moved with it: nr by 50 mV, pg by 27 mV and
vb_tap between 0.973 and 1.025 V (schematic, runs with an 8 ps step outside
the bench).

vb_tap was a tap on the ladder that returns its current through r_ref into nr.
The seven AC-coupled tank taps (four buffers, the divider, its dummy and the
divider's buffer) move their gates' mean voltage with the tank amplitude, and
that charge flowed through their bias resistors into vb_tap and on into nr.
xm1 holds nr at its own gate-source voltage, so the added current was taken
from xm2, and pg, every sink, ib_vco, the core current and the amplitude fell
with it. The split supply only sized the disturbance. The tanks start at the
bias cell's supply, so a split steps their common mode by 50 mV at the start,
through every coupling capacitor into vb_tap. With the tanks started at their
own supply the same loop still rang, at 0.21 mA peak to peak from 100 to
500 ns and 0.09 mA from 300 to 500 ns.

vb_tap now has its own 5 uA leg into 215 kohm to vss, and the ladder carries
only vm_ref. With that change alone and the same deck, the QVCO current is
flat within 0.01 mA and the frequency within 0.34 MHz from 300 to 500 ns. The
tap voltage now comes from a mirror leg and follows the supply more than the
ladder did. It only sets the common mode of the AC-coupled input pairs, and its
supply sensitivity has not been measured.

The oscillator bench keeps the case at every corner in its drift part
(VCO_PART=drift). It runs band 3 at vctrl 0.85 V for 500 ns with the
oscillator's supply 50 mV below and above the bias cell's, the tanks starting
at the bias cell's supply, and prints the larger swing after 150 ns as
split_current_pp_ma and split_frequency_pp_mhz. With every change of this
round in place these runs give the figures below (schematic, the bench's
split runs made outside signoff). At tt and ff_cold the frequency figure is a
monotone settling over 100 to 450 ns with the supply split low (1.8 and
3.2 MHz), not a swing. The same case on the circuits before the change (700 ns,
8 ps step) gave 2.46 mA and 22.9 MHz at tt.

======= ============== ===============
Corner  Current, p-p   Frequency, p-p
======= ============== ===============
tt      0.0001 mA      1.95 MHz
ss_hot  0.00006 mA     0.81 MHz
ff_cold 0.0003 mA      3.36 MHz
======= ============== ===============
