Lock-window delay cells
=======================

The lock window samples ``up_q`` a fixed delay after ref and ``dn_q`` the same
delay after fb. The first version built the delay from four
``sky130_fd_sc_hd__dlygate4sd3_1`` and one ``dlygate4sd1_1``. It set pwin at
1.0 ns at tt but at 0.48 ns at ss_hot, although a slow corner should lengthen
the window (schematic, pfd_cp testbench).

``dlygate4sd3_1`` contains an nfet_01v8 of 0.42 um by 0.5 um. At ss and 125 C
its model fails the BSIM4 parameter check (``Pclm`` and ``Dsub`` negative),
and ngspice stops with a fatal error unless ``ng_nomodcheck`` is set. The
testbenches set it, so the cell simulated with an invalid model and no
message.

The delay now uses ``clkdlybuf4s50_1``, whose devices pass the check at every
corner. The smallest error that sets pwin is 1.00 ns at tt, 1.24 ns at ss_hot
and 0.76 ns at ff_cold (schematic, pfd_cp testbench at each corner).
