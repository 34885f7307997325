Start and tail of the settling run
==================================

The settling run's phase error was not flat at its end. At tt it moved from
0 at 0.4 us to +30 ps at 1.2 us, and the lock figure read that drift. A fault
of the deck and a fault of the pump were found, and a numerical hazard of the
deck was removed. The pump's fault is described in the note on its static
offset.

Kick at the start
-----------------

The behavioural divider is a sine with no reset, so its first rising edge
comes at its delay (2 ns). The deck placed the reference 1 ns before the
second fb edge, at 9 ns, on the belief that fb's first edge was one period
after the delay. The PFD therefore saw fb first and held dn for 7 ns. With the
filter of CR-2 the pump pulled cp_out from 0.80 to 0.39 V within 12 ns, the
oscillator fell far below 4.0 GHz and the loop slipped a cycle. It was still
64 ps off at 1.2 us (schematic, settling deck run by hand at tt with
v_lock = 0.80 V, Kvco = 457 MHz/V, a control capacitance of 1.83 pF and pump
code 4).

The reference is now placed 1 ns before the divider's first edge. The delay
stays a quarter of the fb period (2 ns), which starts the sine at the bottom of
its swing. A delay of 4 ns was tried and starts it at a zero crossing instead.
fb then sat at mid-rail at the operating point, and at ff_cold the PFD started
with dn set, pulled cp_out from 0.78 to 0.54 V before the first reference edge
and slipped a cycle (same deck, fit values of the pump testbench at ff_cold).

Slow tail
---------

After the first cycles the phase error approaches the pump's static offset
along the loop's slow tail, whose time constant is set by R1 C1 (0.42 us).
A drift of tens of picoseconds between 0.4 and 1.2 us is therefore the loop
settling to its offset, not a fault of its own. With the first filter and the
first pump (same fit values, 0.2 pF of control input, code 5) the error went
from -0.2 ps at 0.43 us to +24 ps at 1.2 us, toward the +28 ps that the pump
testbench gives for that pump at tt (code 4, v_lock = 0.80 V).

The steps of 5 to 10 ps were not seen in these runs, where the error changed
by less than 1 ps a cycle near the end. Both clocks of the deck entered
through 50 ohm into a few femtofarads (fb into 5 fF, the reference into a
clkinv_2), a pole near 0.25 ps. Trapezoidal integration leaves such a pole
ringing at a 10 ps step, and an edge then moves with the time grid. The
divider's output and the reference's 50 ohm node now carry 0.4 pF, a 20 ps
pole. Whether this caused the steps is not shown.

Results
-------

With the first pump and the start fixed (the 4 ns delay, which started cleanly
at tt, and the fit values above) the error crossed zero at 0.6 us and reached
+20.4 ps at 1.2 us, still rising toward the pump's offset. With the resized
pump it was -2.5 ps at 1.2 us and falling in size.

The final deck was run by hand for 1.5 us at each corner with pump code 4 and
the band, v_lock, Kvco and control capacitance that the pump testbench fitted
at that corner (schematic). The error passes through an undershoot and then
approaches the pump's static offset along the slow tail.

==================  ========  ========  ========
Figure              tt        ss_hot    ff_cold
==================  ========  ========  ========
v_lock (V)          0.940     0.897     0.778
Kvco (MHz/V)        462.4     375.2     379.0
C3 (pF)             1.655     1.716     2.527
undershoot (ps)     -129.6    -131.2    -186.2
error at 0.4 us     -35.9     -49.2     -68.4
error at 0.8 us     -9.9      -18.3     -18.9
error at 1.5 us     +1.0      -0.6      -8.9
last 16 (ps)        1.0       2.0       9.5
pump offset (ps)    +5.5      +7.7      -6.9
==================  ========  ========  ========

The last row is the static offset from the pump testbench. The settling run's
own figure, the largest error over the last 16 cycles, still carries part of
the tail at 1.5 us.
