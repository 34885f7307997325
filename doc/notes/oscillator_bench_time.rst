CPU time of the oscillator benches
==================================

Once the simulation cache was removed, every bench ran all its own
simulations. On a clean clone of 3452bb0 over tt, ss_hot and ff_cold, the
quad bench with its 24 mismatch samples took 58 CPU minutes, vco_order 52,
vco_split 21 and vco 16, against 360 for the whole of CI. Every row, corner
and mismatch sample is kept, and no step is longer than 50 points a cycle for
frequency or 200 for timing.

Changes
-------

=============================================== ============================================================
Change                                          Benches
=============================================== ============================================================
KLU for every transient (never for .noise)      vco, vco_order, vco_split, quad
50 points a cycle of the fastest cycle met      vco_order (band 0 at 4.4 GHz, band 7 at 5.0 GHz),
                                                vco_split (band 3 at 4.2 GHz)
only the vectors read are saved                 vco (start-up and pushing runs), vco_order, vco_split, quad
split runs checked every 5 ns from 115 ns       vco_split
=============================================== ============================================================

The reverse order runs faster than the specified one, so the order bench's
steps are set from the shortest live cycle in either order, and each run
checks its own shortest cycle against the bound of its step and fails above
it. The shortest cycles were 4.17, 3.93 and 4.24 GHz in band 0 and 4.74, 4.61
and 4.72 GHz in band 7 at tt, ss_hot and ff_cold. The split runs check their
16-cycle means against 4.2 GHz in the same way, and ran at up to 3.90, 3.83
and 3.93 GHz.

The split runs used to be checked every 25 ns from 100 ns. Preset is released
at 40 ns and the row reads the last 75 ns, so no run can be flat before
115 ns. They are now checked every 5 ns from there and end at 118 to 123 ns
instead of 125 ns or later.

The order runs keep their 60 ns hold, 100 ns off time and 120 ns limit after
the restart, since the held row reads 60 ns and the sequencer holds en_vco low
for seven 16 ns cycles. The quad bench keeps its 14 ns runs at 200 points a
cycle.

Convergence under KLU
---------------------

KLU stopped some runs that the default solver finishes. At ss_hot in band 1
at 0.45 V, the first step after the start took a varactor gate to -754 V, its
cosh overflowed and the step shrank to 5e-24 s. Band 2 at 0.45 V at tt and
bands 2 and 4 at 1.25 V at ff_cold did the same. A deck that fails under KLU is
therefore run once more with the default solver (``fall_back`` in
``benches/oscillator.py``), and the bench logs it. Such a failure ends within
the first picoseconds, so it costs little. The pushing run at ff_cold failed
its operating point under both solvers, with a varactor gate at 959 V, and now
starts from the same first guess of the bias levels as the quad bench.

Results
-------

``cpu_minutes`` of each bench, run alone with
``signoff sim signoff/bloquad.toml BENCH --corner CORNER`` on at most two
cores (schematic), the quad bench with ``--samples 8 -j 1``. vco and
vco_split ran on 432e78d, quad on 9091598, and vco_order at ss_hot and
ff_cold on cb24fb4 and at tt on 9091598, whose order bench differs from
cb24fb4 only in the KLU fall-back, which no order run used.

=============================== ====== ======== ========= ======= ========
Bench                           tt     ss_hot   ff_cold   Total   Before
=============================== ====== ======== ========= ======= ========
vco                             2.69   2.08     2.33      7.1     16
vco_order                       5.58   5.51     5.95      17.0    52
vco_split                       2.35   2.31     2.51      7.2     21
quad, nominal                   1.51   1.20     1.41      4.1
quad, eight samples             6.15   5.07     5.77      17.0
quad in all                     7.66   6.27     7.18      21.1    58
=============================== ====== ======== ========= ======= ========

The four benches took 52.4 CPU minutes over the three corners against 147.
A mismatch sample took 0.50 to 1.00 minutes. No quad run needed the
fall-back.

Every row figure of these runs equals that of the CI run on b835d8d within
the last printed digit, apart from supply_split (0.00069, 0.00078 and
0.00075 mA), which reads a swing near a thousandth of its limit. The vco
bench also gained the supply pushing run (note "Supply pushing of the
oscillator").
