Settling in the divider testbench
=================================

The testbench decides that a point divides correctly when the cml2cmos output
runs at half the input frequency within 0.2 % over its last 16 cycles. With the
run limited to 56 input cycles, the measured frequency was low or high by up to
0.46 % at 6.2 GHz although every edge was present (schematic, ss_hot). The
error grew with input frequency because the run became shorter in time while the
slow nodes kept their time constants. These nodes are the bias of the
ac-coupled gates (about 25 kohm against 133 fF and 300 fF) and, at that time, the
60 kohm feedback resistor of the buffer's self-biased inverter. Their drift moves
the output edges by a few picoseconds over the measured window.

The feedback resistor was reduced to about 15 kohm and every run now starts
with 8 ns of settling before its 48 input cycles. The remaining error is below
0.08 % at every point from 2.6 to 6.2 GHz (schematic, ss_hot, the first TSPC
stage as load).

ngspice can write the stop time twice at the end of a transient, which the
measurement rejects as a time axis that does not rise. The deck resamples the
saved vectors onto the transient step with ``linearize`` before writing them.

With two runs at a time in one folder, a run sometimes started while the other
rewrote the folder's ``.spiceinit``. That run then read none of its settings and
wrote its table without vector names, which the measurement rejects (seen once
in 21 runs at ss_hot). The testbench now gives each of its two workers its own
folder and runs that worker's decks one after another.
