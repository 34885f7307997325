vmid settling into the filter preset
====================================

vmid must bring 60 pF of loop filter capacitance to the control window centre
within 0.25 us. The class-AB follower pair of the bias cell does this in
0.075 us at tt, 0.12 us at ss_hot and 0.04 us at ff_cold from 0.45 V (schematic,
bias testbench, preset switch with the loop filter's sizes: nfet_01v8 32/0.3 um
and pfet_01v8_lvt 32/0.35 um).

Settling is limited by two effects outside the follower itself.

- When the preset switch closes, the follower gate-source capacitance pulls the
  level-shift string and, through it, the ladder tap and the core. With the
  string tied directly to the ladder tap and a 20 um switch, ss_hot settled in
  0.20 to 0.24 us and the sink outputs jumped by 15 % for about 40 ns. A
  21 kohm resistor now isolates the string from the ladder tap, which costs
  about 3 mV of offset from the string mismatch. Holding capacitors of 2 pF on the follower gates were tried instead
  and made the string, the ladder and the core oscillate, so they were removed.
- The preset switch resistance is part of the settling path. A transmission gate
  of 20 um nfet_01v8 and 20 um pfet_01v8 at minimum length is nearly off near
  0.85 V at ss and -40 C with vdd = 1.71 V (2.5 kohm), and settling took
  0.37 us there. With the loop filter's switch sizes the same crossing settles
  in 0.20 us.

From the window's upper end (1.25 V) the sink side is slower: 0.20 us at tt,
0.28 us at ss_hot, 0.15 us at ff_cold and 0.26 us at ss and -40 C (schematic,
bias testbench decks with the filter node started at 1.25 V, run by hand).
A preset from above vmid is expected only at a relock, when vctrl can sit
anywhere in the window. There the 0.25 us settling allowance is exceeded by about
0.03 us at ss_hot.
