import numpy as np
import pytest

import bias
import cml_div2
import measure
import pfd_cp
import tspc_div2
import vco
from measure import MeasureError

VDD = 1.8


def trapezoids(t, starts, stops, high=VDD, edge=10e-12):
    """pulses from each start to its stop at half height, with linear edges"""
    points = []
    for start, stop in zip(starts, stops):
        points += [(start - edge / 2, 0.0), (start + edge / 2, high), (stop - edge / 2, high), (stop + edge / 2, 0.0)]
    if not points:
        return np.zeros_like(t)
    x, y = zip(*points)
    return np.interp(t, x, y, left=0.0, right=0.0)


def clock(t, frequency, delay=0.0, low=0.0, high=VDD):
    period = 1 / frequency
    rises = np.arange(delay, t[-1], period)
    return low + trapezoids(t, rises, rises + period / 2, high - low)


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


# shared range of passing points

def test_passing_range_stops_at_the_first_failure_either_side():
    values = [1, 2, 3, 4, 5, 6, 7]
    assert measure.passing_range(values, [1, 0, 1, 1, 1, 0, 1], 4) == (3, 5)
    assert measure.passing_range(values, [0, 1, 1, 1, 1, 1, 0], 4) == (2, 6)
    assert measure.passing_range(values, [1] * 7, 4) == (1, 7)
    assert measure.passing_range(values, [0, 0, 0, 1, 0, 0, 0], 4) == (4, 4)


@pytest.mark.parametrize(
    "passing, centre",
    [([1, 1, 0, 1, 1], 3), ([1, 1, 1, 1], 3), ([1, 1, 1, 1, 1], 9)],
)
def test_passing_range_refuses_a_failing_or_absent_centre(passing, centre):
    with pytest.raises(MeasureError):
        measure.passing_range([1, 2, 3, 4, 5], passing, centre)


def test_a_missing_column_is_a_measure_error(tmp_path):
    table = measure.read_table(write_table(tmp_path / "a.txt", {"time": np.arange(3.0), "v(a)": np.ones(3)}))
    with pytest.raises(MeasureError):
        table["v(b)"]
    with pytest.raises(KeyError):
        table["v(b)"]


# oscillator

def tank_table(path, frequency=4e9, i_amplitude=0.4, q_amplitude=0.4, q_lag=90.0, q_frequency=None, current=5e-3):
    t = np.arange(0, 20e-9, 1 / (50 * frequency))
    i_diff = i_amplitude * np.sin(2 * np.pi * frequency * t)
    q_diff = q_amplitude * np.sin(2 * np.pi * (q_frequency or frequency) * t - np.radians(q_lag))
    return write_table(path, {
        "time": t,
        "v(i_p)": VDD + i_diff / 2,
        "v(i_n)": VDD - i_diff / 2,
        "v(q_p)": VDD + q_diff / 2,
        "v(q_n)": VDD - q_diff / 2,
        "i(vsupply)": np.full(t.size, -current),
    })


def test_measure_run_of_quadrature_tanks(tmp_path):
    result = vco.measure_run(tank_table(tmp_path / "a.txt"))
    assert result["frequency"] == pytest.approx(4e9, rel=1e-5)
    assert result["amplitude"] == pytest.approx(0.4, rel=0.01)
    assert result["lag"] == pytest.approx(90.0, abs=0.5)
    assert result["current"] == pytest.approx(5e-3, rel=1e-6)


def test_measure_run_sees_the_reverse_order(tmp_path):
    assert vco.measure_run(tank_table(tmp_path / "a.txt", q_lag=-90.0))["lag"] == pytest.approx(270.0, abs=0.5)


def test_measure_run_takes_the_smaller_tank_in_either_order(tmp_path):
    first = vco.measure_run(tank_table(tmp_path / "a.txt", i_amplitude=0.4, q_amplitude=0.3))
    second = vco.measure_run(tank_table(tmp_path / "b.txt", i_amplitude=0.3, q_amplitude=0.4))
    assert first["amplitude"] == pytest.approx(0.3, rel=0.01)
    assert second["amplitude"] == pytest.approx(0.3, rel=0.01)


@pytest.mark.parametrize(
    "settings",
    [{"i_amplitude": 0.01, "q_amplitude": 0.01}, {"q_amplitude": 0.01}, {"q_frequency": 4.1e9}],
)
def test_measure_run_refuses_a_dead_or_unlocked_tank(tmp_path, settings):
    with pytest.raises(MeasureError):
        vco.measure_run(tank_table(tmp_path / "a.txt", **settings))


def test_measure_run_refuses_a_missing_column(tmp_path):
    path = tank_table(tmp_path / "a.txt")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line.rsplit(" ", 1)[0] for line in lines) + "\n")
    with pytest.raises(MeasureError):
        vco.measure_run(path)


def tuning_results(curved_band=3, weak_band=0, bent=False):
    results = {}
    for band in vco.BANDS:
        for control in vco.CONTROLS:
            offset = control - vco.MIDDLE
            frequency = 3.0e9 + 0.3e9 * band + 0.5e9 * offset
            if band == curved_band:
                frequency += 0.25e9 * offset**2
            if bent and band == 5 and control == vco.CONTROLS[-1]:
                frequency -= 0.3e9
            amplitude = 0.2 if band == weak_band else 0.3
            results[band, control] = {"frequency": frequency, "amplitude": amplitude}
    return results


def test_range_figures_read_the_window_ends_alone():
    results = {key: value for key, value in tuning_results(curved_band=None).items() if key[1] in vco.ENDS}
    figures = vco.range_figures(results)
    assert figures["fmin"] == pytest.approx(3.0e9 - 0.2e9)
    assert figures["fmax"] == pytest.approx(3.0e9 + 2.1e9 + 0.2e9)
    assert figures["overlap"] == pytest.approx(0.4e9 - 0.3e9)


def test_range_figures_take_the_narrowest_overlap_wherever_it_is():
    for band in (0, 6):
        results = tuning_results(curved_band=None)
        results[band, vco.CONTROLS[-1]]["frequency"] -= 50e6
        assert vco.range_figures(results)["overlap"] == pytest.approx(50e6)


def test_range_figures_refuse_a_missing_end():
    results = tuning_results(curved_band=None)
    del results[4, vco.CONTROLS[0]]
    with pytest.raises(MeasureError):
        vco.range_figures(results)


def test_tuning_figures_of_straight_bands():
    figures = vco.tuning(tuning_results(curved_band=None))
    assert figures["fmin"] == pytest.approx(3.0e9 - 0.2e9)
    assert figures["fmax"] == pytest.approx(5.1e9 + 0.2e9)
    assert figures["overlap"] == pytest.approx(0.1e9)
    assert figures["ratio"] == pytest.approx(1.0)
    assert figures["nearest"] == 3
    assert figures["kvco"] == pytest.approx(0.5e9)
    assert figures["amplitude"] == pytest.approx(0.2)


def test_tuning_ratio_of_a_curved_band():
    figures = vco.tuning(tuning_results(curved_band=3))
    assert figures["ratio"] == pytest.approx(650 / 350)
    assert figures["kvco"] == pytest.approx(0.5e9)


@pytest.mark.parametrize("band", [1, 5])
def test_tuning_picks_the_worst_band_wherever_it_is(band):
    figures = vco.tuning(tuning_results(curved_band=band, weak_band=band))
    assert figures["ratio"] == pytest.approx(650 / 350)
    assert figures["overlap"] == pytest.approx(0.06e9)
    assert figures["amplitude"] == pytest.approx(0.2)


def test_tuning_nearest_band_follows_the_target():
    results = tuning_results(curved_band=None)
    for control in vco.CONTROLS:
        results[4, control]["frequency"] -= 0.15e9
    assert vco.tuning(results)["nearest"] == 4


def test_tuning_gives_no_ratio_for_a_falling_gain():
    assert vco.tuning(tuning_results(bent=True))["ratio"] == np.inf


def test_tuning_refuses_a_missing_point():
    results = tuning_results()
    del results[7, vco.CONTROLS[-1]]
    with pytest.raises(MeasureError):
        vco.tuning(results)


def bank_log(switched_q=20.0, switched_c=500e-15, fixed_c=300e-15):
    omega = 2 * np.pi * vco.TARGET
    lines = ["", "Circuit: bank admittance", ""]
    for band in vco.BANDS:
        on = 1 - band / 7
        admittance = complex(1e-6 + on * omega * switched_c / switched_q, omega * (fixed_c + on * switched_c))
        lines.append(f"i(va{band}) = {-admittance.real:.6e},{-admittance.imag:.6e}")
    return "\n".join(lines) + "\n"


def test_switched_quality_of_a_known_bank():
    admittances = vco.bank_admittances(bank_log())
    assert admittances[0].imag == pytest.approx(2 * np.pi * vco.TARGET * 800e-15)
    assert vco.switched_quality(admittances) == pytest.approx(20.0)


def test_switched_quality_refuses_a_missing_band_or_a_garbled_value():
    with pytest.raises(MeasureError):
        vco.bank_admittances(bank_log().replace("i(va7)", "i(vx7)"))
    with pytest.raises(MeasureError):
        vco.bank_admittances(bank_log().replace("e-", "x-", 1))


def test_switched_quality_refuses_a_bank_that_switches_the_wrong_way():
    admittances = vco.bank_admittances(bank_log())
    admittances[0], admittances[7] = admittances[7], admittances[0]
    with pytest.raises(MeasureError):
        vco.switched_quality(admittances)


def reach_tuning(shift=0.0, narrow_band=None):
    """400 MHz/V in every band, one band with half the gain above vmid"""
    frequencies = {}
    for band in vco.BANDS:
        for control in vco.CONTROLS:
            offset = control - vco.MIDDLE
            gain = 0.2e9 if band == narrow_band and offset > 0 else 0.4e9
            frequencies[band, control] = 3.7e9 + 0.08e9 * band + gain * offset + shift
    return frequencies


def test_reach_without_drift():
    assert vco.reach(reach_tuning(), reach_tuning()) == pytest.approx((160e6, 160e6))


def test_reach_counts_the_drift_against_both_sides():
    assert vco.reach(reach_tuning(), reach_tuning(shift=-70e6)) == pytest.approx((90e6, 90e6))


@pytest.mark.parametrize("band", [0, 7])
def test_reach_takes_the_narrowest_band(band):
    below, above = vco.reach(reach_tuning(narrow_band=band), reach_tuning(shift=-20e6, narrow_band=band))
    assert below == pytest.approx(140e6)
    assert above == pytest.approx(60e6)


def test_reach_counts_a_frequency_that_rises_with_temperature():
    assert vco.reach(reach_tuning(shift=-70e6), reach_tuning()) == pytest.approx((90e6, 90e6))


def test_reach_takes_each_side_from_the_order_that_uses_it_up():
    narrow_hot = vco.reach(reach_tuning(), reach_tuning(shift=-20e6, narrow_band=2))
    narrow_cold = vco.reach(reach_tuning(shift=-20e6, narrow_band=2), reach_tuning())
    assert narrow_hot == pytest.approx((140e6, 60e6))
    assert narrow_cold == pytest.approx((140e6, 60e6))


def test_reach_refuses_a_missing_point():
    hot = reach_tuning()
    del hot[3, vco.CONTROLS[-1]]
    with pytest.raises(MeasureError):
        vco.reach(reach_tuning(), hot)


# current-mode divider

def divider_table(frequency_out, low=0.0, high=VDD, current=2e-3):
    t = np.arange(0, 12e-9, 5e-12)
    return {"time": t, "v(clock)": clock(t, frequency_out, 0.1e-9, low, high), "i(vdd_div)": np.full(t.size, -current)}


def test_check_point_passes_a_halved_clock():
    ok, current = cml_div2.check_point(divider_table(2e9), 4e9, VDD)
    assert ok
    assert current == pytest.approx(2e-3)


@pytest.mark.parametrize(
    "table",
    [
        divider_table(4e9),
        divider_table(1e9),
        divider_table(2.01e9),
        divider_table(2e9, low=0.3),
        divider_table(2e9, high=1.5),
    ],
)
def test_check_point_fails_a_wrong_clock(table):
    ok, _ = cml_div2.check_point(table, 4e9, VDD)
    assert not ok


def test_check_point_of_a_stalled_divider_still_gives_its_current():
    table = divider_table(2e9)
    table["v(clock)"] = np.full(table["time"].size, 0.9 * VDD)
    ok, current = cml_div2.check_point(table, 4e9, VDD)
    assert not ok
    assert current == pytest.approx(2e-3)


def test_check_point_refuses_a_missing_current(tmp_path):
    table = divider_table(2e9)
    del table["i(vdd_div)"]
    with pytest.raises(MeasureError):
        cml_div2.check_point(measure.read_table(write_table(tmp_path / "a.txt", table)), 4e9, VDD)


def test_missing_loads_come_from_spice_where_the_netlist_lacks_them():
    netlist = ".subckt cml_div2 clk_p clk_n out_p out_n ibias vb_tap rst vdd vss\n.ends\n"
    assert cml_div2.missing_loads(netlist) == ["spice/cml2cmos.sp", "spice/tspc_div2.sp"]


def test_missing_loads_keep_the_netlist_definitions():
    netlist = ".subckt cml_div2 a b\n.ends\n.SUBCKT CML2CMOS a b\n.ends\n  .subckt tspc_div2 clk out rst vdd vss\n.ends\n"
    assert cml_div2.missing_loads(netlist) == []
    assert cml_div2.missing_loads(netlist.replace("tspc_div2", "tspc_div4")) == ["spice/tspc_div2.sp"]


# single-phase divider

def stage_table(frequency, out_frequency=None, low=0.0, high=VDD, stop=30e-9, clock_frequency=None):
    t = np.arange(0, stop, 5e-12)
    out_frequency = out_frequency or frequency / 2
    clk = clock(t, clock_frequency or frequency, 0.2e-9)
    return {"time": t, "v(clk)": clk, "v(out)": clock(t, out_frequency, 0.4e-9, low, high)}


def test_divides_a_halved_clock():
    assert tspc_div2.divides(stage_table(2e9), 2e9, VDD)


@pytest.mark.parametrize(
    "table",
    [
        stage_table(2e9, out_frequency=2e9),
        stage_table(2e9, out_frequency=0.5e9),
        stage_table(2e9, out_frequency=1.05e9),
        stage_table(2e9, low=0.3),
        stage_table(2e9, high=1.5),
        stage_table(2e9, clock_frequency=1e9),
    ],
)
def test_divides_fails_a_wrong_output(table):
    assert not tspc_div2.divides(table, 2e9, VDD)


def test_divides_refuses_a_short_run():
    with pytest.raises(MeasureError):
        tspc_div2.divides(stage_table(2e9, stop=4e-9), 2e9, VDD)


def test_held_in_reset():
    t = np.arange(0, 2e-9, 5e-12)
    assert tspc_div2.held_in_reset({"time": t, "v(out)": np.where(t < 1e-9, VDD, 0.0)}, VDD)
    assert not tspc_div2.held_in_reset({"time": t, "v(out)": np.where(t < 1e-9, 0.0, VDD)}, VDD)


def chain_table(frequency):
    t = np.arange(0, 33e-9, 10e-12)
    return {"time": t, "v(fb)": clock(t, frequency, 1e-9), "i(vchain)": np.where(t > 17e-9, -1e-3, -3e-3)}


def test_chain_current_over_the_last_16_ns():
    assert tspc_div2.chain_current(chain_table(125e6), VDD) == pytest.approx(1e-3, rel=0.01)


def test_chain_current_refuses_a_wrong_ratio():
    with pytest.raises(MeasureError):
        tspc_div2.chain_current(chain_table(250e6), VDD)


# phase detector and pump

def held_tables(up_scale=1.0, down_scale=1.0, up_slope=0.01, down_slope=0.03):
    voltage = np.arange(0.45, 1.2501, 0.05)
    offset = voltage - pfd_cp.VMID
    up = {"v-sweep": voltage, "i(vhold)": 100e-6 * up_scale * (1 + up_slope * offset / 0.4)}
    down = {"v-sweep": voltage.copy(), "i(vhold)": -90e-6 * down_scale * (1 - down_slope * offset / 0.4)}
    return up, down


def test_held_currents_and_their_spread():
    icp_up, icp_dn, spread = pfd_cp.held_currents(*held_tables())
    assert icp_up == pytest.approx(100e-6)
    assert icp_dn == pytest.approx(90e-6)
    assert spread == pytest.approx(3.0)


def test_held_currents_spread_in_either_pump():
    assert pfd_cp.held_currents(*held_tables(up_slope=0.03, down_slope=0.01))[2] == pytest.approx(3.0)


@pytest.mark.parametrize("scales", [(-1.0, 1.0), (1.0, -1.0)])
def test_held_currents_refuse_a_wrong_sign(scales):
    with pytest.raises(MeasureError):
        pfd_cp.held_currents(*held_tables(*scales))


def test_held_currents_refuse_different_sweeps():
    up, down = held_tables()
    down["v-sweep"] = down["v-sweep"] + 0.01
    with pytest.raises(MeasureError):
        pfd_cp.held_currents(up, down)


def test_pulse_overlap_in_either_order():
    t = np.arange(0, 3e-9, 5e-12)
    up = trapezoids(t, [1.0e-9], [1.3e-9])
    down = trapezoids(t, [1.1e-9], [1.35e-9])
    assert pfd_cp.pulse_overlap(t, up, down, VDD / 2, 0.5e-9, 2.5e-9) == pytest.approx(0.2e-9)
    assert pfd_cp.pulse_overlap(t, down, up, VDD / 2, 0.5e-9, 2.5e-9) == pytest.approx(0.2e-9)


@pytest.mark.parametrize(
    "starts, stops",
    [([], []), ([0.8e-9, 1.6e-9], [1.2e-9, 2.0e-9]), ([0.0, 1.5e-9], [1.0e-9, 3.0e-9])],
)
def test_pulse_overlap_refuses_a_missing_extra_or_inverted_pulse(starts, stops):
    t = np.arange(0, 3e-9, 5e-12)
    up = trapezoids(t, starts, stops)
    down = trapezoids(t, [1.1e-9], [1.35e-9])
    with pytest.raises(MeasureError):
        pfd_cp.pulse_overlap(t, up, down, VDD / 2, 0.5e-9, 2.5e-9)


def pump_charges(gain=100e-6, flipped=()):
    error = np.array(pfd_cp.ERRORS_NS) * 1e-9
    charge = gain * error
    for value in flipped:
        charge[pfd_cp.ERRORS_NS.index(value)] *= -1
    return error, charge


def test_pump_gain_and_sign():
    slope, sign = pfd_cp.pump_gain(*pump_charges())
    assert slope == pytest.approx(100e-6 * 1e-9 / pfd_cp.PERIOD * 1e6)
    assert sign == 1


@pytest.mark.parametrize(
    "charges",
    [pump_charges(-100e-6), pump_charges(flipped=[-1.0]), pump_charges(flipped=[1.0]), pump_charges(flipped=[-0.5, 0.5])],
)
def test_pump_gain_flags_a_wrong_sign(charges):
    assert pfd_cp.pump_gain(*charges)[1] == -1


def test_pump_gain_refuses_a_short_sweep():
    error, charge = pump_charges()
    with pytest.raises(MeasureError):
        pfd_cp.pump_gain(error[:-1], charge[:-1])


def sweep_table(errors_ns=None, current=100e-6):
    errors = [0.0] * pfd_cp.WARMUP_CYCLES + [error for error in (errors_ns or pfd_cp.ERRORS_NS) for _ in range(2)]
    ref_rises = np.array([2e-9 + cycle * pfd_cp.PERIOD for cycle in range(len(errors) + 1)])
    fb_rises = ref_rises + np.array(errors + [0.0]) * 1e-9
    t = np.arange(0, ref_rises[-1] + 0.5 * pfd_cp.PERIOD, 5e-12)
    # the first cycle at each error pumps three times as hard, as a settling cycle might
    pump = np.zeros_like(t)
    for cycle, (ref, fb) in enumerate(zip(ref_rises, fb_rises)):
        if fb == ref:
            continue
        first = cycle >= pfd_cp.WARMUP_CYCLES and (cycle - pfd_cp.WARMUP_CYCLES) % 2 == 0
        height = (3 if first else 1) * current * np.sign(fb - ref)
        pump += trapezoids(t, [min(ref, fb)], [max(ref, fb)], height)
    table = {
        "time": t,
        "v(ref)": trapezoids(t, ref_rises, ref_rises + 0.5 * pfd_cp.PERIOD),
        "v(fb)": trapezoids(t, fb_rises, fb_rises + 0.5 * pfd_cp.PERIOD),
        "i(vprobe)": pump,
    }
    return table, ref_rises


def test_sweep_charges_of_a_known_pump():
    table, ref = sweep_table()
    error, charge = pfd_cp.sweep_charges(table, ref, VDD)
    wanted = np.array(pfd_cp.ERRORS_NS) * 1e-9
    assert error == pytest.approx(wanted, abs=1e-12)
    assert charge == pytest.approx(100e-6 * wanted, abs=1e-17)


def test_sweep_charges_refuse_an_error_that_was_not_set():
    errors = list(pfd_cp.ERRORS_NS)
    errors[2] += 0.3
    table, ref = sweep_table(errors)
    with pytest.raises(MeasureError):
        pfd_cp.sweep_charges(table, ref, VDD)


def test_sweep_charges_refuse_too_few_edges():
    table, ref = sweep_table()
    with pytest.raises(MeasureError):
        pfd_cp.sweep_charges(table, ref[:10], VDD)


def ramp_table(sign, threshold, flags=None):
    cycles = pfd_cp.RAMP_CYCLES
    ref_rises = np.array([2e-9 + cycle * pfd_cp.PERIOD for cycle in range(cycles + 1)])
    errors = sign * np.arange(cycles + 1) * pfd_cp.RAMP_STEP
    fb_rises = ref_rises + errors
    if flags is None:
        flags = np.abs(errors) >= threshold
    # the window flag of each error is read half a period after the next reference edge
    starts = ref_rises[1:][flags[:-1]] + 0.1 * pfd_cp.PERIOD
    t = np.arange(0, ref_rises[-1] + 0.5 * pfd_cp.PERIOD, 5e-12)
    return {
        "time": t,
        "v(ref)": trapezoids(t, ref_rises, ref_rises + 0.5 * pfd_cp.PERIOD),
        "v(fb)": trapezoids(t, fb_rises, fb_rises + 0.5 * pfd_cp.PERIOD),
        "v(pwin)": trapezoids(t, starts, starts + 0.8 * pfd_cp.PERIOD),
    }


@pytest.mark.parametrize("sign", [1, -1])
def test_ramp_threshold_of_a_late_and_an_early_ramp(sign):
    assert pfd_cp.ramp_threshold(ramp_table(sign, 1.01e-9), VDD) == pytest.approx(1.04e-9, abs=2e-12)


@pytest.mark.parametrize("pattern", ["never", "always", "gap"])
def test_ramp_threshold_refuses_a_window_flag_that_does_not_switch_once(pattern):
    cycles = pfd_cp.RAMP_CYCLES + 1
    flags = {
        "never": np.zeros(cycles, bool),
        "always": np.ones(cycles, bool),
        "gap": (np.arange(cycles) >= 20) & (np.arange(cycles) != 40),
    }[pattern]
    with pytest.raises(MeasureError):
        pfd_cp.ramp_threshold(ramp_table(1, 0.0, flags), VDD)


# bias

OP_LOG = """
Circuit: bias operating point

i(vs_ib_vco) = -5.012345e-05
i(vs_ib_cp) = -2.498000e-05
v(vmid) = 8.500000e-01
i(vsupply) = -1.234000e-03
"""


def test_op_values_keep_name_and_sign():
    values = bias.op_values(OP_LOG, ["i(vs_ib_cp)", "i(vs_ib_vco)", "v(vmid)", "i(vsupply)"])
    assert values == {
        "i(vs_ib_cp)": pytest.approx(-2.498e-5),
        "i(vs_ib_vco)": pytest.approx(-5.012345e-5),
        "v(vmid)": pytest.approx(0.85),
        "i(vsupply)": pytest.approx(-1.234e-3),
    }


@pytest.mark.parametrize("log", [OP_LOG.replace("v(vmid)", "v(vmid_x)"), OP_LOG.replace("8.500000e-01", "8.5e-01v")])
def test_op_values_refuse_a_missing_or_garbled_value(log):
    with pytest.raises(MeasureError):
        bias.op_values(log, ["v(vmid)"])


def settling(t, start, initial, final, tau):
    return np.where(t < start, initial, final + (initial - final) * np.exp(-np.clip(t - start, 0, None) / tau))


def test_last_outside_of_an_exponential():
    t = np.arange(0, 2e-6, 1e-9)
    v = settling(t, 100e-9, 0.0, 1.0, 200e-9)
    assert bias.last_outside(t, v, 1.0, 0.05, 100e-9) == pytest.approx(100e-9 + 200e-9 * np.log(20), abs=1.5e-9)


def test_last_outside_ignores_what_comes_before_start():
    t = np.arange(0, 1e-6, 1e-9)
    v = np.where((t > 100e-9) & (t < 200e-9), 0.5, 1.0)
    v[500:510] = 0.0
    assert bias.last_outside(t, v, 1.0, 0.05, 300e-9) == pytest.approx(510e-9)


@pytest.mark.parametrize("values, start", [(np.ones(100), 0.0), (np.zeros(100), 0.0), (np.zeros(100), 1.0)])
def test_last_outside_refuses_no_settling_seen(values, start):
    with pytest.raises(MeasureError):
        bias.last_outside(np.arange(100) * 1e-9, values, 1.0, 0.05, start)


def start_table(taus):
    t = np.linspace(0, bias.STOP, 3501)
    table = {"time": t, "v(en)": np.interp(t, [0, bias.EN_RISE - 50e-12, bias.EN_RISE + 50e-12, 1], [0, 0, VDD, VDD])}
    for (port, count), tau in zip(bias.OUTPUTS.items(), taus):
        table[f"i(vs_{port})"] = settling(t, bias.EN_RISE, 0.0, -25e-6 * count, tau)
    table["v(vmid)"] = np.full(t.size, 0.9)
    table["v(vc)"] = settling(t, bias.PRESET, bias.VCTRL_START, 0.9, 100e-9)
    return table


@pytest.mark.parametrize("taus", [(50e-9, 150e-9, 25e-9, 10e-9), (10e-9, 25e-9, 50e-9, 150e-9)])
def test_start_time_waits_for_the_slowest_output(taus):
    assert bias.start_time(start_table(taus), VDD) == pytest.approx(150e-9 * np.log(20), abs=1.5e-9)


def test_start_time_refuses_a_second_enable():
    table = start_table((1e-7,) * 4)
    table["v(en)"] = np.where((table["time"] > 1e-6) & (table["time"] < 1.1e-6), 0.0, table["v(en)"])
    with pytest.raises(MeasureError):
        bias.start_time(table, VDD)


def test_preset_settle_to_vmid():
    assert bias.preset_settle(start_table((1e-7,) * 4)) == pytest.approx(100e-9 * np.log(45), abs=2e-9)


def test_preset_settle_refuses_a_filter_node_not_held():
    table = start_table((1e-7,) * 4)
    table["v(vc)"] = table["v(vc)"] + 0.05
    with pytest.raises(MeasureError):
        bias.preset_settle(table)


SUPPLY_RAMP = 20e-6
SUPPLY_VALUES = {
    "i(vs_ib_vco)": -50e-6,
    "i(vs_ib_cp)": -25e-6,
    "i(vs_ib_div)": -50e-6,
    "i(vs_ib_buf)": -125e-6,
    "v(vmid)": 0.85,
    "v(vb_var0)": 0.6,
    "v(vb_var1)": 1.0,
    "v(vb_var2)": 1.5,
    "v(vb_tap)": 1.0,
}


def supply_ramp_table(path, errors=None, ramp=SUPPLY_RAMP, stop=SUPPLY_RAMP + bias.RAMP_SETTLE, drop=None):
    """a supply ramp run whose outputs rise with the supply and settle at the operating point times (1 + error)"""
    errors = errors or {}
    t = np.linspace(0, stop, 3001)
    rise = np.clip(t / ramp, 0, 1)
    columns = {"time": t, "v(vdd)": VDD * rise}
    for name, value in SUPPLY_VALUES.items():
        final = value * (1 + errors.get(name, 0.0)) if name.startswith("i(") else value + errors.get(name, 0.0)
        columns[name] = final * rise
    if drop:
        del columns[drop]
    return measure.read_table(write_table(path, columns))


def test_ramp_errors_are_zero_at_the_operating_point(tmp_path):
    current, voltage = bias.ramp_errors(supply_ramp_table(tmp_path / "a.txt"), SUPPLY_VALUES, SUPPLY_RAMP, VDD)
    assert current == pytest.approx(0, abs=1e-9)
    assert voltage == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize(
    "errors",
    [
        {"i(vs_ib_cp)": 0.02, "i(vs_ib_buf)": -0.01, "v(vmid)": -0.003, "v(vb_tap)": 0.001},
        {"i(vs_ib_cp)": -0.01, "i(vs_ib_buf)": 0.02, "v(vmid)": 0.001, "v(vb_tap)": -0.003},
    ],
)
def test_ramp_errors_take_the_worst_output_in_either_order_and_sign(tmp_path, errors):
    current, voltage = bias.ramp_errors(supply_ramp_table(tmp_path / "a.txt", errors), SUPPLY_VALUES, SUPPLY_RAMP, VDD)
    assert current == pytest.approx(2.0, rel=1e-6)
    assert voltage == pytest.approx(0.003, rel=1e-6)


def test_ramp_errors_of_a_cell_that_never_started(tmp_path):
    errors = {name: -1.0 for name in SUPPLY_VALUES if name.startswith("i(")}
    current, _ = bias.ramp_errors(supply_ramp_table(tmp_path / "a.txt", errors), SUPPLY_VALUES, SUPPLY_RAMP, VDD)
    assert current == pytest.approx(100.0)


@pytest.mark.parametrize(
    "options",
    [{"ramp": 2 * SUPPLY_RAMP}, {"stop": SUPPLY_RAMP + bias.RAMP_SETTLE / 2}, {"drop": "i(vs_ib_div)"}, {"drop": "v(vb_var1)"}],
)
def test_ramp_errors_refuse_a_wrong_ramp_a_short_run_or_a_missing_output(tmp_path, options):
    with pytest.raises(MeasureError):
        bias.ramp_errors(supply_ramp_table(tmp_path / "a.txt", **options), SUPPLY_VALUES, SUPPLY_RAMP, VDD)


def wobbling_tank(deviation=10e6, current_swing=1e-3, period=200e-9, stop=500e-9):
    t = np.arange(0, stop, 1 / (40 * 4e9))
    phase = 2 * np.pi * (4e9 * t - deviation * period / (2 * np.pi) * np.cos(2 * np.pi * t / period))
    wobble = np.sin(2 * np.pi * t / period)
    return {
        "time": t,
        "v(i_p)": VDD + 0.2 * np.sin(phase),
        "v(i_n)": VDD - 0.2 * np.sin(phase),
        "i(vsupply)": -(7e-3 + current_swing * wobble),
    }


def test_supply_swing_of_a_known_wobble():
    swing = vco.supply_swing(wobbling_tank(), 100e-9)
    assert swing["frequency_pp"] == pytest.approx(20e6, rel=0.02)
    assert swing["current_pp"] == pytest.approx(2e-3, rel=0.02)
    assert swing["current"] == pytest.approx(7e-3, rel=0.01)


def test_supply_swing_of_a_steady_tank():
    swing = vco.supply_swing(wobbling_tank(deviation=0.0, current_swing=0.0), 100e-9)
    assert swing["frequency_pp"] < 0.1e6
    assert swing["current_pp"] < 1e-9


def test_supply_swing_refuses_a_short_run_or_a_missing_current():
    with pytest.raises(MeasureError):
        vco.supply_swing(wobbling_tank(stop=20e-9), 12e-9)
    table = measure.Table(wobbling_tank())
    del table["i(vsupply)"]
    with pytest.raises(MeasureError):
        vco.supply_swing(table, 100e-9)


def test_vco_bench_refuses_an_unknown_part(monkeypatch):
    monkeypatch.setenv("VCO_PART", "drfit")
    with pytest.raises(vco.spice.SimulationError):
        vco.main()




def test_split_run_is_flat_once_the_start_has_passed(tmp_path):
    steady = wobbling_tank(deviation=0.0, current_swing=0.0, stop=125e-9)
    assert vco.split_flat(write_table(tmp_path / "a.txt", steady))
    early = wobbling_tank(deviation=0.0, current_swing=0.0, stop=80e-9)
    assert not vco.split_flat(write_table(tmp_path / "b.txt", early))


def test_split_run_goes_on_while_a_slow_swing_at_the_limit_shows(tmp_path):
    # 0.1 mA peak to peak with a 1 us period moves the current by about 1.4 uA in 75 ns
    # about its crest at 250 ns
    swinging = wobbling_tank(deviation=0.0, current_swing=50e-6, period=1e-6, stop=290e-9)
    assert not vco.split_flat(write_table(tmp_path / "a.txt", swinging))


def test_split_figures_start_at_the_last_window_or_the_settling_time():
    assert vco.split_start({"time": np.array([0.0, 100e-9])}) == pytest.approx(25e-9)
    assert vco.split_start({"time": np.array([0.0, 500e-9])}) == pytest.approx(vco.SPLIT_SETTLE)


def test_split_flat_refuses_a_missing_table(tmp_path):
    with pytest.raises(MeasureError):
        vco.split_flat(tmp_path / "absent.txt")


def test_split_checks_lie_between_the_first_check_and_the_stop():
    checks = vco.split_checks()
    assert checks[0] == pytest.approx(vco.SPLIT_FIRST_CHECK)
    assert checks[-1] < vco.SPLIT_STOP


def growing_sine(tau, frequency=4e9, start=0.05, settled=1.0, stop=12e-9):
    """a sine whose envelope grows with e-fold time tau from start and limits at settled"""
    t = np.arange(0, stop, 1 / (200 * frequency))
    envelope = settled / (1 + (settled / start - 1) * np.exp(-t / tau))
    return t, envelope * np.sin(2 * np.pi * frequency * t)


def test_envelope_efold_reads_the_growth_rate():
    for tau in (0.4e-9, 1.1e-9):
        t, v = growing_sine(tau)
        # the logistic envelope grows at (1 - a) / tau, 10 to 20 % slower inside the window
        assert vco.envelope_efold(t, v) == pytest.approx(tau / 0.8, rel=0.12)
    slow, fast = vco.envelope_efold(*growing_sine(1.0e-9)), vco.envelope_efold(*growing_sine(0.5e-9))
    assert 1.7 < slow / fast < 2.3
    t, v = growing_sine(0.5e-9)
    assert vco.envelope_efold(t, -v) == pytest.approx(vco.envelope_efold(t, v), rel=0.05)


def test_envelope_efold_refuses_what_it_cannot_read():
    t = np.arange(0, 12e-9, 1.25e-12)
    steady = np.sin(2 * np.pi * 4e9 * t)
    with pytest.raises(MeasureError):
        vco.envelope_efold(t, steady)
    decaying = np.exp(-t / 1e-9) * steady
    with pytest.raises(MeasureError):
        vco.envelope_efold(t, decaying)
    with pytest.raises(MeasureError):
        vco.envelope_efold(t[:100], steady[:100])
    with pytest.raises(MeasureError):
        vco.envelope_efold(t, np.full_like(t, np.nan))


# supply pushing

def test_lock_estimate_follows_each_band_to_the_target():
    results = {key: value for key, value in tuning_results(curved_band=None).items() if key[1] in vco.ENDS}
    band, control = vco.lock_estimate(results)
    assert band == 3
    assert control == pytest.approx(1.05)
    for value in results.values():
        value["frequency"] += 0.15e9
    band, control = vco.lock_estimate(results)
    assert band == 3
    assert control == pytest.approx(0.75)


def test_lock_estimate_stays_in_the_window_and_refuses_a_missing_or_falling_band():
    results = {key: value for key, value in tuning_results(curved_band=None).items() if key[1] in vco.ENDS}
    for value in results.values():
        value["frequency"] -= 1.5e9
    assert vco.lock_estimate(results) == (7, vco.ENDS[1])
    del results[2, vco.ENDS[0]]
    with pytest.raises(MeasureError):
        vco.lock_estimate(results)
    results = {key: value for key, value in tuning_results(curved_band=None).items() if key[1] in vco.ENDS}
    results[5, vco.ENDS[1]]["frequency"] = results[5, vco.ENDS[0]]["frequency"] - 1e6
    with pytest.raises(MeasureError):
        vco.lock_estimate(results)


def pushed_tank(parts):
    """i tank through (frequency, duration) parts with a continuous phase"""
    times, values = [], []
    offset, phase = 0.0, 0.0
    for frequency, duration in parts:
        t = np.arange(int(round(duration * 800e9))) / 800e9
        times.append(offset + t)
        values.append(0.2 * np.sin(phase + 2 * np.pi * frequency * t))
        offset += duration
        phase += 2 * np.pi * frequency * duration
    t, v = np.concatenate(times), np.concatenate(values)
    return measure.Table({"time": t, "v(i_p)": VDD + v / 2, "v(i_n)": VDD - v / 2})


def stepped_tank(change, settling=0.0, stop=vco.PUSH_STOP):
    """a tank at 4.0 GHz moved by change at the supply step, approached exponentially over settling"""
    parts = []
    for begin in np.arange(0.0, stop - 1e-15, 0.25e-9):
        moved = 0.0
        if begin >= vco.PUSH_STEP:
            moved = change * (1 - np.exp(-(begin - vco.PUSH_STEP) / settling)) if settling else change
        parts.append((4.0e9 + moved, 0.25e-9))
    parts[-1] = (parts[-1][0], parts[-1][1] + 1e-11)
    return pushed_tank(parts)


@pytest.mark.parametrize("change", [-10e6, 6e6])
def test_stepped_pushing_of_a_known_step_and_its_sign(change):
    result = vco.stepped_pushing(stepped_tank(change))
    assert result["pushing"] == pytest.approx(change / 0.04, rel=0.02)
    assert result["frequency"] == pytest.approx(4.0e9 + change / 2, rel=1e-5)
    assert abs(result["settling"]) < 0.1e6


def test_stepped_pushing_waits_out_a_short_settling_and_refuses_a_long_one():
    assert vco.stepped_pushing(stepped_tank(-10e6, settling=2e-9))["pushing"] == pytest.approx(-250e6, rel=0.03)
    with pytest.raises(MeasureError):
        vco.stepped_pushing(stepped_tank(-10e6, settling=10e-9))


def test_stepped_pushing_refuses_a_drift_before_the_step():
    t = np.arange(int(round(vco.PUSH_STOP * 800e9)) + 1) / 800e9
    held = np.minimum(t, vco.PUSH_STEP)
    pushed = np.maximum(t - vco.PUSH_STEP, 0.0)
    # 1 MHz faster each ns up to the step, then 10 MHz slower
    angle = 2 * np.pi * (4e9 * t + 0.5e15 * held**2 - 10e6 * pushed)
    table = measure.Table({"time": t, "v(i_p)": VDD + 0.1 * np.sin(angle), "v(i_n)": VDD - 0.1 * np.sin(angle)})
    with pytest.raises(MeasureError):
        vco.stepped_pushing(table)


def test_stepped_pushing_refuses_a_short_or_incomplete_run():
    table = stepped_tank(-10e6)
    short = measure.Table({name: table[name][table["time"] < vco.PUSH_STOP - 4e-9] for name in ("time", "v(i_p)", "v(i_n)")})
    with pytest.raises(MeasureError):
        vco.stepped_pushing(short)
    del table["v(i_n)"]
    with pytest.raises(MeasureError):
        vco.stepped_pushing(table)


def test_pushing_supply_steps_up_once():
    words = vco.pushing_supply(1.8).removeprefix("pwl(").removesuffix(")").split()
    times, levels = [float(word) for word in words[0::2]], [float(word) for word in words[1::2]]
    assert np.interp(5e-9, times, levels) == pytest.approx(1.78)
    assert np.interp(20e-9, times, levels) == pytest.approx(1.82)


def test_tspc_range_is_read_from_the_lowest_dividing_frequency():
    values = [0.5, 1.0, 1.7, 2.0, 2.4, 2.8]
    assert tspc_div2.dividing_range(values, [1, 1, 1, 1, 1, 0]) == (0.5, 2.4)
    assert tspc_div2.dividing_range(values, [0, 1, 1, 0, 1, 1]) == (1.0, 1.7)
    assert tspc_div2.dividing_range(values, [1, 1, 0, 0, 0, 0]) == (0.5, 1.0)


def test_tspc_range_refuses_a_stage_that_never_divides():
    with pytest.raises(measure.MeasureError):
        tspc_div2.dividing_range([1.0, 2.0], [0, 0])
    with pytest.raises(ValueError):
        tspc_div2.dividing_range([1.0, 2.0], [1])
