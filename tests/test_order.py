import numpy as np
import pytest

import measure
import order
import spice
from measure import MeasureError

VDD = 1.8
FREQUENCY = 4e9


def tank_columns(segments, frequency=FREQUENCY, levels=None):
    """tanks through segments of (duration, q lag in degrees, amplitude), with order given per segment"""
    stop = sum(duration for duration, _, _ in segments)
    t = np.arange(0, stop, 1 / (50 * frequency))
    lag = np.zeros_like(t)
    amplitude = np.zeros_like(t)
    level = np.zeros_like(t)
    start = 0.0
    for index, (duration, degrees, size) in enumerate(segments):
        inside = (t >= start) & (t < start + duration)
        lag[inside] = np.radians(degrees)
        amplitude[inside] = size
        level[inside] = VDD if levels is None else levels[index]
        start += duration
    angle = 2 * np.pi * frequency * t
    i_diff = amplitude * np.sin(angle)
    q_diff = amplitude * np.sin(angle - lag)
    return {
        "time": t,
        "v(i_p)": VDD + i_diff / 2,
        "v(i_n)": VDD - i_diff / 2,
        "v(q_p)": VDD + q_diff / 2,
        "v(q_n)": VDD - q_diff / 2,
        "v(order)": level,
    }


def as_table(columns):
    return measure.Table(columns)


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.12e}" for v in row) for row in rows) + "\n")
    return path


# lag over the cycles before a time

def test_lag_before_reads_each_order_at_its_own_time():
    table = as_table(tank_columns([(30e-9, 90.0, 0.6), (30e-9, -90.0, 0.6)]))
    assert order.lag_before(table, 29.9e-9) == pytest.approx(90.0, abs=1.0)
    assert order.lag_before(table, 60e-9) == pytest.approx(270.0, abs=1.0)


def test_lag_before_tells_a_small_lag_from_a_large_one():
    table = as_table(tank_columns([(20e-9, 45.0, 0.6)]))
    assert order.lag_before(table, 20e-9) == pytest.approx(45.0, abs=1.0)


def test_lag_before_refuses_a_dead_tank():
    table = as_table(tank_columns([(20e-9, 90.0, 0.6), (20e-9, 90.0, 0.01)]))
    with pytest.raises(MeasureError):
        order.lag_before(table, 40e-9)


# tanks at rest

@pytest.mark.parametrize("i_size, q_size", [(3e-3, 1e-3), (1e-3, 3e-3)])
def test_rest_amplitude_takes_the_larger_tank(i_size, q_size):
    columns = tank_columns([(10e-9, 90.0, 0.6), (20e-9, 90.0, 1.0)])
    t = columns["time"]
    quiet = t >= 10e-9
    for name, size in (("i", i_size), ("q", q_size)):
        difference = columns[f"v({name}_p)"] - columns[f"v({name}_n)"]
        difference[quiet] *= size
        columns[f"v({name}_p)"] = VDD + difference / 2
        columns[f"v({name}_n)"] = VDD - difference / 2
    assert order.rest_amplitude(as_table(columns), 20e-9, 30e-9) == pytest.approx(3e-3, rel=0.02)


def test_rest_amplitude_refuses_an_empty_window():
    table = as_table(tank_columns([(10e-9, 90.0, 0.6)]))
    with pytest.raises(MeasureError):
        order.rest_amplitude(table, 20e-9, 30e-9)


# order of each cycle and the detector's level

def test_cycle_orders_names_each_order_and_a_dead_tank():
    columns = tank_columns([(5e-9, 90.0, 0.6), (5e-9, -90.0, 0.6), (5e-9, 90.0, 0.02)])
    cycles = order.cycle_orders(columns["time"], columns["v(i_p)"] - columns["v(i_n)"], columns["v(q_p)"] - columns["v(q_n)"])
    names = {round(0.5 * (start + stop) * 1e9): value for start, stop, value in cycles}
    assert names[2] == 1
    assert names[7] == -1
    assert all(value == 0 for start, _, value in cycles if start > 10.5e-9)


def test_order_levels_reads_after_the_allowance():
    # the level is wrong for 2 ns after each change of order and is not read there
    columns = tank_columns([(20e-9, -90.0, 0.6), (20e-9, 90.0, 0.6)], levels=[0.2, 1.7])
    t = columns["time"]
    columns["v(order)"][(t >= 20e-9) & (t < 22e-9)] = 0.2
    columns["v(order)"][(t >= 30e-9) & (t < 31e-9)] = 1.5
    columns["v(order)"][(t >= 10e-9) & (t < 11e-9)] = 0.4
    levels = order.order_levels(as_table(columns), allowance=3e-9)
    assert levels[1] == pytest.approx(1.5)
    assert levels[-1] == pytest.approx(0.4)


@pytest.mark.parametrize("first, second", [(1.5, 1.7), (1.7, 1.5)])
def test_order_levels_takes_the_lowest_specified_level_in_either_order(first, second):
    columns = tank_columns([(15e-9, 90.0, 0.6), (15e-9, -90.0, 0.6), (15e-9, 90.0, 0.6)], levels=[first, 0.1, second])
    assert order.order_levels(as_table(columns), allowance=3e-9)[1] == pytest.approx(1.5)


@pytest.mark.parametrize("first, second", [(0.1, 0.3), (0.3, 0.1)])
def test_order_levels_takes_the_highest_reverse_level_in_either_order(first, second):
    columns = tank_columns([(15e-9, -90.0, 0.6), (15e-9, 90.0, 0.6), (15e-9, -90.0, 0.6)], levels=[first, 1.7, second])
    assert order.order_levels(as_table(columns), allowance=3e-9)[-1] == pytest.approx(0.3)


def test_order_levels_leaves_out_an_order_shorter_than_the_allowance():
    columns = tank_columns([(2e-9, -90.0, 0.6), (20e-9, 90.0, 0.6)], levels=[0.1, 1.7])
    assert set(order.order_levels(as_table(columns), allowance=3e-9)) == {1}


# the detector on sources

def level_columns(levels, segment=10e-9):
    t = np.arange(0, 3 * segment, 2e-12)
    return {"time": t, "v(order)": np.select([t < segment, t < 2 * segment], levels[:2], levels[2])}


def test_level_readings_of_three_segments():
    readings = order.level_readings(as_table(level_columns([1.7, 0.2, 1.6])), segment=10e-9, allowance=5e-9)
    assert readings == {1: pytest.approx(1.6), -1: pytest.approx(0.2)}


def test_level_readings_sees_a_detector_that_does_not_switch():
    readings = order.level_readings(as_table(level_columns([1.7, 1.7, 1.7])), segment=10e-9, allowance=5e-9)
    assert readings[-1] == pytest.approx(1.7)


def test_level_readings_refuses_a_short_run():
    columns = level_columns([1.7, 0.2, 1.6])
    short = columns["time"] < 25e-9
    with pytest.raises(MeasureError):
        order.level_readings(as_table({name: value[short] for name, value in columns.items()}), segment=10e-9)


# whole runs from files

def test_measure_restart_of_a_reverse_start_stopped_and_restarted(tmp_path, monkeypatch):
    monkeypatch.setattr(order, "HOLD", 20e-9)
    monkeypatch.setattr(order, "OFF", 15e-9)
    monkeypatch.setattr(order, "SETTLE", 20e-9)
    columns = tank_columns([(20e-9, -90.0, 0.6), (15e-9, 90.0, 1e-3), (20e-9, 90.0, 0.8)], levels=[0.1, 0.1, 1.7])
    result = order.measure_restart(write(tmp_path / "restart.txt", columns))
    assert result["held"] == pytest.approx(270.0, abs=1.0)
    assert result["restart"] == pytest.approx(90.0, abs=1.0)
    assert result["rest"] == pytest.approx(1e-3, rel=0.05)
    assert result["levels"] == {1: pytest.approx(1.7), -1: pytest.approx(0.1)}


def test_measure_restart_refuses_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(MeasureError):
        order.measure_restart(tmp_path / "absent.txt")
    path = write(tmp_path / "restart.txt", tank_columns([(20e-9, 90.0, 0.6)]))
    path.write_text(path.read_text().replace("e-", "x-", 5))
    with pytest.raises(MeasureError):
        order.measure_restart(path)


def test_measure_start_refuses_a_run_without_the_order_column(tmp_path):
    columns = tank_columns([(60e-9, 90.0, 0.6)])
    del columns["v(order)"]
    with pytest.raises(MeasureError):
        order.measure_start(write(tmp_path / "start.txt", columns))


# deck edits

OSCILLATOR_DECK = """* vco
xbias en ib_vco ib_cp ib_div ib_buf vmid vb_var0 vb_var1 vb_var2 vb_tap vdd_load vss bias
vpreset preset 0 0
xqvco i_p i_n q_p q_n vctrl band0 band1 band2 vb_var0 vb_var1 vb_var2 ib_vco en preset vdd vss qvco
xbuf0 i_p i_n clk0 ib_buf vb_tap en clk_en vdd_load vss cml2cmos
xbuf180 i_n i_p clk180 ib_buf vb_tap en clk_en vdd_load vss cml2cmos
xbuf90 q_p q_n clk90 ib_buf vb_tap en clk_en vdd_load vss cml2cmos
xbuf270 q_n q_p clk270 ib_buf vb_tap en clk_en vdd_load vss cml2cmos
xbufdiv d_p d_n div2 ib_buf vb_tap en vdd_load vdd_load vss cml2cmos
xqorder i_p i_n q_p q_n order vb_tap vdd_load vss qorder
.options method=trap
.control
save v(i_p) v(i_n) v(q_p) v(q_n) i(vsupply)
tran 4e-12 2.2e-07 0 4e-12
wrdata wave.txt v(i_p) v(i_n) v(q_p) v(q_n) i(vsupply)
.endc
.end
"""


def test_deck_gives_the_oscillator_its_own_enable_and_the_detector(monkeypatch):
    monkeypatch.setattr(order.oscillator, "deck", lambda *arguments, **options: OSCILLATOR_DECK)
    text = order.deck({"vdd": 1.8}, 0, 1.0)
    assert "ib_vco en_vco preset vdd vss qvco" in text
    assert text.count("vb_tap en_vco clk_en vdd_load vss cml2cmos") == 4
    assert "vb_tap en_vco vdd_load vdd_load vss cml2cmos" in text
    assert "vpreset preset 0 1.8" in text
    assert "xbias en ib_vco" in text
    assert "xqorder i_p i_n q_p q_n order vb_tap vdd_load vss qorder" in text
    assert "wrdata wave.txt v(i_p) v(i_n) v(q_p) v(q_n) i(vsupply) v(order)" in text
    assert "save v(i_p) v(i_n) v(q_p) v(q_n) i(vsupply) v(order)" in text
    assert text.index("xqorder") < text.index(".options")
    # en_vco is high until the hold ends, low for the off time, then high again
    source = next(line for line in text.splitlines() if line.startswith("vsequence"))
    values = [float(word) for word in source.split("(")[1].rstrip(")").split()]
    times, levels = values[0::2], values[1::2]
    assert levels[0] == 1.8 and levels[-1] == 1.8
    assert np.interp(order.HOLD + order.OFF / 2, times, levels) == 0.0


def test_deck_refuses_an_oscillator_deck_it_cannot_edit(monkeypatch):
    monkeypatch.setattr(order.oscillator, "deck", lambda *arguments, **options: OSCILLATOR_DECK.replace(" en preset vdd vss qvco", " vdd vss qvco"))
    with pytest.raises(spice.SimulationError):
        order.deck({"vdd": 1.8}, 0, 1.0)
    monkeypatch.setattr(order.oscillator, "deck", lambda *arguments, **options: OSCILLATOR_DECK.replace("wrdata", "print"))
    with pytest.raises(spice.SimulationError):
        order.deck({"vdd": 1.8}, 0, 1.0)
    monkeypatch.setattr(order.oscillator, "deck", lambda *arguments, **options: OSCILLATOR_DECK.replace("xqorder", "* xqorder"))
    with pytest.raises(spice.SimulationError):
        order.deck({"vdd": 1.8}, 0, 1.0)


def test_lag_before_refuses_a_window_that_starts_before_the_tank_has_grown():
    table = as_table(tank_columns([(20e-9, 90.0, 0.01), (2e-9, 90.0, 0.6)]))
    with pytest.raises(MeasureError):
        order.lag_before(table, 22e-9)


def test_detector_current_is_the_mean_drawn_from_its_supply():
    t = np.linspace(0, 10e-9, 1001)
    current = np.where(t < 5e-9, -0.2e-3, -0.4e-3)
    assert order.detector_current(as_table({"time": t, "i(vdetector)": current})) == pytest.approx(0.3e-3, rel=1e-3)
    with pytest.raises(MeasureError):
        order.detector_current(as_table({"time": t}))


# early end of the starts and restarts

def test_a_settled_specified_order_ends_the_run(tmp_path):
    assert order.specified_settled(write(tmp_path / "a.txt", tank_columns([(20e-9, 90.0, 0.6)])))


@pytest.mark.parametrize(
    "segments",
    [
        [(20e-9, -90.0, 0.6)],
        [(10e-9, 90.0, 0.6), (10e-9, -90.0, 0.6)],
        [(16e-9, 90.0, 0.4), (4e-9, 90.0, 0.6)],
        [(20e-9, 90.0, 0.01)],
        [(8e-9, 90.0, 0.6)],
    ],
)
def test_a_reverse_changing_growing_dead_or_short_run_goes_on(tmp_path, segments):
    assert not order.specified_settled(write(tmp_path / "a.txt", tank_columns(segments)))


def test_early_end_refuses_a_missing_table(tmp_path):
    with pytest.raises(MeasureError):
        order.specified_settled(tmp_path / "absent.txt")


def test_check_times_lie_before_the_stop():
    times = order.check_times(16e-9, 60e-9)
    assert times[0] == pytest.approx(16e-9)
    assert times[-1] < 60e-9
    assert np.allclose(np.diff(times), order.CHECK_EVERY)


# fastest live cycle

def stitched(parts):
    """tank columns of (frequency, q lag, amplitude, duration) parts run one after the other"""
    columns = {}
    offset = 0.0
    for frequency, degrees, size, duration in parts:
        part = tank_columns([(duration, degrees, size)], frequency=frequency)
        part["time"] = part["time"] + offset
        offset = part["time"][-1] + 1 / (50 * frequency)
        for name, values in part.items():
            columns[name] = np.concatenate([columns.get(name, []), values])
    return as_table(columns)


def test_fastest_reads_a_known_tank():
    assert order.fastest(stitched([(4.2e9, 90.0, 0.6, 10e-9)])) == pytest.approx(4.2e9, rel=2e-3)


@pytest.mark.parametrize("first, second", [((4.0e9, 90.0), (4.6e9, 270.0)), ((4.6e9, 270.0), (4.0e9, 90.0))])
def test_fastest_takes_the_faster_order_wherever_it_runs(first, second):
    table = stitched([(*first, 0.6, 10e-9), (*second, 0.6, 10e-9)])
    assert order.fastest(table) == pytest.approx(4.6e9, rel=5e-3)


def test_fastest_leaves_out_a_dead_tank_and_refuses_one_that_never_lives():
    table = stitched([(4.0e9, 90.0, 0.6, 10e-9), (9.0e9, 90.0, 0.01, 10e-9)])
    assert order.fastest(table) == pytest.approx(4.0e9, rel=5e-3)
    with pytest.raises(MeasureError):
        order.fastest(stitched([(4.0e9, 90.0, 0.01, 10e-9)]))
