Quadrature error with mismatch
==============================

The quad testbench is the oscillator with its real tank loads (four buffers
into clkinv_4 and 30 fF, the divider on the I tank, its dummy on the Q tank and
qorder on both) at the band and vctrl that give 4.0 GHz. It reads the four
quarter periods from the rising crossings of clk0 to clk270 at 200 points a
tank cycle, each output at the switching threshold of its own clkinv_4 load
(see the section on the bench's thresholds below). With nominal devices the
worst quarter period was 0.11 degree at tt and 0.14 degree at ss_hot with the
buffer of three inverter stages.

With the kit's mismatch the row of the specification (3 degrees) is not met.
The figures below come from ``signoff sim`` of the quad bench with eight
samples (seeds 1 to 8, schematic), with the buffer of three inverter stages
after the pair.

.. list-table::
   :header-rows: 1

   * - Sample
     - tt, worst quarter (deg)
     - tt, tank (deg)
     - ss_hot, worst quarter (deg)
     - ss_hot, tank (deg)
   * - 1
     - -4.90
     - -1.79
     - -4.40
     - -1.32
   * - 2
     - -4.86
     - -0.67
     - -5.01
     - -0.26
   * - 3
     - 1.49
     - 0.40
     - 1.90
     - 0.40
   * - 4
     - 3.12
     - -0.53
     - 3.87
     - -0.22
   * - 5
     - 1.99
     - 0.56
     - 1.91
     - 0.17
   * - 6
     - -2.87
     - 0.57
     - -3.18
     - 0.72
   * - 7
     - 2.23
     - -0.24
     - 2.68
     - -0.65
   * - 8
     - 4.28
     - -1.20
     - 4.38
     - -1.03

The tank column is the phase of the Q tank against the I tank less 90 degrees,
so it holds the cores' own mismatch. It reaches 1.8 degrees, against the 0.5
degree that the quadrature budget gives the cores and tanks. The rest comes
from the buffers. A buffer's delay sigma is 0.87 ps at ss_hot (sixteen buffers
on one sine source, seed 1, run by hand), about 1.25 degrees, and a quarter
period takes the difference of two buffers. Runs with the mismatch switched on
in one group of devices at a time put 0.35 ps in the input pair, 0.16 ps in its
load resistors and 0.4 to 0.6 ps in each inverter stage. The best variant
tried (``pfet_01v8_lvt`` in the first two inverters, 10 % more current) gave
0.65 ps with a duty of 53.2 % at ss_hot, and doubling the inverters and the
pair gave 0.58 ps for 25 % more current. Neither reaches the 0.3 ps that the
1.5 degree buffer budget needs over eight samples.

Buffer delay spread
-------------------

The attempts below were compared on one hand-run testbench: sixteen buffers on
one differential sine source (4 GHz, 0.5 V differential peak, common mode at
vdd, 50 ohm on each side), each with its own 25 uA into ibias, vb_tap at 1.0 V,
clkinv_4 and 30 fF on every output, ss_hot, seed 1, 14 ns. The delay is read at
0.851 V (the clkinv_4 threshold at ss_hot) from the rising zero crossings of the
source after 10 ns. This testbench gives 1.22 ps for the buffer of three
inverter stages, which the earlier one gave as 0.87 ps. The cause of the
difference was not looked into, so the rows are to be compared with each other
only. The current is the supply current of one buffer with its load at ss_hot.

.. list-table::
   :header-rows: 1

   * - Buffer
     - Delay sigma at ss_hot (ps)
     - Largest quarter error at tt, eight samples (deg)
     - Supply current (mA)
   * - three inverter stages (1.5, 4 and 6 um nmos)
     - 1.22
     - 4.90
     - 1.38
   * - first two stages twice as wide (3 and 8 um)
     - 0.97
     - not run
     - 1.69
   * - second stage removed, first stage 3 um feeding the driver
     - 0.73
     - not run
     - 1.26
   * - second stage removed, first stage 4.5 um feeding the driver
     - 0.74
     - 3.40
     - 1.39

The third row swung only from 0.10 to 1.61 V (88 % of vdd) at ss_hot, so the
first stage was made 4.5 um wide (pmos 13.5 um), which swings from 0.05 to
1.66 V for the same spread. That buffer is the present one. With one inverter
less the path from s0 to the output has two inversions, so the inverter now
takes s0 and the one on s0b is its matched dummy. Removing the stage lowered
the spread more than widening the first two stages did, and for less current.

The present buffer was run through the quad bench at the three corners with
nominal devices and with eight samples at tt and ss_hot (schematic). Note
that the netlist has fewer devices, so a sample of the same seed need not draw
the same mismatch values as before, and the samples are not compared one by
one.

.. list-table::
   :header-rows: 1

   * - Corner
     - Quad error (deg)
     - Smallest swing (% of vdd)
     - Duty (%)
   * - tt
     - -0.14
     - 100.9
     - 48.0
   * - ss_hot
     - -0.13
     - 93.6
     - 47.5
   * - ff_cold
     - 0.15
     - 101.2
     - 49.1

.. list-table::
   :header-rows: 1

   * - Sample
     - tt, worst quarter (deg)
     - tt, tank (deg)
     - ss_hot, worst quarter (deg)
     - ss_hot, tank (deg)
   * - 1
     - -2.63
     - -1.83
     - 4.43
     - -1.29
   * - 2
     - 1.90
     - -0.42
     - 4.09
     - -0.11
   * - 3
     - -2.60
     - 0.52
     - 2.02
     - 0.47
   * - 4
     - 3.40
     - -0.66
     - 2.46
     - -0.24
   * - 5
     - 2.96
     - 0.71
     - -1.48
     - 0.26
   * - 6
     - -2.62
     - 0.78
     - 0.63
     - 0.75
   * - 7
     - 1.61
     - -0.22
     - 2.24
     - -0.64
   * - 8
     - -2.96
     - -1.41
     - 2.29
     - -1.21

One sample of eight is outside 3 degrees at tt (3.40) and two at ss_hot (4.43
and 4.09), so the row is still not met. Over the samples the smallest swing is
100.3 % at tt and 91.6 % at ss_hot, the duty stays between 46.9 and 48.9 %,
and one sample takes 1.6 to 2.6 CPU minutes. The divider rows of the cml_div2 bench,
which has the same buffer after the divider, are unchanged at the three
corners (2.6 and 6.2 GHz).

Run time
--------

At ss_hot the band search walked from band 3 one band at a time, and a sample
with two secant steps took five to six search runs and up to 3.7 CPU minutes.
The search now jumps by as many bands (up to three) as the frequency at the
window's middle calls for, and falls back to one band when the jump lands
farther from 4.0 GHz. With the buffer of three inverter stages the nominal
ss_hot run fell from 3.09 to 1.75 CPU minutes and sample 1 from 2.78 to 1.91,
with the same band and a quad error within 0.001 degree of the earlier run.

Operating point of tt sample 6
------------------------------

At tt sample 6 the first search run logged ``-1499.79 out of range for cosh``
in ``xv_var2_n`` of the Q core, and the bench failed on that line. The
operating point itself converged after gmin stepping, to the same levels as
the other samples (1.502 V on the gate). The error came from one of the
Newton steps from the default start, which took the varactor gate to about
-75 V, where the cosh in the varactor's charge overflows. An operating point
alone of the same deck gives the same error in 2 s.

The oscillator decks of the quad bench now carry a ``.nodeset`` on the bias
outputs (vb_var0 to vb_var2, vb_tap and vmid) at their tt levels scaled with
vdd. A ``.nodeset`` on vctrl alone did not remove the error, while one on the
six varactor gates of each core or on the three varactor biases did. The
guess is released once the operating point converges, so the levels and
figures of samples 1 to 5 and 7 did not change, and any error that ngspice
still logs fails the bench as before.

Note that the figure is signed and the row has a maximum only, so the report
of the ss_hot run counts two samples outside (3.87 and 4.38 degrees) and not
the three below -3 degrees.

Thresholds and time step of the bench
-------------------------------------

The bench first read all four outputs at the threshold of a fifth clkinv_4 in
a deck of its own. Under mismatch that inverter drew its own values, so its
threshold (0.806 to 0.853 V over the eight samples at tt, in the run on commit
bc9b978 below) belonged to none of the four loads, and the quarters were read
at 128 points a tank cycle where the tool notes ask 200 for timing.

The quad deck now holds each load inverter's input on one swept source through
1 milliohm, sweeps it in DC before the transient, raises the four resistors to
1 teraohm and runs the transient in the same ngspice run, so each output is
read at the threshold of its own load with that load's mismatch. A point of
the DC sweep costs about 0.35 s of the whole deck, so a sweep of 0 to vdd in 2
mV steps took 6 minutes at tt. The sweep now covers 0.3 to 0.7 of vdd in 10 mV
steps (about 45 s under load), which places the threshold within 0.02 mV of
the 2 mV sweep (0.83933 V at tt with nominal devices). The transient runs at
200 points a cycle. At tt with nominal devices the figures did not move: worst
quarter -0.142 degree (-0.142 before), tank -0.014 degree, duty 47.97 to 47.98
%, smallest swing 100.9 %, amplitudes 1.020 V on both tanks.

Device multiplier
-----------------

The oscillator's, bank's and qorder's multiplied devices carried ``m`` alone,
so the kit drew one finger's mismatch for each of them (see the design note on
the device multiplier in the kit models). They now carry ``m=N mult=N``. The
table compares ``signoff sim signoff/bloquad.toml quad --corner tt --samples
8`` (schematic) on commit bc9b978, with ``m`` alone and the bench's earlier
reading (128 points a cycle, one threshold from a fifth inverter), against the
same command on commits 192afe9 and a4858ce, with ``m`` and ``mult`` and the
present reading. The shortest quarter is the most negative of a sample's four
quarters.

.. list-table::
   :header-rows: 1

   * - Sample
     - worst quarter, m alone (deg)
     - shortest quarter, m alone (deg)
     - tank, m alone (deg)
     - worst quarter, m and mult (deg)
     - shortest quarter, m and mult (deg)
     - tank, m and mult (deg)
     - I and Q amplitude, m and mult (V)
   * - 1
     - -1.87
     - -1.87
     - 0.87
     - -2.09
     - -2.09
     - 0.78
     - 1.075 and 1.063
   * - 2
     - 2.12
     - -1.98
     - -1.43
     - -3.69
     - -3.69
     - -1.38
     - 1.095 and 1.087
   * - 3
     - -2.07
     - -2.07
     - 1.12
     - 1.09
     - -0.74
     - 0.89
     - 0.988 and 1.015
   * - 4
     - -2.63
     - -2.63
     - 0.98
     - 4.63
     - -3.05
     - 0.86
     - 1.110 and 1.087
   * - 5
     - -2.31
     - -2.31
     - -0.24
     - -3.59
     - -3.59
     - -0.47
     - 0.929 and 0.969
   * - 6
     - 3.92
     - -3.45
     - -0.63
     - -3.83
     - -3.83
     - -0.47
     - 1.030 and 1.123
   * - 7
     - 2.09
     - -1.77
     - 0.18
     - -2.06
     - -2.06
     - 0.14
     - 0.907 and 0.870
   * - 8
     - 4.20
     - -3.61
     - -0.57
     - -3.60
     - -3.60
     - -0.52
     - 1.123 and 1.174

The new run's samples 2 and 3 are its own figures, read from their logs: the
bench's first version ran the coil case on them as well, and those coil runs
were stopped, so signoff counts the two samples as failed runs.

The device multiplier moved the tank by 0.23 degree at most (samples 3 and 5),
and its rms over the eight samples went from 0.85 to 0.77 degree; the tank
error comes mostly from devices without a multiplier. The present bench, run
by hand with signoff's header for sample 2 and the cells of commit bc9b978
(``m`` alone), gives sample 2 the quarters +2.69, -3.74, -0.90 and +1.95
degrees (tank -1.43 degree), against +2.79, -3.69, -1.13 and +2.03 (tank
-1.38) with ``mult``, so the draws did not change with ``mult`` and the rest
of the difference between the two runs is the bench's reading.

Most of it comes from the load inverters. Their thresholds spread 15.0 mV
about each sample's mean, and the outputs cross them at 28 mV/ps (sample 1's
table), so each output moves by about 0.5 ps. Read at the mean of each
sample's four thresholds, the quarters spread 1.81 degrees rms; read at each
load's own threshold, 2.28 degrees, the difference being 1.10 degrees rms. The
serializer's clock inverters switch at their own thresholds, so this part is
real and belongs to the buffer's budget: a steeper output edge lowers it.

Split over the four quarters of the eight samples (tank crossings of each
output's input against the output's edge, computed from the runs' tables
outside the bench), the tanks give 0.77 degree rms a quarter and the buffers
with their loads 2.39 degrees, about 9 % and 91 % of the variance. Each
buffer's in-place delay (about 97 ps) departs from clk0's by 1.56 ps rms (2.25
degrees) and spreads 1.17 ps about each sample's mean; at the earlier reading
the same figures were 1.26 ps and 0.90 ps, with the tanks at 0.84 degree and
16 % of the variance. Five of eight samples are outside 3 degrees (-3.69,
4.63, -3.59, -3.83 and -3.60), against two before, so the row
quadrature_mismatch is not met at tt and neither is quadrature_early_mismatch.
The architecture gives each buffer 0.35 ps in place, and the load thresholds
alone take about 0.5 ps at this edge rate.

Coil matching
-------------

The coil subcircuit takes ``inductance_scale`` (1 by default), which scales
the inductance and the series loss of both halves together, so Q stays 10.
With nominal devices the quad bench runs its lock point twice more with the I
coil 0.2 % above and below the Q coil, and prints the worst quarter of each
and the larger as coil_quarter_deg; the figures at the three corners are in
the README's section on the coils. At ff_cold the tank moves 2.2 to 2.3 times
as far as at tt for the same difference (-1.03 against -0.44 degree for 0.2 %
larger). The coil's Q rises to about 13 at -40 C; if the tank phase follows Q,
that gives a factor of 1.3 only, and the rest was not looked into. The two
runs cost about as much as two quad transients, 4 CPU minutes each at tt on a
machine shared with other runs, which is about 60 % of the bench's time at a
nominal corner.
