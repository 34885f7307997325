Stale status after a start written back to back
===============================================

APB3 lets a transfer begin in the cycle after the last one ended. The
registers turned a CTRL write with start set into a registered pulse, and the
sequencer acted on it one edge later. A STATUS read whose setup phase followed
the write with no idle cycle was registered on that same edge, before the
state had changed, and returned the state from before the start. The bench's
APB driver always left an idle cycle between transfers, so no case saw it.

The APB driver in ``tb/harness.py`` can now chain transfers, and the cases
second_bring_up_after_lock and second_bring_up_after_fault do. Each writes a
start and reads STATUS in the very next transfer, then runs a second bring-up.

.. list-table::
   :header-rows: 1

   * - Run
     - First STATUS after the start
   * - RTL and library of commit 0fe3122, cases of commit 9a074a5
     - state 6 (LOCKED) with lock set after a lock, state 7 (FAULT) with
       cause FAST after a fault
   * - commit 6c756ae
     - state 1 (BIAS), lock and fault clear, in both cases

The start now comes straight from the decode of the write's access phase, and
the sequencer leaves any state, LOCKED and FAULT included, on the edge that
ends the write. The library was not changed for this. With the library as
it now stands, the second bring-up had passed even on the old RTL, because
``bloquad_wait_lock`` now reads LOCK_CFG and SEARCH_CFG before its first poll.
That is why the cases check the first STATUS read themselves.
