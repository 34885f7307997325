Start of the ten-cycle run
==========================

The loop bench's ten-cycle run puts the whole macro on transistors in lock,
with the reference placed 150 ps ahead of the first fb edge that a probe run
found, and reads lock_ratio, lock_sign and power from it. In the whole CI run
on commit b6a0954 it gave a correction sign of -1 at tt, so the locked row
lock_sign was missed there. The same sign had been found at the crossing
ff_passives_high on the earlier circuits (see "Crossings of the
specification's ranges").

At tt the phase error ran from -225 ps at the first reference edge to +33 ps
and back to +21 ps over the ten cycles. The first counted cycle carried
+64.3 fC into the filter while fb was 103 ps early, and the third +2.0 fC
while fb was 14.7 ps early. vctrl stood at 0.628 V at the first mid-cycle,
against the 0.760 V that the run starts from.

Cause
-----

The run starts from an operating point in which the divider is held in reset
and fb is high. The PFD's dn flip-flop settles set there, so dn pumps from
t = 0 until the reset that follows the first reference edge. In a rerun of
the first 26 ns of the ff_passives_high deck with up and dn saved (ngspice by
hand, outside signoff), dn was high from 0 to 5.13 ns and pulled cp_out down
by 0.2 V and vctrl by 0.13 V. The first cycles then carry the recovery from a
pulse that a running loop never makes, and the sign check reads it.

Fix
---

The deck now sets both flip-flops of the PFD cleared at t = 0, through
initial conditions on the master and slave nodes of the kit's
sky130_fd_sc_hd__dfrtp_1. The same first 10 ns at ff_passives_high, rerun by
hand with those conditions, kept up and dn low until the first reference
edge, and cp_out moved by less than 50 mV.

Result
------

The whole CI run on commit b351e0d, with the detector cleared at the start,
gave a correction sign of 1 at tt and -1 at ss_hot and ff_cold. The runs now
start as intended, and the error falls steadily over the ten cycles. The one
cycle that fails at each corner comes just after the error crosses zero, at
ss_hot with +4.0 fC while fb is 12.0 ps early and at ff_cold with +4.3 fC
while fb is 16.4 ps early. The cause was the loop's own static offset, which
the note "Static offset of the whole loop" describes with the attempts to mend it.
