Stale band between band search and acquisition
==============================================

The band output was a multiplexer: the trial band of band search while it was
busy, the BAND register otherwise. busy fell on the edge that chose the kept
band, and BAND was loaded from it one edge later, so for one logic cycle the
bank saw whatever BAND held before, band 0 after reset. The same happened for
one cycle at the start of a search, because band search started one edge after
the sequencer entered SEARCH. en_bias, en_vco, rst_div, preset and lock were
decoded from the state by gates, and the fb counter left reset on the raw
rst_n.

The case band_each_cycle records the band at the bank in every reference
cycle from the first cycle of search to lock and requires each band to be held
for at least 250 reference cycles, since a trial settles for 17 logic cycles
and counts for 128 (290 reference cycles).

.. list-table::
   :header-rows: 1

   * - Run
     - Bands at the bank, with the reference cycles each was held
   * - RTL of commit 0fe3122, cases of commit b6d290d
     - 0 (2), 4 (292), 2 (292), 3 (548), 4 (548), 0 (2), 3 until lock
   * - commit 6c756ae
     - 4 (292), 2 (292), 3 (548), 4 (548), 3 until lock

BAND is now the only source of the band output. Band search loads it with
every trial and with the kept band on the edge that busy falls, and the
sequencer starts band search on the edge that it enters SEARCH. The pump code
output is a register loaded with the code of the next band. The sequencer
computes its next state in one always_comb block and loads en_bias, en_vco,
rst_div, preset, clk_en and lock from the decode of that next state. The fb
counter and the reference watchdog leave reset through a synchroniser clocked
by fb. No gate-level netlist has been simulated, because the logic has not
been through the OpenROAD flow.
