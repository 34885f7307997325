Static offset of the whole loop
===============================

The loop bench's ten-cycle run counts a cycle against the correction sign
when its phase error at the PFD exceeds 5 ps. In the whole CI run on commit
b351e0d it gave -1 at ss_hot and ff_cold, each time in the first cycle after
the error crossed zero. The net charge per cycle near zero error followed
about 0.23 fC/ps times the error plus 7 fC at ss_hot, and 0.35 fC/ps times
the error plus 10 fC at ff_cold. The loop therefore had no net charge with fb
about 28 ps early at both corners, where the pump bench puts the pump's own
offset at +7.6 and -6.9 ps.

The charge at the pump
----------------------

The two ten-cycle decks of that run were rerun by hand inside copies of their
run folders, with the channel currents of the pump's two out switches saved
(``@m.xdut.xcp.xup_out.msky130_fd_pr__pfet_01v8_lvt[id]`` and the same for
xdn_out). The charge of those currents over each counted window agreed with
the bench's count from the filter nodes within 0.1 fC in every cycle at both
corners. The count was right, and the pump delivered that charge.

Cause
-----

Two terms added up.

* fb came straight from the last tspc stage over 8 fF of wire. Its rise took
  105 ps at ss_hot and 83 ps at ff_cold (20 to 80 %), against 23 and 14 ps on
  ref, and the dn flip-flop clocks later on a slow edge than its 50 % point
  suggests.
* The pump's own static offset moved by 14.6 ps between ss_hot and ff_cold,
  set by a surge from the filter whenever an out switch closed on a source
  node that had drifted while both switches of its pair were off. The pump's
  static offset note gives the waveforms.

Attempts
--------

Three changes were tried at the row, counting the PFD start of the note
"Start of the ten-cycle run" as the first. The other two were run with the
loop bench (``signoff sim`` of the loop bench, schematic).

1. The ten-cycle run starts with both PFD flip-flops cleared. This removed a
   false first pulse, and left the offset above.
2. Two kit inverters now drive fb from the last tspc stage, clkinv_2 and then
   clkinv_4, as the bench's reference driver drives ref. A first try with
   clkinv_1 and clkinv_4 left fb's rise at 47 ps at ss_hot. With the kept
   pair fb rises in 37 ps at ss_hot and 25 ps at ff_cold. ss_hot then gave a
   correction sign of 1, with no net charge near -0.5 ps, and ff_cold still
   gave -1, with no net charge near -12.6 ps and +1.4 fC in the cycle at
   8.7 ps early. The loop's offset sits 5 to 8 ps below the pump bench's,
   because fb's edge is still slower than ref's. A small deck of the kit
   flip-flop gave it 5.7 ps more clock-to-output delay at ss_hot, and 3.7 ps
   at ff_cold, on fb's edge than on ref's. This change was kept.
3. A pump with 0.8 pF on each source node, inv_4 on all four switch gates
   and 20 / 0.35 um nfet switches, whose bench offset was +2.6, +4.4 and
   +4.6 ps at tt, ss_hot and ff_cold. The loop bench gave a correction sign of
   1 at all three corners. The settling run at tt, however, settled to
   +34.8 ps, and the pump missed its offset row at three crossings by up to
   27 ps, so the pump was not kept. The pump's static offset note gives the
   runs.

The row lock_sign therefore stays missed at ff_cold and is listed with these
attempts. Mending it needs a pump whose offset stays within 5 ps over the
control window and temperature, which none of the runs here reached.

The settling run's start
------------------------

The third attempt also showed a fault of the settling run. Its operating
point left the up flip-flop set, so up ran from t = 0, and the pump's replica
amplifier, whose tail is smaller than the steered current, let dump fall to
0.12 V. With the held source nodes of that attempt, pd followed dump into its
capacitor and each dn pulse of the first 20 ns drew the capacitor's charge
from the filter, and model_agreement read 30.6 % at tt. The settling run now
starts with both PFD flip-flops cleared, as the ten-cycle run does, since the
step is meant to start from lock. In a 40 ns rerun at tt dump and pd then
stayed within 60 mV of cp_out, and model_agreement read 13.4 % with that
pump. With the kept pump, model_agreement at tt went from 5.8 % on commit
b351e0d to 2.7 % on commit 382aa6d (whole CI runs, schematic), and ss_hot
and ff_cold did not change.

Count from the lock point
-------------------------

The ten-cycle runs now start either side of the settling run's lock point and
count the sign from that point, and the whole loop's offset is printed as a
figure of its own (see "Lock point of the ten-cycle runs"). At ff_cold on
commit 6327eef (loop bench, schematic) the sign counted from the lock point is
1 and the zero of the net charge lies at -11.35 ps, while the same cycles
counted from zero still give -1.

Offset after the bias filters
-----------------------------

The whole CI run on a2cb6f7 and ``signoff sim`` of the loop bench at ff_cold
on the same commit (schematic) gave the same figures: the net charge of a
cycle crosses zero with fb 18.16 ps early, against a lock point of -4.97 ps
in the settling run, so the cycles between read a correction sign of -1, and
loop_static_offset is -18.16 ps against 15. Near the zero the early run put
0.14 fC a picosecond on the filter and +3.2 fC at -1.7 ps. In the same run
the ten-cycle starts landed at +67.7 and -29.4 ps against the +45 and -55 ps
aimed at, because the probe found the macro 10.98 MHz above the fit at the
same vctrl and the levels' correction over-shot: the early run's error rose
by about 8 ps a cycle throughout. The row was met at ff_cold on 14b5f11
(-6.20 ps, sign 1), before the shared tail reference and the bias filters.
The split below runs that difference down.

The start of the tanks
----------------------

Hand decks of the whole macro at ff_cold (commit 745df03, schematic) split the
loop's offset. In each the PFD's fb input was cut from the divider and driven
from a source with a 90 ps edge through clkinv_2 and clkinv_4 and 8 fF, as
the charge law's deck drives it, while the oscillator, divider and buffers ran
as in the ten-cycle runs. The pump's current into the filter was read through a
zero-volt source at cp_out. fb's error stepped by 10 ps a cycle, and each
cycle's charge is compared with the charge law that the loop bench measured at
the same corner without the oscillator (zero at -7.35 ps, 0.24 to 0.27 fC/ps).

.. list-table::
   :header-rows: 1

   * - Deck
     - Errors (ps)
     - Charge over the law, first to last cycle (fC)
     - Zero (ps)
   * - macro, fb from the source
     - -50 to -10
     - +5.3, +5.4, +4.8, +3.8, +2.3
     - -23.58
   * - the pump on a bias cell of its own, loaded as in the pump bench
     - -50 to -10
     - the same within 0.01 fC
     - -23.54
   * - the oscillator's bias filters shorted
     - +49 to +109
     - +4.4, +4.1, +5.0, +4.7, +4.3, +3.2, +2.2, against +4.0, +4.5, +4.8, +5.1, +4.2, +3.3, +2.6 with them in
     - not crossed
   * - the oscillator's vctrl driven by a unity buffer from the filter's, and 2.42 pF in its place
     - -50 to -10
     - +1.5, +0.5, 0.0, -0.5, -0.9
     - about -3, past the last cycle
   * - four times the pump's two trim capacitors
     - -50 to -10
     - +4.0, +3.2, +2.4, +2.0, +1.7
     - -14.45

Neither the fb path, the shared bias cell nor the bias filters carry the
offset. The oscillator's varactors do. Within the first nanosecond after the
tanks are kicked, their charge moves vctrl up by about 100 mV and cp_out by
about 70 mV, and from 2 to 3 ns both sit 36 to 38 mV above hold (probe, pump
off). That charge then drains into c1 through r1 over some 25 ns. While cp_out
is away from hold, the pump's trim amplifier moves the trim gates by about
1 mV (5 pF, a slow stage), which alone sets about 0.6 uA of up current, and
the pump's output current follows cp_out. Together they put 4 to 5 fC a cycle
more on the filter in the first five cycles, with the zero of the charge on
those cycles. In lock the tanks have run for microseconds and none of this
happens. Of the 14 ps between the loop's -18.16 ps and the pump bench's -4 ps,
about 3 ps are the loop's ref and fb paths (the charge law's -7.35 ps against
the pump bench's) and the rest is this start.

Start of the ten-cycle runs past the step
-----------------------------------------

The probe now reads the step as the mean of cp_out less hold from 2 to 3 ns,
and the start and ten-cycle runs start cp_out and vctrl that far below hold.
The frequency error that sets the levels is now taken at the probe's own mean
vctrl over the cycles it counts, which the step had raised by 20 mV at ff_cold,
rather than at its starting vctrl. With both, cp_out and vctrl meet hold within
4 ns in the start run.

.. list-table::
   :header-rows: 1

   * - Figure at ff_cold
     - 745df03
     - 7bb8316
   * - start step (mV)
     - not read
     - 38.0
   * - lock_point_ps (settling)
     - -4.97
     - -5.51
   * - late_start_ps, early_start_ps
     - +67.7, -29.4
     - +67.3, -29.8
   * - static_offset_ps
     - -18.16
     - -13.57
   * - correction_sign
     - -1
     - -1

Both columns are ``signoff sim signoff/bloquad.toml loop --corner ff_cold``
(schematic). loop_static_offset is met at ff_cold, and lock_sign is still
missed. The same commit at the other corners gave these figures.

.. list-table::
   :header-rows: 1

   * - Figure on 7bb8316
     - tt
     - ss_hot
     - ff_cold
   * - start step (mV)
     - 22.6
     - 11.3
     - 38.0
   * - lock_point_ps (settling)
     - -10.99
     - -10.34
     - -5.51
   * - static_offset_ps
     - -9.88
     - -11.76
     - -13.57
   * - correction_sign
     - 1
     - 1
     - -1 The early run's cycles at -11.9, -6.2 and -1.8 ps carry 2 to 3 fC more
than the law, and cp_out sits 4 to 6 mV below hold from 8 to 30 ns, so part of
the varactors' settling remains after the step. The cycle at -11.9 ps, 6.4 ps
below the lock point, carries +0.88 fC and reads the wrong sign.

Attempts
~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Attempt
     - Where
     - Result at ff_cold
     - Kept
   * - four times the trim capacitors (20 pF and 7.2 pF)
     - hand deck, a copy of the pump
     - zero -23.58 to -14.45 ps, open loop
     - no, the trim is not the cause and the pump is not this bench's
   * - cp_out and vctrl started below hold by the probe's step, levels from the probe's own vctrl
     - loop bench
     - static offset -13.57 ps, sign -1
     - yes
   * - the oscillator's vctrl behind a buffer
     - hand deck
     - charge within 1.5 fC of the law
     - no, a measurement only

A start that lets the varactors settle fully needs about 50 ns more of each
transistor run, for example with the dividers held in reset while the tanks
start, which the bench's CPU budget does not allow, or a kick that starts the
tanks at their full amplitude and in quadrature. Neither was run.
