import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT / "benches"))
import runs
import coldstart
import logic
import plot_coldstart
from runs import BenchError

CASE = """<testsuites><testsuite name="test_logic">
<testcase name="lock_band0" classname="test_logic"/>
{middle}
<testcase name="lock_band7" classname="test_logic"/>
</testsuite></testsuites>
"""


def write(path, text):
    path.write_text(text)
    return path


@pytest.mark.parametrize("middle, failed", [
    ('<testcase name="pwin" classname="t"><failure message="x"/></testcase>', ["pwin"]),
    ('<testcase name="pwin" classname="t"><error message="x"/></testcase>', ["pwin"]),
    ('<testcase name="pwin" classname="t"><skipped/></testcase>', ["pwin"]),
    ('<testcase name="pwin" classname="t"/>', []),
])
def test_results_count_cases_and_failures(tmp_path, middle, failed):
    assert runs.read_results(write(tmp_path / "results.xml", CASE.format(middle=middle))) == (3, failed)


def test_results_find_a_failure_first_or_last(tmp_path):
    first = CASE.replace('<testcase name="lock_band0" classname="test_logic"/>',
                         '<testcase name="lock_band0" classname="test_logic"><failure/></testcase>')
    last = CASE.replace('<testcase name="lock_band7" classname="test_logic"/>',
                        '<testcase name="lock_band7" classname="test_logic"><failure/></testcase>')
    assert runs.read_results(write(tmp_path / "first.xml", first.format(middle="")))[1] == ["lock_band0"]
    assert runs.read_results(write(tmp_path / "last.xml", last.format(middle="")))[1] == ["lock_band7"]


def test_results_missing_garbled_or_empty_fail(tmp_path):
    with pytest.raises(BenchError):
        runs.read_results(tmp_path / "absent.xml")
    with pytest.raises(BenchError):
        runs.read_results(write(tmp_path / "garbled.xml", "<testsuites><testcase name="))
    with pytest.raises(BenchError):
        runs.read_results(write(tmp_path / "empty.xml", "<testsuites><testsuite/></testsuites>"))


def test_reset_result(tmp_path):
    assert logic.read_reset(write(tmp_path / "reset.json", json.dumps({"unknown_outputs": 3, "bits": []}))) == 3
    with pytest.raises(BenchError):
        logic.read_reset(tmp_path / "absent.json")
    with pytest.raises(BenchError):
        logic.read_reset(write(tmp_path / "garbled.json", '{"unknown_outputs": '))
    with pytest.raises(BenchError):
        logic.read_reset(write(tmp_path / "other.json", '{"bits": []}'))


def test_trace_folds_equal_reads():
    trace = [
        (0.1, "W", "CTRL", 3, 0),
        (0.2, "R", "STATUS", 1, 0),
        (0.3, "R", "STATUS", 1, 0),
        (0.4, "R", "STATUS", 1, 0),
        (0.5, "R", "STATUS", 0x616, 0),
        (0.6, "R", "COUNT", 0x104, 1),
    ]
    lines = coldstart.trace_lines(trace)
    assert len(lines) == 4
    assert lines[1].endswith("STATUS     0x0001 (3 reads)")
    assert "0x0616" in lines[2] and "reads" not in lines[2]
    assert lines[3].endswith("pslverr")


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(runs.shutil, "which", lambda tool: None if tool == "iverilog" else shutil.which(tool))
    with pytest.raises(BenchError, match="iverilog"):
        runs.run_cocotb("test_reset", tmp_path)


def test_missing_compiler_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(runs.shutil, "which", lambda tool: None)
    with pytest.raises(BenchError, match="g\\+\\+"):
        runs.build_library(tmp_path)


def test_coldstart_refuses_garbled_parameters(tmp_path):
    params = write(tmp_path / "params.json", '{"f_ref": 125e6}')
    with pytest.raises(coldstart.PlantError):
        coldstart.main([str(params), "--folder", str(tmp_path / "run")])


def test_reset_test_finds_an_unreset_flop(tmp_path):
    sources = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", sources)
    divider = sources / "clock_divider.sv"
    text = divider.read_text()
    broken = text.replace("        if (!rst_n)\n            clk_logic <= 1'b0;\n        else\n            clk_logic <= ~clk_logic;",
                          "        clk_logic <= ~clk_logic;")
    assert broken != text
    divider.write_text(broken)
    result = tmp_path / "reset.json"
    results = runs.run_cocotb("test_reset", tmp_path / "run", {"BLOQUAD_RESET_RESULT": str(result)},
                               sources=sorted(sources.glob("*.sv")))
    assert runs.read_results(results)[1] == ["reset_outputs"]
    assert logic.read_reset(result) > 0


def test_bench_refuses_a_missing_case_file(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "CASES", tmp_path / "absent.json")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(coldstart.PlantError):
        logic.main()


def test_coldstart_writes_the_plant_pump_code(tmp_path, capsys):
    # 170 uA rounds to code 3 in 50 uA steps, and the plant's own code is 4
    params = json.loads((ROOT / "tests" / "cases" / "logic_plant.json").read_text())
    params["icp"] = 170e-6
    path = write(tmp_path / "plant.json", json.dumps(params))
    coldstart.main([str(path), "--folder", str(tmp_path / "run")])
    output = capsys.readouterr().out
    icp_writes = [line for line in output.splitlines() if " W ICP" in line]
    assert len(icp_writes) == 8
    assert all(line.endswith("0x0004") for line in icp_writes)
    assert "'icp_code': 4" in output
    assert "lock_us = " in output


def test_coldstart_history_ends_on_the_locked_frequency(tmp_path):
    params = json.loads((ROOT / "tests" / "cases" / "logic_plant.json").read_text())
    path = write(tmp_path / "plant.json", json.dumps(params))
    coldstart.main([str(path), "--folder", str(tmp_path / "run")])
    record = json.loads((tmp_path / "run" / "coldstart.json").read_text())
    time, band, vctrl, frequency = zip(*record["history"])
    assert list(time) == sorted(time)
    assert frequency[0] == 0.0
    assert band[-1] == record["band"]
    assert vctrl[-1] == pytest.approx(record["vctrl"], abs=0.05)
    assert frequency[-1] == pytest.approx(params["f_ref"] * params["ratio"], rel=2e-3)


def test_coldstart_plot_refuses_a_record_without_history(tmp_path):
    path = write(tmp_path / "coldstart.json", json.dumps({"history": [], "started_us": 0.0, "lock_us": None}))
    with pytest.raises(SystemExit, match="no cold start history"):
        plot_coldstart.main([str(path), str(tmp_path / "out.png")])


def test_coldstart_refuses_a_plant_without_pump_code(tmp_path):
    params = json.loads((ROOT / "tests" / "cases" / "logic_plant.json").read_text())
    del params["icp_code"]
    path = write(tmp_path / "plant.json", json.dumps(params))
    with pytest.raises(coldstart.PlantError, match="icp_code"):
        coldstart.main([str(path), "--folder", str(tmp_path / "run")])
