Control input as the ripple capacitor
======================================

The first filter placed 0.4 pF of MIM on vctrl behind R3 = 5.3 kohm, on an
estimate of 0.2 pF for the oscillator's control input. The varactor wells of
the two cores put 1.5 to 2.2 pF on vctrl instead (AC at the operating point,
oscillator bench decks). With that load the ripple pole fell from about 50 MHz
to 13 MHz and the phase margin to 46 to 50 degrees at every corner. The
settling run carried the same 0.2 pF estimate, so its lock figures did not
show the loss.

The measured control capacitance now forms C3 by itself. xc3 is removed, R3
is 1.1 kohm and C2 is 1.2 pF, and R1 and C1 are unchanged. The pump
testbench measured 1.65, 1.72 and 2.53 pF at tt, ss_hot and ff_cold on the
current oscillator, so the ripple pole lies between about 57 and 88 MHz. The values
below come from operating-point and AC runs of the parts alone at tt
(schematic).

======  ===============================  ===========
Part    Device                           Value at tt
======  ===============================  ===========
R1      res_high_po_0p35, l = 6.068 um   7.00 kohm
C1      six cap_mim_m3_1, 70.5 um square 59.9 pF
C2      cap_mim_m3_1, 24.3 um square     1.196 pF
R3      res_high_po_0p69, l = 1.22 um    1.10 kohm
C3      oscillator control input         1.5 to 2.6 pF
======  ===============================  ===========

R3 uses the 0.69 um poly because the 0.35 um poly would need a body shorter
than 0.5 um for 1.1 kohm, where its end resistance dominates.

The preset switches are unchanged. With the filter's three nodes started at
either end of the window, 2.5 pF on vctrl and vmid from the bias cell, every
node was within 10 mV of vmid 0.175 us (from 0.45 V) and 0.296 us (from
1.25 V) after preset rose at ss_hot, and 0.041 and 0.132 us at ff_cold
(schematic, decks run by hand). vctrl and the pump node follow the hold node
within a few nanoseconds, so the large switch on C1 sets the time, as
*vmid settling into the filter preset* describes.

With these values and pump code 4 (200 uA), the phase-domain model (the
loop equations of the model package, the R and C above and nominal Kvco)
gives 2.85 MHz and 60.6 degrees for Kvco = 457 MHz/V and C3 = 1.83 pF, and
3.79 MHz and 56.2 degrees for 640 MHz/V. These are model figures from fixed
inputs, not from a corner's fitted oscillator. The bandwidth and phase margin
rows take the model bench's figures.
