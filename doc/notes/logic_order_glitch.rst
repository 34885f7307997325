Order glitch while locked
=========================

The sequencer acted on the synchronised order level on the first clk_logic
cycle that read it low. One logic cycle (16 ns) of order low while locked
dropped en_vco, restarted the oscillator and ran the whole band search again,
so clk_en stayed low for about 16 us. A real reversal holds order low until the
oscillator stops, because qorder follows a change of order within 2 ns
(schematic at tt, the order part of the vco testbench, design note
"Quadrature-order detector"). A short low therefore cannot be a reversal, and
it cost the user a restart.

The case order_glitch_while_locked locks in band 3, forces order low at the pin
for one and then for three logic cycles, and after each waits 2 us and reads
STATUS. It then forces order low for four logic cycles, which must restart the
oscillator, and waits for relock.

.. list-table::
   :header-rows: 1

   * - Run
     - Result
   * - RTL and library of commit 745df03 with the cases of commit 55e0050,
       ``python3 benches/logic.py`` in a copy
     - one cycle: restart, lock fell, clk_en fell, SEARCH; three cycles: a
       second restart; failures 3 (this case and the two below in the note
       "Acquisition time at the largest lock count")
   * - commit 55e0050 before its reversal cases waited longer,
       ``python3 benches/logic.py``
     - order_glitch_while_locked passed; reversal_during_search failed with
       1 start, read 0.2 us after the reversal
   * - commit 55e0050, ``signoff sim signoff/bloquad.toml logic``
     - one and three cycles ignored with lock, STATUS and clk_en held; four
       cycles restart and relock in band 3; failures 0 of 40 cases

The sequencer now takes order through a filter that counts low reads in a row
and reports order low only at the fourth. The lock detector takes the same
filtered level, so a short low also leaves its windows good. Four reads
ignore any low of 48 ns or less at the pin and delay a real restart by 64 ns,
against about 16 us of stopped clocks that the restart costs. In
reversal_while_locked clk_en fell 64 ns later than with commit 745df03
(338.171 against 338.107 us into the run). The two reversal cases read the
start count 0.2 us after the reversal, before the filter and RESTART's 112 ns
had passed, and now wait 0.4 us. STATUS bit 10 still shows the synchronised
level ahead of the filter.
