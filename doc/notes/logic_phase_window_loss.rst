Band search after a loss of lock from the phase window
======================================================

A reference phase step of 0.9 ns or more while locked flags pwin on 4 to 11
reference cycles in a row, while the loop re-settles in about 1.5 us with no
cycle slip. With the default fail limit of 1 this was a loss of lock, and with
relock enabled the sequencer searched the band again, an outage of about
17 us. Keeping the band after a loss from pwin alone is not enough either. One
count of the 32-cycle window is 3.1 %, more than a band step (2 %), so a band
one step from the target with vctrl at a rail still gives a good count, and
the sequencer would wait in ACQUIRE for good.

Two cases cover it. pwin_burst_keeps_band forces 11 flagged cycles on a loop
locked in band 3, with nothing else disturbed. bands_move_one_step moves the
bands one step (80 MHz) down while locked, on a plant whose bands reach about
0.65 of a step either side of vmid (the bench's table at 0.3 of its gain, with
pump code 13 to keep the loop gain), so band 3 ends 0.75 % short of the target
with a good count.

.. list-table::
   :header-rows: 1

   * - Run
     - pwin_burst_keeps_band
     - bands_move_one_step
   * - RTL of commit 0fe3122, cases of commit b6d290d
     - band search after the burst (preset high 1684 cycles), relock 15.18 us
       after the burst
     - passes, because every loss searched again
   * - commit 9a074a5 with the ACQUIRE time limit removed
     - not run
     - stays in band 3 at 3.970 GHz, library code 4
   * - commit 6c756ae
     - relock in band 3 1.21 us after the burst, no search, clk_en high
     - search from 3.38 us after the move, relock in band 4 18.14 us after
       the move

A loss now records whether the window's fb count failed. A loss with a good
count returns to ACQUIRE in the same band, and a loss with a bad count searches
again while relock is enabled and the band is not manual. ACQUIRE gives up
after the lock windows plus 8 more (3.07 us at the default 4) and then
searches, or sets fault when relock is disabled. clk_en stays high through the
loss and the return to ACQUIRE.
