Reference placement in the ten-cycle run
========================================

The first ten-cycle run on transistors placed the reference's first edge 150 ps before the second fb edge of the probe run. The divider chain, released from reset at 3 ns, gives its first fb edge 0.8 ns later, and that edge is a true count (the next one follows 7.99 ns after it at tt). The PFD therefore saw fb 8 ns before any reference edge and held dn for 8 ns. The pump pulled the filter input from 0.94 to 0.32 V, the oscillator fell 20 MHz below 4.0 GHz, and the phase error grew from 165 ps to 1.15 ns over the ten cycles.

The reference is now placed against the first fb edge of the probe run, 150 ps ahead of it. The probe run checks that the first fb period is within 5 % of 8 ns, so a reset glitch cannot be taken for that edge.
