Matched switch cells of the pump
================================

The pump steers both of its currents with the same nfet cell at the same node.
Each cell is a tail of code-weighted sinks and a pair of nfet switches, one to
out and one to dump. The dn cell conducts to out while dn is high. The up cell
conducts to out while up is low, and there it cancels the up sources, which
feed out all the time. An up pulse therefore turns the up cell away from out,
and out receives the up sources' current.

==============  ==================================================================
Part            Role
==============  ==================================================================
up sources      pfet units on ibias plus a trimmed quarter on trim, into out
dump sources    copies of the up sources into dump, for the dn cell's idle current
up cell         nfet tail and switches, to out while up is low
dn cell         the same cell, to out while dn is high
replica         half a unit of sources and of the up cell, at a node held at out
trim amplifier  sets trim so that the replica's source and sink currents agree
dump trim       sets the dump sources' trim so that dump sits at out in DC
follower        the replica amplifier, which holds dump at out during pulses
==============  ==================================================================

At zero phase error the up cell turns away from out exactly as the dn cell
turns towards it. Both cells see the same gate pair (up and upb against dn and
dnb), the same common-node dip and the same drain voltages, so the two
currents at out sum to a constant through the edge, whatever the edges look
like. The switch thresholds no longer decide the offset. The held up and down
currents are equal at every output voltage, because the trim amplifier makes a
unit of the up sources source exactly what a unit of the sinks draws, and the
dn cell is made of the same sinks.

The PFD gives ref and fb the same clock load. A copy of the pwin flag
flip-flop is clocked by fb, so each input clocks three flip-flops.

Normal operation
----------------

The trim amplifier is a single stage with about 1 uA of tail and a 5 pF
capacitor on trim. It is slow on purpose, since the replica node is a high
impedance and forms the loop's second pole. Its operating point is set by the
replica alone, which sees no pulses, so the trim follows the control voltage
and not the phase error. In a pump bench run of 96 ns trim moves by less than
0.1 mV. The dump trim amplifier is the same stage with a 1.8 pF capacitor. It
only removes the follower's offset, which was up to 18 mV at 0.45 V.

Every scaled device of the sources, the cells and the replica is a multiple
(``m`` and ``mult``) of the replica's own device. An unused unit is a stack of
off devices in both cells and in the sources, with its gates held off, so it
leaks almost nothing into out.

Cause of the earlier offset
---------------------------

The earlier pump steered its up current with pfets from a pfet source node and
its down current with nfets from an nfet sink node. The two switch types
conduct at different points of their gate edges, so at zero phase error the
up switch conducted 46 to 60 ps longer than the down switch, and a current
surge from the filter into the floating sink node nearly cancelled it. The
cancellation moved with the corner, the control voltage and the temperature
(see "Static phase offset of the pump", section "Offset over corners"). In the
PFD, ref clocked three flip-flops and fb two.

Attempts
--------

Each step was first run by hand with the pump bench's own decks (held sweep,
and the locked deck with code 4, 1.8 pF of control input and fb at zero
offset, schematic) on the working tree before commit 5067171. The table gives
the held idle current at out and the net charge into the filter over a cycle
at zero error. About 0.2 fC of charge is 1 ps of offset.

====  =============================================  =========================  =====================================
Step  Change                                         Held idle current          Charge at zero error (fC)
====  =============================================  =========================  =====================================
1     nfet cells, code switches between the common   -0.19 to -0.69 uA at tt    not run
      node and the tails, up sources trimmed to the
      replica
2     code switches below the tails                  -2.1 to -2.6 uA at tt      not run
3     every switch in 1 um fingers, reference        within 17 nA at tt,        tt 1.08 at 0.85 V and 7.29 at 0.45 V,
      diodes degenerated like the units              0.5 to 1.3 V               ss_hot 12.2, ff_cold -7.0 at 0.85 V
4     code switches back above the tails, unused     +1.1 uA at ff_cold,        ff_cold 10.8 at 0.85 V
      tails held off at the gate, dump trim          -0.65 uA at ss_hot
5     every scaled device a multiple of the          within 47 nA at all three  tt 1.31, ss_hot 1.67, ff_cold 1.64
      replica's                                      corners, 0.5 to 1.3 V      at 0.85 V, -0.2 to 1.8 at 0.45 and
                                                                                1.25 V
6     switches halved to 0.5 um fingers              as step 5                  tt 1.01, ss_hot 1.46, ff_cold 1.29
                                                                                at 0.85 V
7     tail gate pass devices 4 um wide               as step 5                  tt 0.88, ss_hot 1.25, ff_cold 1.13
                                                                                at 0.85 V, ss_hot 0.80 at 0.45 V
8     unused source units held off at their gates    +7 nA at 0.9 V and -45 nA  not run by hand
                                                     at 0.46 V, ss_hot
====  =============================================  =========================  =====================================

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
same decks), so the PFD is not its cause.

The pump bench on commit 5067171 (step 7) gave -4.00 ps at the lock point,
+1.01 ps at 0.45 V and -3.36 ps at 1.25 V at ff_cold, and -6.46, -5.92 and
-6.09 ps at ss_hot. At ss_hot the idle current at out was +47 nA, which the
code switches of the unused source units leaked through their source units,
whose gates were on. Step 8 switches those gates to vdd as the sinks' gates
are switched to vss, and it was kept.

Results
-------

The pump testbench at each corner (``signoff sim`` of the pump bench on
commit 5067171, schematic). The offsets are the phase errors of zero net charge
with the oscillator's band, lock point, gain and control capacitance fitted at
that corner. The floor currents are held at 0.30 V.

=========================  ========  ========  ========  ========
Figure                     tt        ss_hot    ff_cold   ss_cold
=========================  ========  ========  ========  ========
static_offset_low_ps       +0.17     -1.57     +1.01     +2.27
static_offset_ps           -4.42     -5.49     -4.00     -4.52
static_offset_high_ps      -4.20     -5.13     -3.36     -3.66
v_lock_v                   0.937     0.895     0.879     0.777
spur_dbc                   -70.3     -69.4     -70.3     -75.4
icp_up_ua                  201.3     168.4     240.2     176.9
icp_dn_ua                  201.3     168.4     240.2     176.9
icp_up_low_ua              194.8     163.2     231.6     173.2
icp_dn_low_ua              194.9     163.3     231.8     173.3
icp_up_floor_ua            187.7     152.9     224.5     168.0
icp_dn_floor_ua            188.5     154.8     225.3     168.8
leakage_na                 +1.3      +7.1      +4.7      -14.8
leakage_low_na             -43.5     -53.0     -71.4     -83.9
charge_slope_ratio         1.15      1.16      1.24      0.97
commit                     6ad890b   1c44d44   5067171   6ad890b
=========================  ========  ========  ========  ========

ss_cold is the crossing of ss, -40 C and 1.71 V with the resistors and
capacitors high, run with the crossings configuration outside CI. The
earlier pump gave -22.6 ps there.

ss_hot and ff_cold on 1c44d44 and 5067171 differ from tt's commit only in
the bench's charge_slope_ratio figure and, for ff_cold, in step 8, which
changes the leakage of unused units only. The ff_cold charge slope was taken
from the same run's two probe decks.

The other crossings were run one at a time with the same configuration on
commit d34bbf6, whose pump is that of 1c44d44.

=====================  ========  ========  ========  ========  ========  ===========
Crossing               low       lock      high      spur      v_lock    leakage
                       (ps)      (ps)      (ps)      (dBc)     (V)       low/lock
=====================  ========  ========  ========  ========  ========  ===========
ff_hot_low             +17.07    -10.37    -6.33     -70.5     0.845     -367/+207 nA
ss_passives_low        -6.20     -8.50     -7.01     -67.7     0.791     -145/+7 nA
ff_passives_high       no value  no value  no value  no value  no value  no value
=====================  ========  ========  ========  ========  ========  ===========

ff_hot_low is ff, 125 C and 1.71 V with the resistors and capacitors low,
ss_passives_low is ss, 125 C and 1.71 V with them low, and ff_passives_high
is ff, -40 C and 1.89 V with them high. At ff_hot_low the idle current at out
is -367 nA at 0.45 V and +207 nA at the lock point, so leakage sets the offset
there, and the low end's +17.1 ps is outside the 15 ps that the row gives the
lock point. Its source was not found in the time of this work. The bench
gave no figures at ff_passives_high, because the oscillator fit stopped
before the pump was simulated (ngspice reported "out of range for cosh" in
the tuning deck of band 3 at 0.85 V).

Every lock point offset is within the 15 ps of the row pump_static_offset.
The aim of 5 ps over the window is met at tt, ff_cold and ss_cold, missed at
ss_hot by 0.49 ps at the lock point and 0.13 ps at 1.25 V, and missed at
ff_hot_low and ss_passives_low, whose best figures are in the table above. The remaining offset is
the charge of the two common nodes' dips, about 1 fC a cycle, which the two
cells take from out and dump unequally.

At zero phase error the pump's output current is a pair of short spikes at
each edge, not a pulse of Icp. At ff_cold (pump bench deck at zero offset)
it rose to +172 uA at 284 ps after the reference edge and fell to -113 uA
80 ps later, and the net charge was 1.2 fC a cycle. At ss_hot the spikes were
+119 and -44 uA. The charge from zero to 30 ps of error was 0.97 to 1.24
times the held current times the error (charge_slope_ratio), and at 0.45 V
0.76 to 0.79 times (ss_hot and ff_cold probe decks). Near lock the pump
therefore delivers close to its DC current times the error. The curve over
the whole range of errors is measured by the PFD and pump pulse bench.

Other codes
-----------

The replica copied the cell's steering switch at an eighth, its share of
code 4, so it was exact at code 4 only. At another code the cell's switch
carries a different current than the replica's switch scaled by the code,
and the idle current at out is no longer zero. The pump deck of the fit
(every code held at 0.45, 0.85 and 1.25 V, tt, schematic, on commit d34bbf6)
gave these idle currents.

========  ==================  ==================  ==================
Code      at 0.45 V           at 0.85 V           at 1.25 V
========  ==================  ==================  ==================
1         -408 nA             -434 nA             -395 nA
3         -448 nA             -410 nA             -379 nA
4         -44 nA              +2 nA               +1 nA
5         +676 nA             +674 nA             +624 nA
8         +5.1 uA             +4.3 uA             +4.0 uA
========  ==================  ==================  ==================

At code 5 the 674 nA puts the static offset near -22 ps. A steering pair for
each unit makes the replica exact at every code (idle within 11 nA a unit at
0.45 V and 0.4 nA a unit at 0.85 V, same deck), but it raised the charge at
zero error at tt and 0.85 V from 0.88 to 2.45 fC, because the switches of the
unused units also turn at every edge and exchange their channel charge with
out. It was not kept. The pump now has a switch pair for each code bit, with
the unused bits' switch gates held off, and the note "Pump at every code"
gives that design and its offset at every code.

What was not run
----------------

The PFD and pump pulse bench, which measures the charge per cycle against the
phase error, is not part of this work. The loop bench and the random mismatch
of the new cells were not run. The pfd_cp bench ran at tt only (code 5, so
its mismatch_pct of 0.54 is the code 5 idle current above). It gave a current
of 0.755 mA for the PFD and pump, 1.36 mW at 1.8 V, and a reset overlap of
320 ps against 247 ps with the earlier pump, which was not looked into.
