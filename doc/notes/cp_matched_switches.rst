Matched switch cells of the pump
================================

The pump steers both of its currents with the same nfet cell at the same node.
Each cell is a tail of code-weighted sinks and a pair of nfet switches, one to
out and one to dump. The dn cell conducts to out while dn is high. The up cell
conducts to out while up is low, and there it cancels the up sources, which
feed out all the time. An up pulse therefore turns the up cell away from out,
and out receives the up sources' current.

=============  ==============================================  ============================  =====================================
Step   Change                                          Held idle current             Charge at zero error (fC)
=====  ==============================================  ============================  =====================================
1      nfet cells, code switches between the common    -0.19 to -0.69 uA at tt       not run
       node and the tails, up sources trimmed to the
       replica
2      code switches below the tails                   -2.1 to -2.6 uA at tt         not run
3      every switch in 1 um fingers, reference         within 17 nA at tt,           tt 1.08 at 0.85 V and 7.29 at 0.45 V,
       diodes degenerated like the units               0.5 to 1.3 V                  ss_hot 12.2, ff_cold -7.0 at 0.85 V
4      code switches back above the tails, unused      +1.1 uA at ff_cold,           ff_cold 10.8 at 0.85 V
       tails held off at the gate, dump trim           -0.65 uA at ss_hot
5      every scaled device a multiple of the           within 47 nA at all three     tt 1.31, ss_hot 1.67, ff_cold 1.64
       replica's                                       corners, 0.5 to 1.3 V         at 0.85 V, -0.2 to 1.8 at 0.45 and
                                                                                     1.25 V
6      switches halved to 0.5 um fingers               as step 5                     tt 1.01, ss_hot 1.46, ff_cold 1.29
                                                                                     at 0.85 V
7      tail gate pass devices 4 um wide                as step 5                     tt 0.88, ss_hot 1.25, ff_cold 1.13
                                                                                     at 0.85 V, ss_hot 0.80 at 0.45 V
=====  ==============================================  ============================  =====================================

In step 1 the code switches of the unused units leaked from out into the
cell, because their tails stayed on. In step 2 the replica's single 1 um switch
dropped 12 mV more than the cell's 4 um fingers, which left a constant current
at out. Step 3 showed the follower's offset: dump sat 18 mV above out at
0.45 V, and each cell's common node, which carried the drains of every tail
(about 0.3 pF), moved by that much at each edge. With the code switches above
the tails again only their small drains sit on the common node, the gate
switching keeps an unused tail from leaking through them, and the dump trim
holds dump within 0.5 mV of out. Step 4 left a constant current at out,
because a multi-finger kit device does not scale exactly to a single one (the
cell's sink differed from eight replica sinks by 0.7 % at ff_cold). In step 6
the remaining charge fell by less than a third, so the switches' channel
charge is a minor term. In step 7 the sink gates follow nbias within the
cycle. Before it they drifted 0.1 mV above nbias over the run, kicked by the
common node's dips through the tails' gate-drain capacitance, which is about
0.2 uA at out.

The remaining charge of about 1 fC a cycle comes from the two cells' common
nodes, which dip by about 0.16 V at each edge. The PFD's up and dn pulses
differ by less than 0.5 ps at the crossing of each gate pair (ff_cold and tt,
same decks), so the PFD is not its cause. Step 7 was kept.

Results
-------

The pump testbench at each corner (``signoff sim`` of the pump bench on
commit 5067171, schematic). The offsets are the phase errors of zero net charge
with the oscillator's band, lock point, gain and control capacitance fitted at
that corner. The floor currents are held at 0.30 V.

RESULTS_TABLE

What was not run
----------------

The PFD and pump pulse bench, which measures the charge per cycle against the
phase error, is not part of this work. The loop bench, the pfd_cp bench at
every corner and the random mismatch of the new cells were not run here.
