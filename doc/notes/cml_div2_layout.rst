Drawn divider
=============

cml_div2 is drawn by ``layout/cml_div2.py``, a klayout.db script that ``make
layout`` runs to write ``build/gds/cml_div2.gds``. The devices are drawn from
the kit's layers, because the kit's KLayout generators need gdsfactory. Their
head and pad dimensions follow the kit's Magic generators. The cell is 66.8 by
58.8 um (3927.2 um2), most of it the two 300 fF capacitors and the 29 kohm
feed resistors at the sides.

Floorplan
---------

The rows run from the tail mirror at the bottom to the bias copy at the top.

* Tail mirror. Two strips of 28 fingers (2 / 0.35 um), the lower in the drain
  order master, slave, slave, master and the upper in the reverse order, so
  each tail is common-centroid in both directions. Each strip ends in a shorted
  dummy at both sides. The reference is one finger of the same size with its
  own shorted dummy.
* Clock pairs. The master's pair left of the centre and the slave's mirrored
  right, each interdigitated track, hold, hold, track (four 3 um lvt fingers a
  device) with dummy poly at both ends.
* Latches. The data pairs (four 1.5 um fingers a device) sit at the centre,
  the hold pairs (four 2 um fingers) outside them, each interdigitated in the
  same order as the clock pairs, and the reset pair at the far left on the
  master's nodes.
* Loads. Twelve high_po strips side by side, the master's six left of the
  centre and the slave's six mirrored right, p and n alternating.
* Bias copy. The two pfets, two 1 um fingers each, in one n-well with its tap.

Every source and drain goes down in met1 to a met2 track of the channel below
its row, and every gate up to a track of the channel above. A channel holds one
track a net, and one met3 riser a net joins a net's tracks across the rows.
The risers are mirrored about the centre, the master's nets left and the
slave's right, and the two clock tracks, each from its capacitor to the far
clock strip, are of equal length. Each nfet strip ends in a substrate tap on
vss.

The ports are labelled in the top cell on the metal they reach:

========= ==================================
Port      Label
========= ==================================
clk_p     met4, top plate of the left capacitor
clk_n     met4, top plate of the right capacitor
out_p     met2, load channel
out_n     met2, load channel
ibias     met2, above the bias copy
vb_tap    met2, at the feed resistors' lower ends
rst       met2, latch gate channel
vdd       met2, load supply channel
vss       met2, lowest channel
========= ==================================

Extracted against schematic
---------------------------

``signoff run signoff/cml_div2.toml`` ends SIGNOFF PASS on commit 165642c,
whose script is that of e58da36. It finds no DRC error, matches 35 devices and
9 ports, extracts 204.1 fF of wiring capacitance, and the divider bench divides
up to the sweep's end of 6.2 GHz at all three corners.

The divider bench sweeps 2.6 to 6.2 GHz, and every version divides over the
whole sweep at every corner. To see how far each version reaches, a copy of the
bench with its sweep widened to 4.0 to 12.0 GHz in 0.4 GHz steps was run with
``signoff sim`` through a configuration copy that is not committed. The
differential input capacitance was read from a small-signal deck at 4 GHz with
both clock inputs at vdd, run the same way at tt. Both are measurements outside
the configurations, and 12 GHz is the end of the widened sweep.

================================ ============== ============== ==============
Figure                           Schematic      Schematic in   Extracted
                                 before layout  drawn fingers  layout
================================ ============== ============== ==============
highest frequency, tt (GHz)      12             12             8.8
highest frequency, ss_hot (GHz)  10.4           10.4           6.8
highest frequency, ff_cold (GHz) 12             12             11.2
current at 4 GHz, tt (mA)        1.604          1.362          1.360
current at 4 GHz, ss_hot (mA)    1.487          1.272          1.268
current at 4 GHz, ff_cold (mA)   1.700          1.478          1.476
input capacitance, tt (fF)       16.8           15.4           21.1
================================ ============== ============== ==============

The schematic before layout had single wide devices and 20 fF of estimated wire
load (commit 745df03). The schematic in drawn fingers (commit e58da36) has no
wire load. The extracted layout is the configuration's netlist on e58da36.

The highest frequency falls by a third at ss_hot because the latch nodes
carry about 21 fF of wiring each, against the 3 fF estimated, 7.8 fF of it the
coupling between m_p and m_n. The clock input gains about 5 fF over the
schematic in drawn fingers from the tap wires and the clock tracks. The margin
against the 4.8 GHz row is still 2.0 GHz at ss_hot.

Tail current
------------

The first drawn version (commit 86835a9) drew 1.45 mA at tt in the divider
bench against the schematic's 1.60 mA (the divider bench on 86835a9, and the
widened copy on the schematic of 745df03). The kit bins its models by finger
width, and the schematic's 56 um tail devices do not carry the same current as
the 28 drawn fingers of 2 um at the same gate voltage. The reference was drawn at
first as two fingers of 1 um, which made the mirror ratio depend on two bins.

===================================== ============ ================ ==========
Reference                             Current, tt  Highest, ss_hot  Kept
===================================== ============ ================ ==========
two fingers of 1 um                   1.450 mA     7.2 GHz          no
one finger of 2 um, as each tail      1.360 mA     6.8 GHz          yes
===================================== ============ ================ ==========

Both rows are extracted layouts. The first row's current is from 86835a9, and
its highest frequency from the widened sweep of a layout that still had the
1 um reference fingers while the script was being changed, which was not
committed. The second row is from e58da36.

The single finger was kept, because then the mirror's ratio is set by the
drawn geometry alone and holds across the corners. The schematic and the dummy
now write every device in its drawn fingers (m with mult), and the schematic's
current equals the extraction's within 0.3 % at every corner (table above).
The latch current at tt is about 0.66 mA, against 0.78 mA before layout.

Dummy on the Q tank
-------------------

The dummy stays a schematic on the Q tank, written in the drawn fingers, and
its wire loads are the extracted divider's wiring capacitance lumped to
ground, each coupling counted at both of its nets. The clock wires' coupling to
the tap nodes (12.9 fF) stays across the capacitor.

With those loads alone the quad bench read a tank error of -0.33 degree at tt
(full quad run with its samples, ``signoff sim signoff/bloquad.toml quad
--corner tt`` on e58da36), against 0.3 degree for the dummy's residue in the
quadrature budget. A transient deck outside the benches drove the extracted
divider (with its buffer and first tspc stage) and the dummy from ideal 4 GHz
sources of 1.05 V differential, the tank's amplitude at tt, and took the
fundamental of each input current. The divider's inputs read 38.0 and 38.3 fF,
the dummy's 36.4 and 36.8 fF, and their conductances agreed within 3.5 uS of
about 34 uS. Lumping the couplings to ground is the likely cause, since
several of them join nodes that swing against each other. The dummy's clock
inputs were given more capacitance to ground. Each row below is the quad
bench without samples (``--samples 0``) on the working copy of e58da36 with
only the dummy's clock input load changed.

=========================== ============ ============ ============ ==========
Load on clk_p and clk_n     Tank, tt     Tank, ss_hot Tank,        Kept
                                                      ff_cold
=========================== ============ ============ ============ ==========
1.6 fF, the extraction's    -0.333 deg                             no
3.1 fF                      -0.094 deg                -0.061 deg   no
3.6 fF                      -0.014 deg                +0.123 deg   no
3.4 fF                      -0.046 deg   -0.017 deg   +0.049 deg   yes
=========================== ============ ============ ============ ==========

The first row's run included the eight samples. 3.4 fF was kept as the value
that holds the tank error within 0.05 degree at all three corners. The quad
bench's worst quarter at the outputs is then 0.18 degree at tt, -0.16 at
ss_hot and -0.28 at ff_cold.

Rules met while drawing
-----------------------

Four findings of the first DRC runs shaped the script. The load strips share
one p implant, because separate implants at the 0.83 um strip pitch broke the
0.38 um implant spacing. A pfet's gate contact sits 0.235 um from its
diffusion, 0.045 um farther than an nfet's (Magic's licon.9 with psdm.5a). The
reference strip was moved clear of the right feed resistor's p implant. End
poly stands 0.08 um off the diffusion, since poly drawn against the diffusion
edge broke the 0.075 um poly-to-diffusion spacing.
