import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import loop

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
