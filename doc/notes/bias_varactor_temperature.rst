Varactor gate biases that fall with temperature
===============================================

Each varactor section takes its gate bias from vb_var0, vb_var1 or vb_var2
through a 23 kohm resistor, and its well sits at vctrl. A higher gate bias
raises the capacitance and lowers the frequency in the same way as a lower
vctrl. The taps come from a string of their own, fed by a mirror of the core
current. Its resistors are of the reference resistor's material, so the drops
across them do not move with temperature, and before this change every tap
stayed within 15 mV from -40 to 125 C.

Cooling from 125 to -40 C raises the kept band's vmid frequency by 79 to
131 MHz (see "Reach of a band across temperature"), and the lock point then
leaves the control window. At a Kvco near 420 MHz/V, gate biases that stand
0.25 to 0.3 V higher at -40 C than at 125 C cancel most of that drift.

Circuit
-------

The foot of the string is now a diode-connected low-vt pfet (xd_var, w=10
l=1, two fingers, body tied to its source in a well of its own), and xr_var0
is cut from 122.5 to 14.9 um, which puts vb_var0 near 0.6 V at tt. The pfet runs
in weak inversion at the string's 4.5 uA. Its source-gate voltage is 0.52 V at
tt and falls by 1.7 mV/K, and every tap above it moves with it. The resistor
drops above the device are unchanged.

A diode-connected nfet of the kit falls only 0.4 to 0.9 mV/K at this current,
even in deep weak inversion, and the vertical pnp falls 1.8 mV/K but needs
0.72 V, which is above vb_var0 (single devices at 4.5 uA, operating points run
with ngspice outside signoff). The low-vt pfet gives both the level and the
slope. Its threshold spread moves the taps at a given temperature about 75 mV
up at ss and 70 mV down at ff, which partly offsets the temperature shift at
ss_hot and ff_cold.

The upper taps fall a little less than vb_var0, because xmp_var loses current
as vb_var2 approaches vdd at -40 C. With the ss process at 1.71 V and -40 C it
has 0.13 V of drain headroom left, and vb_var2 falls 1.30 mV/K against
1.71 mV/K for vb_var0.

Tap levels
----------

The table gives the first setting, with xr_var0 at 6 um and vb_var0 at
0.55 V at tt. The present setting, described under "Trim of the tap levels",
adds 15 kohm and so lifts every tap by about 40 mV at every corner. Its levels
were not read from the bias bench.

The levels at the corners come from the bias bench (``signoff sim
signoff/bloquad.toml bias --corner CORNER``, schematic). The slopes come from
the operating point of the same bias deck at -40, 27 and 125 C with each
corner's process and supply, run with ngspice outside signoff. They are the
change from -40 to 125 C divided by 165 K.

.. list-table::
   :header-rows: 1

   * - Corner
     - vb_var0 (V)
     - vb_var1 (V)
     - vb_var2 (V)
     - Slopes, vb_var0 to vb_var2 (mV/K)
   * - tt, before
     - 0.551
     - 0.983
     - 1.464
     - -0.01, -0.02, -0.04
   * - tt, after
     - 0.553
     - 0.985
     - 1.466
     - -1.72, -1.63, -1.53
   * - ss_hot, before
     - 0.541
     - 0.965
     - 1.437
     - -0.03, -0.05, -0.08
   * - ss_hot, after
     - 0.461
     - 0.890
     - 1.369
     - -1.71, -1.52, -1.30
   * - ff_cold, before
     - 0.557
     - 0.994
     - 1.481
     - 0.01, 0.01, 0.01
   * - ff_cold, after
     - 0.596
     - 1.031
     - 1.515
     - -1.69, -1.62, -1.54

Results
-------

These figures are those of the first setting. Every figure is from the
schematic. The model figures before the change at
ss_hot come from the same command run on the unchanged circuit. The drift
figures before the change are those of "Reach of a band across temperature"
(at tt the lesser of bands 0 and 7 only), and the other figures before the
change are those listed in the README. Those were not run again. The model
bench's drift run counts the 512-cycle final counts of band search. At ss_hot
the run on the unchanged circuit gave -109.2 mV against the README's
-130.5 mV, so the README's drift figures at tt and ff_cold are older than the
present bench.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Before
     - After
     - Command of the after figure
   * - reach_low_mhz
     - ss_hot
     - 12.6
     - 82.3
     - ``signoff sim signoff/bloquad.toml vco_drift --corner ss_hot -j 1``
   * - reach_high_mhz
     - ss_hot
     - 2.1
     - 59.6
     - as above
   * - reach_low_mhz
     - tt
     - 31.2
     - 105.5
     - ``signoff sim signoff/bloquad.toml vco_drift --corner tt -j 1``
   * - reach_high_mhz
     - tt
     - 31.9
     - 100.0
     - as above
   * - range_low, fmin_ghz
     - ss_hot
     - 3.514
     - 3.535
     - ``signoff sim signoff/bloquad.toml vco --corner ss_hot -j 1``
   * - range_high, fmax_ghz
     - ss_hot
     - 4.307
     - 4.325
     - as above
   * - band_overlap, overlap_mhz
     - ss_hot
     - 152.3
     - 141.3
     - as above
   * - kvco_ratio
     - ss_hot
     - 1.25
     - 1.44
     - as above
   * - kvco_mhz_per_v
     - ss_hot
     - not listed
     - 358.6
     - as above
   * - amplitude_v
     - ss_hot
     - 0.51
     - 0.520
     - as above
   * - drift_margin_mv
     - ss_hot
     - -109.2
     - 132.6
     - ``signoff sim signoff/bloquad.toml model --corner ss_hot -j 1``
   * - bw_window_min_mhz
     - ss_hot
     - 1.83
     - 1.39
     - as above
   * - bw_window_max_mhz
     - ss_hot
     - 2.32
     - 2.23
     - as above
   * - pm_window_min_deg
     - ss_hot
     - 58.0
     - 59.0
     - as above
   * - bw_mhz
     - ss_hot
     - 2.34
     - 2.26
     - as above
   * - kvco_mhz_per_v at the lock point
     - ss_hot
     - 375.6
     - 361.1
     - as above
   * - jitter_ps
     - ss_hot
     - 0.898
     - 0.920
     - as above
   * - drift_margin_mv
     - tt
     - -27.6
     - 254.2
     - ``signoff sim signoff/bloquad.toml model --corner tt -j 1``
   * - bw_window_min_mhz
     - tt
     - 2.35
     - 2.36
     - as above
   * - jitter_ps
     - tt
     - 0.80
     - 0.783
     - as above
   * - drift_margin_mv
     - ff_cold
     - 58.0
     - 256.9
     - ``signoff sim signoff/bloquad.toml model --corner ff_cold -j 1``
   * - bw_window_min_mhz
     - ff_cold
     - 2.05
     - 1.92
     - as above
   * - jitter_ps
     - ff_cold
     - 1.04
     - 1.019
     - as above

In the drift run at ss_hot the vmid frequency of every band now falls by 36 to
43 MHz from -40 to 125 C, against 101 to 145 MHz before. The reach below vmid
is least in band 0 (82.3 MHz) and grows to 131.0 MHz in band 7, and the reach
above vmid runs from 59.6 to 106.3 MHz, so every band exceeds the 50 MHz that
lock after the drift needs. At tt the residual fall is 15.6 MHz in band 0 and
only 0.7 MHz in band 7, so band 7 is close to the point where the frequency
rises with temperature.

The temperature_drift row is met at all three corners, by 132.6 mV at ss_hot
and about 255 mV at tt and ff_cold.

At ff_cold the change overshoots. The drift part of the oscillator bench
(``signoff sim signoff/bloquad.toml vco_drift --corner ff_cold -j 1``) stopped
with "band 0 rises with temperature", because its reach figures then assumed a
frequency that falls with temperature, so it printed no reach_low_mhz or
reach_high_mhz there. The bench now takes each side of the reach over both
orders of search and hold, so a band that rises with temperature is counted
as well, but it was not run again at ff_cold. Read from that run's own waveforms with the bench's
measurement, the vmid frequency now rises from -40 to 125 C by 6.5 MHz in
band 0 and by 27.7 MHz in band 7, against a fall of 79 MHz in the kept band
before the change. The model bench's drift run takes both directions and
meets the row there.

The change costs the bandwidth_window_low row at ss_hot, which falls from 1.83
to 1.39 MHz against at least 1.5 MHz. At 125 C the taps now sit about 75 mV
lower than before, which is the same as a vctrl 75 mV higher, so the top of
the window runs further off the last section's step (see "Kvco spread over
the control window"). In the oscillator bench at ss_hot, Kvco of band 5 falls
from 379 MHz/V between 0.85 and 1.05 V to 265 MHz/V between 1.05 and 1.25 V,
and the window's Kvco ratio rises from 1.25 to 1.44. Raising vb_var2 at ss_hot
would restore it, but xr_var2 cannot simply be lengthened, because the ss
process at -40 C already leaves xmp_var 0.13 V of drain headroom at 1.71 V.

Trim of the tap levels
----------------------

xr_var0 was then lengthened from 6 to 14.9 um (15 kohm at the string's
4.5 uA, about 40 mV), which lifts every tap at every corner by the same amount
and moves the window's top end back onto the last section's step at ss_hot.
The window's bottom end at ff_cold loses a little gain in exchange. The model
bench (``signoff sim signoff/bloquad.toml model --corner CORNER -j 1``,
schematic) gave the figures below. At tt the model bench of the whole CI run
on commit b351e0d gave drift_margin_mv 259.0 and bw_window_min_mhz 2.44 with
the trim.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot
     - ff_cold
   * - Kvco at 0.45 and 1.25 V (MHz/V)
     - 383, 247
     - 275, 424
   * - bw_window_min_mhz
     - 1.605
     - 1.786
   * - bw_window_max_mhz
     - 2.293
     - 2.761
   * - pm_window_min_deg
     - 58.38
     - 57.65
   * - bw_mhz and pm_deg at the lock point
     - 2.305, 61.47
     - 2.492, 58.87
   * - drift_margin_mv
     - 129.3
     - 257.1
   * - jitter_ps
     - 0.902
     - 1.010
   * - lock_us
     - 17.28
     - 17.28

Every window row and temperature_drift are met at both corners with the trim.
The lift costs drain headroom on xmp_var, which had 0.13 V at ss, 1.71 V and
-40 C before the trim and has about 40 mV less now. That crossing was not run
with the change.

The jitter estimate at ss_hot rose from 0.898 to 0.920 ps, and the varactor
bias share of it from 68.3 to 74.9 %. The cause of the rise was not
separated.

Not run
-------

The following were not run with the change in place, outside the whole CI
run that the README's results record:

- the oscillator bench at tt and ff_cold, so range_low, range_high,
  band_overlap and the Kvco ratio are known at ss_hot only
- the oscillator's order and split-supply parts, the quadrature, pump, loop
  and noise benches, and the runs at the crossings of the specification's
  ranges, of which ss_cold puts the least drain headroom on xmp_var
- the bias and drift benches with the trim, so the tap levels and reach
  figures above are those of the first setting
- a second value of the slope
