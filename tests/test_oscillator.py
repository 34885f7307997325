import numpy as np
import pytest

import measure
import oscillator
import spice
from measure import MeasureError

VDD = 1.8


def drifting_tank(path, frequency=4e9, drift=0.0, stop=20e-9):
    """i and q tanks whose frequency rises by drift (Hz/s) from frequency at t = 0"""
    t = np.arange(0, stop, 1 / (50 * frequency))
    phase = 2 * np.pi * (frequency * t + 0.5 * drift * t**2)
    columns = {
        "time": t,
        "v(i_p)": VDD + 0.2 * np.sin(phase),
        "v(i_n)": VDD - 0.2 * np.sin(phase),
        "v(q_p)": VDD + 0.2 * np.sin(phase - np.pi / 2),
        "v(q_n)": VDD - 0.2 * np.sin(phase - np.pi / 2),
        "i(vsupply)": np.full(t.size, -6e-3),
    }
    rows = np.column_stack(list(columns.values()))
    path.write_text(" ".join(columns) + "\n" + "\n".join(" ".join(f"{v:.12e}" for v in row) for row in rows) + "\n")
    return path


def test_frequency_change_of_a_known_drift(tmp_path):
    # two 10-cycle windows are 2.5 ns apart, so 1e16 Hz/s moves the frequency 25 MHz
    table = measure.read_table(drifting_tank(tmp_path / "a.txt", drift=1e16))
    assert oscillator.frequency_change(table) == pytest.approx(25e6 / 4.2e9, rel=0.05)


def test_a_steady_tank_is_settled_and_a_drifting_one_is_not(tmp_path):
    assert oscillator.settled(drifting_tank(tmp_path / "a.txt"))
    assert not oscillator.settled(drifting_tank(tmp_path / "b.txt", drift=1e15))
    assert oscillator.check_settled(drifting_tank(tmp_path / "c.txt")) is not None
    with pytest.raises(MeasureError):
        oscillator.check_settled(drifting_tank(tmp_path / "d.txt", drift=1e15))


def test_a_short_run_is_not_settled_and_fails_its_check(tmp_path):
    path = drifting_tank(tmp_path / "a.txt", stop=4e-9)
    assert not oscillator.settled(path)
    with pytest.raises(MeasureError):
        oscillator.check_settled(path)


def test_a_garbled_or_missing_table_fails(tmp_path):
    path = drifting_tank(tmp_path / "a.txt")
    path.write_text(path.read_text().replace("e-", "x-", 3))
    with pytest.raises(MeasureError):
        oscillator.settled(path)
    with pytest.raises(MeasureError):
        oscillator.settled(tmp_path / "absent.txt")


def test_check_times_stop_before_the_run_ends():
    times = oscillator.check_times()
    assert times[0] == pytest.approx(5e-9)
    assert times[-1] == pytest.approx(19e-9)
    assert len(times) == 15


def test_deck_saves_exactly_what_it_writes(monkeypatch):
    monkeypatch.setattr(oscillator.spice, "includes", lambda *paths: "* includes")
    monkeypatch.setattr(oscillator.spice, "standard_cells", lambda: "* cells")
    lines = oscillator.deck({"vdd": 1.8}, 3, 0.85, probes=("v(clk0)",)).splitlines()
    saved = next(line for line in lines if line.startswith("save ")).split()[1:]
    written = next(line for line in lines if line.startswith("wrdata ")).split()[2:]
    assert saved == written == [*oscillator.SAVED, "v(clk0)"]
    assert lines.index(next(line for line in lines if line.startswith("save "))) < lines.index(
        next(line for line in lines if line.startswith("tran "))
    )


def test_deck_takes_klu_only_when_asked(monkeypatch):
    monkeypatch.setattr(oscillator.spice, "includes", lambda *paths: "* includes")
    monkeypatch.setattr(oscillator.spice, "standard_cells", lambda: "* cells")
    plain = oscillator.deck({"vdd": 1.8}, 3, 0.85).splitlines()
    assert not any("klu" in line for line in plain)
    lines = oscillator.deck({"vdd": 1.8}, 3, 0.85, saved=("v(i_p)", "v(i_n)"), klu=True).splitlines()
    assert lines.index(".options klu") > lines.index(".options method=trap")
    assert lines.index(".options klu") < lines.index(".control")
    saved = next(line for line in lines if line.startswith("save ")).split()[1:]
    written = next(line for line in lines if line.startswith("wrdata ")).split()[2:]
    assert saved == written == ["v(i_p)", "v(i_n)"]


def failing_under_klu(folder, name, text, *arguments):
    if ".options klu" in text.split("\n"):
        raise oscillator.spice.SimulationError("timestep too small")
    return text, arguments


def test_fall_back_runs_a_klu_failure_again_with_the_default_solver():
    text = "* deck\n.options method=trap\n.options klu\n.control\n.endc\n.end\n"
    ran, arguments = oscillator.fall_back(failing_under_klu, "folder", "run", text, 1, 2)
    assert ".options klu" not in ran
    assert ".options method=trap" in ran
    assert arguments == (1, 2)


def test_fall_back_leaves_other_failures_failed():
    def always(folder, name, text):
        raise oscillator.spice.SimulationError("singular matrix")

    for text in ("* deck\n.options klu\n.end\n", "* deck\n.end\n"):
        with pytest.raises(oscillator.spice.SimulationError):
            oscillator.fall_back(always, "folder", "run", text)
    with pytest.raises(oscillator.spice.SimulationError):
        oscillator.without_klu("* deck\n.end\n")


BUFFER_LINES = [
    "xbias en ib_vco ib_cp ib_div ib_buf vmid vb_var0 vb_var1 vb_var2 vb_tap vdd_load vss bias",
    "xbuf0 i_p i_n clk0 ib_buf vb_tap en clk_en vdd_load vss cml2cmos",
    "xbuf180 i_n i_p clk180 ib_buf vb_tap en clk_en vdd_load vss cml2cmos",
    "xbuf90 q_p q_n clk90 ib_buf vb_tap en clk_en vdd_load vss cml2cmos",
    "xbuf270 q_n q_p clk270 ib_buf vb_tap en clk_en vdd_load vss cml2cmos",
    "xbufdiv d_p d_n div2 ib_buf vb_tap en vdd_load vdd_load vss cml2cmos",
]


def test_buffer_enable_moves_every_buffer_and_nothing_else():
    moved = oscillator.with_buffer_enable(BUFFER_LINES, "en_vco")
    assert moved[0] == BUFFER_LINES[0]
    assert [line.split()[6] for line in moved[1:]] == ["en_vco"] * 5
    assert moved[5].endswith("en_vco vdd_load vdd_load vss cml2cmos")


def test_buffer_enable_refuses_a_deck_without_its_buffers():
    with pytest.raises(spice.SimulationError):
        oscillator.with_buffer_enable(BUFFER_LINES[:-1], "en_vco")
    with pytest.raises(spice.SimulationError):
        oscillator.with_buffer_enable([line.replace(" en clk_en ", " vdd_load vdd_load ") for line in BUFFER_LINES], "en_vco")
