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
