Correction sign with the varactors on vctrl
===========================================

The ten-cycle run reads the sign of the correction from the net charge that enters the filter in each reference cycle. That charge was taken as the sum of C times V on hold, in and vctrl. Once the filter lost its own C3 and the oscillator's 1.72 pF of varactor wells became the capacitance on vctrl, the bench gave ``correction_sign = -1`` at tt (loop bench, schematic). vctrl carries 36 mV peak to peak of the 4 GHz tank signal through the varactors, and 1.72 pF times that ripple, sampled once a cycle, is up to 60 fC, where a 100 ps error at 204 uA gives 20 fC. The loop itself corrected in the right direction, as the steady rise of hold showed.

The charge is now C1 times v(hold) plus C2 times v(in) plus the time integral of the current through R3, with C1, C2 and R3 as measured at the corner. The integral averages the ripple away. On the same tt run this gives 22.2, 18.1 and 13.2 fC for errors of 102, 83 and 60 ps and the opposite sign once the error turns negative, so the sign is 1.
