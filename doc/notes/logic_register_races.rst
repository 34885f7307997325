Register writes racing band search and loss of lock
===================================================

Three register paths let software undo what the logic had just done.

* A BAND write on the edge that band search ended, or one or two edges later,
  replaced the search result. The bank then held a band far from the target,
  vctrl ran to its rail and the sequencer stayed in ACQUIRE for good.
* ACQUIRE had no time limit, so nothing left that state.
* In STATUS, a write-1-to-clear of the loss-of-lock bit on the same edge as a
  new loss cleared it, and the loss was never seen.

The cases time their writes from a first pass that finds the edge on which
band search ends (the busy signal of the band_search instance) or the edge on
which the sticky bit is set. A second pass with the same plant and the same
APB traffic puts the write's access phase on that edge, or one or two edges
later.

.. list-table::
   :header-rows: 1

   * - Case
     - RTL of commit 0fe3122 (cases of b6d290d)
     - commit 6c756ae
   * - band_write_0_cycles_after_search
     - write accepted, band 3 kept, no lock 16 us later
     - PSLVERR, lock in band 3
   * - band_write_1 and 2_cycles_after_search
     - write accepted, band 7 kept, no lock
     - PSLVERR, lock in band 3
   * - sticky_set_beats_clear
     - loss-of-lock bit read 0 after the loss
     - bit read 1
   * - acquire_times_out_to_fault (manual band 0, target on band 3)
     - state ACQUIRE, library code 4 after its poll limit
     - fault with STATUS bit 11, library code 8, oscillator off

BAND writes now answer PSLVERR unless CTRL.manual is set and band search is
idle, and a search load wins over a write in the same cycle. The sticky bit's
set is placed after its clear, so the set wins. ACQUIRE gives up after the
lock windows plus 8 more (3.07 us at the default 4). It goes to SEARCH while
relock is enabled and the band is not manual, and otherwise to FAULT with the
new STATUS bit 11, for which the library returns code 8.
