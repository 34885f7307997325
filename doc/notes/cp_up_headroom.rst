Pump current over corners
=========================

The up sources, code switches and steering switch share the 0.46 V between
vctrl = 1.25 V and a 1.71 V supply at ss_hot. Three changes were needed before
the held up and down currents stayed within 4 % of their value at vmid over
0.45 to 1.25 V at every corner.

- The standard ``pfet_01v8`` was tried first for the bias diode. At 25 uA in
  10 um by 1 um its gate sat 1.27 V below vdd, which leaves the bias cell's
  sink almost no room. Every mirror PMOS is now ``pfet_01v8_lvt``, and ibias
  sits near 1.08 V at tt and 0.82 V at ss and -40 C.
- With 4 um by 1 um fingers the up current fell from 242 uA at vmid to 204 uA
  at vctrl = 1.25 V at ss_hot (schematic, DC sweep of the pump with out held,
  run by hand). The fingers are now 16 um by 2 um.
- With ``pfet_01v8_lvt`` code switches, the sources of the unused bits leaked
  32 uA into the up path at ff, 125 C and 1.71 V, and the up current rose to
  273 uA. The code switches are now standard ``pfet_01v8``, and the leakage is
  2 uA there. In the same run at ss, -40 C and 1.71 V the down current was
  195 uA, because the NMOS enable switch in the reference branch nearly turned
  off. It is now a transmission gate.

The pfd_cp testbench gives ``compliance_error_pct`` of 3.2 at tt, 3.3 at
ss_hot, 3.7 at ff_cold, 2.5 at ss with -40 C and 3.8 at ff with 125 C and
1.71 V (schematic). The last two are crossings of the specification's ranges
that are not corners of the limits, run with a private configuration.
