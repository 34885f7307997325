import importlib.util
import json
from concurrent.futures import Future
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import MeasureError
from model import loop

# fit puts benches/ first on the path, so it comes after the model package
import fit  # noqa: E402

# r1 c1 alone: c2, c3 and r3 are made too small to matter
SECOND_ORDER = dict(icp=100e-6, kvco=400e6, ratio=32, f_ref=125e6, r1=10e3, c1=100e-12, c2=1e-19, r3=1e-3, c3=1e-19)
THIRD_ORDER = dict(icp=200e-6, kvco=450e6, ratio=32, f_ref=125e6, r1=7e3, c1=60e-12, c2=1.2e-12, r3=1.1e3, c3=1.86e-12)


def textbook(params):
    """unity gain and margin of G = K (1 + s tau) / s^2"""
    k = params["icp"] * params["kvco"] / (params["ratio"] * params["c1"])
    tau = params["r1"] * params["c1"]
    w2 = k**2 * tau**2 / 2 + np.sqrt(k**4 * tau**4 / 4 + k**2)
    w = np.sqrt(w2)
    return w / (2 * np.pi), np.degrees(np.arctan(w * tau)), k, tau


def test_second_order_loop_matches_the_textbook():
    f_c, margin, _, _ = textbook(SECOND_ORDER)
    assert loop.bandwidth(SECOND_ORDER) == pytest.approx(f_c, rel=1e-4)
    assert loop.phase_margin(SECOND_ORDER) == pytest.approx(margin, abs=0.01)


def test_doubled_pump_current_moves_the_loop_as_the_textbook_says():
    doubled = {**SECOND_ORDER, "icp": 2 * SECOND_ORDER["icp"]}
    f_c, margin, _, _ = textbook(doubled)
    assert loop.bandwidth(doubled) == pytest.approx(f_c, rel=1e-4)
    assert loop.phase_margin(doubled) == pytest.approx(margin, abs=0.01)
    assert loop.bandwidth(doubled) > 1.5 * loop.bandwidth(SECOND_ORDER)


def test_third_order_margin_equals_the_phase_of_g():
    f_c = loop.bandwidth(THIRD_ORDER)
    g = loop.open_loop(2j * np.pi * f_c, THIRD_ORDER)
    assert abs(g) == pytest.approx(1, rel=1e-6)
    assert loop.phase_margin(THIRD_ORDER) == pytest.approx(180 + np.degrees(np.angle(g)), abs=1e-6)
    # the ripple pole and c2 take margin away from the second-order loop of the same r1 c1
    reduced = {**THIRD_ORDER, "c2": 1e-19, "r3": 1e-3, "c3": 1e-19}
    assert loop.phase_margin(THIRD_ORDER) < loop.phase_margin(reduced) - 5


def test_filter_impedance_equals_a_nodal_solution():
    p = THIRD_ORDER
    for f in (1e3, 1e6, 3e6, 1e8, 1e9):
        s = 2j * np.pi * f
        # nodes hold, in, vctrl with a unit current into in
        y = np.array(
            [
                [1 / p["r1"] + s * p["c1"], -1 / p["r1"], 0],
                [-1 / p["r1"], 1 / p["r1"] + 1 / p["r3"] + s * p["c2"], -1 / p["r3"]],
                [0, -1 / p["r3"], 1 / p["r3"] + s * p["c3"]],
            ]
        )
        expected = np.linalg.solve(y, np.array([0, 1, 0]))[2]
        assert loop.filter_impedance(s, p) == pytest.approx(expected, rel=1e-9)


def test_a_delay_costs_its_phase_at_the_crossing():
    delayed = {**THIRD_ORDER, "delay": 4e-9}
    f_c = loop.bandwidth(THIRD_ORDER)
    assert loop.bandwidth(delayed) == pytest.approx(f_c, rel=1e-9)
    assert loop.phase_margin(THIRD_ORDER) - loop.phase_margin(delayed) == pytest.approx(360 * f_c * 4e-9, rel=1e-6)


@pytest.mark.parametrize(
    "change",
    [{"icp": None}, {"c3": 0.0}, {"r1": -7e3}, {"kvco": float("nan")}, {"delay": -1e-9}],
)
def test_missing_or_garbled_parameters_are_refused(change):
    params = dict(THIRD_ORDER)
    for name, value in change.items():
        if value is None:
            del params[name]
        else:
            params[name] = value
    with pytest.raises(ValueError):
        loop.phase_margin(params)


def test_a_loop_that_never_crosses_unity_is_refused():
    with pytest.raises(ValueError):
        loop.bandwidth({**THIRD_ORDER, "icp": 1e3})


# sampled step response

def continuous_errors(params, step, times):
    _, _, k, tau = textbook(params)
    system = signal.lti([1, 0, 0], [1, k * tau, k])
    _, response = signal.step(system, T=times)
    return step * response


def test_step_errors_follow_the_continuous_loop_when_the_reference_is_fast():
    params = {**SECOND_ORDER, "f_ref": 1e9}
    cycles = 2000
    errors = loop.step_errors(params, 10e-12, cycles)
    expected = continuous_errors(params, 10e-12, np.arange(cycles) / params["f_ref"])
    assert errors[0] == pytest.approx(10e-12)
    assert np.max(np.abs(errors - expected)) < 0.03 * 10e-12


def test_step_errors_are_odd_in_the_step_and_catch_a_halved_gain():
    errors = loop.step_errors(THIRD_ORDER, 1e-9, 200)
    assert loop.step_errors(THIRD_ORDER, -1e-9, 200) == pytest.approx(-errors, abs=1e-15)
    halved = loop.step_errors({**THIRD_ORDER, "icp": THIRD_ORDER["icp"] / 2}, 1e-9, 200)
    assert np.max(np.abs(halved - errors)) > 0.2e-9


def test_leakage_and_mismatch_leave_their_static_error():
    params = {**THIRD_ORDER, "leakage": 20e-9}
    errors = loop.step_errors(params, 0.0, 4000)
    assert errors[-1] == pytest.approx(-20e-9 * 8e-9 / 200e-6, rel=0.02)
    params = {**THIRD_ORDER, "icp_up": 210e-6, "icp_dn": 190e-6, "t_reset": 150e-12}
    errors = loop.step_errors(params, 0.0, 4000)
    assert errors[-1] == pytest.approx(-20e-6 * 150e-12 / 190e-6, rel=0.05)


def test_step_errors_need_a_cycle():
    with pytest.raises(ValueError):
        loop.step_errors(THIRD_ORDER, 1e-9, 0)


# measured charge law

def linear_law(params, ratio=1.0, span=3e-9):
    errors = np.linspace(-span, span, 7)
    return errors, ratio * params["icp"] * errors


def test_a_slope_equal_to_icp_gives_the_dc_figures_exactly():
    measured = {**THIRD_ORDER, "charge_slope": THIRD_ORDER["icp"]}
    assert loop.bandwidth(measured) == loop.bandwidth(THIRD_ORDER)
    assert loop.phase_margin(measured) == loop.phase_margin(THIRD_ORDER)


def test_a_slope_of_one_and_a_half_icp_raises_the_bandwidth_as_the_textbook_says():
    measured = {**SECOND_ORDER, "charge_slope": 1.5 * SECOND_ORDER["icp"]}
    f_c, margin, _, _ = textbook({**SECOND_ORDER, "icp": 1.5 * SECOND_ORDER["icp"]})
    assert loop.bandwidth(measured) == pytest.approx(f_c, rel=1e-4)
    assert loop.phase_margin(measured) == pytest.approx(margin, abs=0.01)
    # a second-order loop well above its zero crosses at K tau, which is linear in the slope
    assert loop.bandwidth(measured) / loop.bandwidth(SECOND_ORDER) == pytest.approx(1.5, rel=0.02)
    third = {**THIRD_ORDER, "charge_slope": 1.5 * THIRD_ORDER["icp"]}
    assert loop.bandwidth(third) > 1.3 * loop.bandwidth(THIRD_ORDER)
    assert loop.phase_margin(third) < loop.phase_margin(THIRD_ORDER)


def test_a_linear_law_equal_to_icp_gives_the_plain_step_response():
    plain = loop.step_errors(THIRD_ORDER, 1e-9, 200)
    measured = loop.step_errors({**THIRD_ORDER, "charge_law": linear_law(THIRD_ORDER)}, 1e-9, 200)
    assert measured == pytest.approx(plain, rel=1e-9, abs=1e-18)


def test_a_steeper_law_corrects_faster_and_keeps_its_sign():
    plain = loop.step_errors(THIRD_ORDER, 1e-9, 200)
    steeper = loop.step_errors({**THIRD_ORDER, "charge_law": linear_law(THIRD_ORDER, 1.5)}, 1e-9, 200)
    assert steeper[0] == plain[0]
    # six cycles after the step: 469 ps left with Icp, 261 ps with 1.5 Icp
    assert steeper[6] < plain[6] - 0.15e-9
    assert steeper[6] > 0
    down = loop.step_errors({**THIRD_ORDER, "charge_law": linear_law(THIRD_ORDER, 1.5)}, -1e-9, 200)
    assert down == pytest.approx(-steeper, abs=1e-15)


def test_an_uneven_law_is_not_made_odd():
    errors, charges = linear_law(THIRD_ORDER)
    uneven = (errors, np.where(errors > 0, 2 * charges, charges))
    up = loop.step_errors({**THIRD_ORDER, "charge_law": uneven}, 1e-9, 3)
    down = loop.step_errors({**THIRD_ORDER, "charge_law": uneven}, -1e-9, 3)
    assert 1e-9 - up[1] > 1.5 * (down[1] + 1e-9)


def test_the_law_is_interpolated_and_not_extrapolated():
    params = {**THIRD_ORDER, "charge_law": ([-1e-9, 0.0, 2e-9], [-3e-13, 1e-15, 9e-13])}
    assert loop.pump_charge(1e-9, params) == pytest.approx(4.5e-13)
    assert loop.pump_charge(-0.5e-9, params) == pytest.approx(-1.495e-13)
    with pytest.raises(ValueError):
        loop.pump_charge(2.5e-9, params)
    with pytest.raises(ValueError):
        loop.step_errors(params, -2e-9, 10)
    assert loop.pump_charge(1e-9, THIRD_ORDER) == pytest.approx(200e-6 * 1e-9)


@pytest.mark.parametrize(
    "law",
    [
        ([0.0, -1e-9, 1e-9], [0.0, -2e-13, 2e-13]),
        ([-1e-9, 0.0, 1e-9], [2e-13, 0.0, -2e-13]),
        ([-1e-9, 0.0, 1e-9], [-2e-13, float("nan"), 2e-13]),
        ([-1e-9, 1e-9], [-2e-13]),
        ([0.0], [0.0]),
    ],
)
def test_a_garbled_law_is_refused(law):
    with pytest.raises(ValueError):
        loop.bandwidth({**THIRD_ORDER, "charge_law": law})


@pytest.mark.parametrize("slope", [0.0, -300e-6, float("nan")])
def test_a_garbled_slope_is_refused(slope):
    with pytest.raises(ValueError):
        loop.phase_margin({**THIRD_ORDER, "charge_slope": slope})


# benches/model.py shares its name with the model package, so it is loaded under another
SPEC = importlib.util.spec_from_file_location("model_bench", Path(__file__).resolve().parent.parent / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

BENCH_CONTROLS = np.array([0.45, 0.65, 0.85, 1.05, 1.25])


def curve(f_vmid, slope=400e6):
    return BENCH_CONTROLS, f_vmid + slope * (BENCH_CONTROLS - 0.85)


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

BENCH_PARAMS = dict(ratio=32, f_ref=125e6, r1=7e3, c1=60e-12, c2=1.3e-12, r3=1.1e3)


def test_window_figures_take_the_extremes_in_either_order():
    points = [dict(BENCH_PARAMS, icp=200e-6, kvco=k, c3=1.86e-12) for k in (250e6, 600e6)]
    figures = bench.window_figures(points)
    reversed_figures = bench.window_figures(points[::-1])
    assert figures["bw_min"] == reversed_figures["bw_min"] < figures["bw_max"] == reversed_figures["bw_max"]
    assert figures["pm_min"] == reversed_figures["pm_min"]
    assert figures["passes"]
    assert not bench.window_figures([dict(BENCH_PARAMS, icp=100e-6, kvco=250e6, c3=1.86e-12)])["passes"]


def test_gains_of_a_parabola():
    frequencies = 4e9 + 400e6 * (BENCH_CONTROLS - 0.85) - 200e6 * (BENCH_CONTROLS - 0.85) ** 2
    assert bench.gains(BENCH_CONTROLS, frequencies) == pytest.approx(400e6 - 400e6 * (BENCH_CONTROLS - 0.85), rel=1e-9)


def test_loop_params_add_the_control_input_and_wires():
    filtered = {"r1": 7e3, "c1": 60e-12, "c2": 1.3e-12, "r3": 1.1e3, "c3": 12e-15}
    params = fit.loop_params(200e-6, 450e6, filtered, 1.83e-12, {"in": 5e-15, "vctrl": 10e-15})
    assert params["c3"] == pytest.approx(1.852e-12)
    assert params["c2"] == pytest.approx(1.305e-12)
    assert fit.with_slope(params, 1.5)["charge_slope"] == pytest.approx(300e-6)


def test_mean_current_takes_up_and_down_at_the_control():
    currents = {"voltage": np.array([0.4, 1.2]), "up": np.array([100e-6, 300e-6]), "dn": np.array([300e-6, 100e-6])}
    assert fit.mean_current(currents, 0.8) == pytest.approx(200e-6)
    currents["dn"] = np.array([200e-6, 200e-6])
    assert fit.mean_current(currents, 0.6) == pytest.approx(175e-6)


# cold start

def test_plant_moves_the_kept_curve_to_each_band():
    controls, frequencies = curve(4.0e9)
    at_vmid = {band: 3.74e9 + 80e6 * band for band in range(8)}
    params = dict(BENCH_PARAMS, icp=200e-6, kvco=400e6, c3=1.86e-12)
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


# the kept band from the bands finished so far

def test_straddled_takes_the_nearer_of_two_neighbours():
    assert bench.straddled({4: 3.95e9, 5: 4.06e9}) == 4
    assert bench.straddled({4: 3.90e9, 5: 4.04e9}) == 5
    assert bench.straddled({5: 4.04e9, 4: 3.90e9, 3: 3.80e9}) == 5


def test_straddled_waits_for_both_neighbours():
    assert bench.straddled({3: 3.90e9, 5: 4.10e9}) is None
    assert bench.straddled({4: 3.90e9, 3: 3.80e9}) is None
    assert bench.straddled({}) is None


def finished(value=None, error=None):
    future = Future()
    if error:
        future.set_exception(error)
    else:
        future.set_result(value)
    return future


def band_runs(frequencies):
    calls = []

    def run_band(band, rank):
        calls.append(("band", band))
        return finished(frequencies[band])

    def run_window(band):
        calls.append(("window", band))
        return finished({})

    return calls, run_band, run_window


def test_the_window_starts_before_the_other_bands_once_the_target_is_straddled():
    frequencies = {band: 3.6e9 + 0.11e9 * band for band in range(8)}
    calls, run_band, run_window = band_runs(frequencies)
    found, window = bench.bands_at_vmid(run_band, run_window, first=3)
    assert found == frequencies
    assert list(window) == [4]
    assert calls[:4] == [("band", 4), ("band", 5), ("band", 3), ("window", 4)]
    assert sorted(band for kind, band in calls if kind == "band") == list(range(8))


def test_a_target_beyond_the_first_bands_runs_them_all_before_the_window():
    frequencies = {band: 3.25e9 + 0.11e9 * band for band in range(8)}
    calls, run_band, run_window = band_runs(frequencies)
    found, window = bench.bands_at_vmid(run_band, run_window, first=3)
    assert found == frequencies
    assert list(window) == [7]
    assert calls[-1] == ("window", 7)


def test_a_target_outside_every_band_starts_no_window():
    calls, run_band, run_window = band_runs({band: 4.1e9 + 0.1e9 * band for band in range(8)})
    found, window = bench.bands_at_vmid(run_band, run_window, first=3)
    assert len(found) == 8 and window == {}


def test_a_failed_band_run_fails_the_search():
    def run_band(band, rank):
        return finished(error=MeasureError("no oscillation")) if band == 5 else finished(4.0e9)

    with pytest.raises(MeasureError):
        bench.bands_at_vmid(run_band, lambda band: finished({}))


# lock point of the short bench

GAIN_SPEC = importlib.util.spec_from_file_location("loop_gain", Path(__file__).resolve().parent.parent / "benches" / "loop_gain.py")
gain_bench = importlib.util.module_from_spec(GAIN_SPEC)
GAIN_SPEC.loader.exec_module(gain_bench)


def tuning_curve(v_lock, slope=380e6, curvature=-150e6):
    """a parabola through the target at v_lock, with its slope there"""
    return lambda v: 4e9 + slope * (v - v_lock) + curvature * (v - v_lock) ** 2


def grid_runner(frequency, runs):
    def run(controls):
        runs.append(list(controls))
        return {v: frequency(v) for v in controls}

    return run


@pytest.mark.parametrize("v_lock", [0.78, 0.92, 0.846, 0.64])
def test_lock_point_of_a_parabola(v_lock):
    frequency = tuning_curve(v_lock)
    runs = []
    found, kvco, curvature = gain_bench.lock_point(grid_runner(frequency, runs), 0.846, frequency(0.846))
    assert found == pytest.approx(v_lock, abs=1e-9)
    assert kvco == pytest.approx(380e6, rel=1e-6)
    assert curvature == pytest.approx(-150e6, rel=1e-6)
    assert sum(len(controls) for controls in runs) <= 3


def test_lock_point_walks_out_when_the_estimate_falls_short():
    frequency = tuning_curve(0.846 + 0.3, slope=120e6, curvature=0.0)
    runs = []
    found, kvco, _ = gain_bench.lock_point(grid_runner(frequency, runs), 0.846, frequency(0.846))
    assert found == pytest.approx(1.146, abs=1e-9)
    assert kvco == pytest.approx(120e6, rel=1e-6)
    assert len(runs) > 1


def test_lock_point_refuses_a_band_that_never_reaches_the_target():
    with pytest.raises(MeasureError):
        gain_bench.lock_point(grid_runner(lambda v: 3.4e9 + 400e6 * v, []), 0.846, 3.4e9 + 400e6 * 0.846)


def test_beyond_steps_past_the_end_the_target_lies_beyond():
    assert gain_bench.beyond({0.8: 3.9e9, 0.85: 3.95e9}, pitch=0.05) == pytest.approx(0.9)
    assert gain_bench.beyond({0.8: 4.1e9, 0.85: 4.2e9}, pitch=0.05) == pytest.approx(0.75)
    assert gain_bench.beyond({0.8: 3.9e9, 0.85: 4.1e9}, pitch=0.05) is None
