Bias feed resistors
===================

The oscillator's periphery feeds its AC-coupled nodes from bias lines through
resistors of 15 to 74 kohm: the varactor gates (qvco_core), the bank's switch
nodes (cap_bank), the buffers' taps and self-biased inverters (cml2cmos), the
divider's and its dummy's clock taps (cml_div2, cml_div2_dummy) and the order
detector's clock and data taps (qorder). They were xhigh_po strips of 2 to
10 um, the shortest that give these values.

The kit models the xhigh_po body as a resistor whose value is an expression of
its own voltage and of the substrate's, so ngspice evaluates that expression
at every iteration of every time point. An oscillator deck holds 75 such
feeds. On a 5 ns run of band 4 at tt, two runs side by side with ngspice on one
thread as the benches set it, the transient took 18.0 s with the xhigh_po
feeds and 10.1 s with high_po strips of equal resistance, over the same 1161
time points; loading the devices took 13.6 s and 7.4 s of it.

The feeds carry no DC current, apart from the bank's pairs, which divide the
decoder's level in half, so neither the xhigh_po's voltage coefficient nor the
difference in temperature coefficient reaches a bias. They are now
sky130_fd_pr__res_high_po_0p35 strips of the same resistance at tt and 27 C,
0.1 V across (operating point of the kit's models):

.. list-table::
   :header-rows: 1

   * - xhigh_po length
     - Resistance
     - high_po length
   * - 2 um
     - 14.5 kohm
     - 13.6 um
   * - 4 um
     - 29.3 kohm
     - 28.5 um
   * - 10 um
     - 73.5 kohm
     - 73 um

The order detector's reference resistor and its data bias resistor carry the
detector's DC currents, whose temperature behaviour the design note on the
order detector's reference current sets, so they stay xhigh_po.

The longer strips add their parasitic capacitance to the tank side of each
feed. The vco bench at tt moved by -2.0 MHz at fmin (3.5911 GHz) and by
-9.5 MHz at fmax (4.3631 GHz), band overlap 204.3 MHz against 203.8 MHz, and
the quad bench at tt gave -0.165 deg against -0.163 deg, duty 47.9 %
(schematic). The same vco bench took 4.73 CPU minutes against 8.74 with the
xhigh_po feeds, the two run side by side on 20e9118 and on its change.

With the new feeds, the operating point before the transient of the quad run
of ss_hot sample 1 met a trial step in gmin stepping on which a varactor's
expression left its range (``Error: -31235 out of range for cosh``); ngspice
retried the step and the stepping completed. The benches failed every run
whose log holds an error, so the sample gave no figure. A range error inside
gmin stepping that completes is now read as the failed trial step it is, and
any other error, or one where the stepping does not complete, still fails the
run (``spice.failure``).

The mismatch samples draw the kit's random terms in the order of the netlist's
devices, so new device types in the periphery give each seed other draws. In
the whole run on eb954ce the largest quarter error over the eight samples was
3.00 deg at tt, 3.13 at ss_hot and 2.32 at ff_cold, against 4.63, 4.55 and
4.59 on da7261b, and ss_hot sample 1 gave its figures. The buffers were not
changed; whether the fall comes from the new draws alone or also from the
feeds' own mismatch was not checked.
