Reset test stalled on an unknown logic clock
============================================

The reset test was checked against a copy of the RTL whose clock divider had no
reset. clk_logic then stayed X. The test went on to read every register over APB,
and each APB cycle waits for a clk_logic edge that never came, so Icarus ran on
until it was stopped from outside. Under pytest, the cocotb runner also exits
as soon as a case fails, so the bench reported a crash where it should have counted
a failure.

Every cocotb test now carries a limit in simulated time (200 us a logic case,
20 us for the reset test, 500 us for the cold start). The reset test writes its
count of unknown outputs before any APB read, and fails without reading when
clk_logic is unknown. ``tb/runs.py`` hides ``PYTEST_CURRENT_TEST`` from the runner
so that failed cases are counted from the results file. The broken copy now gives
``unknown_outputs`` of 1 (clk_logic) in about a second.
