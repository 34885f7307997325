import numpy as np
import pytest

import loop
from measure import MeasureError


def test_solve_lock_on_a_line_and_a_parabola():
    v_lock, kvco, curvature = loop.solve_lock([0.7, 0.85, 1.0], [3.91e9, 3.9775e9, 4.045e9])
    assert v_lock == pytest.approx(0.9, abs=1e-6)
    assert kvco == pytest.approx(450e6, rel=1e-6)
    assert curvature == pytest.approx(0.0, abs=1.0)
    v_lock, kvco, _ = loop.solve_lock([0.7, 0.85, 1.0], [4.0e9 - 0.1e9, 4.0e9 - 0.045e9, 4.0e9 + 0.02e9])
    assert 0.95 < v_lock < 1.0
    assert kvco > 0


def test_solve_lock_with_a_falling_curve():
    v_lock, kvco, _ = loop.solve_lock([0.7, 0.85, 1.0], [4.045e9, 3.9775e9, 3.91e9])
    assert v_lock == pytest.approx(0.8, abs=1e-6)
    assert kvco == pytest.approx(-450e6, rel=1e-6)


def test_solve_lock_refuses_an_unreachable_target_and_repeated_points():
    with pytest.raises(MeasureError):
        loop.solve_lock([0.7, 0.85, 1.0], [3.5e9, 3.6e9, 3.7e9])
    with pytest.raises(MeasureError):
        loop.solve_lock([0.85, 0.85, 1.0], [3.9e9, 3.9e9, 4.1e9])


def square(t, period, delay, vdd=1.8):
    return np.where(np.mod(t - delay, period) < period / 2, vdd, 0.0)


def synthetic_run(lag, charge_per_cycle, current=-17e-3, ratio=32):
    t = np.arange(0, 90e-9, 1e-12)
    period = 8e-9
    table = {
        "time": t,
        "v(ref)": square(t, period, 1e-9),
        "v(fb)": square(t, period, 1e-9 + lag),
        "v(xdut.i_p)": 1.8 + 0.3 * np.sin(2 * np.pi * ratio / period * (t - 1e-9 - lag)),
        "v(xdut.i_n)": 1.8 - 0.3 * np.sin(2 * np.pi * ratio / period * (t - 1e-9 - lag)),
        "i(vsupply)": np.full_like(t, current),
    }
    steps = np.floor((t - 1e-9 - 100e-12) / period) + 1
    table["v(xdut.xlf.hold)"] = 0.9 + charge_per_cycle / 60e-12 * np.clip(steps, 0, None)
    table["v(xdut.cp_out)"] = np.full_like(t, 0.9)
    table["v(xdut.vctrl)"] = np.full_like(t, 0.9)
    return table


def test_lock_figures_of_a_late_fb_that_is_pushed_up():
    figures = loop.lock_figures(synthetic_run(150e-12, 50e-15), 1.8, 8)
    assert figures["errors"][3] == pytest.approx(150e-12, abs=2e-12)
    assert figures["sign"] == 1
    assert figures["ratio_ppm"] < 300
    assert figures["power_mw"] == pytest.approx(30.6, rel=1e-3)


def test_lock_figures_catch_the_wrong_push_and_an_early_fb():
    assert loop.lock_figures(synthetic_run(150e-12, -50e-15), 1.8, 8)["sign"] == -1
    early = loop.lock_figures(synthetic_run(-150e-12, -50e-15), 1.8, 8)
    assert early["errors"][3] == pytest.approx(-150e-12, abs=2e-12)
    assert early["sign"] == 1


def test_lock_figures_catch_a_wrong_count():
    figures = loop.lock_figures(synthetic_run(150e-12, 50e-15, ratio=33), 1.8, 8)
    assert figures["ratio_ppm"] == pytest.approx(31250, abs=200)


def test_lock_figures_need_their_signals():
    table = synthetic_run(150e-12, 50e-15)
    del table["v(fb)"]
    with pytest.raises(KeyError):
        loop.lock_figures(table, 1.8, 8)
