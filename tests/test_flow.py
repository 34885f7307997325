import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))
import run
from run import FlowError


def corners(folder, kind, slow, fast):
    for corner, text in (("slow", slow), ("fast", fast)):
        (folder / f"{kind}_{corner}.rpt").write_text(text)


def test_slack_is_the_worst_path_group():
    assert run.read_slack(CASES / "flow_setup.rpt") == 0.93
    assert run.read_slack(CASES / "flow_hold.rpt") == 0.20


def test_violated_slack_keeps_its_sign(tmp_path):
    text = (CASES / "flow_setup.rpt").read_text().replace("1.63   slack (MET)", "-0.41   slack (VIOLATED)")
    (tmp_path / "setup.rpt").write_text(text)
    assert run.read_slack(tmp_path / "setup.rpt") == -0.41


@pytest.mark.parametrize("slow, fast", [(0.93, 1.2), (1.2, 0.93)])
def test_worse_corner_in_either_order(tmp_path, slow, fast):
    text = (CASES / "flow_setup.rpt").read_text()
    corners(tmp_path, "setup", text.replace("0.93   slack", f"{slow:.2f}   slack"),
            text.replace("0.93   slack", f"{fast:.2f}   slack"))
    worst, each = run.worst(tmp_path, "setup")
    assert worst == 0.93
    assert each == {"slow": slow, "fast": fast}


def test_missing_corner_report_fails(tmp_path):
    shutil.copy(CASES / "flow_hold.rpt", tmp_path / "hold_slow.rpt")
    with pytest.raises(FlowError, match="no report"):
        run.worst(tmp_path, "hold")


@pytest.mark.parametrize("text", ["", "No paths found.\n", "           slack (MET)\n", "  0.2x   slack (MET)\n"])
def test_report_without_a_slack_fails(tmp_path, text):
    (tmp_path / "hold.rpt").write_text(text)
    with pytest.raises(FlowError, match="no slack"):
        run.read_slack(tmp_path / "hold.rpt")


def test_violations_add_up_over_corners(tmp_path):
    for corner in ("slow", "fast"):
        shutil.copy(CASES / "flow_checks.rpt", tmp_path / f"checks_{corner}.rpt")
    total, counts = run.violations(tmp_path, CASES / "flow_route.json")
    assert counts == {"drc_violations": 5, "slew_violations": 6, "capacitance_violations": 2,
                      "fanout_violations": 4, "antenna_violations": 4}
    assert total == 21


@pytest.mark.parametrize("drop", ["slew_violations", "antenna_violations"])
def test_missing_count_fails(tmp_path, drop):
    text = "".join(line for line in (CASES / "flow_checks.rpt").read_text().splitlines(True) if drop not in line)
    for corner in ("slow", "fast"):
        (tmp_path / f"checks_{corner}.rpt").write_text(text)
    with pytest.raises(FlowError, match=drop):
        run.violations(tmp_path, CASES / "flow_route.json")


@pytest.mark.parametrize("text", ["", "{}", '{"detailedroute__route__drc_errors": "none"}', "[1, 2]"])
def test_garbled_route_metrics_fail(tmp_path, text):
    (tmp_path / "route.json").write_text(text)
    with pytest.raises(FlowError):
        run.read_drc(tmp_path / "route.json")


def test_missing_tool_fails(tmp_path):
    with pytest.raises(FlowError, match="cannot run"):
        run.run([str(tmp_path / "openroad")], tmp_path / "measure.log")


def test_failing_tool_fails(tmp_path):
    with pytest.raises(FlowError, match="failed with 3"):
        run.run(["sh", "-c", "exit 3"], tmp_path / "measure.log")
