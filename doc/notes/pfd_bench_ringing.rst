Trapezoidal ringing at the clock sources
========================================

The phase-error sweep of the pfd_cp testbench stopped at ss_hot with "timestep
too small" at 134 ns, on the edge of a reference cycle. The waveforms before
the stop alternated from one time step to the next on ref, fb and the supply
current.

Each clock enters through 50 ohm into the input of a ``clkinv_4``. That node
has a time constant of about 0.5 ps, far below the 20 ps time step, and
trapezoidal integration leaves such a pole ringing with almost no damping.
Setting ``trtol = 1`` or shortening the time step let this run finish, and
``abstol = 1e-10`` or ``xmu = 0.49`` did not. None of these removes the fast
pole, so none was kept.

A 0.4 pF pad capacitance at each source node makes the time constant 20 ps.
The sweep then runs at every corner. The tspc_div2 testbench uses the same
source and carries the same capacitance.
