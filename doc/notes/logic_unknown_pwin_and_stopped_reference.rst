Unknown pwin, zero thresholds and a stopped reference
=====================================================

Three weaknesses of the lock watch were found together.

* The pwin counter added pwin to its count on every reference edge. One cycle
  of X on pwin made the count X for good, every later window failed, and lock
  never returned. The PFD's flag flip-flop has no reset, so pwin is unknown
  until the first reference edge after power-up, while the reset test drove
  pwin to 0 in the same step as the reset's release.
* A count tolerance of 0 cannot hold lock, since a window reads 31, 32 or 33
  fb cycles at lock, and the registers and the library both took it.
* Every register runs on clk_logic, so a stopped reference froze lock high
  until the reference returned.

.. list-table::
   :header-rows: 1

   * - Case
     - RTL of commit 0fe3122 (cases of b6d290d)
     - commit 6c756ae
   * - reset test, fb, pwin and order X for four cycles after release
     - prdata[11:0] unknown while PWIN is read, unknown_outputs 12
     - unknown_outputs 0
   * - unknown_pwin_cycle
     - PWIN read unknown, lock lost and the sequencer in SEARCH
     - PWIN known and equal to the flagged cycles driven, lock kept
   * - zero_thresholds
     - LOCK_CFG 0x0410 and 0x0011 written with no PSLVERR
     - both answer PSLVERR and LOCK_CFG keeps 0x0411
   * - zero_thresholds, library of 0fe3122 with the rest of 9a074a5
     - the library wrote the zero tolerance, and the write answered PSLVERR
     - the library returns code 5 and writes nothing
   * - stopped_reference
     - lock still high 2 us after the reference stopped
     - lock low 0.416 us after the reference stopped, relock in band 3
       once it returned

The counter now advances only on a reference edge at which its enable is high,
so an unknown cycle leaves the count where it was. LOCK_CFG writes with a count
tolerance or a number of lock windows of 0 answer PSLVERR and change nothing,
and the library refuses both before it writes anything. The reference watchdog
counts fb edges while the sequencer holds lock and clears the lock pin after
48 edges with no change of a level that clk_logic toggles every four cycles.
The reset test failed before this change and now passes. A failure of the
reset test itself now counts among the bench's failures, because a crash after
its first record would otherwise leave unknown_outputs understated.
