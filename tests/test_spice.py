import threading
import time

import pytest

import measure
import spice
from spice import SimulationError

DIVIDER = """divider
v1 a 0 pwl(0 0 1n 1)
r1 a b 1k
r2 b 0 3k
.tran 10p 2n
.control
run
wrdata {output} v(b)
.endc
.end
"""


def test_run_writes_a_table(tmp_path):
    spice.run(tmp_path, "divider", DIVIDER.format(output="divider.txt"))
    table = measure.read_table(tmp_path / "divider.txt")
    assert table["v(b)"][-1] == pytest.approx(0.75, rel=1e-6)


def test_each_run_records_its_own_cpu_time(tmp_path):
    spice.run(tmp_path, "divider", DIVIDER.format(output="divider.txt"))
    spice.run_until(tmp_path, "ringing", RINGING.format(output="ringing.txt"), [2e-9], lambda path: True)
    divider = spice.cpu_seconds(tmp_path, ["divider"])
    ringing = spice.cpu_seconds(tmp_path, ["ringing"])
    assert 0 < divider < 30 and 0 < ringing < 30
    assert spice.cpu_seconds(tmp_path) == pytest.approx(divider + ringing)
    assert spice.cpu_seconds(tmp_path / "other") == 0
    with pytest.raises(SimulationError):
        spice.cpu_seconds(tmp_path, ["divider", "absent"])


def test_run_fails_on_an_unknown_subcircuit(tmp_path):
    deck = "broken\nx1 a 0 nosuchcell\n.op\n.end\n"
    with pytest.raises(SimulationError):
        spice.run(tmp_path, "broken", deck)


def test_run_many_fails_when_one_job_fails(tmp_path):
    jobs = [("good", DIVIDER.format(output="good.txt")), ("bad", "bad\nx1 a 0 nosuchcell\n.op\n.end\n")]
    with pytest.raises(SimulationError):
        spice.run_many(tmp_path, jobs)


def test_corner_needs_the_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(SimulationError):
        spice.corner()


def test_figure_prints_and_refuses_nan(capsys):
    spice.figure("fmin_ghz", 3.61234567)
    assert capsys.readouterr().out == "fmin_ghz = 3.61235\n"
    with pytest.raises(SimulationError):
        spice.figure("fmin_ghz", float("nan"))
    with pytest.raises(SimulationError):
        spice.figure("Bad Name", 1.0)


# staged runs

RINGING = """ringing
v1 a 0 sin(0 1 1g)
r1 a b 1k
c1 b 0 10f
.control
save v(b)
tran 10p 10n 0 10p
wrdata {output} v(b)
.endc
.end
"""


def test_staged_run_ends_at_the_first_settled_check(tmp_path):
    calls = []

    def settled(path):
        calls.append(measure.read_table(path)["time"][-1])
        return len(calls) == 3

    _, stop = spice.run_until(tmp_path, "ringing", RINGING.format(output="ringing.txt"), [2e-9, 4e-9, 6e-9, 8e-9], settled)
    table = measure.read_table(tmp_path / "ringing.txt")
    assert stop == 6e-9
    assert calls == pytest.approx([2e-9, 4e-9, 6e-9], abs=20e-12)
    assert table["time"][-1] == pytest.approx(6e-9, abs=20e-12)


def test_staged_run_goes_to_the_tran_stop_when_never_settled(tmp_path):
    _, stop = spice.run_until(tmp_path, "ringing", RINGING.format(output="ringing.txt"), [2e-9, 4e-9], lambda path: False)
    assert stop == 10e-9
    assert measure.read_table(tmp_path / "ringing.txt")["time"][-1] == pytest.approx(10e-9, abs=1e-12)


def test_staged_run_refuses_a_deck_it_cannot_stage(tmp_path):
    with pytest.raises(SimulationError):
        spice.run_until(tmp_path, "plain", DIVIDER.format(output="divider.txt"), [1e-9], lambda path: True)
    with pytest.raises(SimulationError):
        spice.control_lines(RINGING.replace("wrdata", "print"))
    with pytest.raises(SimulationError):
        spice.control_lines(RINGING.replace(".control\n", ""))


def test_staged_run_fails_on_an_unknown_subcircuit(tmp_path):
    deck = RINGING.format(output="ringing.txt").replace("c1 b 0 10f", "x1 b 0 nosuchcell")
    with pytest.raises(SimulationError):
        spice.run_until(tmp_path, "broken", deck, [2e-9], lambda path: True)


@pytest.mark.parametrize("word, value", [("10n", 1e-8), ("2e-08", 2e-8), ("1.5meg", 1.5e6), ("3", 3.0), ("4ps", 4e-12)])
def test_numbers_with_their_scale(word, value):
    assert spice.number(word) == pytest.approx(value)


def test_a_garbled_number_fails():
    with pytest.raises(SimulationError):
        spice.number("ten")


def test_a_halt_report_is_no_failure_but_a_bare_analysis_error_is():
    halted = "6 : condition met: stop  when time > 1e-08\ndoAnalyses: Too many iterations without convergence\n"
    assert not spice.FAILURES.search(spice.PAUSE.sub(r"\1", halted))
    assert not spice.FAILURES.search(spice.PAUSE.sub(r"\1", halted.replace("6 :", "10:")))
    assert spice.FAILURES.search(spice.PAUSE.sub(r"\1", "doAnalyses: Too many iterations without convergence\n"))


def test_a_table_short_of_its_halt_is_refused(tmp_path):
    path = tmp_path / "a.txt"
    path.write_text("time v(a)\n0 1\n1e-09 1\n")
    spice.reached(path, 1e-9)
    with pytest.raises(SimulationError):
        spice.reached(path, 2e-9)
    with pytest.raises(SimulationError):
        spice.reached(tmp_path / "absent.txt", 1e-9)


# shared simulation slots

def test_slots_serve_the_lowest_rank_first_and_equal_ranks_in_turn():
    slots = spice.Slots(1)
    slots.acquire(0)
    served = []
    threads = []
    for rank, name in ((2.0, "late"), (0.5, "first"), (1.0, "second"), (1.0, "third")):
        thread = threading.Thread(target=lambda rank=rank, name=name: (slots.acquire(rank), served.append(name), slots.release()))
        thread.start()
        threads.append(thread)
        while len(slots.waiting) < len(threads):
            time.sleep(0.001)
    slots.release()
    for thread in threads:
        thread.join(5)
    assert served == ["first", "second", "third", "late"]


def test_slots_hold_at_most_their_count():
    slots = spice.Slots(2)
    running = []
    most = []
    lock = threading.Lock()

    def job():
        slots.acquire(0)
        with lock:
            running.append(1)
            most.append(len(running))
        time.sleep(0.01)
        with lock:
            running.pop()
        slots.release()

    threads = [threading.Thread(target=job) for _ in range(6)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join(5)
    assert max(most) == 2


def test_closed_slots_refuse_waiters_and_later_runs():
    slots = spice.Slots(1)
    slots.acquire(0)
    failures = []

    def waiter():
        try:
            slots.acquire(0)
        except SimulationError:
            failures.append("refused")

    thread = threading.Thread(target=waiter)
    thread.start()
    while not slots.waiting:
        time.sleep(0.001)
    slots.close()
    thread.join(5)
    assert failures == ["refused"]
    with pytest.raises(SimulationError):
        slots.acquire(0)
    with pytest.raises(SimulationError):
        spice.Slots(0)


def test_run_many_carries_the_rank_to_its_workers(tmp_path, monkeypatch):
    ranks = []
    monkeypatch.setattr(spice, "run", lambda folder, name, text: ranks.append(spice.RANK.get()))
    spice.at_rank(3, spice.run_many, tmp_path, [("a", ""), ("b", "")])
    assert ranks == [3, 3]
    assert spice.RANK.get() == 0


STEPPED_LOG = """Warning: redefinition of .subckt cap_bank, ignored
Note: Starting dynamic gmin stepping
Error: -31235 out of range for cosh
    in line b.xqvco.xcore_q.xv_var2_n.bcg

Note: Dynamic gmin stepping completed

Circuit: * vco band 5 vctrl 0.9222 order 1
"""


def test_a_range_error_inside_completed_gmin_stepping_is_no_failure():
    assert spice.failure(STEPPED_LOG) is None
    twice = STEPPED_LOG.replace("Note: Dynamic", "Error: 900 out of range for exp\n    in line b.x1.b2\n\nNote: Dynamic")
    assert spice.failure(twice) is None


def test_a_range_error_where_gmin_stepping_failed_is_a_failure():
    failed = STEPPED_LOG.replace("Note: Dynamic gmin stepping completed", "Warning: Dynamic gmin stepping failed")
    assert spice.failure(failed) == "Error"


def test_a_range_error_outside_gmin_stepping_is_a_failure():
    assert spice.failure("Error: -31235 out of range for cosh\n    in line b.x1.bcg\n\n") == "Error"
    moved = STEPPED_LOG.replace("Note: Starting dynamic gmin stepping\n", "")
    assert spice.failure(moved) == "Error"


def test_a_range_error_just_before_completed_gmin_stepping_is_no_failure():
    early = STEPPED_LOG.replace(
        "Note: Starting dynamic gmin stepping\nError: -31235 out of range for cosh\n    in line b.xqvco.xcore_q.xv_var2_n.bcg\n\n",
        "Error: 1806 out of range for cosh\n    in line b.xqvco.xcore_q.xv_var2_n.bcg\n\nNote: Starting dynamic gmin stepping\n",
    )
    assert early.index("Error: 1806") < early.index("Note: Starting")
    assert spice.failure(early) is None
    failed = early.replace("Note: Dynamic gmin stepping completed", "Warning: Dynamic gmin stepping failed")
    assert spice.failure(failed) == "Error"
    apart = early.replace("\nNote: Starting", "\nNote: Compatibility modes selected: hs a\nNote: Starting")
    assert spice.failure(apart) == "Error"


def test_another_error_inside_gmin_stepping_is_a_failure():
    other = STEPPED_LOG.replace("-31235 out of range for cosh", "singular matrix")
    assert spice.failure(other) is not None


SOURCE_STEPPED_LOG = """Warning: redefinition of .subckt cap_bank, ignored
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Error: 7153.8 out of range for cosh
    in line b.xqvco.xcore_q.xv_var2_n.bcg

Warning: True gmin stepping failed
Note: Starting source stepping
Warning: singular matrix:  check node xqvco.xcore_i.xv_var0_n.p2

Note: Source stepping completed

Circuit: * vco band 4 vctrl 0.92 order 1
"""


def test_retries_before_completed_source_stepping_are_no_failure():
    assert spice.failure(SOURCE_STEPPED_LOG) is None


def test_source_stepping_that_fails_is_a_failure():
    failed = SOURCE_STEPPED_LOG.replace("Note: Source stepping completed", "Warning: source stepping failed")
    assert spice.failure(failed) == "Error"


def test_a_singular_matrix_outside_the_search_is_a_failure():
    late = SOURCE_STEPPED_LOG + "Warning: singular matrix:  check node x1.n2\n\n"
    assert spice.failure(late) == "singular matrix"
