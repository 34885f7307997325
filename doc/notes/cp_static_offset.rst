Static phase offset of the pump
===============================

The settling run locked with a static phase error of 30 to 61 ps, while the
pump's held up and down currents differ by about 1 % (pfd_cp testbench), which
accounts for about 3 ps over the 240 ps reset overlap. The pump testbench
measures the offset directly. It runs the PFD, pump and filter on transistors
with the bias cell, the control input measured at the corner and fb at a fixed
offset from the reference, and finds the offset at which the net charge into
the filter over a cycle is zero.

Cause
-----

With the first pump at tt (v_lock = 0.80 V, code 4, 1.83 pF of control input,
pump testbench decks run by hand) the net charge at zero phase error was
-7.9 fC a cycle and the loop locked with fb 28.2 ps late. The held currents at
the lock point (203.1 uA up, 204.5 uA down) account for 0.3 fC and the leakage
with the pump idle was below 1 pA, so the charge comes from the switching
itself.

The two out switches conduct at different points of their gate edges. The
pfet's source pu sits at 0.93 V, so xup_out conducts only once upb is below
about 0.48 V. The nfet's source pd sits at 0.73 V, so xdn_out conducts only
once dn is above about 1.2 V. The pfet's gate area was 8.4 um2 against the
nfet's 1.2 um2, both driven by an inv_2, so upb's edges took 86 and 118 ps
(20 to 80 %) against 69 and 37 ps for dn. At zero error dn conducted from 390
to 676 ps after the reference edge and up from 450 to 720 ps. Both steering
pairs also leave their common node floating for a moment at each edge, which
moved pu by 0.08 V and pd by 0.15 V, and that charge is shared into the
filter when the out switch closes.

Fix
---

The nfet switches were resized, since their gate area sets the dn edges and
their channel charge. The table gives the static offset at tt from the same
decks, with the pfet switches unchanged unless named. Each figure is the
offset of the last run less the remaining charge over the pump gain, which the
measurement noise of about 0.3 fC a cycle limits to about 1 ps.

============================  ====================
Steering switches             Static offset at tt
============================  ====================
nfet 8 / 0.15 um (first)      +28.2 ps
nfet 12 / 0.35 um             +9.8 ps
nfet 16 / 0.25 um             +12.5 ps
nfet 14 / 0.35 um             +6.0 ps
nfet 16 / 0.35 um             -2.0 ps
nfet 24 / 0.35 um             -37.4 ps
pfet_01v8 12 / 0.15 um        +49.6 ps
============================  ====================

With v_lock = 0.85 V and the control input of CR-2 at the other corners, the
first switch gave +28.7 ps at ss_hot and +24.1 ps at ff_cold, the 16 / 0.35 um
switch +1.4 and -12.8 ps, and the 14 / 0.35 um switch +5.6 and -4.1 ps. The
14 / 0.35 um switch was kept. A smaller pfet switch moved the offset the wrong
way, so the pfet's channel charge is not the main term.

The kept switch has a third more L/W than the first one. The pfd_cp testbench
gives ``compliance_error_pct`` of 3.20 at tt, 3.30 at ss_hot and 3.66 at
ff_cold with it, against 3.18, 3.30 and 3.71 before (schematic).

The offset still moves with vctrl, because pu and pd follow it. With the
14 / 0.35 um switches at tt it is -15.4 ps at vctrl = 0.5 V and +12.3 ps at
1.2 V (decks run by hand).

Results
-------

The pump testbench at each corner (``signoff sim`` of the pump bench), with the
band, v_lock, Kvco and control capacitance that it fits from the oscillator at
that corner (schematic).

=======================  ========  ========  ========
Figure                   tt        ss_hot    ff_cold
=======================  ========  ========  ========
static_offset_ps         5.47      7.65      -6.94
lock_residual_ps         0.16      0.90      -0.89
icp_up_ua                200.8     169.8     238.7
icp_dn_ua                203.8     172.1     239.6
leakage_na               -0.0004   -0.435    0.0013
spur_dbc                 -95.8     -77.9     -78.8
band                     3         5         4
v_lock_v                 0.940     0.897     0.778
kvco_mhz_per_v           462.4     375.2     379.0
c_control_pf             1.655     1.716     2.527
cpu_minutes              3.7       4.5       4.4
=======================  ========  ========  ========

The spur is far below the specification's limit at every corner, because at
the lock point the up and dn pulses nearly cancel and the ripple pole sits
near 80 MHz. It ranged from -96 to -70 dBc over the runs of this note at tt,
with the lock point and the switch sizes, so only its margin to the limit is
meaningful.

Offset over corners
-------------------

The figures above spread by 14.6 ps between ss_hot and ff_cold, and in the
whole loop that spread put the lock point of ff_cold well outside the 5 ps
that the loop bench's correction sign leaves uncounted (see "Static offset of
the whole loop"). Decks of the pump bench rerun by hand at a 1.25 ps step
with the drain currents of the out switches saved gave +7.4 ps at ss_hot and
-6.6 ps at ff_cold, within 0.3 ps of the bench's 20 ps step. They showed where
the spread comes from. Both switches of a steering pair are off for a moment
at each edge, because each conducts only near the far end of its gate swing.
The sources then pull pd down by up to 0.34 V and pu up by 0.07 V, and when
the out switch closes the node draws a surge from the filter. The dn pulse
peaked at 299 uA at ss_hot and 520 uA at ff_cold, against held currents of
172 and 241 uA. The surge made up for the up pulse's longer conduction, by an
amount that changed with the corner.

A capacitor on each source node removes the surge, and stronger drivers on
the switch gates shorten the edges on which the two switch types conduct at
different points. The table gives the pump bench's static offset at each step
(``signoff sim`` of the pump bench at ss_hot and ff_cold, schematic, each
step with the ones above it unless it says otherwise).

=============================================  ========  ========
Change                                         ss_hot    ff_cold
=============================================  ========  ========
0.8 pF on pu and on pd                         -74.8 ps  -67.9 ps
inv_4 on up and upb                            -43.8 ps  -40.2 ps
inv_4 on dn and dnb                            +24.5 ps  +24.3 ps
inv_8 on dn and dnb, in place of inv_4         +17.6 ps  +38.1 ps
nfet switches 18 / 0.35 um, inv_4 on dn        +12.1 ps  +13.1 ps
nfet switches 22 / 0.35 um                     -4.5 ps   -2.5 ps
nfet switches 20 / 0.35 um                     +4.4 ps   +4.6 ps
=============================================  ========  ========

With the capacitors and inv_4 on all four gates the offset moved by 2 ps
between ss_hot and ff_cold, and the switch width then set it as a whole. The
last pump gave +2.6 ps at tt in the same run, at that run's lock point of band
4. Its spur was near -72 dBc at all three corners.

That pump was not kept. Its offset moves with the control voltage and with
temperature more than the earlier pump's. In the loop bench's settling run at
tt, band 5 with vctrl at 0.76 V, the loop settled to +34.8 ps, against 1.2 ps
with the earlier pump. ``make crossings BENCHES="pump"`` on a copy of the
project with that pump gave +42.3 ps at ss_cold, -15.6 ps at ff_hot_low and
+24.9 ps at ss_passives_low, against the project row's 15 ps. The capacitors
also cost accuracy after long pulses. The replica amplifier's tail is smaller
than the steered current, so a long up pulse lowers dump, and pd with its
capacitor follows dump and takes the difference from the filter at the next
dn pulse. The pump keeps its inv_2 drivers and 14 / 0.35 um switches, and the
figures of the Results section stand.

Replacement
-----------

This pump was replaced by one whose up and down currents are switched by the
same nfet cell at out, which removes the dependence on the two switch types.
The note "Matched switch cells of the pump" gives that design and its figures.
