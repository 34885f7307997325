Bring-up poll limit
===================

The library stopped waiting after a fixed 2000 STATUS polls, about 96 us with
an idle cycle between transfers and 64 us with transfers back to back. The
registers allow a settle time of 255 cycles and 255 lock windows, which take
the first lock past 96 us, and the limit did not follow either setting.

The case slow_lock_detection writes both at their largest and polls back to
back.

.. list-table::
   :header-rows: 1

   * - Run
     - Result
   * - library of commit 0fe3122, RTL and plant of commit 9a074a5
     - code 4 (no lock within the poll limit) 64.6 us into the case,
       sequencer in ACQUIRE
   * - commit 6c756ae
     - lock 96.32 us after reset release in band 3, after 2994 polls

``bloquad_wait_lock`` now reads LOCK_CFG and SEARCH_CFG and derives its limit
from them with ``bloquad_lock_polls``. The limit covers the start with two
restarts, then two band searches with an acquisition each that runs to its
time limit, at two logic cycles a poll. The register manual gives the count.
