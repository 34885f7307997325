Reach of a band across temperature
==================================

Band search picks a band at one temperature, and the loop must then hold
4.0 GHz inside the control window while the temperature moves to the other end
of -40 to 125 C. The drift part of the oscillator bench (VCO_PART=drift)
prints the least reach over all bands as reach_low_mhz and reach_high_mhz,
from runs at -40 and 125 C at the corner's process and supply.
reach_high_mhz is the frequency at 125 C and vctrl 1.25 V less the frequency
at -40 C and vmid, which is what a band searched cold has left when it is
warmed. reach_low_mhz is the frequency at 125 C and vmid less that at -40 C and
0.45 V, for a band searched hot and cooled. The drift is therefore measured,
not budgeted, and lock after the drift needs each figure to exceed half a band
step plus one count of band search (about 50 MHz with 256-cycle counts). The
bench fails if a band's vmid frequency rises with temperature, because the
other ends would then be the ones that count.

Warming from -40 to 125 C lowers the vmid frequency by far more than the
69 MHz that the plan takes from the coil's Q alone. The drift grows with Kvco
from band 0 to band 7, which points at the varactor. The tank amplitude halves
over the range (1.13 V to 0.59 V differential peak in band 3 at vmid, ss_hot),
and the varactor's large-signal capacitance follows the amplitude.

The table gives the figures with every change of this round in place
(schematic). At ss_hot they come from the bench's own runs, the 125 C side
from its sweep and the -40 C side from its drift runs, taken through the
bench's reach function. At tt only bands 0 and 7 were run at both ends, with
the bench's deck outside signoff, so the tt figures are the lesser of those
two bands. ff_cold was not run.

====== =============== ========== ================ =================
Corner Drift at vmid   Reach, one Drift-counted    Drift-counted
       (MHz)           temp (MHz) below (MHz)      above (MHz)
====== =============== ========== ================ =================
tt     93 to 116       124 to 186 31.2             31.9
ss_hot 101 to 145      103 to 164 12.6             2.1
====== =============== ========== ================ =================

Neither the plan's 150 MHz nor the 50 MHz that lock needs is reached, and
512-cycle last counts (8 MHz) would not close the gap. The varactor change
described in "Kvco spread over the control window" raised the reach within one
temperature only slightly, because the outer steps now sit partly outside the
window. Reaching 50 MHz with the drift counted needs either about 1.5 times
the present Kvco at the window's ends, which would take Kvco at ff_cold past
the 640 MHz/V that pump code 4 allows and add varactor loss where the ss_hot
amplitude has little margin, or less drift. Varactor gate biases that fall with temperature now give
the less drift (see "Varactor gate biases that fall with temperature"), and
the figures above are those from before that change. A tail current that holds the amplitude over
temperature was tried on hand-scaled runs and makes the drift larger (see
"Tail current over temperature").
