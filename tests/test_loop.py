import numpy as np
import pytest

import loop
from measure import MeasureError

FILTER = {"c1": 60e-12, "c2": 1.3e-12, "r3": 1.1e3}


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
    figures = loop.lock_figures(synthetic_run(150e-12, 50e-15), 1.8, 8, FILTER)
    assert figures["errors"][3] == pytest.approx(150e-12, abs=2e-12)
    assert figures["sign"] == 1
    assert figures["ratio_ppm"] < 300
    assert figures["power_mw"] == pytest.approx(30.6, rel=1e-3)


def test_lock_figures_catch_the_wrong_push_and_an_early_fb():
    assert loop.lock_figures(synthetic_run(150e-12, -50e-15), 1.8, 8, FILTER)["sign"] == -1
    early = loop.lock_figures(synthetic_run(-150e-12, -50e-15), 1.8, 8, FILTER)
    assert early["errors"][3] == pytest.approx(-150e-12, abs=2e-12)
    assert early["sign"] == 1


def test_lock_figures_catch_a_wrong_count():
    figures = loop.lock_figures(synthetic_run(150e-12, 50e-15, ratio=33), 1.8, 8, FILTER)
    assert figures["ratio_ppm"] == pytest.approx(31250, abs=200)


def test_lock_figures_see_the_charge_through_r3_under_tank_ripple():
    table = synthetic_run(150e-12, 0.0)
    t = table["time"]
    # a steady 2 mV across r3 carries 14.5 fC a cycle, and vctrl rides 40 mV of tank ripple
    table["v(xdut.cp_out)"] = np.full_like(t, 0.902)
    table["v(xdut.vctrl)"] = 0.9 + 0.02 * np.sin(2 * np.pi * 4e9 * t)
    assert loop.lock_figures(table, 1.8, 8, FILTER)["sign"] == 1
    table["v(xdut.cp_out)"] = np.full_like(t, 0.898)
    assert loop.lock_figures(table, 1.8, 8, FILTER)["sign"] == -1


def test_lock_figures_need_their_signals():
    table = synthetic_run(150e-12, 50e-15)
    del table["v(fb)"]
    with pytest.raises(KeyError):
        loop.lock_figures(table, 1.8, 8, FILTER)


# model against the settling run

STEP_PARAMS = dict(icp=200e-6, kvco=450e6, ratio=32, f_ref=125e6, r1=7e3, c1=60e-12, c2=1.3e-12, r3=1.1e3, c3=1.86e-12)


def settling_errors(first=1.02e-9, cycles=270):
    from model import loop as loop_model

    edges = 9e-9 + np.arange(cycles) * 8e-9
    return edges, loop_model.step_errors(STEP_PARAMS, first, cycles)


def test_step_error_of_the_model_itself_is_zero_and_a_bump_shows():
    edges, errors = settling_errors()
    agreement, predicted = loop.step_error(edges, errors, STEP_PARAMS)
    assert agreement == pytest.approx(0.0, abs=1e-6)
    assert predicted.size == 251
    bumped = errors.copy()
    bumped[100] += 50e-12
    assert loop.step_error(edges, bumped, STEP_PARAMS)[0] == pytest.approx(5.0, rel=1e-6)
    bumped[260] += 500e-12
    assert loop.step_error(edges, bumped, STEP_PARAMS)[0] == pytest.approx(5.0, rel=1e-6)


def test_step_error_catches_a_loop_with_half_the_gain():
    edges, errors = settling_errors()
    halved = {**STEP_PARAMS, "icp": 100e-6}
    assert loop.step_error(edges, errors, halved)[0] > 20


def test_step_error_refuses_a_short_run_a_wrong_start_and_unequal_lists():
    edges, errors = settling_errors(cycles=200)
    with pytest.raises(MeasureError):
        loop.step_error(edges, errors, STEP_PARAMS)
    edges, errors = settling_errors(first=-1e-9)
    with pytest.raises(MeasureError):
        loop.step_error(edges, errors, STEP_PARAMS)
    edges, errors = settling_errors()
    with pytest.raises(MeasureError):
        loop.step_error(edges[:-1], errors, STEP_PARAMS)


def test_step_error_follows_a_measured_charge_law():
    from model import loop as loop_model

    errors_law = np.linspace(-3e-9, 3e-9, 13)
    steeper = {**STEP_PARAMS, "charge_law": (errors_law, 1.5 * STEP_PARAMS["icp"] * errors_law + 2e-15)}
    edges = 9e-9 + np.arange(270) * 8e-9
    errors = loop_model.step_errors(steeper, 1.02e-9, 270)
    assert loop.step_error(edges, errors, steeper)[0] == pytest.approx(0.0, abs=1e-6)
    # the same run against the DC current alone misses by far more than the law's offset
    assert loop.step_error(edges, errors, STEP_PARAMS)[0] > 10


# lock point of the settling run and the two ten-cycle runs


def settled_run(lag, drift=0.0):
    t = np.arange(0, 200e-9, 1e-12)
    period = 8e-9
    # fb runs 300 ps late for the first cycles, then sits at the lag
    late = np.where(t < 60e-9, 300e-12, lag + drift * (t - 60e-9) / 140e-9)
    return {
        "time": t,
        "v(ref)": square(t, period, 1e-9),
        "v(fb)": np.where(np.mod(t - 1e-9 - late, period) < period / 2, 1.8, 0.0),
        "v(xlf.hold)": np.full_like(t, 0.781),
        "v(cp_out)": np.where(t < 60e-9, 0.5, 0.779),
        "v(vctrl)": 0.780 + 0.02 * np.sin(2 * np.pi * 4e9 * t),
    }


def test_lock_point_takes_the_last_cycles_of_the_settling_run():
    point = loop.lock_point(settled_run(-12.6e-12), 1.8)
    assert point["error"] == pytest.approx(-12.6e-12, abs=1e-12)
    assert point["levels"] == pytest.approx([0.781, 0.779, 0.780], abs=1e-4)
    assert loop.lock_point(settled_run(12.6e-12), 1.8)["error"] == pytest.approx(12.6e-12, abs=1e-12)


def approaching_run(lag, rate, cycles=40):
    """fb settling on the lag, its error shrinking by rate (a share) every cycle"""
    period = 8e-9
    t = np.arange(0, cycles * period, 2e-12)
    count = np.floor((t - 1e-9) / period)
    late = lag + 100e-12 * (1 - rate) ** np.clip(count, 0, None)
    def clock(delay):
        return 0.9 + 0.9 * np.sin(2 * np.pi * (t - delay) / period)

    return {"time": t, "v(ref)": clock(1e-9), "v(fb)": clock(1e-9 + late)}


def test_settling_ends_once_the_mean_error_stops_moving(tmp_path):
    moving = approaching_run(-5e-12, 0.02)
    excess = 100e-12 * 0.98 ** np.arange(40)
    assert loop.lock_shift(moving, 1.8) == pytest.approx(np.mean(excess[-16:]) - np.mean(excess[-32:-16]), rel=0.05)
    still = approaching_run(-5e-12, 1.0)
    assert abs(loop.lock_shift(still, 1.8)) < 0.05e-12
    rising = approaching_run(-5e-12, -0.001)
    assert loop.lock_shift(rising, 1.8) > 0.5e-12
    for name, table, ended in (("moving", moving, False), ("still", still, True), ("rising", rising, False)):
        path = tmp_path / f"{name}.txt"
        names = list(table)
        path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{table[k][i]:.12e}" for k in names) for i in range(table["time"].size)) + "\n")
        assert loop.settling_ended(path, 1.8) is ended


def test_settling_is_not_ended_by_a_short_missing_or_garbled_table(tmp_path):
    short = approaching_run(-5e-12, 1.0, cycles=20)
    with pytest.raises(MeasureError):
        loop.lock_shift(short, 1.8)
    path = tmp_path / "short.txt"
    names = list(short)
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{short[k][i]:.12e}" for k in names) for i in range(short["time"].size)) + "\n")
    assert loop.settling_ended(path, 1.8) is False
    assert loop.settling_ended(tmp_path / "absent.txt", 1.8) is False
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(ref)\n1e-9 nonsense\n")
    assert loop.settling_ended(garbled, 1.8) is False


def test_lock_point_needs_its_cycles_and_signals():
    with pytest.raises(MeasureError):
        loop.lock_point(settled_run(-12.6e-12), 1.8, cycles=30)
    table = settled_run(-12.6e-12)
    del table["v(cp_out)"]
    with pytest.raises(KeyError):
        loop.lock_point(table, 1.8)


def test_sign_figures_count_from_the_lock_point_over_both_runs():
    point = {"error": -12.6e-12}
    late = {"counted": np.array([30e-12, 10e-12, -8e-12]), "charges": np.array([15e-15, 8e-15, 1.4e-15]), "ratio_ppm": 40.0, "power_mw": 31.0}
    early = {"counted": np.array([-55e-12, -35e-12, -20e-12]), "charges": np.array([-15e-15, -8e-15, -2e-15]), "ratio_ppm": 90.0, "power_mw": 30.5}
    figures = loop.sign_figures([late, early], point)
    assert figures["sign"] == 1
    assert figures["sign_zero"] == -1
    assert figures["ratio_ppm"] == 90.0
    assert figures["power_mw"] == 31.0
    assert loop.sign_figures([early, late], point)["ratio_ppm"] == 90.0
    early["charges"][-1] = 2e-15
    assert loop.sign_figures([late, early], point)["sign"] == -1


def test_edge_error_reads_only_edges_beyond_the_floor_and_the_compared_span():
    run = np.array([1000e-12, -120e-12, 50e-12, 8e-12, 400e-12])
    model = np.array([990e-12, -100e-12, 45e-12, 1e-12])
    assert loop.edge_error(run, model) == pytest.approx(100 * 20 / 120)
    with pytest.raises(MeasureError):
        loop.edge_error(run, model, floor=2e-9)


def test_sign_levels_take_off_the_probe_frequency_error_and_the_start_step():
    point = {"error": -12.6e-12, "levels": [0.781, 0.779, 0.780]}
    oscillator = {"kvco": 400e6, "v_lock": 0.780}
    found = {"frequency": 4.006e9, "control": 0.780, "jump": 0.0}
    assert loop.sign_levels(oscillator, point, found) == pytest.approx([0.766, 0.764, 0.765], abs=1e-9)
    found = {"frequency": 3.994e9, "control": 0.780, "jump": 0.0}
    assert loop.sign_levels(oscillator, point, found) == pytest.approx([0.796, 0.794, 0.795], abs=1e-9)
    # the probe's vctrl sat 10 mV above its start, so 4 MHz of its error is the start's
    found = {"frequency": 4.006e9, "control": 0.790, "jump": 0.0}
    assert loop.sign_levels(oscillator, point, found) == pytest.approx([0.776, 0.774, 0.775], abs=1e-9)
    found = {"frequency": 4.006e9, "control": 0.790, "jump": 0.036}
    assert loop.sign_levels(oscillator, point, found) == pytest.approx([0.776, 0.738, 0.739], abs=1e-9)


def test_sign_decks_start_either_side_of_the_lock_point(monkeypatch):
    monkeypatch.setattr(loop, "transistor_deck", lambda *args: args)
    point = {"error": -12.6e-12}
    levels = [0.766, 0.764, 0.765]
    # the probe's fb period is 8.0177 ns at 4.006 GHz; the start run's first fb edge is 1 ns earlier than the probe's
    found = {"fb": np.array([3.8e-9, 11.8177e-9]), "frequency": 4.006e9, "reference_lag": 15e-12}
    decks = dict(loop.sign_decks({"vdd": 1.8}, {"band": 3}, point, found, levels, 2.8e-9))
    assert set(decks) == {"late", "early"}
    late, early = decks["late"], decks["early"]
    second = 2.8e-9 + 8.0177e-9 * 4.006e9 / 4.0e9
    assert second - (late[6] + 8e-9 + 15e-12) == pytest.approx(-12.6e-12 + 50e-12, abs=1e-15)
    assert second - (early[6] + 8e-9 + 15e-12) == pytest.approx(-12.6e-12 - 50e-12, abs=1e-15)
    assert late[3] == levels and early[3] == levels and late[4] == loop.ICP_CODE
    assert late[5] - late[6] == pytest.approx(10.5 * 8e-9)


def test_start_deck_holds_the_reference_past_its_stop(monkeypatch):
    monkeypatch.setattr(loop, "transistor_deck", lambda *args: args)
    deck = loop.start_deck({"vdd": 1.8}, {"band": 3}, [0.766, 0.764, 0.765])
    assert deck[1] == "start" and deck[4] == loop.ICP_CODE
    assert deck[6] > deck[5] > loop.RESET_RELEASE


def test_start_edge_reads_the_first_fb_rise_and_needs_one():
    t = np.arange(0, 12e-9, 1e-12)
    table = {"time": t, "v(fb)": np.where(t < 3.85e-9, 0.0, 1.8)}
    assert loop.start_edge(table) == pytest.approx(3.85e-9, abs=2e-12)
    with pytest.raises(MeasureError):
        loop.start_edge({"time": t, "v(fb)": np.full_like(t, 1.8)})


def probe_run(reference_edge=10.015e-9, frequency=4.0067e9):
    t = np.arange(0, 30e-9, 1e-12)
    phase = 2 * np.pi * frequency * t
    return {
        "time": t,
        "v(ref)": np.where(t < reference_edge, 0.0, square(t, 8e-9, reference_edge)),
        "v(fb)": np.where(t < 3.73e-9, 0.0, square(t, 8e-9, 3.73e-9)),
        "v(xdut.i_p)": 1.8 + 0.3 * np.sin(phase),
        "v(xdut.i_n)": 1.8 - 0.3 * np.sin(phase),
        "v(xdut.xlf.hold)": np.full_like(t, 0.78),
        # the start's step on cp_out decays from 36 mV, and vctrl sits 17 mV up at the end
        "v(xdut.cp_out)": 0.78 + 0.036 * np.exp(-(t - 2.5e-9) / 25e-9),
        "v(xdut.vctrl)": np.where(t < 25e-9, 0.80, 0.797),
    }


def test_probe_figures_time_the_reference_path_and_the_tank():
    found = loop.probe_figures(probe_run(), 1.8)
    assert found["reference_lag"] == pytest.approx(15e-12, abs=1e-12)
    assert found["fb"][0] == pytest.approx(3.73e-9, abs=1e-12)
    assert found["frequency"] == pytest.approx(4.0067e9, rel=1e-5)
    assert found["jump"] == pytest.approx(0.036, abs=1e-3)
    assert found["control"] == pytest.approx(0.797, abs=1e-4)
    assert loop.probe_figures(probe_run(9.985e-9), 1.8)["reference_lag"] == pytest.approx(-15e-12, abs=1e-12)


def test_probe_figures_need_a_reference_edge():
    table = probe_run()
    table["v(ref)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        loop.probe_figures(table, 1.8)


def write_start_table(path, t, fb):
    lines = ["time v(fb)"] + [f"{a:.6e} {b:.6e}" for a, b in zip(t, fb)]
    path.write_text("\n".join(lines) + "\n")


def test_start_run_ends_only_past_fb_first_rise(tmp_path):
    path = tmp_path / "start.txt"
    t = np.arange(0, 4.0e-9, 1e-12)
    write_start_table(path, t, np.where(t < 3.2e-9, 1.8, 0.0))
    assert not loop.start_ended(path)
    t = np.arange(0, 3.9e-9, 1e-12)
    write_start_table(path, t, np.where(t < 3.2e-9, 1.8, np.where(t < 3.85e-9, 0.0, 1.8)))
    assert not loop.start_ended(path)
    t = np.arange(0, 4.0e-9, 1e-12)
    write_start_table(path, t, np.where(t < 3.2e-9, 1.8, np.where(t < 3.85e-9, 0.0, 1.8)))
    assert loop.start_ended(path)


def test_start_run_checks_lie_within_one_period_of_the_release():
    checks = loop.start_checks()
    assert checks[0] > loop.RESET_RELEASE
    assert checks[-1] < loop.RESET_RELEASE + loop.PERIOD
    assert np.all(np.diff(checks) > 0)


def test_start_run_refuses_a_missing_or_garbled_table(tmp_path):
    with pytest.raises(MeasureError):
        loop.start_ended(tmp_path / "start.txt")
    (tmp_path / "start.txt").write_text("time v(fb)\n0 1.8\n1e-12 x\n2e-12 1.8\n")
    with pytest.raises(MeasureError):
        loop.start_ended(tmp_path / "start.txt")
