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

The reference is now placed 1 ns before the divider's first edge, and the
delay is 4 ns so that the bias cell and the PFD have settled by then.

Slow tail
---------

After the first cycles the phase error approaches the pump's static offset
along the loop's slow tail, whose time constant is set by R1 C1 (0.42 us).
A drift of tens of picoseconds between 0.4 and 1.2 us is therefore the loop
settling to its offset, not a fault of its own. With the first filter and the
first pump (same fit values, 0.2 pF of control input, code 5) the error went
from -0.2 ps at 0.43 us to +24 ps at 1.2 us, toward the +27 ps that the pump
bench gives for that pump at tt.

The steps of 5 to 10 ps were not seen in these runs, where the error changed
by less than 1 ps a cycle near the end. Both clocks of the deck entered
through 50 ohm into a few femtofarads (fb into 5 fF, the reference into a
clkinv_2), a pole near 0.25 ps. Trapezoidal integration leaves such a pole
ringing at a 10 ps step, and an edge then moves with the time grid. The
divider's output and the reference's 50 ohm node now carry 0.4 pF, a 20 ps
pole. Whether this caused the steps is not shown.

Results
-------

The runs below are the settling deck run by hand at tt with the fit values
above and the filter of CR-2 (schematic).

============================  ==================  =====================
Deck and pump                 Error at 1.2 us     Largest of last 16
============================  ==================  =====================
fixed start, first pump       +20.4 ps, rising    20.4 ps
fixed start, resized pump     -2.5 ps, falling    4.5 ps
============================  ==================  =====================

With the resized pump the error passes through an undershoot of -146 ps at
0.16 us and is -10 ps at 0.83 us.
