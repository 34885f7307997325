Start-up margin at ss_hot
=========================

The row startup_efold reads the e-fold time of the I tank's envelope from a
small start, the longest of bands 0 and 7 at both ends of the control window,
and allows 0.5 ns, a small-signal loop gain of about 2. With 48 um switch
pairs, 160 um coupling pairs and the bank of 5.9 um units with its 6.9 um
fixed capacitor, the vco bench read 1.20 ns at ss_hot and 0.52 ns at tt, both
in band 0 at 0.45 V (CI run on 3cf45af, schematic with the extracted divider).
``signoff sim signoff/bloquad.toml vco --corner ss_hot`` on 592846c read
1.198 ns.

Cause
-----

At ss_hot in band 0 at 0.45 V the tank runs at 3.51 GHz. The coil's series
loss is set for Q = 10 at 4 GHz and 27 C, so at 125 C and 3.51 GHz its Q is
6.5 and its parallel loss resistance is 144 ohm a half. That resistance is
(omega L)^2 / r and rises with the square of the frequency, so band 0 is the
weakest band and the bottom of the window the weakest point in it.

The operating point of that run (ngspice .op of the same deck) puts each
switch at 1.39 mA with 10.1 mS of gm, 1.64 mS of output conductance and
0.22 V of overdrive, 62 mV out of triode. The coupling transistor above it
has 19.2 mS, so about 9.4 mS of the switch's gm reaches the tank. The growth
rate of 0.83 per ns on a tank of about 2.05 pF a side leaves a net 3.4 mS, a
loop gain of about 1.5 against the coil's loss alone. An e-fold time of
0.5 ns needs a net 8.2 mS, so the gm reaching the tank must rise by about
half while the tank's frequency and capacitance stay where they are.

Attempts
--------

Each hand run is the vco bench's own start deck at ss_hot, band 0 and
0.45 V, as ``signoff sim signoff/bloquad.toml vco --corner ss_hot`` wrote it
on 592846c (start_band0_045.sp, with its header and cells netlist), with only
the devices named changed in the netlist and run by ``ngspice -b``. A run
that failed under KLU was run again with the default solver, as the bench
does. The e-fold time is the bench's own reading (envelope_efold), and the
frequency is read over the run's last ten cycles. All are schematic figures.

================================================================ =========== ======= =========
Change in each core                                              e-fold (ns) f (GHz) Swing (V)
================================================================ =========== ======= =========
none                                                             1.198       3.514   0.449
tail 88 fingers (1.26 times the current)                         0.996       3.505   0.589
tail 105 fingers (1.5 times the current)                         0.891       3.497   0.712
switch pair 72 um                                                0.831       3.445   0.467
switch pair 96 um                                                0.731       3.387   0.458
switch pair 144 um                                               0.641       3.282   0.425
lvt switch pair, 48 um                                           no start            0.009
lvt switch pair, 96 um                                           no start            0.017
no fixed capacitor                                               0.857       3.747   0.516
96 um, fixed capacitor 4.9 um                                    0.629       3.485   0.478
96 um, no fixed capacitor                                        0.551       3.602   0.499
120 um, no fixed capacitor                                       0.536       3.540   0.478
144 um, no fixed capacitor                                       0.536       3.481   0.456
96 um, coupling 224 um, no fixed capacitor                       0.532       3.514   0.503
120 um, coupling 224 um, no fixed capacitor                      0.517       3.458   0.483
144 um, coupling 256 um, no fixed capacitor                      0.493       3.367   0.462
96 um, no fixed capacitor, tail 84 fingers                       0.500       3.596   0.604
96 um, no fixed capacitor, 5.5 um units                          0.512       3.683   0.518
96 um, coupling 224 um, no fixed capacitor, 5.5 um units         0.500       3.590   0.521
96 um, coupling 224 um, no fixed capacitor, tail 77 fingers      0.512       3.513   0.557
120 um, coupling 224 um, no fixed capacitor, 5.5 um units (best) 0.464       3.531   0.500
120 um, coupling 224 um, no fixed capacitor, 5.2 um units        0.447       3.586   0.511
144 um, coupling 256 um, no fixed capacitor, 5.5 um units        0.466       3.434   0.477
================================================================ =========== ======= =========

The swing is the largest differential peak over the run's last nanosecond.
The two lvt runs decayed from a first peak of about 32 mV over the 10 ns.

More tail current buys little, because the switch already runs at a modest
overdrive and its gm grows about as the square root of the current. Half as
much again gave 0.89 ns and 1.6 times the swing. At tt it would add about
6 mW to the macro's 33 mW (half the cores' 6.78 mA in the power by block
run), and at ff_cold, where band 7 settles at 1.70 V differential with 1.76 V
across the switch's gate and source (note on device voltages at ff_cold),
the larger swing would take the switch pair past the 1.95 V that a 1.8 V
device may see.

A wider switch pair gives more gm for the same current (15.4 mS at 120 um with
the wider coupling pair), but its gates load the other tank and lower the
frequency by 2 to 7 %, which takes back much of the gain through the coil's
loss. Giving the frequency back by removing the bank's fixed capacitor and
taking the bank units from 5.9 to 5.5 um square keeps band 0 at its old
frequency, and the wider coupling pair lowers its own gate-source voltage, so
the wider switch keeps 49 mV out of triode (0.187 V across it against 0.138 V
of saturation voltage). Units of 5.2 um would give 0.447 ns but shrink the
band step by another 11 %, and 144 um pairs add gate capacitance for no
gain, so 120 um and 5.5 um were chosen.

An lvt switch pair does not start. At the operating point of its hand run its
lower threshold puts it in triode
(0.167 V across it against 0.228 V of saturation voltage), where its output
conductance of 5.5 mS takes most of its 8.2 mS of gm.

A boost of the tail that ends once the amplitude is up was not built. Preset,
the one control that is high during the start, stays high through band
search, so a boost on it would move the frequency that band search counts.
A boost timed from en_vco would need a timer of its own, and the bench's
start runs from an operating point with en_vco already high, so it would not
see one.

The best attempt
----------------

The best attempt gives each core a 120 um switch pair and a 224 um coupling
pair, and the bank no fixed capacitor and 5.5 um units, with the tail, its
current and the coils unchanged. It was committed as f40d18d and taken back in
cdf5c41, so the product is the one of 592846c. Two bench changes went with it
and were taken back with it. The vco bench's e-fold reading accepted two
half-cycle peaks in its window (ebb7cbd), because at tt a start in band 7
crossed the window from a tenth to a third of the settled swing in two half
cycles and the bench gave no figure, and the order bench stepped its band 0
runs for 4.6 GHz (2ceb50f), because the reverse order's restart in band 0 ran
at 4.42 GHz at ff_cold, above the bound of 4.4 GHz.

The figures below are from ``signoff sim signoff/bloquad.toml BENCH --corner
CORNER`` (schematic, with the extracted divider), with ``--samples 0`` for the
quad bench. The vco bench at ss_hot and the loop_gain and model benches ran
on f40d18d. The other runs ran on the same netlists and benches before they
were committed as f40d18d, which differs from them only in comments and in the
order bench's step bound for band 0 (the order runs had the new bound), and
the vco bench at ss_hot gave the same figures in both. The bands stepped by
44 to 56 MHz at tt, 50 to 67 MHz at ss_hot and 37 to 46 MHz at ff_cold, and
band search picked band 4 at tt, 6 at ss_hot and 5 at ff_cold (loop_gain
bench).

=========================================== ======= ======= ======= ===========
Figure                                      tt      ss_hot  ff_cold Limit
=========================================== ======= ======= ======= ===========
startup_efold_ns (band 0, 0.45 V)           0.316   0.464   0.308   at most 0.5
fmin_ghz                                    3.627   3.531   3.676   at most 3.9
fmax_ghz                                    4.355   4.285   4.287   at least 4.1
overlap_mhz                                 230.9   178.1   219.8   at least 1
supply_pushing_mhz_per_v                    -212.3  -148.8  -304.0
quad_error_deg, nominal                     0.25    0.20    0.37    at most 3
early_error_deg, nominal                    -0.23   -0.20   -0.37   at least -3
swing_min_pct                               100.7   93.0    101.2   at least 90
duty_min_pct to duty_max_pct                48.0    47.5    49.0    45 to 55
coil_quarter_deg                            0.56    0.37    1.50    at most 3
start_q_lag_deg                             89.9    90.0    90.0    80 to 100
held_q_lag_deg                              90.0    90.0    270.1   80 to 100
restart_q_lag_deg                           90.0    90.0    90.1    80 to 100
loop_gain bw_mhz                            2.49    2.19    2.86    1.5 to 4
loop_gain pm_deg                            60.9    61.2    56.5    at least 55
power_split power_whole_mw                  32.45                   at most 40
model drift_margin_mv                               -39.4           at least 0
model bw_window_min_mhz                             1.93            at least 1.5
=========================================== ======= ======= ======= ===========

The attempt was not kept because the model bench at ss_hot read the row
temperature_drift at -39.4 mV against at least 0 (136.9 mV in the CI run on
3cf45af). Its worst case searches band 6 at 125 C and holds it at -40 C,
where the lock point reaches 0.411 V. In that run's tuning decks band 6 ran
at 4023 MHz at vmid at 125 C and 4154 MHz at -40 C, and at -40 C it reached
only 160 MHz below its vmid frequency (3994 MHz at 0.45 V). That is less than
the 131 MHz of drift plus the 46 MHz by which the target may lie above the
searched vmid frequency (half a band step and one count). Why the reach below
vmid at -40 C is short in this band was not worked out. The wider pairs
alone, with the old bank, give no band plan to compare. With spice/qvco_core.sp
of f40d18d on 2194079 the model bench at ss_hot stopped before its drift run,
because its band ran from 3.651 to 3.909 GHz and did not reach 4 GHz. The model
bench's other rows at ss_hot were met (bandwidth 2.26 MHz, phase margin
60.9 deg, jitter 0.52 ps, lock time 16.99 us), and the model bench did not
run at tt or ff_cold.

The held order at ff_cold stayed at 270 degrees, as it was before. The whole
macro drew 32.45 mW at tt, of which the cores took 12.63 mW through
the coil taps, against 12.20 mW in the power by block run on 4929caf.

At ff_cold band 7 at 1.25 V settled at 1.58 V differential peak, against the
1.70 V in the note on device voltages at ff_cold. A hand run of that range
deck with the I core's tail and switch drains saved put the largest voltage
between two terminals of the switch and coupling pairs at 1.55 V (switch gate
to source), within the 1.95 V allowed.

The pushing at ff_cold was 8 % above the -281 MHz/V of the run on 432e78d,
which would tighten the supply noise that the jitter row allows there by as
much.

A change that keeps this start-up margin has to hold the band's reach across
temperature at ss_hot as well. Not run with the attempt were the pump, loop,
vco_split, vco_sweep and vco_drift benches, the quad bench's mismatch samples,
the model bench at tt and ff_cold, and the crossings.
