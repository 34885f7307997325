from pathlib import Path

import numpy as np
import pytest

import pump
from measure import MeasureError

VDD = 1.8
PERIOD = pump.PERIOD


def square(t, rises, high=VDD, edge=20e-12):
    points = []
    for rise in rises:
        fall = rise + 0.5 * PERIOD
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, high), (fall - edge / 2, high), (fall + edge / 2, 0.0)]
    x, y = zip(*points)
    return np.interp(t, x, y, left=0.0, right=0.0)


def pulses(t, starts, stops, height):
    signal = np.zeros_like(t)
    for start, stop in zip(starts, stops):
        signal += np.where((t >= start) & (t < stop), height, 0.0)
    return signal


def locked_table(offset, icp=200e-6, overlap=240e-12, mismatch=0.0, cycles=12):
    """ref and fb at an offset, with up and dn pulses that overlap by the reset delay"""
    t = np.arange(0, (cycles + 0.5) * PERIOD + 2e-9, 1e-12)
    ref = 2e-9 + PERIOD * np.arange(cycles)
    fb = ref + offset
    last = np.maximum(ref, fb) + overlap
    up = pulses(t, ref, last, icp * (1 + mismatch / 2))
    down = pulses(t, fb, last, icp * (1 - mismatch / 2))
    return {"time": t, "v(ref)": square(t, ref), "v(fb)": square(t, fb), "i(vprobe)": up - down}


# charge per cycle

def test_net_charge_of_a_late_fb():
    error, charge = pump.net_charge(locked_table(50e-12), VDD, 0.0)
    assert error == pytest.approx(50e-12, abs=0.5e-12)
    assert charge == pytest.approx(200e-6 * 50e-12, rel=0.02)


def test_net_charge_of_an_early_fb_is_negative():
    error, charge = pump.net_charge(locked_table(-50e-12), VDD, 0.0)
    assert error == pytest.approx(-50e-12, abs=0.5e-12)
    assert charge == pytest.approx(-200e-6 * 50e-12, rel=0.02)


def test_net_charge_takes_off_the_filter_draw():
    charge = pump.net_charge(locked_table(0.0), VDD, 1e-6)[1]
    assert charge == pytest.approx(-1e-6 * PERIOD, rel=0.02)


def test_net_charge_refuses_a_short_run_and_a_missing_column():
    table = locked_table(0.0, cycles=4)
    with pytest.raises(MeasureError):
        pump.net_charge(table, VDD, 0.0)
    table = locked_table(0.0)
    del table["i(vprobe)"]
    with pytest.raises(KeyError):
        pump.net_charge(table, VDD, 0.0)


# lock offset

def test_lock_offset_of_a_mismatched_pump_in_either_order():
    # 5 % more up than dn over a 240 ps overlap must be met by an early fb
    runs = [pump.net_charge(locked_table(offset, mismatch=0.05), VDD, 0.0) for offset in (0.0, 30e-12)]
    wanted = -0.05 * 240e-12
    assert pump.lock_offset(*zip(*runs))[0] == pytest.approx(wanted, abs=0.5e-12)
    assert pump.lock_offset(*zip(*runs[::-1]))[0] == pytest.approx(wanted, abs=0.5e-12)
    assert pump.lock_offset(*zip(*runs))[1] == pytest.approx(200e-6, rel=0.03)


def test_lock_offset_refuses_a_swapped_sign_or_equal_runs():
    with pytest.raises(MeasureError):
        pump.lock_offset([0.0, 30e-12], [1e-15, -5e-15])
    with pytest.raises(MeasureError):
        pump.lock_offset([10e-12, 10e-12], [1e-15, 2e-15])
    with pytest.raises(MeasureError):
        pump.lock_offset([0.0], [1e-15])
    with pytest.raises(MeasureError):
        pump.lock_offset([0.0, np.nan], [1e-15, 2e-15])


# ripple and spur

def sine_table(amplitude, harmonic=1, drift=0.0, phase=0.3):
    t = np.arange(0, 10 * PERIOD, 3e-12)
    vctrl = 0.85 + amplitude * np.sin(2 * np.pi * harmonic * t / PERIOD + phase) + drift * t
    return t, vctrl


def test_ripple_of_a_known_sine_under_a_drift():
    t, vctrl = sine_table(1e-3, drift=2e3)
    assert pump.ripple(t, vctrl, 1.3e-9, 4) == pytest.approx(1e-3, rel=1e-3)
    assert pump.ripple(t, vctrl, 1.3e-9, 4, harmonic=2) < 1e-6


def test_ripple_finds_the_second_harmonic_only_there():
    t, vctrl = sine_table(0.5e-3, harmonic=2)
    assert pump.ripple(t, vctrl, 0.0, 4, harmonic=2) == pytest.approx(0.5e-3, rel=1e-3)
    assert pump.ripple(t, vctrl, 0.0, 4, harmonic=1) < 1e-6


def test_ripple_refuses_a_window_outside_the_run():
    t, vctrl = sine_table(1e-3)
    with pytest.raises(MeasureError):
        pump.ripple(t, vctrl, 7e-9, 10)
    with pytest.raises(MeasureError):
        pump.ripple(t[::-1], vctrl, 0.0, 2)


def test_spur_of_a_known_ripple():
    # 1 mV at 125 MHz through 400 MHz/V is a modulation index of 3.2e-3
    assert pump.spur_dbc(1e-3, 400e6) == pytest.approx(20 * np.log10(1.6e-3), abs=0.01)
    assert pump.spur_dbc(2e-3, 400e6) - pump.spur_dbc(1e-3, 400e6) == pytest.approx(6.02, abs=0.01)
    assert pump.spur_dbc(1e-3, 400e6, harmonic=2) == pytest.approx(20 * np.log10(0.8e-3), abs=0.01)


def test_spur_through_the_ripple_of_a_sine():
    t, vctrl = sine_table(1e-3)
    assert pump.spur_dbc(pump.ripple(t, vctrl, 0.0, 4), 400e6) == pytest.approx(-55.92, abs=0.02)


@pytest.mark.parametrize("amplitude, kvco", [(1e-3, 0.0), (1e-3, -400e6), (-1e-3, 400e6)])
def test_spur_refuses_a_gain_or_amplitude_that_makes_no_sense(amplitude, kvco):
    with pytest.raises(MeasureError):
        pump.spur_dbc(amplitude, kvco)


# held currents

def held_table(up_current, down_current, drawn, slope=1e-6):
    voltage = np.array([0.78, 0.80, 0.82])
    pumped = up_current - down_current + slope * (voltage - 0.80)
    return {"v-sweep": voltage, "i(vhold)": pumped - drawn, "i(vprobe)": np.full(3, drawn)}


def test_held_currents_at_the_lock_point():
    values = pump.held_currents(
        held_table(1e-9, 0.0, 3e-9), held_table(201e-6, 0.0, 3e-9), held_table(1e-9, 190e-6, 3e-9), 0.80
    )
    assert values["up"] == pytest.approx(201e-6)
    assert values["dn"] == pytest.approx(190e-6 - 1e-9)
    assert values["filter"] == pytest.approx(3e-9)
    assert values["leakage"] == pytest.approx(-2e-9)


def test_held_currents_refuse_a_swapped_state_or_a_short_sweep():
    idle = held_table(0.0, 0.0, 0.0)
    up = held_table(200e-6, 0.0, 0.0)
    down = held_table(0.0, 200e-6, 0.0)
    with pytest.raises(MeasureError):
        pump.held_currents(idle, down, up, 0.80)
    with pytest.raises(MeasureError):
        pump.held_currents(idle, up, down, 0.85)


def test_kept_run_prefers_the_run_across_zero_charge_in_either_order():
    runs = [(0.0, -8e-15), (30e-12, 1e-15)]
    assert pump.kept_run(runs, 20e-12, -2e-15) == (30e-12, 1e-15)
    assert pump.kept_run(runs[::-1], 20e-12, -2e-15) == (30e-12, 1e-15)
    assert pump.kept_run(runs, 20e-12, 3e-15) == (0.0, -8e-15)


def test_kept_run_takes_the_nearest_when_none_is_across():
    runs = [(0.0, 8e-15), (30e-12, 1e-15)]
    assert pump.kept_run(runs, 20e-12, 2e-15) == (30e-12, 1e-15)
    assert pump.kept_run(runs[::-1], 20e-12, 2e-15) == (30e-12, 1e-15)


def test_kept_run_refuses_runs_at_the_same_error():
    with pytest.raises(MeasureError):
        pump.kept_run([(10e-12, 1e-15)], 10e-12, -1e-15)
    with pytest.raises(MeasureError):
        pump.kept_run([], 10e-12, -1e-15)


def test_held_currents_refuse_a_missing_probe_column():
    idle = held_table(0.0, 0.0, 0.0)
    del idle["i(vprobe)"]
    with pytest.raises(KeyError):
        pump.held_currents(idle, held_table(200e-6, 0.0, 0.0), held_table(0.0, 200e-6, 0.0), 0.80)


# refinement

def test_next_probe_stops_within_the_residual():
    runs = [(0.0, -2e-15), (30e-12, 4e-15)]
    done, kept, offset, slope = pump.next_probe(runs, 0.2e-3, 10e-12, 0.1e-15)
    assert done and kept == runs and offset is None and slope == 0.2e-3


@pytest.mark.parametrize("charge", [1e-15, -1e-15])
def test_next_probe_steps_to_the_line_from_either_side(charge):
    # charge follows 0.2 fC/ps from a zero at 10 ps, so the next offset is 10 ps
    runs = [(0.0, -2e-15), (30e-12, 4e-15)]
    error = 10e-12 + charge / 0.2e-3
    done, kept, offset, slope = pump.next_probe(runs, 0.2e-3, error, charge)
    assert not done
    assert offset == pytest.approx(10e-12, abs=0.01e-12)
    assert slope == pytest.approx(0.2e-3, rel=1e-6)
    assert (error, charge) in kept


def test_next_probe_refuses_a_garbled_run():
    runs = [(0.0, -2e-15), (30e-12, 4e-15)]
    with pytest.raises(MeasureError):
        pump.next_probe(runs, 0.2e-3, 10e-12, np.nan)
    with pytest.raises(MeasureError):
        pump.next_probe(runs, 0.2e-3, np.inf, 1e-15)
    # a run whose charge falls as fb comes later gives a line of the wrong sign
    with pytest.raises(MeasureError):
        pump.next_probe([(0.0, 2e-15)], 0.2e-3, 30e-12, -4e-15)


# held sweep below the window

def wide_table(up_current, down_current, low_drop):
    voltage = np.arange(0.30, 1.3001, 0.01)
    # the pump loses its headroom below 0.45 V
    scale = 1 - low_drop * np.clip(0.45 - voltage, 0, None) / 0.15
    pumped = (up_current - down_current) * scale
    return {"v-sweep": voltage, "i(vhold)": pumped, "i(vprobe)": np.zeros_like(voltage)}


def test_held_currents_at_the_floor_and_the_window_ends():
    idle = wide_table(0.0, 0.0, 0.0)
    up = wide_table(200e-6, 0.0, 0.1)
    down = wide_table(0.0, 200e-6, 0.2)
    floor = pump.held_currents(idle, up, down, pump.FLOOR)
    assert floor["up"] == pytest.approx(180e-6, rel=1e-6)
    assert floor["dn"] == pytest.approx(160e-6, rel=1e-6)
    for control in pump.WINDOW_ENDS.values():
        values = pump.held_currents(idle, up, down, control)
        assert values["up"] == pytest.approx(200e-6, rel=1e-6)
        assert values["dn"] == pytest.approx(200e-6, rel=1e-6)


def test_held_currents_refuse_a_sweep_that_stops_above_the_floor():
    idle, up, down = (wide_table(*currents, 0.0) for currents in ((0.0, 0.0), (200e-6, 0.0), (0.0, 200e-6)))
    for table in (idle, up, down):
        keep = table["v-sweep"] >= 0.40
        for key in table:
            table[key] = table[key][keep]
    with pytest.raises(MeasureError):
        pump.held_currents(idle, up, down, pump.FLOOR)


# offset at every code

def law(error, zero=-6e-12, slope=250e-6, bend=2e3):
    """a charge per cycle with its zero where given, a little steeper for a late fb"""
    shift = error - zero
    return slope * shift + bend * slope * shift * abs(shift)


def held_run(offset, zero=-6e-12, slope=250e-6, drift=0.1e-15, probe=pump.PROBE_STEP):
    """the cycles of a held run, settling from a large first charge and drifting straight through the probe cycle"""
    errors = np.array(pump.held_offsets(offset, probe))
    settle = np.array([3e-15, 0.6e-15, 0.1e-15] + [0.0] * (pump.HELD_CYCLES - 3))
    middle = pump.SETTLING_CYCLES + pump.READ_CYCLES
    charges = np.array([law(error, zero, slope) for error in errors]) + settle + drift * (np.arange(pump.HELD_CYCLES) - middle)
    return errors, charges


@pytest.mark.parametrize("zero", [-6e-12, 3e-12])
def test_held_zero_of_a_drifting_law(zero):
    found, slope, _ = pump.held_zero(*held_run(-4e-12, zero=zero), -4e-12)
    assert found == pytest.approx(zero, abs=0.3e-12)
    assert slope == pytest.approx(250e-6, rel=0.1)


def test_held_zero_is_not_moved_by_a_straight_drift():
    still = pump.held_zero(*held_run(-4e-12, drift=0.0), -4e-12)[0]
    moving = pump.held_zero(*held_run(-4e-12, drift=-0.1e-15), -4e-12)[0]
    assert moving == pytest.approx(still, abs=0.1e-12)


def test_held_zero_refuses_a_swapped_probe_or_an_unsettled_run():
    errors, charges = held_run(-4e-12)
    swapped = charges.copy()
    swapped[pump.SETTLING_CYCLES + pump.READ_CYCLES] = charges[pump.SETTLING_CYCLES] - 2e-15
    with pytest.raises(MeasureError):
        pump.held_zero(errors, swapped, -4e-12)
    unsettled = charges.copy()
    unsettled[pump.SETTLING_CYCLES] += 1e-15
    with pytest.raises(MeasureError):
        pump.held_zero(errors, unsettled, -4e-12)


def test_held_zero_refuses_a_stray_error_a_short_run_or_a_garbled_charge():
    errors, charges = held_run(-4e-12)
    with pytest.raises(MeasureError):
        pump.held_zero(errors + 3e-12, charges, -4e-12)
    with pytest.raises(MeasureError):
        pump.held_zero(errors[1:], charges[1:], -4e-12)
    charges[2] = np.nan
    with pytest.raises(MeasureError):
        pump.held_zero(errors, charges, -4e-12)


def fake_runs(monkeypatch, zeros):
    """code_search against a known law per code, in place of ngspice"""
    runs = []

    def run(folder, name, text):
        code = int(name[4:6])
        offset = float(text.split(" with fb ")[1].split(" ps")[0]) * 1e-12
        runs.append((code, offset))
        tables[name] = held_run(offset, zero=zeros[code], slope=250e-6 * code, drift=0.02e-15)

    tables = {}
    monkeypatch.setattr(pump.spice, "run", run)
    monkeypatch.setattr(pump.measure, "read_table", lambda path: Path(path).stem)
    monkeypatch.setattr(pump.charge, "cycle_charges", lambda name, vdd: tables[name])
    monkeypatch.setattr(pump, "held_charge_deck", lambda name, code, v_hold, vdd, offset: f"{name} with fb {offset * 1e12:.4f} ps")
    return runs


def test_code_chain_starts_each_code_at_the_zero_before(tmp_path, monkeypatch):
    zeros = {1: -3e-12, 3: -4e-12, 5: -30e-12}
    runs = fake_runs(monkeypatch, zeros)
    found = pump.code_chain(tmp_path, [1, 3, 5], 0.8, 1.8, -5e-12, 0.0)
    for code, zero in zeros.items():
        assert found[code]["zero"] == pytest.approx(zero, abs=0.5e-12)
    assert [code for code, _ in runs] == [1, 3, 5, 5]
    assert runs[1][1] == pytest.approx(found[1]["zero"], abs=0.01e-12)
    assert found[5]["runs"] == 2


def test_farthest_code_in_either_order():
    assert pump.farthest_code({1: -3e-12, 4: -4.5e-12, 15: 2e-12}) == (4, -4.5e-12)
    assert pump.farthest_code({15: 6e-12, 4: -4.5e-12, 1: -3e-12}) == (15, 6e-12)
    with pytest.raises(MeasureError):
        pump.farthest_code({})
    with pytest.raises(MeasureError):
        pump.farthest_code({4: np.nan})


def test_held_charge_deck_sets_the_code_the_probe_and_the_held_output(tmp_path, monkeypatch):
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / f"{variable}.spice"
        path.write_text("* empty\n")
        monkeypatch.setenv(variable, str(path))
    monkeypatch.setattr(pump.spice, "standard_cells", lambda: "* cells")
    text = pump.held_charge_deck("code05_run0", 5, 0.78, 1.8, -4e-12)
    assert "vcode0 icp0 vss {vdd}" in text and "vcode1 icp1 vss 0" in text and "vcode2 icp2 vss {vdd}" in text
    assert "vhold held vss 0.780000" in text
    assert "wrdata code05_run0.txt v(ref) v(fb) i(vprobe)" in text
    ref = text.split("vref_src ref_src vss pwl(")[1].split(")")[0].split()
    fb = text.split("vfb_src fb_src vss pwl(")[1].split(")")[0].split()
    # the clock sources fall where the clocks rise, at the second point of each edge
    shifts = [float(b) - float(a) for a, b in zip(ref[4::8], fb[4::8])]
    assert shifts == pytest.approx([-4e-12] * 4 + [4e-12, -4e-12, -4e-12], abs=1e-15)


# settling of the locked runs

def idle_table(current, cycles=12):
    """ref with a pump current given as a function of time"""
    t = np.arange(0, (cycles + 0.5) * PERIOD + 2e-9, 2e-12)
    ref = 2e-9 + PERIOD * np.arange(cycles)
    return {"time": t, "v(ref)": square(t, ref), "v(fb)": square(t, ref), "i(vprobe)": current(t)}


def test_settled_charge_of_a_steady_pump():
    assert pump.settled_charge(idle_table(lambda t: np.full_like(t, 1e-7)), VDD)


def test_settled_charge_refuses_a_growing_current_and_a_short_run():
    # an idle current that grows by 0.1 fC a cycle
    assert not pump.settled_charge(idle_table(lambda t: 0.1e-15 / PERIOD * t / PERIOD), VDD)
    assert not pump.settled_charge(idle_table(lambda t: np.full_like(t, 1e-7), cycles=6), VDD)
    assert pump.settled_charge(idle_table(lambda t: 0.01e-15 / PERIOD * t / PERIOD), VDD)


def test_locked_checks_leave_room_for_the_mean():
    checks = pump.locked_checks()
    assert checks[0] > pump.START + (pump.CYCLES + 2) * PERIOD
    assert checks[-1] < pump.START + (pump.WARMUP_CYCLES + pump.CYCLES + 1) * PERIOD
