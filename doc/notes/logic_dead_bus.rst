Dead bus in the bring-up library
================================

A bus with nothing behind it, as at a wrong base address, commonly reads all
ones. ``bloquad_bring_up`` then failed its read-back with code 6, but
``bloquad_wait_lock`` read STATUS 0xFFFF, which has the fault and time-out bits
set, and returned code 8 (no lock within the acquisition time) after one poll.
The caller was told that the loop had failed. STATUS bits 3 and 15:12 always
read 0, as do SEARCH_CFG bits 3:1 and ICP bits 15:4, so such a read cannot
come from bloquad.

The C tests in ``tests/test_logic_bringup.py`` drive both calls against a part
whose every register reads all ones, a part whose bus dies after seven polls,
each always-zero STATUS bit alone, the read-back of SEARCH_CFG or ICP7 alone
reading all ones, and, as the cases that must not report a dead bus, STATUS
0x0FF7 with every bit that can read 1 set and a bus that reads all zeros.

.. list-table::
   :header-rows: 1

   * - Run
     - Result
   * - library of commit 745df03 with the tests of commit 55e0050,
       ``python3 -m pytest -q tests/test_logic_bringup.py`` in a copy
     - 14 failed: all ones gives code 6 from bring-up and code 8 from
       wait_lock, a single always-zero STATUS bit polls to the limit (code 4,
       735 polls), and the four poll limits of the new acquisition time
   * - commit 55e0050, the same command
     - 31 passed

Both calls now check the always-zero bits in every read-back and every STATUS
poll and return the new code 9 (BLOQUAD_DEAD_BUS) on the first read that sets
one. A bus that reads all zeros still fails the read-back with code 6.
