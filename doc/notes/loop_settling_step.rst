Time step of the settling run
=============================

The settling run (behavioural oscillator and divider, bias, PFD, pump and filter on transistors) stopped at 133 ns with "timestep too small" on the reference source's branch when its largest time step was 20 ps. Runs of the same deck to 300 ns with a 10 ps step, or with gear integration, finished. The run keeps trap integration, as the rest of the project does, with a 10 ps largest step, which costs about 1 minute of CPU for each 200 ns.
