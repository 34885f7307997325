Bias filters and the shared tail reference
==========================================

Measured pushing puts the bias cell's slow noise at 1.80 ps of jitter at tt
(note "Slow noise through measured pushing"), so every bias line into the
oscillator is now filtered inside qvco, below the loop bandwidth of 2.2 to
2.7 MHz, and both cores take their tail gate from one reference.

Design
------

One PMOS diode and its copy (w=8 l=1, m=2 and m=8) turn ib_vco into 200 uA for
an NMOS reference of four tail fingers, so each 70-finger tail still carries
17.5 times the reference current. The devices have four times the area of the
earlier per-core mirror, and with one reference the I and Q tails no longer
draw separate mismatch. The reference reaches tail_gate through 500 kohm and
2 pF, and each varactor bias vb_var0 to vb_var2 reaches var_bias0 to var_bias2
through 1 Mohm and 1 pF; every corner is near 160 kHz. The resistors feed gates
only, so they drop no voltage.

Each filter resistor is shorted by a transmission gate while preset is high,
that is from reset through the bias wait, the start, any restart and band
search, so the filters are in only during acquisition and lock. en low pulls
tail_gate to vss through its own device, so a restart turns the tails off at
once.

Sizes
-----

The varactor strings charge their filter capacitors from the string's 5 uA
alone, whether the resistors are shorted or not. Three 10 pF capacitors at 0.6,
1.0 and 1.5 V take about 31 pC, about 6 us after en_bias, against a first band
count at 1.77 us, so each line has 1 pF (3.1 pC in all) behind 1 Mohm.

The tail gate was first filtered with 10 pF behind 100 kohm. In the vco_order
bench on e6deed4 (ff_cold) and 34f13a1 (ss_hot) the restarts then gave no oscillation
by the end of the run: the reference's 200 uA recharged the 10 pF and both
tails' gates at about 16 mV/ns (a hand run of the restart deck at ss_hot, tail
gate and reference saved), so the tails took about 40 ns to return and the 60
ns that the bench allowed ended with the tanks at 0.2 mV. With 2 pF behind 500
kohm (commit 2ea1bb7) the supply current at ss_hot in band 0 was back to 4.6 of
5.8 mA 59 ns after en_vco rose, and the ff_cold restarts were at full
amplitude within 40 ns. The sequencer reads order 512 ns after a restart, so
the bench now gives a restart 120 ns to settle and still ends early once the
order has settled. The whole CI run is the check of the restart rows.

Runs
----

All figures are from the schematic.

.. list-table::
   :header-rows: 1

   * - Run
     - Commit
     - Figures
   * - vco bench, tt
     - e6deed4 (10 pF filters)
     - range 3.590 to 4.361 GHz, against 3.591 to 4.363 before
   * - vco bench, ss_hot
     - 34f13a1 (1 pF varactor filters)
     - range 3.522 to 4.304 GHz, against the same before; start-up e-fold 1.18 ns in band 0 at 0.45 V
   * - noise bench at tt, lock point of the model run on ef7f105
     - e3d1b05, e6deed4, 34f13a1 and 2ea1bb7
     - jitter 1.89, 0.56, 0.54 and 0.50 ps (model)

The start-up margin is unchanged by the filters, because the start-up runs
begin from the operating point: 1.18 ns at ss_hot against the 0.5 ns of the
project row startup_efold, which stays open in ``signoff/pending``.

Start from en_bias
------------------

The frequency trace from en_bias through the first band count has been run
at tt, ss_hot and ff_cold (note "Varactor biases at the first band count").
With the bias cell's strings at 5 uA the varactor biases were 0.2 to 0.8 V
short of their final levels when the first count opened, and the count read
100 to 170 MHz high. With the strings at 50 uA the count reads within 4 MHz of
the settled frequency at ss_hot and ff_cold.
