Buffer enable and clk_en retiming
=================================

Each output buffer (spice/cml2cmos.sp) has an enable, en, and a clock enable,
clk_en. In the macro the four clock buffers take en_vco and clk_en, and the
divider's buffer takes en_vco with clk_en tied high, since fb must run through
band search. qorder reads the tanks, never the gated outputs.

The front of the buffer is unchanged: the lvt pair, the self-biased inverter
on s0 with its matched dummy on s0b, and the self-biased driver, whose output
is now the internal node c. The gate follows it.

Design
------

.. list-table::
   :header-rows: 1

   * - Part
     - What it does
   * - output gate
     - x = nand(c, gate) and out = not x. The gate's input carries 4.4 um of
       gate, so its latch moves it within the low half of the cycle at every
       corner. The output inverter (6 um lvt nfet, 14 um pfet) drives
       clkinv_4 and 30 fF.
   * - synchroniser
     - two master-slave flip-flops of transmission gates, clocked by c and its
       inverse cb, so clk_en is taken as c rises and q2 moves only while c is
       high
   * - gating latch
     - a transmission gate from q2 to gate, open while c is low, with a keeper
       clocked while c is high. While c is low out is low whatever gate does,
       so gate can neither cut a pulse nor start a short one.
   * - power-down
     - en low opens the mirror's diode and copy through series pfets, pulls the
       tail reference low, opens each feedback resistor with a transmission gate
       and takes each self-biased input to ground, so s1, s1b and c rest at
       vdd. It clears both masters while c is held high and pulls gate low, so
       out sits at ground at once.

A clk_en edge reaches the output within four cycles of it: up to one cycle
to the first flip-flop, one for the second, half a cycle to the latch and half
to the first rising edge. The sequencer raises clk_en microseconds after
en_vco, so the driver's self-bias (15 kohm and 400 fF, left at ground by the
power-down) has settled by then.

Hand bench
----------

``python3 benches/buffer_enable.py HEADER FOLDER`` runs one buffer on two
4 GHz sines (0.62 V differential peak, common mode at vdd), with 25 uA into
ibias, vb_tap at 1.0 V, and clkinv_4 and 30 fF on the output. clk_en is low for
10 ns and then switched sixteen times, 1 ns and a sixteenth of the period
apart, so each polarity meets eight phases of the output. A second run holds
en low with the inputs at rest. HEADER is the kit header that signoff writes
for the corner. The figures come from the schematic, on commit 9b99be3, read
at half the supply:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - pulses under 100 ps
     - 0
     - 0
     - 0
   * - clk_en edges without effect within 1 ns
     - 0
     - 0
     - 0
   * - shortest high and low pulse (ps)
     - 120.6, 123.5
     - 109.6, 118.9
     - 125.7, 121.9
   * - latest edge to the first pulse and to the last (ps)
     - 875, 696
     - 920, 703
     - 831, 689
   * - duty (%)
     - 49.8
     - 50.3
     - 50.7
   * - supply with clk_en switching (mA)
     - 1.99
     - 1.86
     - 2.23
   * - en low, output from ground (% of vdd)
     - 1e-5
     - 2.5e-4
     - 1.7e-6
   * - en low, supply (uA)
     - 0.004
     - 0.075
     - 0.001

In the same deck the buffer before this change drew 1.48, 1.39 and 1.70 mA and
gave a duty of 46.7, 48.1 and 46.5 %. The gate moved 44 to 64 ps after c fell
at tt, 59 to 88 ps at ss_hot and 34 to 50 ps at ff_cold, and at least 34 ps
before c rose again. These two readings came from the same deck with the
internal nodes saved.

Quad bench
----------

The quad bench runs two cases beside its quad run, with nominal devices only.
In the first the buffers leave power-down 0.1 ns into the oscillator's start,
clk_en stays low for 20 ns and is then switched as in the hand bench, and each
output is read at its own load inverter's threshold. In the second en_vco is
low with the bias cell on, the tanks at rest and the five buffers on a supply
of their own. The rows are clock_runts and clock_enable_edges (at most 0) and
clock_off_level (5 % of vdd) and clock_off_current (10 uA). The figures come
from ``signoff sim signoff/bloquad.toml quad --corner CORNER --samples 0 -j 1``
on the tree of commit 9b99be3 (schematic, the drawn divider extracted):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - pulses under 100 ps
     - 0
     - 0
     - 0
   * - clk_en edges without effect, pulses before the first edge
     - 0, 0
     - 0, 0
     - 0, 0
   * - en_vco low, farthest output from ground (% of vdd)
     - 1e-5
     - 2.5e-4
     - 1.7e-6
   * - en_vco low, five buffers (uA)
     - 0.019
     - 0.373
     - 0.0044
   * - lowest and highest duty (%)
     - 49.69, 49.74
     - 50.77, 51.26
     - 51.64, 51.67
   * - worst quarter (deg)
     - 0.22
     - 0.45
     - 0.29
   * - CPU minutes of the nominal run
     - 4.4
     - 5.5
     - 4.4

The first ff_cold run left clock_off_current unjudged, since signoff took
4.4 nA for a figure printed in other units. On commit f0c7f70, which gives the
bench ``as_printed`` for it, the ff_cold run printed the same figures and met
all four rows.

Before this change the CI run on 0592314 read the worst quarter at 0.18, 0.16
and 0.28 deg and the duty at 47.9, 47.4 to 47.5 and 49.0 % at tt, ss_hot and
ff_cold. At ss_hot clk180 and clk270 now lead clk0 and clk90 by 0.3 to 0.4 ps.
The coil case reads 0.67, 0.73 and 1.57 deg. The added devices give every seed other
draws. ``signoff sim signoff/bloquad.toml quad --corner tt -j 1`` on commit
f0c7f70 read the worst quarter of samples 1 to 7 at 3.48, 3.19, 4.75, 4.49,
1.57, 2.01 and 3.57 deg, and the shortest at -4.75 deg (sample 3), against
5.20 and -3.57 deg over eight samples in the run on 54b07ef; sample 8 was
stopped after 23 CPU minutes in its quad deck, whose sweep of the load
inverters found each operating point only by a transient op after gmin and
source stepping had failed. The flip-flops and keepers of the five buffers,
with c at mid-supply in a dc solution, are the likely cause. The sweep now
holds en low and raises it before the transient, so every buffer rests at its
rails during the sweep. Rerun by hand with ngspice from that sample's own deck,
the sweep, the transient's operating point and 0.1 ns of the transient took
15 CPU seconds, with dynamic gmin stepping completing at each point; on sample
7's deck the loads' transfer read within 0.04 mV of the sweep with en high.
The whole sample was not rerun through the bench. The
clk_en and en_vco decks of the ss_hot run, rerun alone with ngspice, took 59
and 3 CPU seconds.

The waveforms of the clk_en run at tt, ss_hot and ff_cold show all four
outputs at ground through the start, each output opening with a whole pulse in
its own phase and closing after a whole pulse.

Other benches and power
-----------------------

With the cells and benches of commit 9b99be3, which f0c7f70 leaves as they
are, ``signoff sim signoff/bloquad.toml vco --corner tt`` read 3.582 and 4.342
GHz at the ends of the range, 201.7 MHz of overlap and an e-fold time of 0.520
ns, against 3.582, 4.343, 201.7 and 0.52 in the CI run on 0592314.
``signoff sim signoff/bloquad.toml cml_div2 --corner ss_hot`` read the
extracted divider's 2.6 and 6.2 GHz, as before (schematic elsewhere).

With clk_en held high in the hand bench's deck the buffer draws 2.27 mA at tt
against 1.48 mA before, for the two flip-flops and the latch clocked at 4 GHz,
the nand and the output inverter. ``signoff sim signoff/bloquad.toml
power_split --corner tt`` read 38.62 mW for the locked macro, with 16.21 mW in
the four clock buffers and 2.57 mW in the divider's buffer, against 10.54 and
1.88 mW on commit 4929caf (note "Power by block at tt"). The row power (at most
40 mW at tt) is read by the loop bench, which was not run here. The power_split
run took 22.2 CPU minutes against 15.1 on 4929caf, and the loop bench runs the
same macro.

Attempts
--------

The first two were recorded before this design. The others ran on the hand
bench's deck before it was a bench, with the internal nodes saved, on the
schematic at the corners named.

.. list-table::
   :header-rows: 1

   * - Gate and retiming
     - Outcome
   * - complementary paths with a latch pair on each output
     - the hold node took about 0.4 ns to switch, 7 to 9 pulses under 100 ps
       after clk_en rose (note "Complementary paths in the CML-to-CMOS buffer")
   * - nor(c, hold) after the driver, two static flip-flops clocked as c rose
       driving the 36 um hold pfet
     - hold moved 90 to 130 ps after c rose, 2 to 3 pulses under 100 ps at tt
       (shortest 70 ps) and lost clk_en edges
   * - nor gate with the pair's gates swapped, a latch clocked from s1, and a
       tapered driver of three inverters into the hold pfet
     - with keepers clocked, hold moved 103 to 153 ps after c rose at tt and
       174 to 225 ps at ss_hot, after c had fallen, which left pulses that
       stopped short of the threshold and lost 12 of 16 edges at ss_hot
   * - the nor gate's hold driven by a clocked inverter from c and cb
     - at ss_hot its pfet path took 130 ps, later than c fell, 7 pulses under
       100 ps (shortest 3.7 ps); the floating hold node took kicks from the
       gate's stack node
   * - nand(c, gate) and an output inverter, gate driven by a clocked inverter
     - with 1 um stacks gate reached 0.93 V at ss_hot and sank under its
       keeper, so the output never ran; with 3 and 4 um stacks 8 to 11 pulses
       under 100 ps at ss_hot; with 6 to 10 um stacks no short pulse, but the
       flip-flops lost a cycle, so an edge took up to 1.4 ns
   * - nand(c, gate), a transmission-gate latch from q2, flip-flops of 3 um
       gates clocked by c
     - kept: no short pulse and no lost edge at tt, ss_hot and ff_cold

The output inverter's pfet sets the duty, since x's fall through two series
nfets is slower than its rise: 18 um gave 53.2 % at tt and 14 um 49.8 %.
The nand's two series nfets are the sensitive size: 3 um in place of 4 um,
with an 8 um pfet, took the duty to 40 % at tt and 28 % at ss_hot.

The hand bench at tt stopped once with a time step of 1.6e-24 s on a clk_en
breakpoint while the largest step equalled the print step. With the largest
step at 0.8 of it, both the hand bench and the quad bench's clk_en run go
through at every corner.
