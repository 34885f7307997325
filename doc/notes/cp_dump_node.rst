Dump node during long pulses
============================

During an up or dn pulse the switch that is off sends its current to the dump
node, and the replica amplifier has to supply the difference. Its tail current
is smaller than the pump current, so the dump capacitor carries the excess for
the length of the pulse.

With a 100 uA tail and 2 pF the dump node moved 0.44 V away from out in a 2 ns
pulse and had not returned within the reference cycle (schematic, pfd_cp sweep
deck with the dump node recorded, run by hand at tt). With a 150 uA tail and
2.9 pF the excursion is 0.34 V for 2 ns and below 20 mV at zero error, and the
node returns to within 0.1 V by the next comparison (same deck with the final
switch sizes). A larger tail was not used because the pump and PFD together
draw 0.52 mA at tt (pfd_cp testbench), against the 0.6 mA that *bloquad
architecture* (section "Blocks and ports") gives the two blocks.
