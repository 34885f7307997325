Varactor biases at the first band count
=======================================

Band search reads its first count in band 4 with preset high, and the count
decides the band code's top bit. The count is only right if the
oscillator runs at its settled frequency by then, which needs the varactor
gate biases and the tail gate at their final levels. The bias filters inside
qvco are shorted while preset is high, so through the whole search the lines
follow the bias cell's strings directly.

Times
-----

The times come from the RTL at its reset values, in 16 ns cycles of
clk_logic, counted from the edge that raises en_bias.

.. list-table::
   :header-rows: 1

   * - Event
     - Cycles
     - Time after en_bias (us)
   * - en_vco rises (BIAS wait)
     - 63
     - 1.008
   * - rst_div falls, band 4 loaded, SEARCH (START wait)
     - 95
     - 1.520
   * - first count opens (settle time 16, less the fb count's three-register crossing)
     - 109
     - 1.744
   * - first count closes (128 cycles, 256 reference cycles)
     - 237
     - 3.792

Bench
-----

The filter_start bench (``make filter-start CORNER=...``, no row, so CI does
not run it) simulates the oscillator deck of the vco bench, with the bias
cell, both cores, the coils and every tank load on transistors, at vctrl fixed
at 0.85 V. en_bias, en_vco, rst_div and band bit 2 step at the times above,
the band is 0 (the register's reset value) until search starts, and preset is
high throughout. The tanks sit exactly balanced until en_vco, so they are
kicked into the specified order 40 ns after it, once the tails conduct. The
run goes from an operating point with everything off to the end of the first
count.

The settled frequency comes from a second run of the same deck with every
control at its level during the count from the operating point on, started
as in the vco bench and run for 60 ns. A further hold in the first deck was
not used, because the strings are still far from their final levels at
3.8 us and that run takes about 20 CPU minutes. The filtered lines feed gates
only, so no DC current moves them once the tanks run, and the operating point
is their final value. The second run's nodes drift by up to 11 mV (tt),
4 mV (ss_hot) and 20 mV (ff_cold) from it within its 60 ns, as the growing
swing pumps charge into the gates, a few MHz against the figures below.

The step is 1/(20 x 4.4 GHz). Trapezoidal integration reads a tank low by
about (2 pi f h)^2/12 at step h, and a run of the settled deck at ss_hot
(hand run, schematic, cef23bd) read 3.8649 GHz at this step and 3.8859 GHz at
50 points a cycle, with the amplitude within 0.1 % and every bias node within
0.1 mV. Both runs of the bench share the step, so the difference is scaled by
about 0.5 % and needs no finer step.

Results
-------

``make filter-start`` at ss_hot and ff_cold on commit cef23bd (schematic).
The tt figures come from the first tt run, on the same deck before that
commit, whose run stopped 0.2 ns after the window and so short of the edge
that closes its last cycle. Its tables were read with cef23bd's functions and
the window's end put 0.5 ns earlier, two of some 8000 cycles, and its CPU time
was not printed. At ff_cold and in that tt run the sequenced run stopped under
KLU and was run again with the default solver, as the oscillator benches'
fall-back does, and the time of the first attempt counts in the CPU minutes.
Where the KLU run stopped was not recorded. The distances are each line's mean
over the first 4 ns of the count against its final value.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - mean over the first count (GHz)
     - 4.0940
     - 4.0071
     - 4.0487
   * - settled (GHz)
     - 3.9262
     - 3.8649
     - 3.9491
   * - difference (MHz)
     - 167.8
     - 142.2
     - 99.7
   * - first and last 64-cycle mean of the count, against settled (MHz)
     - 234.5, 96.9
     - 155.7, 118.3
     - 201.9, 35.6
   * - var_bias0, var_bias1, var_bias2 at the count's start (mV)
     - -320, -608, -761
     - -316, -617, -786
     - -197, -474, -624
   * - tail_gate (mV)
     - 0.0
     - 0.0
     - 0.0
   * - cpu_minutes
     - not printed
     - 19.0
     - 30.3

The tail gate is settled within 0.1 mV. The varactor biases are not: they
are 0.2 to 0.8 V low when the count opens and still 0.1 to 0.4 V low when it
closes, and the count reads 100 to 170 MHz high, 6 to 11 counts of 15.6 MHz
and more than a band step. The waveforms at ss_hot and ff_cold show every
line still rising along one slow exponential through the count, and the
frequency falling with them, with no ringing.

Cause
-----

Each string is fed by 5 uA and charges its bias cell capacitor, the filter's
1 pF and four varactor gates, each about 0.8 pF of coupling capacitor in
parallel with its varactor, through resistors of 15 to 107 kohm. About 6 pF a
tap at 0.5 to 1.5 V holds some 18 pC, more than 3.5 us of the string's
current, and the ladder's time constant is near 2 us. The bias core itself
takes 0.15 to 0.25 us to start. The filters add only 3 of the roughly 20 pF,
so the strings were already too slow for the first count before they were
added. vb_tap, on a string of the same kind, is 100 to 270 mV low at the
count's start in the bias-only decks below.

Band choice
-----------

Band 4 settles below 4.0 GHz at every corner (74 MHz at tt, 135 at ss_hot,
51 at ff_cold), so the search should keep the top bit and go on above band 4.
The first count reads 262 counts at tt and 259 at ff_cold, above the target
of 256, so band 4 is taken for too fast and the search goes on in bands 0 to
3. It can then end no higher than band 4, through the neighbour count, where
band 5 is nearest at tt. At ss_hot the count reads 4.007 GHz, within one
count of the target, so the bit falls either way. A band
kept one step low locks about 80 MHz above its vmid frequency, near 0.18 V
above vmid at the window's gain, which the band overlap of 147 to 206 MHz
still covers at the lock temperature but which comes out of the temperature
drift margin (137 mV at ss_hot). The later counts were not simulated, so
where the search ends is not known from these runs.

Attempts
--------

Waiting longer does not fit: at 3.8 us the biases are still 0.3 V low at tt,
and the cold start has 2.7 us left under its 20 us limit. The varactor string
and the tap string were run at ten times the current instead, each at 50 uA
from a mirror ten times as wide, with resistors of a tenth the resistance and
xd_var ten times as wide, so the taps and the diode's temperature slope stay
where they were.

.. list-table::
   :header-rows: 1

   * - Run
     - Strings
     - var_bias0, 1, 2 at the count's start (mV)
     - Difference (MHz)
   * - bias-only deck, en_vco and rst_div held, ss_hot
     - 5 uA
     - -313, -614, -783
     -
   * - the same, ff_cold
     - 5 uA
     - -189, -461, -608
     -
   * - the same, ss_hot
     - 50 uA
     - -3, -14, -17
     -
   * - the same, 20 times, ss_hot
     - 100 uA
     - -2, -8, -9
     -
   * - filter_start at tt
     - 50 uA
     - -1.2, -5.9, -6.5
     - -2.4

The bias-only decks are the bench's sequenced deck with the tails off and the
divider held in reset, run by hand with a 1 ns step on cef23bd's schematic,
against the same deck's operating point with en_bias high. The
filter_start run is ``make filter-start CORNER=tt`` on e8d5ce5 with the
change made in the bias cell and not committed (schematic, 19.4 CPU minutes). Its
first count read 3.9235 GHz against 3.9259 GHz settled, its first and last
64-cycle means were 0.4 and 2.7 MHz below settled, and band 4's settled
frequency moved by 0.3 MHz from the 5 uA strings. The lines reach their final
levels about 1.5 us after en_bias. The 2.4 MHz left is within the
settled run's own drift of 8 mV and far inside one count. In the bias-only
decks at ss_hot the change also moved the final levels by -1.7, -3.0 and
-4.5 mV.

The change moves every varactor bias and the tap and so every oscillator
figure, so it was kept only once the oscillator, quadrature, loop and model
benches had run with it (next section).

Strings at ten times the current
--------------------------------

The varactor string and the tap string now run at 50 uA each. Their mirror
devices (xmp_var, xmp_tap) have ten times the fingers, every string resistor
(xr_var0 to xr_var2, xr_tap) has a tenth of its resistance, and xd_var is ten
times as wide, so it stays at the same current density and keeps its
temperature slope. The taps and the slope were compared in operating points
of the bias bench's deck, run by hand with both versions of the cell (schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - vb_var0, vb_var1, vb_var2, vb_tap, 5 uA strings (V)
     - 0.5921, 1.0213, 1.4997, 1.0094
     - 0.4996, 0.9265, 1.4025, 0.9927
     - 0.6356, 1.0679, 1.5499, 1.0208
   * - the same, 50 uA strings (V)
     - 0.5922, 1.0214, 1.4999, 1.0094
     - 0.4981, 0.9237, 1.3984, 0.9912
     - 0.6369, 1.0704, 1.5534, 1.0221
   * - slope of vb_var0 over 10 K around the corner, 5 uA strings (mV/K)
     - -1.72
     - -1.66
     - -1.70
   * - the same, 50 uA strings (mV/K)
     - -1.74
     - -1.68
     - -1.71

The taps move by at most 4.1 mV (vb_var2 at ss_hot) and the slope by
0.02 mV/K. The resistors at a tenth of their length carry a larger share of
contact resistance, whose spread at the resistor corners differs from the
body's, which accounts for most of the change at ss_hot and ff_cold.

``signoff sim signoff/bloquad.toml bias --corner C`` with the change
(schematic) reads the supply current and the sinks' start time.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - current_ma, 5 uA strings (fcf874d, note "Start-up pull-up inside the kit's bins")
     - 0.3174
     - 0.2698
     - 0.3736
   * - current_ma, 50 uA strings
     - 0.4000
     - 0.3397
     - 0.4708
   * - start_us, 5 uA strings
     - 0.368
     - 0.465
     - 0.277
   * - start_us, 50 uA strings
     - 0.628
     - 0.712
     - 0.525

The cell draws 83 uA more at tt, 0.15 mW. The sinks start 0.25 us later,
because the 72 added mirror fingers load pg, but still 0.3 us before en_vco
rises at 1.008 us.

The runs below are ``signoff sim signoff/bloquad.toml BENCH --corner C`` on
the working tree of 06bb54d, the commit that makes the change, before it was
committed (schematic, with the extracted divider where a bench lists it).
``make filter-start`` is the same command.

.. list-table::
   :header-rows: 1

   * - filter_start figure
     - ss_hot
     - ff_cold
   * - first count (GHz)
     - 3.8657
     - 3.9430
   * - settled (GHz)
     - 3.8660
     - 3.9470
   * - difference (MHz)
     - -0.3
     - -4.0
   * - first and last 64-cycle mean of the count, against settled (MHz)
     - 5.0, -1.2
     - -3.6, -4.0
   * - var_bias0, var_bias1, var_bias2 at the count's start (mV)
     - -3.4, -14.8, -17.7
     - -0.3, -1.6, -1.7
   * - tail_gate (mV)
     - 0.0
     - 0.0
   * - settled run's drift (mV)
     - -3.4
     - -13.1
   * - cpu_minutes
     - 17.9
     - 27.9

The count now reads within 4 MHz of the settled frequency, under one count of
15.6 MHz and a small fraction of the band overlap (146.5 MHz at ss_hot and
204.9 MHz at ff_cold below), so the search's first decision is the settled
band's. The waveforms at ff_cold show every line at its final level by about
1.5 us after en_bias, with no ringing and no overshoot. At ss_hot the lines
rise later and are still 3 to 18 mV low when the count opens, as in the
bias-only deck, and reach their final levels about 2.7 us after en_bias. That
puts the count's first 64 cycles 5.0 MHz high and its mean 0.3 MHz low, of
the size of the settled run's own drift. tt was not run again with the
committed change. The tt run of the attempt above, with the same currents and
a tenth of the resistance, read -2.4 MHz.

The benches whose rows the change could move read as follows. Every row met
in the CI run on 3cf45af is still met, and the open rows are where they were.

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Figures with the change
     - CI run on 3cf45af
     - cpu_minutes
   * - vco, tt
     - range 3.582 to 4.343 GHz, overlap 201.7 MHz, startup_efold 0.519 ns
     - 3.582 to 4.343, 201.7, 0.52
     - 3.1
   * - vco, ss_hot
     - range 3.515 to 4.290 GHz, overlap 146.5 MHz, startup_efold 1.196 ns
     - 3.514 to 4.289, 146.6, 1.20
     - 2.6
   * - vco, ff_cold
     - range 3.649 to 4.316 GHz, overlap 204.9 MHz, startup_efold 0.424 ns
     - 3.649 to 4.317, 205.6, 0.42
     - 3.6
   * - quad (no samples), tt
     - quadrature 0.18 deg, swing 100.8 %, duty 47.9 %, coil 0.64 deg
     - 0.18, 100.8, 47.9, 0.64
     - 2.5
   * - quad (no samples), ss_hot
     - quadrature 0.16 deg, swing 93.3 %, duty 47.4 to 47.5 %, coil 0.44 deg
     - 0.16, 93.3, 47.4 to 47.5, 0.44
     - 1.9
   * - quad (no samples), ff_cold
     - quadrature 0.28 deg, swing 101.3 %, duty 49.0 %, coil 1.57 deg
     - 0.28, 101.3, 49.0, 1.57
     - 2.1
   * - loop, ff_cold
     - loop_static_offset -14.73 ps, lock 6.05 ps, lock_ratio 159 ppm, model_agreement 10.2 %, lock_sign -1
     - -14.67, 6.0, 159, 10.2, -1
     - 45.1
   * - model, ss_hot
     - temperature_drift 141.1 mV, jitter 0.558 ps, bandwidth 2.07 MHz, phase margin 61.0 deg, window 1.53 to 2.20 MHz and 58.1 deg, lock_time 17.25 us
     - 136.9, 0.54, 2.07, 61.1, 1.56 to 2.21 and 58.1, 17.25
     - 9.1

loop_static_offset at ff_cold moved by 0.06 ps towards its limit of -15 ps.
The loop bench there also printed 41.3 mW, which the power row does not read
(it is judged at tt). The loop and model benches were not run at tt, nor the
loop at ss_hot and the model at ff_cold, so the power at tt is the CI run's
32.13 mW plus the cell's 0.15 mW from the bias bench, an estimate.
