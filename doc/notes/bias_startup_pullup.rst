Start-up pull-up inside the kit's bins
======================================

The bias cell has two stable states, the operating point and a state in which
no current flows. Its start-up circuit leaves the second. While en is high, a
weak PMOS pull-up raises su, and su turns on xsu_kick, which lifts n1 out of
the zero-current state. Once the core runs, nref turns on xsu_sense, which
overpowers the pull-up and holds su near 20 mV. The pull-up keeps drawing its
current for as long as the cell is enabled, so it is kept well under 1 uA.

The pull-up is two pfet_01v8 of w=0.42 um and l=10 um in series (xsu_pull_upper
and xsu_pull_lower, each m=1), with their gates on enb and their wells at vdd.

Case
----

The pull-up was one pfet_01v8 of w=0.42 um and l=20 um. A run of the bias
cell with the kit's parameter check on (ngspice without ``ng_nomodcheck``)
stopped at ss, at 125 C and at -40 C alike, with ``Fatal: Pclm = -0.00102272
is not positive`` on that device (model pshort_model.41). The benches' runs
turn the check off, so every ss run had simulated the pull-up with a negative
channel-length modulation coefficient.

Cause
-----

pshort_model.41 covers l from 8 to 20.2 um and w from 0.42 to 0.55 um. Its
pclm is pclm + lpclm/L + wpclm/W + ppclm/(L W), which at w=0.42 um falls to
0.001 at l=20 um and to 0.35 at l=10 um (drawn sizes, bin coefficients). At ss
the narrower active width moves the l=20 device below zero. A single device
of w=0.42 um run alone at ss_hot with the check on passed at every length from
8 to 19 um and stopped at 20 um.

Attempts
--------

.. list-table::
   :header-rows: 1

   * - Pull-up
     - Check at ss
     - Current at tt, ss_hot, ss at -40 C, ff_cold (uA)
     - Kept
   * - one w=0.42 l=20
     - stops
     - 0.545, 0.369, 0.409, 0.795
     - no
   * - two w=0.42 l=10 in series
     - passes
     - 0.550, 0.396, 0.405, 0.784
     - yes

The currents are those of the pull-up at the cell's operating point (bias
bench operating-point deck, schematic, run by hand with the device's drain
current saved). A kit poly resistor was not tried. The pull-up must still
turn off with en, so it would need a switch as well, and at the 1 kohm per um
of the 0.35 um high_po strip used in this cell, 0.5 uA from the supply needs
about 3.6 mm of strip.

Runs
----

The parameter check was run on the bias bench's operating-point deck at tt,
ss_hot, ss at -40 C and 1.71 V, and ff_cold, with a .spiceinit that leaves out
``ng_nomodcheck`` (hand decks, schematic, 4585604 against 745df03). With the
pair no device stops the run at any of the four. At ff_cold the check still
prints warnings on the minimum-length devices (A2 above 1, negative Eta0,
Pdibl1 and Pdibl2), which it does not treat as fatal.

The start-up on a supply ramp was run with en driven by a kit inverter whose
input is held low, so en rises with the supply, and with the same check on. The
cell reached the same operating point as with en stepped at every corner and
both ramps, and the supply at which ib_vco reaches 90 % of its final value did
not move with the change.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply at 90 % of ib_vco, 20 us ramp (V)
     - The same, 500 us ramp (V)
   * - tt
     - 1.322
     - 1.324
   * - ss_hot
     - 1.223
     - 1.226
   * - ss at -40 C
     - 1.512
     - 1.514
   * - ff_cold
     - 1.393
     - 1.396

Without the pull-up the cell stayed off after a 20 us ramp at tt and ff_cold,
and at ss_hot it had reached 0.3 % of its current 10 us after the ramp. Only on
the 500 us ramp at ss_hot did leakage start it alone. The pull-up is therefore
what starts the cell on a fast ramp.

The bias bench now runs both ramps at its corner and prints the worst distance
of the four sink currents (ramp_current_error_pct) and of the five voltages
(ramp_voltage_error_mv) from the operating point, averaged over the last
microsecond of a run that ends 10 us after the ramp.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before, 745df03
     - After, fcf874d
   * - ib_vco_ua at tt, ss_hot, ff_cold
     - 48.075, 40.878, 56.505
     - 48.075, 40.878, 56.505
   * - current_ma
     - 0.31741, 0.26975, 0.37357
     - 0.31742, 0.26978, 0.37356
   * - start_us
     - 0.347, 0.439, 0.260
     - 0.368, 0.465, 0.277
   * - vmid_settle_us
     - 0.078, 0.130, 0.044
     - 0.078, 0.129, 0.044
   * - ramp_current_error_pct
     - not run
     - below 2e-6
   * - ramp_voltage_error_mv
     - not run
     - below 1e-4

These figures come from ``signoff sim signoff/bloquad.toml bias --corner C``
on the schematic. The other sink currents and every voltage printed equal
before and after. The start with en stepped takes 0.02 to 0.03 us longer.
At tt su passes 0.5 V 34 ns after the en step against 14 ns before, and n1,
nref and ib_vco follow by the same 21 ns (start deck of the bias bench, run
by hand with su, n1 and nref saved). The start stays within the 1 us that the
sequencer waits for the bias.

The oscillator's figures did not move (``signoff sim signoff/bloquad.toml vco
--corner C`` with the netlist of 4585604, schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - fmin (GHz)
     - fmax (GHz)
     - Smallest overlap (MHz)
   * - tt
     - 3.590
     - 4.357
     - 203.3
   * - ss_hot
     - 3.522
     - 4.304
     - 147.8
   * - ff_cold
     - 3.658
     - 4.332
     - 207.2

The results of the CI run on b835d8d give the same values.

The kit's mismatch draws follow netlist order, and the pair adds a device to
the first cell listed. Every mismatch sample therefore draws differently after
this change, and a figure of one seed is not comparable with the same seed
before it.
