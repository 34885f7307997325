Silent coil resistors in .noise
===============================

The coil's series resistors take their value from an expression that reads
``temper``, so that the loss follows the top metal's temperature coefficient.
ngspice turns a resistor whose value reads ``temper`` into a behavioural
source, and a behavioural source has no noise. A two-resistor test deck showed
it: the resistor written with ``temper`` gave no contribution to the output
noise, and the first tank noise runs of the noise bench listed no device of
either coil. The loss of the coils, the largest single source of white noise
in an LC tank, was therefore missing from every .noise run.

The transient is not affected, because the resistor still has its value there.

The noise bench now places a copy of the coil subcircuit in its .noise decks,
named ``coil_thermal``, with the corner's temperature written in place of
``temper`` and ``pi`` defined as a parameter, because only behavioural sources
know ``pi``. The copy is taken from the netlist of the run, so it follows any
change to the coil. Its resistors are plain resistors and appear in the noise
runs as ``r_a`` and ``r_b`` of each coil. A deck of another block that wants
the coil's noise needs the same treatment.
