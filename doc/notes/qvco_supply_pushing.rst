Supply pushing of the oscillator
================================

The oscillator's frequency moves with its supply by about as much as with
vctrl, because the tanks sit at vdd through the coils while vctrl is referred
to ground. The loop corrects this below its bandwidth, but above it supply
noise and tones reach the output directly, so the integrator needs the pushing
to size the oscillator's regulator.

The first measurement set both supplies and the logic levels 20 mV below and
above vdd in two runs, each from its own operating point, and read both over
the same 20 cycles. At ss_hot it gave +38 MHz/V. At a new operating point the
bias cell's varactor biases, which follow vdd, move with the supply and nearly
cancel the tanks' own pushing. The bias lines are filtered near 160 kHz into
capacitors to ground, so above that corner the filtered nodes hold and the
tanks' pushing stands alone. The bench therefore steps the supplies within one
run and reads the frequency before and after the step while the filters hold.

The step came at 10 ns first. At ff_cold the frequency was still drifting down
by about 0.25 MHz/ns from the start-up, and after the step it settled with a
time constant of about 2 ns, so the reading 10 ns after the step took part of
the start-up drift with it. The step now comes at 16 ns and the run ends at
30 ns. Each 4 ns window is refused when its two halves differ by more than
3 % of the step.

=========================================== ========== ========== ==========
Method                                      tt         ss_hot     ff_cold
=========================================== ========== ========== ==========
two runs, each from its own operating point            +38
one run, step at 10 ns, read 10 ns later               -219       -312
one run, step at 16 ns, read 14 ns later    -246       -213       -281
=========================================== ========== ========== ==========

Figures in MHz/V, from the schematic. The last row comes from
``signoff sim signoff/bloquad.toml vco --corner CORNER`` on commit 432e78d,
at the lock point that the bench takes from its range runs (band 5 at
0.772 V at tt, band 5 at 0.929 V at ss_hot, band 4 at 0.877 V at ff_cold).
The window halves there differed by 0.11, 0.13 and 0.18 MHz against steps of
9.8, 8.5 and 11.2 MHz. The earlier rows come from the same bench on the
working copy before that commit. The step method is kept, and the README's
section on the supply turns its figures into the largest supply noise and
tone that the jitter and spur rows allow.
