Acquisition time at the largest lock count
==========================================

ACQUIRE gave up after the lock windows plus 8 more. The margin past the lock
count was therefore a fixed 8 windows (2.05 us) whatever the count, and it
also had to hold the loop's settling. At LOCK_CFG 0xFFFF (255 lock windows)
lock came about 1.5 us before the time-out, and one bad window anywhere in a
count of 255 restarted the count with no chance of finishing it.

The case largest_lock_cfg brings up at LOCK_CFG 0xFFFF and forces 40 flagged
reference cycles 128 windows after entry to ACQUIRE, which fails at least one
window at the fail limit of 15. Lock must then come at least 255 windows after
the burst, with no new search and at least 8 windows before the time-out. The
case acquire_times_out_to_fault measures the time from entry to ACQUIRE to the
fall of en_vco in a manual band that cannot reach, at LOCK_CFG 0x0411 and
0xFFFF.

.. list-table::
   :header-rows: 1

   * - Run
     - acquisition time, 0x0411 and 0xFFFF
     - largest_lock_cfg
   * - RTL and library of commit 745df03 with the cases of commit 55e0050,
       ``python3 benches/logic.py`` in a copy
     - 3.072 and 67.328 us
     - ACQUIRE timed out and searched again, lock 146.60 us after the first
       entry, 162.29 us after reset release
   * - commit 55e0050, ``signoff sim signoff/bloquad.toml logic``
     - 4.096 and 132.608 us
     - lock 98.33 us after entry (65.56 us after the burst), 34.28 us before
       the time-out, in the first acquisition

ACQUIRE now gives up after 2 N + 8 windows for N lock windows. The 8 windows
still cover the settling, and the second N let a count that one bad window
restarted run to its end. At the reset value of 4 the time grows from 3.07 to
4.10 us, which delays the new search after a loss of lock with a good count in
a wrong band by 1.02 us (bands_move_one_step searched from 4.41 us after the
move, against 3.38 us with the RTL of commit 745df03). The sequencer's timer grew from 13 to 14 bits
for the largest time of 8288 cycles. The library's poll limit follows the same
acquisition time and is 1183 polls at its defaults.
