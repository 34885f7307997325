Pin spacing at the core edge
============================

The logic (bloquad_logic, 362 flip-flops) goes through the stock OpenROAD flow
on sky130hd at a core utilisation of 40 %, which gives a die of about 220 um a
side. The flow places the pins on met2 and met3 at the die's edge, and its
power grid puts met4 stripes 27.14 um apart with vias down to the met1 rails.

At the stock core margin of 1 um the last met4 stripe lies on the core's right
edge (x from 217.7 to 219.3 um), and the met3 landing of its via stacks came
within met3 spacing of four pins on that edge (pwdata[5], icp[0], icp[3] and
band[2]). Detailed routing cannot move either shape, so the four violations
stayed through every stubborn-tile iteration.

.. list-table::
   :header-rows: 1

   * - CORE_MARGIN
     - Routing DRC
     - Detailed routing
   * - 1 um (stock)
     - 4 met3 spacing, unchanged from the 5th to the 16th stubborn-tile iteration
     - stopped after about 8 minutes
   * - 4 um
     - 0 after five iterations
     - 208 s

The first row is a run of ``make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk
route`` from the working copy before commit 9e23936, with CORE_MARGIN unset and
an SDC that did not yet declare the clock at the clk_logic port. The second is
the flow bench on commit 08b7c99. A core margin of 4 um was kept. It moves the
grid's edge 3 um further from the pins, and the die grows from 220.4 to 226.4 um
a side (5.5 % in area).

Results
-------

The flow bench on commit 08b7c99 (``make flow``, that is ``signoff sim
signoff/bloquad.toml flow``) routes the design with 2 threads and times the
routed layout with OpenRCX parasitics at each corner in a session of its own.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow (ss, 100 C, 1.60 V)
     - Fast (ff, -40 C, 1.95 V)
   * - setup slack
     - 0.89 ns
     - 3.07 ns
   * - hold slack
     - 0.37 ns
     - 0.18 ns
   * - slew, capacitance and fanout violations
     - 0
     - 0

Routing DRC and antenna violations are 0. The worst setup path runs from the
fb count through the lock detector's window compare, within clk_logic. The
worst hold paths are reset removal and clk_logic paths at the fast corner,
after the flow's repair with a hold margin of 0.1 ns. The run took 5.5 minutes
of wall time and 7.7 CPU minutes (5.7 and 7.4 on commit 9e23936, which routed
to the same database).
