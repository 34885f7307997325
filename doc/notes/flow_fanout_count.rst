Fanout count in the flow bench
==============================

The flow bench times the routed logic in one OpenROAD session a corner. Each
session reads the corner's Liberty, the routed database and the SDC that the
flow wrote, propagates the clocks, reads the OpenRCX parasitics and then
counts the slew, capacitance and fanout violations through OpenSTA's
``sta::max_slew_violation_count``, ``max_capacitance_violation_count`` and
``max_fanout_violation_count``.

The fanout count stopped the session with a segmentation fault inside
``sta::CheckFanouts::check``, so no count was written and the bench failed. It
did so with ideal or propagated clocks and with the slew and capacitance counts
taken first. It returned 0 once ``report_check_types -max_fanout`` had checked
the fanout limits earlier in the same session.

.. list-table::
   :header-rows: 1

   * - Session
     - Fanout count
   * - database read before the Liberty, clocks propagated, slew and capacitance counted first
     - segmentation fault
   * - Liberty read before the database, clocks propagated, slew and capacitance counted first
     - segmentation fault
   * - Liberty read before the database, clocks ideal, fanout counted alone
     - segmentation fault
   * - ``report_check_types -max_fanout`` first, clocks propagated or ideal
     - 0

These sessions were run in OpenROAD on the globally routed database of a
working copy before commit 9e23936. The bench now writes
``report_check_types -max_slew -max_capacitance -max_fanout -violators`` to
``violators_CORNER.rpt`` before it counts, which also lists any violating pin
beside the counts.
