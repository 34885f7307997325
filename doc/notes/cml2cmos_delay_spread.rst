Delay spread of the CML-to-CMOS buffer in place
===============================================

The architecture gives each buffer 0.35 ps of delay sigma in place at ss_hot,
the load inverter's own threshold included. The present buffer (one lvt pair,
one ac-coupled self-biased inverter with a switching dummy on s0b, a driver of
6 and 18 um) gives about 0.69 ps, and none of the structures below reaches
0.45 ps. The best of them, the trial buffer ``cml2cmos_trial``, was kept as
spice/cml2cmos_trial.sp up to commit 3452bb0 and is not in the product. To run
it again, check that file out of that commit into a folder outside spice/.

Bench
-----

``python3 benches/buffer_spread.py NETLIST SUBCKT FOLDER HEADER...`` runs
sixteen copies of a buffer on one 4 GHz differential sine (0.5 V differential
peak, common mode at vdd, 50 ohm a side), each with its own 25 uA into ibias,
vb_tap at 1.0 V and clkinv_4 and 30 fF on its output, for 14 ns at 200 points a
cycle. Each header is one mismatch sample. As in the quad bench, each load
inverter's transfer is swept in place before the transient, and each output is
read at its own load's threshold (the in-place figure) and at the mean of the
sixteen thresholds (the shared-level figure, which leaves the loads' threshold
spread out). The delay is taken from the rising zero crossing of the source to
each rising output crossing after 10 ns. The sigma is pooled about each
sample's mean, so three samples of sixteen give 45 degrees of freedom and an
uncertainty of about 11 %; a single sample gives about 18 %.

The ss_hot headers are those signoff wrote for samples 1 to 4 of the quad
bench. The tt headers are signoff's nominal tt header with the mismatch switch
on and the seed set, which is how signoff's sample headers differ from its
nominal ones. One sample takes 60 to 77 CPU seconds. The bench is run by hand
and adds nothing to CI.

Results
-------

All figures are from the schematic, on commit 59c41ee for the trial buffer and
the present buffer, and on variants of the same netlist for the others. Rows
marked "seed 1" are one sample; the others pool seeds 1 to 3 (the gate-only
dummy row, seeds 1 to 4). Slope is the output's rate of rise at its load's
threshold.

.. list-table::
   :header-rows: 1

   * - Buffer (ss_hot)
     - In place (ps)
     - Shared level (ps)
     - Slope (mV/ps)
     - Swing (% of vdd)
     - Duty (%)
     - Current (mA)
   * - present buffer
     - 0.69
     - 0.54
     - not read (2)
     - 92.8 to 93.3
     - 47.8 to 49.6
     - 1.38
   * - weak cross-coupled inverters (1 and 3 um) between s1 and s1b, seed 1
     - 0.88
     - 0.58
     - 28.0
     - 95.8
     - 48.4 to 50.2
     - 1.57
   * - the same with 2 and 6 um, seed 1
     - 1.20
     - 0.91
     - 27.2
     - 93.5
     - 49.1 to 51.0
     - 1.78
   * - resistor-loaded second pair (0.5 mA, 1.5 kohm) into the driver, seed 1
     - 1.19
     - 0.77
     - 15.7
     - 72.2
     - 48.3 to 51.6
     - 1.45
   * - inverter and dummy 6 and 18 um, driver 9 and 27 um, seed 1 (1)
     - 0.62
     - 0.45
     - 31.1
     - 99.6
     - 48.0 to 49.4
     - 1.51
   * - gate-only dummy, inverter 6 and 18 um, driver 9 and 36 um, seeds 1 to 4 (1)
     - 0.63
     - 0.48
     - 31.4
     - 98.4 to 98.7
     - 49.3 to 50.8
     - 1.34 to 1.35
   * - gate-only dummy, inverter 8 and 24 um, driver 12 and 48 um, seed 1 (1)
     - 0.56
     - 0.40
     - 32.7
     - 98.5
     - 49.2 to 50.6
     - 1.52
   * - trial buffer (gate-only dummy, 6 and 18 um, 9 and 36 um)
     - 0.60
     - 0.46
     - 26.9
     - 94.3 to 94.6
     - 49.3 to 51.0
     - 1.42 to 1.43

(1) The widened devices of these variants had no drain and source areas, so
their junction capacitance was missing; the trial buffer, with the areas,
reads 0.60 ps where its variant without them read 0.63 ps over seeds 1 to 4,
and its slope fell from 31.4 to 26.9 mV/ps.

(2) The slope figure was added to the bench after the present buffer's ss_hot
run; at tt it reads 29.0 mV/ps.

At tt (seeds 1 to 3) the trial buffer gives 0.57 ps in place and 0.47 ps at the
shared level, a slope of 31.8 mV/ps, 99.7 to 99.9 % swing, a duty of 48.6 to
49.9 % and 1.51 to 1.52 mA; the present buffer gives 0.68 and 0.57 ps, 29.0
mV/ps, 99.1 to 99.2 %, 47.8 to 49.3 % and 1.47 to 1.48 mA. Neither buffer was
run at ff_cold, and the trial buffer has not been run in the quad or
oscillator benches, so its load on the tank and its effect on the frequency
are not known.

Findings
--------

The load inverters' thresholds spread 10 to 15 mV a sample, and the output
rises through them at 27 to 33 mV/ps in every structure tried, so they alone
give about 0.4 to 0.5 ps; that part is larger than the 0.35 ps aim before the
buffer adds anything. A wider driver steepened the edge little (28 to 33 mV/ps
for twice the driver), because its own drain capacitance grows with it and its
gate is driven by a single inverter from the pair's resistor-loaded output.

Cross-coupled inverters between the inverter's output and the dummy's slowed
both edges and raised the spread; the stronger pair was worse. A resistor-loaded
second pair cannot drive the driver's gate fast enough at 0.5 mA and left a
slope of 16 mV/ps and 72 % swing. Making the dummy a gate-only load moved its
switching current into a wider inverter and driver for the same total current
and lowered the spread by about 13 % in place and 15 % at the shared level,
within about one standard error of the bench at each figure.

Three structures were tried and none came near 0.45 ps, so the search stopped
there. What is left to try: an output stage that is not the clkinv_4's input
directly (the serializer's clock inverter is fixed), a pair with more area
where the tank can take its load, and a predriver chain tapered for edge rate
rather than for the fewest stages.
