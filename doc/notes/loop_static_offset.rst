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
Which change of the oscillator's periphery moved the loop's zero by 12 ps
has not been run down; both rows stay open at ff_cold with these figures and
the three attempts above.
