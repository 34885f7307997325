import numpy as np
import pytest

import fit
import spice
from measure import MeasureError


def line(band, controls, f_vmid, slope=450e6, vmid=0.85):
    return {(band, v): f_vmid + slope * (v - vmid) for v in controls}


CONTROLS = (0.45, 0.65, 0.85, 1.05, 1.25)


# lock point

def test_solve_control_on_a_line():
    v, kvco, curvature = fit.solve_control(CONTROLS, [4e9 + 450e6 * (v - 0.9) for v in CONTROLS])
    assert v == pytest.approx(0.9, abs=1e-9)
    assert kvco == pytest.approx(450e6, rel=1e-9)
    assert curvature == pytest.approx(0.0, abs=1.0)


def test_solve_control_on_a_parabola():
    def f(v):
        return 4e9 + 400e6 * (v - 0.7) - 300e6 * (v - 0.7) ** 2

    v, kvco, curvature = fit.solve_control(CONTROLS, [f(v) for v in CONTROLS])
    assert v == pytest.approx(0.7, abs=1e-9)
    assert kvco == pytest.approx(400e6, rel=1e-6)
    assert curvature == pytest.approx(-300e6, rel=1e-6)


def test_solve_control_on_a_falling_curve_and_two_points():
    v, kvco, _ = fit.solve_control(CONTROLS, [4e9 - 450e6 * (v - 1.0) for v in CONTROLS])
    assert v == pytest.approx(1.0, abs=1e-9)
    assert kvco == pytest.approx(-450e6, rel=1e-9)
    v, kvco, curvature = fit.solve_control([0.8, 1.0], [3.9e9, 4.1e9])
    assert (v, kvco, curvature) == pytest.approx((0.9, 1e9, 0.0))


@pytest.mark.parametrize(
    "controls, frequencies",
    [
        (CONTROLS, [3.5e9, 3.6e9, 3.7e9, 3.8e9, 3.9e9]),
        ((0.45, 0.85, 0.65), [3.9e9, 4.0e9, 4.1e9]),
        ((0.45, 0.85), [3.9e9, 4.0e9, 4.1e9]),
    ],
)
def test_solve_control_refuses_unreachable_or_garbled_points(controls, frequencies):
    with pytest.raises(MeasureError):
        fit.solve_control(controls, frequencies)


def test_lock_point_keeps_the_band_nearest_the_target_at_vmid():
    tuning = {**line(2, CONTROLS, 3.95e9), **line(3, CONTROLS, 4.03e9)}
    point = fit.lock_point(tuning)
    assert point["band"] == 3
    assert point["v_lock"] == pytest.approx(0.85 - 30e6 / 450e6, abs=1e-9)
    assert point["kvco"] == pytest.approx(450e6, rel=1e-9)
    tuning = {**line(2, CONTROLS, 3.97e9), **line(3, CONTROLS, 4.05e9)}
    assert fit.lock_point(tuning)["band"] == 2


def test_lock_point_uses_the_measured_vmid():
    tuning = {**line(2, CONTROLS, 3.96e9), **line(3, CONTROLS, 4.04e9)}
    assert fit.lock_point(tuning, vmid=0.75)["band"] == 3
    assert fit.lock_point(tuning, vmid=0.95)["band"] == 2


def test_lock_point_refuses_missing_and_garbled_points():
    with pytest.raises(MeasureError):
        fit.lock_point({})
    with pytest.raises(MeasureError):
        fit.lock_point(line(3, (0.45, 0.65), 4.0e9))
    tuning = line(3, CONTROLS, 4.0e9)
    tuning[3, 1.05] = float("nan")
    with pytest.raises(MeasureError):
        fit.lock_point(tuning)


# band walk, with the simulator replaced by straight tuning lines

def fake_tuning(step=80e6, lowest=3.74e9):
    calls = []

    def run(corner, folder, controls, bands, temp, workers):
        calls.append(list(bands))
        return {(band, v): lowest + step * band + 450e6 * (v - 0.85) for band in bands for v in controls}

    return run, calls


@pytest.mark.parametrize("lowest, expected", [(3.74e9, (3, 4)), (3.50e9, (6, 7)), (4.05e9, (0, 1)), (3.95e9, (0, 1))])
def test_bracket_walks_to_the_bands_around_the_target(monkeypatch, lowest, expected):
    run, calls = fake_tuning(lowest=lowest)
    monkeypatch.setattr(fit, "tuning", run)
    found = fit.bracket({}, "unused", first=3)
    assert set(expected) <= {band for band, _ in found}
    assert all(len(bands) <= 2 for bands in calls)


def test_bracket_refuses_bands_in_the_wrong_order(monkeypatch):
    run, _ = fake_tuning(step=-80e6, lowest=4.3e9)
    monkeypatch.setattr(fit, "tuning", run)
    with pytest.raises(MeasureError):
        fit.bracket({}, "unused")


# temperature and decks

def test_tuning_decks_run_at_the_asked_temperature(tmp_path, monkeypatch):
    decks = {}

    def run_many_until(folder, jobs, checks, settled, workers):
        decks.update(jobs)
        return [checks[-1]] * len(jobs)

    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / f"{variable}.spice"
        path.write_text("* empty\n")
        monkeypatch.setenv(variable, str(path))
    monkeypatch.setattr(spice, "standard_cells", lambda: "* cells")
    monkeypatch.setattr(spice, "run_many_until", run_many_until)
    monkeypatch.setattr(fit.oscillator, "check_settled", lambda path: None)
    monkeypatch.setattr(fit, "settled_frequency", lambda path: 4e9)
    fit.tuning({"vdd": 1.8}, tmp_path, [0.85], [3], temp=-40)
    fit.tuning({"vdd": 1.8}, tmp_path, [0.85], [3])
    cold, own = (decks[fit.run_name("tune", 3, 0.85, temp)] for temp in (-40, None))
    assert cold.index(".temp -40") < cold.index(".control")
    assert ".temp" not in own
    assert "tune_b3_v0850_tm40.txt" in cold


def test_run_names_differ_by_temperature():
    names = {fit.run_name("tune", 3, 0.85, temp) for temp in (None, -40, 125, 40)}
    assert len(names) == 4


# control capacitance

def write_capacitance(path, values, frequencies=None):
    frequencies = np.logspace(6, 7, 11) if frequencies is None else frequencies
    conductance = np.full_like(frequencies, 1e-9)
    lines = ["frequency capacitance conductance"]
    lines += [f"{f:.10e} {c:.10e} {g:.10e}" for f, c, g in zip(frequencies, values, conductance)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_read_capacitance_reads_the_middle_of_the_band(tmp_path):
    frequencies = np.logspace(6, 7, 11)
    values = 1.83e-12 * (1 + 0.01 * np.log10(frequencies / 1e6))
    measured = fit.read_capacitance(write_capacitance(tmp_path / "c.txt", values, frequencies))
    assert measured == pytest.approx(1.83e-12 * (1 + 0.01 * np.log10(3)), rel=1e-3)
    assert fit.read_capacitance(write_capacitance(tmp_path / "d.txt", 2 * values)) == pytest.approx(2 * measured, rel=1e-3)


@pytest.mark.parametrize(
    "values",
    [np.full(11, -1.8e-12), np.linspace(1e-12, 2e-12, 11)],
)
def test_read_capacitance_refuses_an_inductive_or_moving_input(tmp_path, values):
    with pytest.raises(MeasureError):
        fit.read_capacitance(write_capacitance(tmp_path / "c.txt", values))


def test_read_capacitance_refuses_a_short_sweep_a_missing_and_a_garbled_file(tmp_path):
    with pytest.raises(MeasureError):
        fit.read_capacitance(write_capacitance(tmp_path / "c.txt", np.full(5, 1.8e-12), np.logspace(6, 6.5, 5)))
    with pytest.raises(MeasureError):
        fit.read_capacitance(tmp_path / "absent.txt")
    garbled = tmp_path / "g.txt"
    garbled.write_text("frequency capacitance conductance\n1e6 1.8e-12 0\n2e6 oops 0\n1e7 1.8e-12 0\n")
    with pytest.raises(MeasureError):
        fit.read_capacitance(garbled)


def test_read_vmid_takes_exactly_one_value():
    assert fit.read_vmid("no. of data rows\nv(vmid) = 8.4667e-01\n") == pytest.approx(0.84667)
    with pytest.raises(MeasureError):
        fit.read_vmid("v(vmid) = 0.85\nv(vmid) = 0.86\n")
    with pytest.raises(MeasureError):
        fit.read_vmid("nothing here\n")
    with pytest.raises(MeasureError):
        fit.read_vmid("v(vmid) = 8.4x-01\n")


def test_capacitance_deck_drives_vctrl_from_one_ac_source(tmp_path, monkeypatch):
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / f"{variable}.spice"
        path.write_text("* empty\n")
        monkeypatch.setenv(variable, str(path))
    monkeypatch.setattr(spice, "standard_cells", lambda: "* cells")
    corner = {"vdd": 1.8}
    text = fit.capacitance_deck(corner, 3, 0.85)
    assert text.count("vcontrol vctrl 0 dc 0.85 ac 1") == 1
    assert "rcontrol" not in text and "ccontrol" not in text and "tran " not in text
    assert text.index(".control") > text.index("xqvco")


# settled frequency of an oscillator run

def write_tanks(path, frequency, amplitude=0.5, q_frequency=None, chirp=0.0):
    t = np.arange(0, 14e-9, 2e-12)
    q_frequency = frequency if q_frequency is None else q_frequency
    phase_i = 2 * np.pi * (frequency * t + 0.5 * chirp * t**2)
    phase_q = 2 * np.pi * (q_frequency * t + 0.5 * chirp * t**2) - np.pi / 2
    columns = {
        "time": t,
        "v(i_p)": 1.8 + amplitude / 2 * np.sin(phase_i),
        "v(i_n)": 1.8 - amplitude / 2 * np.sin(phase_i),
        "v(q_p)": 1.8 + amplitude / 2 * np.sin(phase_q),
        "v(q_n)": 1.8 - amplitude / 2 * np.sin(phase_q),
    }
    lines = [" ".join(columns)] + [" ".join(f"{v:.12e}" for v in row) for row in zip(*columns.values())]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_settled_frequency_of_a_steady_tank(tmp_path):
    assert fit.settled_frequency(write_tanks(tmp_path / "a.txt", 3.97e9)) == pytest.approx(3.97e9, rel=1e-5)
    assert fit.settled_frequency(write_tanks(tmp_path / "b.txt", 4.31e9)) == pytest.approx(4.31e9, rel=1e-5)


@pytest.mark.parametrize(
    "options",
    [{"chirp": 1e18}, {"amplitude": 0.01}, {"q_frequency": 4.05e9}],
)
def test_settled_frequency_refuses_a_moving_dead_or_split_oscillator(tmp_path, options):
    with pytest.raises(MeasureError):
        fit.settled_frequency(write_tanks(tmp_path / "a.txt", 4.0e9, **options))


def test_settled_frequency_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        fit.settled_frequency(tmp_path / "absent.txt")


# filter as simulated

FILTER = {"r1": 7e3, "c1": 60e-12, "c2": 1.3e-12, "r3": 1.1e3, "c3": 12e-15}


def filter_tables(values, load=0.0):
    """the two AC runs of an ideal filter, vctrl free and vctrl held"""
    f = np.logspace(3, 10, 141)
    s = 2j * np.pi * f
    hold = 1 / (1 + s * values["r1"] * values["c1"])
    c3 = values["c3"] + load
    vctrl = 1 / (1 + s * values["r3"] * c3)
    y = s * values["c2"] + s * values["c1"] * hold + s * c3 * vctrl
    held_y = s * values["c2"] + s * values["c1"] * hold + 1 / values["r3"]
    free = {"frequency": f}
    held = {"frequency": f}
    for name, value in (("y", y), ("hold", hold), ("vctrl", vctrl)):
        free[f"{name}_re"], free[f"{name}_im"] = value.real, value.imag
        held[f"{name}_re"], held[f"{name}_im"] = (held_y.real, held_y.imag) if name == "y" else (value.real, value.imag)
    # the held source takes the current through r3 out of vctrl
    held["held_re"], held["held_im"] = (-1 / values["r3"] * np.ones_like(f), np.zeros_like(f))
    return free, held


def test_filter_values_recover_the_filter():
    found = fit.filter_values(*filter_tables(FILTER))
    for name, value in FILTER.items():
        assert found[name] == pytest.approx(value, rel=0.01), name


def test_filter_values_catch_a_doubled_part():
    for name in FILTER:
        changed = {**FILTER, name: 2 * FILTER[name]}
        found = fit.filter_values(*filter_tables(changed))
        assert found[name] == pytest.approx(2 * FILTER[name], rel=0.01), name


def test_filter_values_refuse_missing_and_unequal_sweeps():
    free, held = filter_tables(FILTER)
    del held["held_re"]
    with pytest.raises(KeyError):
        fit.filter_values(free, held)
    free, held = filter_tables(FILTER)
    held["frequency"] = held["frequency"] * 1.01
    with pytest.raises(MeasureError):
        fit.filter_values(free, held)
    free, held = filter_tables(FILTER)
    narrow = {name: column[:40] for name, column in free.items()}
    with pytest.raises(MeasureError):
        fit.filter_values(narrow, {name: column[:40] for name, column in held.items()})


TOP = """.subckt other a vss
cw_vctrl vctrl vss 99f
.ends other
.subckt bloquad ref fb vctrl vdd vss
* tanks
cw_i_p i_p vss 12f
cw_cp_out cp_out vss 5f
cw_vctrl vctrl vss 10f
cw_vctrl_b vss vctrl 0.002p
.ends bloquad
"""


def test_wire_capacitance_sums_the_net_in_its_own_subcircuit():
    assert fit.wire_capacitance(TOP, "bloquad", "vctrl") == pytest.approx(12e-15)
    assert fit.wire_capacitance(TOP, "bloquad", "cp_out") == pytest.approx(5e-15)
    assert fit.wire_capacitance(TOP, "bloquad", "absent") == 0.0


def test_wire_capacitance_refuses_a_missing_subcircuit_and_a_garbled_value():
    with pytest.raises(MeasureError):
        fit.wire_capacitance(TOP, "nokit", "vctrl")
    with pytest.raises(MeasureError):
        fit.wire_capacitance(TOP.replace("10f", "ten"), "bloquad", "vctrl")
    with pytest.raises(MeasureError):
        fit.wire_capacitance(TOP.replace("cw_cp_out cp_out vss 5f", "cw_cp_out cp_out"), "bloquad", "vctrl")


@pytest.mark.parametrize("word, value", [("10f", 10e-15), ("1.2p", 1.2e-12), ("3e-15", 3e-15), ("2.5", 2.5), ("7k", 7.0)])
def test_spice_number(word, value):
    assert fit.spice_number(word) == pytest.approx(value)


# pump currents

def pump_tables(up=200e-6, down=205e-6, leakage=1e-9):
    v = np.arange(0.45, 1.2501, 0.05)
    slope = 1e-6 * (v - 0.85)
    return {
        "up": {"v-sweep": v, "i(vhold)": up + leakage + slope},
        "dn": {"v-sweep": v, "i(vhold)": -down + leakage - slope},
        "off": {"v-sweep": v, "i(vhold)": np.full_like(v, leakage)},
    }


def test_pump_currents_take_the_leakage_out_of_both_directions():
    currents = fit.pump_currents(pump_tables())
    assert fit.at_control(currents, "up", 0.85) == pytest.approx(200e-6)
    assert fit.at_control(currents, "dn", 0.85) == pytest.approx(205e-6)
    assert fit.at_control(currents, "leakage", 0.85) == pytest.approx(1e-9)
    assert fit.at_control(currents, "up", 1.25) == pytest.approx(200.4e-6)
    swapped = fit.pump_currents(pump_tables(up=205e-6, down=200e-6))
    assert fit.at_control(swapped, "up", 0.85) == pytest.approx(205e-6)


def test_pump_currents_refuse_a_reversed_pump_and_a_different_sweep():
    tables = pump_tables()
    tables["up"], tables["dn"] = tables["dn"], tables["up"]
    with pytest.raises(MeasureError):
        fit.pump_currents(tables)
    tables = pump_tables()
    tables["dn"]["v-sweep"] = tables["dn"]["v-sweep"] + 0.01
    with pytest.raises(MeasureError):
        fit.pump_currents(tables)



def write_pump_tables(folder, code, tables):
    for state, table in tables.items():
        lines = ["v-sweep i(vhold)"] + [f"{v:.6e} {i:.9e}" for v, i in zip(table["v-sweep"], table["i(vhold)"])]
        (folder / f"pump_{code:02d}_{state}.txt").write_text("\n".join(lines) + "\n")


def test_pump_deck_and_reading_at_one_code(tmp_path, monkeypatch):
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / f"{variable}.spice"
        path.write_text("* empty\n")
        monkeypatch.setenv(variable, str(path))
    text = fit.pump_deck({"vdd": 1.8}, 0.85, [4])
    assert text.count("dc vhold") == 3 and "pump_04_up.txt" in text and "pump_05" not in text
    assert "alter vicp2 1.8" in text and "alter vicp0 0" in text
    write_pump_tables(tmp_path, 4, pump_tables())
    currents = fit.read_pump(tmp_path, [4])
    assert list(currents) == [4]
    assert fit.at_control(currents[4], "dn", 0.85) == pytest.approx(205e-6)
    with pytest.raises(MeasureError):
        fit.read_pump(tmp_path, [4, 5])


# reset delay

def pulses(t, starts, width, vdd=1.8, edge=20e-12):
    v = np.zeros_like(t)
    for start in starts:
        v = np.maximum(v, vdd * np.clip(np.minimum((t - start) / edge + 0.5, (start + width - t) / edge + 0.5), 0, 1))
    return v


def test_reset_delay_is_the_mean_pulse_width():
    t = np.arange(0, 30e-9, 1e-12)
    starts = [2e-9, 10e-9, 18e-9, 26e-9]
    table = {"time": t, "v(up)": pulses(t, starts, 280e-12), "v(dn)": pulses(t, starts, 300e-12)}
    assert fit.reset_delay(table, 1.8) == pytest.approx(290e-12, abs=1e-12)
    table["v(dn)"] = pulses(t, starts, 600e-12)
    assert fit.reset_delay(table, 1.8) == pytest.approx(440e-12, abs=1e-12)


def test_reset_delay_refuses_a_stuck_or_missing_pulse():
    t = np.arange(0, 30e-9, 1e-12)
    starts = [2e-9, 10e-9, 18e-9, 26e-9]
    table = {"time": t, "v(up)": pulses(t, starts, 280e-12), "v(dn)": pulses(t, starts, 3e-9)}
    with pytest.raises(MeasureError):
        fit.reset_delay(table, 1.8)
    table = {"time": t, "v(up)": pulses(t, starts, 280e-12), "v(dn)": np.zeros_like(t)}
    with pytest.raises(MeasureError):
        fit.reset_delay(table, 1.8)
