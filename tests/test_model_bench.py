import importlib.util
import json
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError

# benches/model.py shares its name with the model package, so it is loaded under another
SPEC = importlib.util.spec_from_file_location("model_bench", Path(__file__).resolve().parent.parent / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

CONTROLS = np.array([0.45, 0.65, 0.85, 1.05, 1.25])


def curve(f_vmid, slope=400e6):
    return CONTROLS, f_vmid + slope * (CONTROLS - 0.85)


# lock control

def test_lock_control_interpolates_and_extrapolates():
    controls, frequencies = curve(4.0e9)
    assert bench.lock_control(controls, frequencies) == pytest.approx(0.85)
    assert bench.lock_control(controls, frequencies + 200e6) == pytest.approx(0.35)
    assert bench.lock_control(controls, frequencies - 200e6) == pytest.approx(1.35)


def test_lock_control_refuses_a_falling_curve():
    controls, frequencies = curve(4.0e9)
    with pytest.raises(MeasureError):
        bench.lock_control(controls, frequencies[::-1])


# drift

def test_drift_margin_of_a_known_drift():
    # cold runs 40 MHz above hot at every vctrl; reach is 40 + 16 MHz either side of vmid
    curves = {-40.0: curve(4.04e9), 125.0: curve(4.0e9)}
    worst = bench.drift_margin(curves, 0.85, 80e6, 16e6)
    # the target 56 MHz from vmid plus the 40 MHz drift, either way
    expected = 0.4 - (40e6 + 56e6) / 400e6
    assert worst["margin"] == pytest.approx(expected, abs=1e-9)
    assert worst["vctrl"] == pytest.approx(0.85 + (40e6 + 56e6) / 400e6) or worst["vctrl"] == pytest.approx(0.85 - (40e6 + 56e6) / 400e6)
    assert worst["held"] != worst["searched"]


def test_drift_margin_does_not_depend_on_the_order_of_the_ends():
    cold, hot = curve(4.04e9), curve(4.0e9, slope=300e6)
    first = bench.drift_margin({-40.0: cold, 125.0: hot}, 0.85, 80e6, 16e6)
    second = bench.drift_margin({125.0: hot, -40.0: cold}, 0.85, 80e6, 16e6)
    assert first["margin"] == pytest.approx(second["margin"])
    swapped = bench.drift_margin({-40.0: hot, 125.0: cold}, 0.85, 80e6, 16e6)
    assert swapped["margin"] == pytest.approx(first["margin"])


def test_drift_margin_goes_negative_past_the_window():
    curves = {-40.0: curve(4.3e9), 125.0: curve(4.0e9)}
    assert bench.drift_margin(curves, 0.85, 80e6, 16e6)["margin"] < 0


def test_drift_margin_needs_both_ends():
    with pytest.raises(MeasureError):
        bench.drift_margin({-40.0: curve(4.0e9)}, 0.85, 80e6, 16e6)


# window

PARAMS = dict(ratio=32, f_ref=125e6, r1=7e3, c1=60e-12, c2=1.3e-12, r3=1.1e3)


def test_window_figures_take_the_extremes_in_either_order():
    points = [dict(PARAMS, icp=200e-6, kvco=k, c3=1.86e-12) for k in (250e6, 600e6)]
    figures = bench.window_figures(points)
    reversed_figures = bench.window_figures(points[::-1])
    assert figures["bw_min"] == reversed_figures["bw_min"] < figures["bw_max"] == reversed_figures["bw_max"]
    assert figures["pm_min"] == reversed_figures["pm_min"]
    assert figures["passes"]
    assert not bench.window_figures([dict(PARAMS, icp=100e-6, kvco=250e6, c3=1.86e-12)])["passes"]


def test_gains_of_a_parabola():
    frequencies = 4e9 + 400e6 * (CONTROLS - 0.85) - 200e6 * (CONTROLS - 0.85) ** 2
    assert bench.gains(CONTROLS, frequencies) == pytest.approx(400e6 - 400e6 * (CONTROLS - 0.85), rel=1e-9)


def test_loop_params_add_the_control_input_and_wires():
    filtered = {"r1": 7e3, "c1": 60e-12, "c2": 1.3e-12, "r3": 1.1e3, "c3": 12e-15}
    params = bench.loop_params(200e-6, 450e6, filtered, 1.83e-12, {"in": 5e-15, "vctrl": 10e-15})
    assert params["c3"] == pytest.approx(1.852e-12)
    assert params["c2"] == pytest.approx(1.305e-12)


# cold start

def test_plant_moves_the_kept_curve_to_each_band():
    controls, frequencies = curve(4.0e9)
    at_vmid = {band: 3.74e9 + 80e6 * band for band in range(8)}
    params = dict(PARAMS, icp=200e-6, kvco=400e6, c3=1.86e-12)
    plant = bench.plant(controls, frequencies, at_vmid, 0.85, params)
    assert len(plant["bands"]) == 8 and all(len(band) == 5 for band in plant["bands"])
    assert plant["bands"][2][2] == pytest.approx(3.90e9)
    assert plant["bands"][2][0] == pytest.approx(3.90e9 - 160e6)
    assert plant["window"] == [0.45, 1.25] and plant["reverse_starts"] == 0
    json.dumps(plant)


def test_read_cold_start_takes_one_of_each():
    assert bench.read_cold_start("trace ...\nlock_us = 13.42\nband = 3\n") == {"lock_us": 13.42, "band": 3.0}
    with pytest.raises(MeasureError):
        bench.read_cold_start("band = 3\n")
    with pytest.raises(MeasureError):
        bench.read_cold_start("lock_us = 1\nlock_us = 2\nband = 3\n")
    with pytest.raises(MeasureError):
        bench.read_cold_start("lock_us = soon\nband = 3\n")
