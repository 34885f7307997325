Start-up margin of the core
===========================

Each tank node of the S-QVCO sits at vdd, and so do the gates of the switch and
coupling pairs. The switch therefore has a drain-source voltage equal to its own
gate-source voltage less that of the coupling transistor, and it is in
saturation only when the coupling transistor's gate-source voltage is below the
switch's threshold. With both pairs of the standard threshold and equal widths
(32 um), the switch sat in deep triode (drain-source 0.13 V), its
transconductance reached the tank only through the ratio of the coupling
transconductance to the switch's output conductance, and the oscillator did not
start in any band (schematic, tt).

A coupling pair three times wider (96 um) started at tt, but at ss_hot band 0
stayed at rest. An AC analysis of the I tank with the Q tank grounded showed a
passive differential loss of 255 ohm at 3.72 GHz, mostly the coil at Q = 7, and
a core conductance of only -2.2 mS against the 3.9 mS needed.

The coupling pair is now ``sky130_fd_pr__nfet_01v8_lvt``, 160 um wide. Its lower
threshold offsets its body effect (source near 0.9 V), which keeps the switch
near the edge of saturation, and the switch grew to 48 um for a smaller
overdrive. At the ss_hot operating point the switch transconductance is
10.9 mS and the branch transconductance seen by the tank is about 10 mS
(earlier 4.7 mS). In the vco testbench at ss_hot, with the bias cell and the
real tank loads, band 0 at vctrl = 0.45 V now settles at 0.44 V differential
peak, the lowest amplitude of the sweep (schematic).
