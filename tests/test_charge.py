import numpy as np
import pytest

import charge
from measure import MeasureError, Table

ICP = 240e-6
RESET = 180e-12


def clock(t, first, vdd=1.8, edge=20e-12):
    """a clock whose rising edges cross vdd / 2 at first and every period after it"""
    x = np.mod(t - first + edge / 2, charge.PERIOD)
    ramp = np.clip(np.minimum(x, charge.PERIOD / 2 + edge - x) / edge, 0, 1)
    return vdd * ramp * (t >= first - edge / 2)


def pulse_run(lag, up=ICP, down=ICP, first=4.05e-9, cycles=4):
    """ref and fb clocks with the pump's current of an ideal pfd: the late input's pulse plus both for the reset"""
    t = np.arange(0, first + (cycles - 0.5) * charge.PERIOD + 0.5e-9, 0.5e-12)
    current = np.zeros_like(t)
    for k in range(cycles):
        ref = first + k * charge.PERIOD
        fb = ref + lag
        reset = max(ref, fb) + RESET
        current += up * ((t >= ref) & (t < reset))
        current -= down * ((t >= fb) & (t < reset))
    return {"time": t, "v(ref)": clock(t, first), "v(fb)": clock(t, first + lag), "i(vprobe)": current}


@pytest.mark.parametrize("lag", [25e-12, -25e-12, 1e-9, -3e-9])
def test_cycle_charges_of_an_ideal_pump_are_icp_times_the_error(lag):
    errors, charges = charge.cycle_charges(pulse_run(lag), 1.8)
    assert errors.size == 4
    assert errors == pytest.approx(np.full(4, lag), abs=0.05e-12)
    assert charges == pytest.approx(np.full(4, ICP * lag), rel=0.01)


def test_cycle_charges_see_the_mismatch_during_the_reset():
    errors, charges = charge.cycle_charges(pulse_run(0.0, up=1.1 * ICP), 1.8)
    assert charges[-1] == pytest.approx(0.1 * ICP * RESET, rel=0.02)
    _, late = charge.cycle_charges(pulse_run(50e-12, up=1.1 * ICP), 1.8)
    assert late[-1] == pytest.approx(1.1 * ICP * 50e-12 + 0.1 * ICP * RESET, rel=0.02)


def test_cycle_charges_need_both_clocks():
    run = pulse_run(25e-12)
    run["v(fb)"] = np.zeros_like(run["time"])
    with pytest.raises(MeasureError):
        charge.cycle_charges(run, 1.8)
    with pytest.raises(MeasureError):
        charge.cycle_charges(Table(time=run["time"], **{"v(ref)": run["v(ref)"]}), 1.8)


def test_settled_point_takes_the_last_cycle_and_refuses_a_drift():
    assert charge.settled_point([5e-12, 5e-12], [1.20e-15, 1.21e-15]) == (5e-12, 1.21e-15)
    with pytest.raises(MeasureError):
        charge.settled_point([5e-12, 5e-12], [1.2e-15, 3.0e-15])
    with pytest.raises(MeasureError):
        charge.settled_point([5e-12, 9e-12], [1.2e-15, 1.2e-15])
    with pytest.raises(MeasureError):
        charge.settled_point([5e-12], [1.2e-15])


def known_law(ratio=1.5, offset=2e-12):
    """a law of the given slope near lock that falls to Icp beyond 100 ps, with its zero at offset"""
    errors = np.array([-3e-9, -300e-12, -100e-12, -25e-12, -5e-12, 0.0, 5e-12, 25e-12, 100e-12, 300e-12, 3e-9])
    shifted = errors - offset
    near = ratio * ICP * shifted
    far = ICP * shifted + np.sign(shifted) * (ratio - 1) * ICP * 100e-12
    return errors, np.where(np.abs(shifted) < 100e-12, near, far)


def test_charge_law_of_a_known_slope():
    errors, charges = known_law()
    law = charge.charge_law(errors, charges, ICP)
    assert law["ratio_zero"] == pytest.approx(1.5, rel=1e-6)
    assert law["ratio_lock"] == pytest.approx(1.5, rel=1e-6)
    assert law["slope_lock"] == pytest.approx(1.5 * ICP, rel=1e-6)
    assert law["lock_error"] == pytest.approx(2e-12, abs=1e-15)
    # a halved current must show as a doubled ratio
    assert charge.charge_law(errors, charges, ICP / 2)["ratio_lock"] == pytest.approx(3.0, rel=1e-6)


def test_charge_law_sorts_its_points_and_keeps_the_sign():
    errors, charges = known_law(ratio=1.9, offset=-3e-12)
    order = np.arange(errors.size)[::-1]
    law = charge.charge_law(errors[order], charges[order], ICP)
    assert np.all(np.diff(law["errors"]) > 0)
    assert law["charges"][0] < 0 < law["charges"][-1]
    assert law["lock_error"] == pytest.approx(-3e-12, abs=1e-15)
    assert law["ratio_lock"] == pytest.approx(1.9, rel=1e-6)


def test_a_law_of_one_sign_has_no_slope():
    errors, charges = known_law()
    law = charge.charge_law(errors[:6], charges[:6], ICP)
    assert "ratio_lock" not in law
    assert law["errors"][-1] == 0.0


@pytest.mark.parametrize(
    "garble",
    [
        lambda e, q: (e, -q),
        lambda e, q: (e, np.where(np.arange(q.size) == 3, np.nan, q)),
        lambda e, q: (e[:-1], q),
        lambda e, q: (np.where(np.arange(e.size) == 6, e[5], e), q),
        lambda e, q: (e[:2], q[:2]),
    ],
)
def test_a_garbled_law_is_refused(garble):
    errors, charges = garble(*known_law())
    with pytest.raises(MeasureError):
        charge.charge_law(errors, charges, ICP)


def test_a_law_needs_a_positive_current():
    with pytest.raises(MeasureError):
        charge.charge_law(*known_law(), 0.0)


def test_slope_needs_points_on_both_sides():
    errors, charges = known_law()
    with pytest.raises(MeasureError):
        charge.slope_at(errors, charges, 5e-9)
    assert charge.slope_at(errors, charges, 50e-12) == pytest.approx(1.5 * ICP, rel=1e-6)


def test_the_targets_cover_both_signs_log_spaced():
    values = charge.targets((-1, 1))
    assert len(values) == 19
    assert values[0] == pytest.approx(-3e-9) and values[-1] == pytest.approx(3e-9)
    assert 0.0 in values and 5e-12 in values and -5e-12 in values
    positive = np.array([v for v in values if v > 0])
    assert np.diff(np.log(positive)) == pytest.approx(np.full(8, np.log(600) / 8))


def curved_law(errors, lock_error):
    """a law whose slope grows with the error, so a slope read over other points differs"""
    shifted = np.asarray(errors) - lock_error
    return ICP * (0.9 * shifted + 2e9 * shifted * np.abs(shifted))


@pytest.mark.parametrize("lock_error", [-9.2e-12, 3e-12, 20e-12])
def test_the_lock_points_give_the_whole_laws_slope(lock_error):
    whole = np.array(charge.targets((-1, 1)))
    near = np.array(charge.targets((-1, 1), charge.LOCK_MAGNITUDES))
    assert near.size == 7
    full = charge.charge_law(whole, curved_law(whole, lock_error), ICP)
    short = charge.charge_law(near, curved_law(near, lock_error), ICP)
    assert short["lock_error"] == pytest.approx(full["lock_error"], abs=1e-16)
    assert short["ratio_lock"] == pytest.approx(full["ratio_lock"], rel=1e-12)
    assert short["ratio_zero"] == pytest.approx(full["ratio_zero"], rel=1e-12)


def test_the_lock_points_refuse_a_lock_error_beyond_them():
    near = np.array(charge.targets((-1, 1), charge.LOCK_MAGNITUDES))
    with pytest.raises(MeasureError):
        charge.charge_law(near, curved_law(near, 30e-12), ICP)
