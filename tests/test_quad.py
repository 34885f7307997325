import numpy as np
import pytest

import measure
import oscillator
import quad
import spice
from measure import MeasureError

VDD = 1.8
FREQUENCY = 4.0e9
PERIOD = 1 / FREQUENCY


def trapezoids(t, rises, high_time, edge=20e-12, high=VDD):
    points = []
    for rise in rises:
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, high), (rise + high_time - edge / 2, high), (rise + high_time + edge / 2, 0.0)]
    x, y = zip(*points)
    return np.interp(t, x, y, left=0.0, right=0.0)


def rising_edges(delay, cycles=24):
    return delay + PERIOD * np.arange(cycles)


# switching threshold


def test_threshold_of_a_straight_inverter():
    vin = np.linspace(0, VDD, 181)
    assert quad.switching_threshold(vin, np.clip(VDD - 2 * vin, 0, VDD)) == pytest.approx(0.6, abs=1e-6)


def test_threshold_of_a_steep_inverter_off_centre():
    vin = np.linspace(0, VDD, 1801)
    vout = VDD / (1 + np.exp((vin - 0.84) / 0.02))
    # vout = vin at 0.8426 V, found by bisection of the same curve
    assert quad.switching_threshold(vin, vout) == pytest.approx(0.8426, abs=2e-4)


@pytest.mark.parametrize("vout", [
    lambda vin: vin,
    lambda vin: np.full_like(vin, VDD),
    lambda vin: 2 * vin - 0.6,
])
def test_threshold_refuses_a_curve_that_is_no_inverter(vout):
    vin = np.linspace(0, VDD, 181)
    with pytest.raises(MeasureError):
        quad.switching_threshold(vin, vout(vin))


def test_threshold_refuses_a_garbled_sweep():
    vin = np.linspace(0, VDD, 181)
    with pytest.raises(MeasureError):
        quad.switching_threshold(vin[::-1], VDD - vin)
    with pytest.raises(MeasureError):
        quad.switching_threshold(vin, (VDD - vin)[:-1])


# quarter periods


def test_quarters_of_exact_quadrature():
    edges = [rising_edges(k * PERIOD / 4) for k in range(4)]
    assert quad.quarter_errors(edges, 16) == pytest.approx(np.zeros(4), abs=1e-9)


def test_a_late_clk90_lengthens_the_first_quarter():
    late = 2e-12
    edges = [rising_edges(k * PERIOD / 4 + (late if k == 1 else 0.0)) for k in range(4)]
    errors = quad.quarter_errors(edges, 16)
    assert errors == pytest.approx([2.88, -2.88, 0.0, 0.0], abs=1e-6)


def test_an_early_clk270_shortens_the_third_quarter():
    edges = [rising_edges(k * PERIOD / 4 - (1e-12 if k == 3 else 0.0)) for k in range(4)]
    assert quad.quarter_errors(edges, 16) == pytest.approx([0.0, 0.0, -1.44, 1.44], abs=1e-6)


def test_swapped_clk90_and_clk270_give_a_large_error():
    edges = [rising_edges(k * PERIOD / 4) for k in (0, 3, 2, 1)]
    assert quad.quarter_errors(edges, 8) == pytest.approx(np.full(4, 180.0), abs=1e-6)


def test_quarters_refuse_missing_clocks_or_edges():
    edges = [rising_edges(k * PERIOD / 4) for k in range(4)]
    with pytest.raises(MeasureError):
        quad.quarter_errors(edges[:3], 8)
    with pytest.raises(MeasureError):
        quad.quarter_errors(edges, 30)
    with pytest.raises(MeasureError):
        quad.quarter_errors([edges[0], edges[1][:2], edges[2], edges[3]], 8)


# worst signed value


@pytest.mark.parametrize("values, worst", [
    ([-2.0, 1.0], -2.0),
    ([1.0, -2.0], -2.0),
    ([2.0, -1.0], 2.0),
    ([-1.0, 2.0], 2.0),
])
def test_worst_keeps_the_sign_in_either_order(values, worst):
    assert quad.worst_signed(values) == worst


def test_worst_refuses_nothing_or_a_garbled_value():
    with pytest.raises(MeasureError):
        quad.worst_signed([])
    with pytest.raises(MeasureError):
        quad.worst_signed([1.0, np.nan])


# swing


def test_swing_of_full_and_half_clocks():
    t = np.arange(0, 5e-9, 1e-12)
    full = trapezoids(t, rising_edges(10e-12, 20), PERIOD / 2)
    assert quad.swing_pct(t, full, 1e-9, VDD) == pytest.approx(100.0)
    assert quad.swing_pct(t, 0.45 + full / 2, 1e-9, VDD) == pytest.approx(50.0)


def test_swing_refuses_an_empty_window_or_no_supply():
    t = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(MeasureError):
        quad.swing_pct(t, np.zeros_like(t), 2e-9, VDD)
    with pytest.raises(MeasureError):
        quad.swing_pct(t, np.zeros_like(t), 0.0, 0.0)


# lock point search


def straight_tuning(band, control):
    return 3.74e9 + 80e6 * band + 450e6 * (control - 0.85)


def test_lock_point_of_straight_bands():
    band, control = quad.find_lock_point(straight_tuning)
    assert band == 3
    assert straight_tuning(band, control) == pytest.approx(4.0e9, abs=quad.TOLERANCE)
    assert control == pytest.approx(0.85 + 20e6 / 450e6, abs=2e-3)


@pytest.mark.parametrize("shift, expected", [(-250e6, 6), (200e6, 1)])
def test_lock_point_walks_to_a_far_band(shift, expected):
    def tuning(band, control):
        return straight_tuning(band, control) + shift

    band, control = quad.find_lock_point(tuning)
    assert band == expected
    assert tuning(band, control) == pytest.approx(4.0e9, abs=quad.TOLERANCE)


def test_lock_point_of_a_curved_band():
    def tuning(band, control):
        return 3.9e9 + 80e6 * (band - 3) + 600e6 * (control - 0.45) - 250e6 * (control - 0.45) ** 2

    band, control = quad.find_lock_point(tuning)
    assert tuning(band, control) == pytest.approx(4.0e9, abs=quad.TOLERANCE)


def test_lock_point_refuses_an_unreachable_or_falling_band():
    with pytest.raises(MeasureError):
        quad.find_lock_point(lambda band, control: 3.0e9 + 80e6 * band + 100e6 * control)
    with pytest.raises(MeasureError):
        quad.find_lock_point(lambda band, control: 3.74e9 + 80e6 * band - 450e6 * (control - 0.85))


# whole measurement of a run


def quad_table(lag_deg=90.0, clock_delays=(0.0, 0.25, 0.5, 0.75), high_fraction=0.5, stop=10e-9):
    t = np.arange(0, stop, 0.5e-12)
    phase = 2 * np.pi * FREQUENCY * t
    lag = np.radians(lag_deg)
    table = measure.Table(time=t)
    table["v(i_p)"] = VDD + 0.5 * np.sin(phase)
    table["v(i_n)"] = VDD - 0.5 * np.sin(phase)
    table["v(q_p)"] = VDD + 0.4 * np.sin(phase - lag)
    table["v(q_n)"] = VDD - 0.4 * np.sin(phase - lag)
    for clock, delay in zip(quad.CLOCKS, clock_delays):
        rises = np.arange(delay * PERIOD, stop, PERIOD)
        table[f"v({clock})"] = trapezoids(t, rises, high_fraction * PERIOD)
    return table


def test_measure_quad_of_an_ideal_run():
    figures = quad.measure_quad(quad_table(), [VDD / 2] * 4, VDD)
    assert figures["frequency"] == pytest.approx(FREQUENCY, rel=1e-6)
    assert figures["quad_error"] == pytest.approx(0.0, abs=1e-3)
    assert figures["tank_error"] == pytest.approx(0.0, abs=0.05)
    assert figures["amplitude_i"] == pytest.approx(1.0, rel=1e-3)
    assert figures["amplitude_q"] == pytest.approx(0.8, rel=1e-3)
    assert all(value == pytest.approx(100.0) for value in figures["swing"].values())
    assert all(value == pytest.approx(50.0, abs=0.1) for value in figures["duty"].values())


def test_measure_quad_sees_a_late_clk180_and_a_lagging_q_tank():
    delays = (0.0, 0.25, 0.5 + 2 / 360, 0.75 - 1 / 360)
    figures = quad.measure_quad(quad_table(lag_deg=93.0, clock_delays=delays), [0.85] * 4, VDD)
    assert figures["quarters"] == pytest.approx([0.0, 2.0, -3.0, 1.0], abs=1e-3)
    assert figures["quad_error"] == pytest.approx(3.0, abs=1e-3)
    assert figures["quad_signed"] == pytest.approx(-3.0, abs=1e-3)
    assert figures["tank_error"] == pytest.approx(3.0, abs=0.05)


@pytest.mark.parametrize("level, duty", [(VDD / 2, 40.0), (VDD / 4, 44.0), (3 * VDD / 4, 36.0)])
def test_measure_quad_reads_the_duty_at_the_given_level(level, duty):
    # the 20 ps edges add or take 10 ps of the 250 ps period at a quarter of the swing
    figures = quad.measure_quad(quad_table(high_fraction=0.4), [level] * 4, VDD)
    assert all(value == pytest.approx(duty, abs=0.05) for value in figures["duty"].values())


def test_each_clock_is_read_at_its_own_threshold():
    # a 20 ps edge crosses a quarter of the swing higher 5 ps later, 7.2 degrees
    figures = quad.measure_quad(quad_table(), [0.9, 1.35, 0.9, 0.9], VDD)
    assert figures["quarters"] == pytest.approx([7.2, -7.2, 0.0, 0.0], abs=1e-3)
    figures = quad.measure_quad(quad_table(), [0.9, 0.9, 0.9, 0.45], VDD)
    assert figures["quarters"] == pytest.approx([0.0, 0.0, -7.2, 7.2], abs=1e-3)


@pytest.mark.parametrize("levels", [[0.9] * 3, [0.9, 0.9, 0.9, 1.9], [0.9, 0.9, np.nan, 0.9], [0.9, 0.0, 0.9, 0.9]])
def test_measure_quad_refuses_garbled_thresholds(levels):
    with pytest.raises(MeasureError):
        quad.measure_quad(quad_table(), levels, VDD)


def test_measure_quad_refuses_a_missing_clock():
    table = quad_table()
    del table["v(clk90)"]
    with pytest.raises(MeasureError):
        quad.measure_quad(table, [0.85] * 4, VDD)


def test_measure_quad_refuses_a_stuck_clock():
    table = quad_table()
    table["v(clk270)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        quad.measure_quad(table, [0.85] * 4, VDD)


# search runs and deck


def test_frequency_of_a_search_run():
    assert quad.frequency_of(quad_table()) == pytest.approx(FREQUENCY, rel=1e-6)


def test_frequency_of_refuses_a_missing_tank():
    table = quad_table()
    del table["v(i_n)"]
    with pytest.raises(MeasureError):
        quad.frequency_of(table)


def test_qorder_is_placed_once(tmp_path):
    deck = "* title\nx1 a b c\n.options method=trap\nwrdata wave.txt v(a)\n"
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt qorder i_p i_n q_p q_n order vb_tap vdd vss\n.ends\n")
    placed = quad.with_qorder(deck, netlist)
    assert placed.count("xqorder ") == 1 and ".include" not in placed
    assert quad.with_qorder(placed, netlist) == placed


def test_qorder_cell_is_included_when_the_configuration_lacks_it(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cml2cmos in_p in_n out ibias vb_tap en clk_en vdd vss\n.ends\n")
    placed = quad.with_qorder("* title\n.options method=trap\nwrdata wave.txt v(a)\n", netlist)
    assert placed.splitlines()[1].startswith(".include ") and placed.splitlines()[1].endswith("qorder.sp")


def test_a_deck_of_another_form_is_refused(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    with pytest.raises(spice.SimulationError):
        quad.with_qorder("* title\nwrdata other.txt v(a)\n", netlist)


def test_start_guess_scales_with_the_supply_and_is_placed_once():
    deck = "* title\nx1 a b c\n.options method=trap\nwrdata wave.txt v(a)\n"
    started = quad.with_start(deck, 1.62)
    assert started.count(".nodeset ") == 1
    assert "v(vb_var2)=1.3527" in started and "v(vb_tap)=0.9234" in started
    assert started.index(".nodeset ") < started.index(".options method=trap")
    assert quad.with_start(started, 1.62) == started


def test_start_guess_refuses_a_deck_of_another_form():
    with pytest.raises(spice.SimulationError):
        quad.with_start("* title\nwrdata wave.txt v(a)\n", 1.8)


def test_lock_point_jumps_over_the_bands_between():
    tried = []

    def tuning(band, control):
        tried.append(band)
        return straight_tuning(band, control) - 250e6

    band, _ = quad.find_lock_point(tuning)
    assert band == 6
    assert 4 not in tried and 5 not in tried


def test_lock_point_steps_back_from_a_jump_that_lands_farther():
    # bands above the third are 160 MHz apart, twice the step the search assumes
    def tuning(band, control):
        return 3.76e9 + 160e6 * (band - 3) + 450e6 * (control - 0.85)

    band, control = quad.find_lock_point(tuning)
    assert band == 4
    assert tuning(band, control) == pytest.approx(4.0e9, abs=quad.TOLERANCE)


# search started at a corner's lock point

def counted(tuning):
    calls = []

    def run(band, control):
        calls.append((band, control))
        return tuning(band, control)

    return run, calls


def test_a_start_at_the_lock_point_keeps_its_band_in_one_run():
    control = 0.85 + 20e6 / 450e6
    run, calls = counted(straight_tuning)
    band, found = quad.find_lock_point(run, (3, round(control, 4)))
    assert band == 3
    assert found == pytest.approx(control, abs=1e-4)
    assert len(calls) == 1


@pytest.mark.parametrize("start", [(5, 0.76), (1, 0.7), (3, 1.2)])
def test_a_start_keeps_the_band_that_the_search_from_band_3_keeps(start):
    run, calls = counted(straight_tuning)
    band, control = quad.find_lock_point(run, start)
    assert band == quad.find_lock_point(straight_tuning)[0]
    assert straight_tuning(band, control) == pytest.approx(4.0e9, abs=quad.TOLERANCE)


def test_a_start_near_halfway_between_bands_measures_the_middle():
    def tuning(band, control):
        return straight_tuning(band, control) - 60e6

    run, calls = counted(tuning)
    quad.find_lock_point(run, (3, 0.9))
    assert (3, 0.85) in calls


# load inverters' transfer in place


def transfer_table(thresholds, gain=10.0):
    vin = np.linspace(0, VDD, 901)
    table = measure.Table({"v-sweep": vin})
    for clock, middle in zip(quad.CLOCKS, thresholds):
        table[f"v({clock})"] = vin + 1e-6
        table[f"v({clock}_b)"] = np.clip(middle - gain * (vin - middle), 0, VDD)
    return table


def test_each_output_has_its_own_load_threshold():
    thresholds = [0.80, 0.86, 0.91, 0.83]
    assert quad.load_thresholds(transfer_table(thresholds)) == pytest.approx(thresholds, abs=1e-5)


def test_a_threshold_outside_the_swept_window_fails():
    table = transfer_table([0.85, 0.85, 0.85, 0.85])
    window = (table["v-sweep"] > 0.3 * VDD) & (table["v-sweep"] < 0.45)
    with pytest.raises(MeasureError):
        quad.load_thresholds(measure.Table({name: values[window] for name, values in table.items()}))


def test_load_thresholds_refuse_a_missing_or_garbled_transfer():
    table = transfer_table([0.85] * 4)
    del table["v(clk180_b)"]
    with pytest.raises(MeasureError):
        quad.load_thresholds(table)
    table = transfer_table([0.85] * 4)
    table["v(clk90_b)"] = table["v(clk90)"].copy()
    with pytest.raises(MeasureError):
        quad.load_thresholds(table)


def fake_oscillator_deck():
    return "\n".join([
        "* vco",
        *(f"xinv_{clock} {clock} vss vss vdd_load vdd_load {clock}_b sky130_fd_sc_hd__clkinv_4" for clock in quad.CLOCKS),
        "xcoil_i i_p i_n vdd vdd vss coil",
        "xcoil_q q_p q_n vdd vdd vss coil",
        "venable en 0 1.8",
        ".options method=trap",
        ".control",
        "save v(i_p) v(clk0)",
        "tran 1.25e-12 1.6e-08 0 1.25e-12",
        "wrdata wave.txt v(i_p) v(clk0)",
        ".endc",
        ".end",
        "",
    ])


def test_transfer_is_swept_before_the_transient_and_released():
    text = quad.with_transfer(fake_oscillator_deck(), 1.8, "quad_transfer.txt")
    circuit, _, control = text.partition(".control")
    assert circuit.count("rforce_") == 4 and "vsweep sweep 0 0" in circuit
    assert "rforce_clk270 clk270 sweep 0.001" in circuit
    lines = control.splitlines()
    order = [next(k for k, line in enumerate(lines) if line.startswith(word)) for word in ("save", "dc vsweep 0.7200 1.0080 0.01", "wrdata quad_transfer.txt", "alter", "tran")]
    assert order == sorted(order)
    assert sum(line == "alter rforce_clk90 = 1e+12" for line in lines) == 1
    assert "v(clk270_b)" in lines[order[0]] and "v(clk0) v(clk0_b)" in lines[order[2]]
    assert "venable en 0 0\n" in circuit and "venable en 0 1.8" not in circuit
    enable = lines.index("alter venable = 1.8")
    assert order[2] < enable < order[4]


def test_transfer_refuses_a_deck_without_its_loads_or_swept_twice():
    with pytest.raises(spice.SimulationError):
        quad.with_transfer(fake_oscillator_deck().replace("xinv_clk180", "xother"), 1.8, "t.txt")
    with pytest.raises(spice.SimulationError):
        quad.with_transfer(quad.with_transfer(fake_oscillator_deck(), 1.8, "t.txt"), 1.8, "t.txt")
    with pytest.raises(spice.SimulationError):
        quad.with_transfer(fake_oscillator_deck().replace("venable en 0 1.8\n", ""), 1.8, "t.txt")


# coil case


def test_only_the_i_coil_is_scaled():
    text = quad.with_coil_scale(fake_oscillator_deck(), 1.002)
    assert "xcoil_i i_p i_n vdd vdd vss coil inductance_scale=1.002" in text
    assert "xcoil_q q_p q_n vdd vdd vss coil\n" in text


def test_coil_scale_refuses_a_deck_without_one_i_coil():
    with pytest.raises(spice.SimulationError):
        quad.with_coil_scale(fake_oscillator_deck().replace("xcoil_i", "xcoil_a"), 1.002)
    deck = fake_oscillator_deck()
    with pytest.raises(spice.SimulationError):
        quad.with_coil_scale(deck.replace("xcoil_q q_p", "xcoil_i q_p"), 1.002)


@pytest.mark.parametrize("errors, worst", [
    ([-1.2, 0.8], 1.2),
    ([0.8, -1.2], 1.2),
    ([1.3, -0.4], 1.3),
    ([-0.4, 1.3], 1.3),
])
def test_coil_figure_is_the_larger_departure_in_either_order(errors, worst):
    assert quad.coil_quarter(errors) == worst


def test_coil_figure_refuses_a_missing_case():
    with pytest.raises(MeasureError):
        quad.coil_quarter([])
    with pytest.raises(MeasureError):
        quad.coil_quarter([0.5, np.nan])


def test_quad_deck_reads_200_points_a_cycle(monkeypatch, tmp_path):
    monkeypatch.setattr(oscillator.spice, "includes", lambda *paths: "* includes")
    monkeypatch.setattr(oscillator.spice, "standard_cells", lambda: "* cells")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt qorder i_p i_n q_p q_n order vb_tap vdd vss\n.ends\n")
    corner = {"vdd": 1.8, "netlist": netlist}
    text = quad.quad_deck(corner, 4, 0.92, "quad")
    tran = next(line for line in text.splitlines() if line.startswith("tran "))
    assert spice.number(tran.split()[1]) == pytest.approx(1 / (200 * 4.0e9), rel=1e-3)
    assert "wrdata quad_transfer.txt" in text and "wrdata quad.txt" in text
    coil = quad.quad_deck(corner, 4, 0.92, "coil_larger", transfer=False, coil_scale=0.998)
    assert "vsweep" not in coil and "inductance_scale=0.998" in coil


# runt pulses


def test_clean_clock_has_no_short_pulse():
    t = np.linspace(0, 24 * PERIOD, 24001)
    v = trapezoids(t, rising_edges(30e-12), PERIOD / 2)
    high, low = quad.pulse_widths(t, v, VDD / 2, 0.0)
    assert high == pytest.approx(np.full(high.size, PERIOD / 2), abs=0.2e-12)
    assert low == pytest.approx(np.full(low.size, PERIOD / 2), abs=0.2e-12)
    assert quad.short_pulses(t, v, VDD / 2, 0.0) == 0


def test_short_high_pulse_is_counted():
    t = np.linspace(0, 24 * PERIOD, 24001)
    rises = rising_edges(30e-12)
    v = np.maximum(trapezoids(t, rises[:12], PERIOD / 2), trapezoids(t, rises[12:13], 60e-12))
    v = np.maximum(v, trapezoids(t, rises[14:], PERIOD / 2))
    assert quad.short_pulses(t, v, VDD / 2, 0.0) == 1
    high, _ = quad.pulse_widths(t, v, VDD / 2, 0.0)
    assert high.min() == pytest.approx(60e-12, abs=0.2e-12)


def test_short_low_pulse_is_counted():
    t = np.linspace(0, 24 * PERIOD, 24001)
    rises = rising_edges(30e-12)
    # one high pulse held 70 ps short of the next rise leaves a 70 ps low pulse
    v = np.maximum(trapezoids(t, rises, PERIOD / 2), trapezoids(t, rises[10:11], PERIOD - 70e-12))
    assert quad.short_pulses(t, v, VDD / 2, 0.0) == 1
    _, low = quad.pulse_widths(t, v, VDD / 2, 0.0)
    assert low.min() == pytest.approx(70e-12, abs=0.2e-12)


def test_pulse_just_above_the_limit_is_not_counted():
    t = np.linspace(0, 24 * PERIOD, 24001)
    rises = rising_edges(30e-12)
    v = np.maximum(trapezoids(t, rises[:12], PERIOD / 2), trapezoids(t, rises[12:13], 110e-12))
    assert quad.short_pulses(t, v, VDD / 2, 0.0) == 0


def test_pulse_before_the_start_is_not_counted():
    t = np.linspace(0, 24 * PERIOD, 24001)
    rises = rising_edges(30e-12)
    v = np.maximum(trapezoids(t, rises[:2], 40e-12), trapezoids(t, rises[2:], PERIOD / 2))
    assert quad.short_pulses(t, v, VDD / 2, 0.0) == 2
    assert quad.short_pulses(t, v, VDD / 2, rises[2] - 10e-12) == 0


def test_held_output_fails():
    t = np.linspace(0, 24 * PERIOD, 2401)
    with pytest.raises(MeasureError):
        quad.short_pulses(t, np.zeros_like(t), VDD / 2, 0.0)


def test_garbled_pulse_input_fails():
    t = np.linspace(0, 24 * PERIOD, 2401)
    v = trapezoids(t, rising_edges(30e-12), PERIOD / 2)
    v[100] = np.nan
    with pytest.raises(MeasureError):
        quad.short_pulses(t, v, VDD / 2, 0.0)
    with pytest.raises(MeasureError):
        quad.short_pulses(t[::-1], v, VDD / 2, 0.0)
    with pytest.raises(MeasureError):
        quad.short_pulses(t, v[:-1], VDD / 2, 0.0)
    with pytest.raises(MeasureError):
        quad.short_pulses(t, v, VDD / 2, 2 * t[-1])


# clk_en retiming


def gated_clock(t, windows, delay=30e-12):
    """a 4 GHz clock running only inside each (start, stop) window"""
    rises = [rise for rise in rising_edges(delay, int(t[-1] / PERIOD) + 1) if any(start <= rise < stop for start, stop in windows)]
    return trapezoids(t, rises, PERIOD / 2)


def test_trains_of_a_clock_gated_twice():
    t = np.linspace(0, 10e-9, 40001)
    v = gated_clock(t, [(2e-9, 4e-9), (6e-9, 8e-9)])
    trains = quad.pulse_trains(t, v, VDD / 2, 2 * PERIOD)
    assert len(trains) == 2
    assert trains[0][0] == pytest.approx(2.03e-9, abs=1e-12) and trains[0][1] == pytest.approx(3.905e-9, abs=1e-12)
    assert trains[1][0] == pytest.approx(6.03e-9, abs=1e-12) and trains[1][1] == pytest.approx(7.905e-9, abs=1e-12)


def test_a_train_still_running_ends_at_infinity():
    # the run ends while the last pulse is high
    t = np.linspace(0, 9.85e-9, 39401)
    trains = quad.pulse_trains(t, gated_clock(t, [(2e-9, 20e-9)]), VDD / 2, 2 * PERIOD)
    assert len(trains) == 1 and trains[0][1] == np.inf


def test_trains_refuse_a_garbled_run():
    t = np.linspace(0, 10e-9, 40001)
    v = gated_clock(t, [(2e-9, 4e-9)])
    with pytest.raises(MeasureError):
        quad.pulse_trains(t, v, VDD / 2, 0.0)
    with pytest.raises(MeasureError):
        quad.pulse_trains(t, v[:-1], VDD / 2, 2 * PERIOD)


def test_every_edge_taking_effect_misses_nothing():
    trains = [(2.5e-9, 4.6e-9), (6.7e-9, 8.5e-9)]
    assert quad.missed_enable_edges(trains, [2e-9, 6e-9], [4e-9, 8e-9], 1e-9) == 0
    assert quad.missed_enable_edges(trains + [(10.4e-9, np.inf)], [2e-9, 6e-9, 10e-9], [4e-9, 8e-9], 1e-9) == 0


def test_a_lost_edge_is_counted():
    # the second rise never opens the gate
    assert quad.missed_enable_edges([(2.5e-9, 4.6e-9)], [2e-9, 6e-9], [4e-9, 8e-9], 1e-9) == 1
    # the first fall never shuts it, so one train runs over both windows
    assert quad.missed_enable_edges([(2.5e-9, 8.5e-9)], [2e-9, 6e-9], [4e-9, 8e-9], 1e-9) >= 2
    # a train later than the latency after its rise
    assert quad.missed_enable_edges([(3.5e-9, 4.6e-9)], [2e-9], [4e-9], 1e-9) == 1


def test_a_train_while_clk_en_is_low_is_counted():
    trains = [(0.5e-9, 1e-9), (2.5e-9, 4.6e-9)]
    assert quad.missed_enable_edges(trains, [2e-9], [4e-9], 1e-9) >= 1


def test_enable_edges_refuse_swapped_or_garbled_switches():
    with pytest.raises(MeasureError):
        quad.missed_enable_edges([], [4e-9], [2e-9], 1e-9)
    with pytest.raises(MeasureError):
        quad.missed_enable_edges([], [2e-9], [4e-9, 8e-9], 1e-9)
    with pytest.raises(MeasureError):
        quad.missed_enable_edges([], [2e-9], [4e-9], 0.0)


def test_switches_alternate_and_meet_eight_phases_each_way():
    rises, falls, source = quad.enable_switches(VDD)
    assert rises.size == falls.size == 8 and np.all(rises < falls)
    phases = np.sort(np.mod(rises, PERIOD) / PERIOD)
    assert np.diff(phases) == pytest.approx(np.full(7, 1 / 8), abs=1e-6)
    values = [float(word) for word in source.removeprefix("pwl(").removesuffix(")").split()]
    times, levels = values[0::2], values[1::2]
    assert times[0] == 0 and np.all(np.diff(times) > 0)
    assert levels[:3] == [0, 0, VDD] and levels[-2:] == [VDD, 0] and len(levels) == 33


def test_enable_figures_of_a_clean_gate_and_of_a_runt():
    t = np.linspace(0, 12e-9, 48001)
    rises, falls = np.array([3e-9, 7e-9]), np.array([5e-9, 9e-9])
    v = gated_clock(t, [(3.6e-9, 5.6e-9), (7.6e-9, 9.6e-9)])
    assert quad.enable_figures(t, v, VDD / 2, rises, falls) == (0, 0, 0)
    cut = np.maximum(v, trapezoids(t, [1e-9], 60e-12))
    assert quad.enable_figures(t, cut, VDD / 2, rises, falls)[0] == 1
    assert quad.enable_figures(t, cut, VDD / 2, rises, falls)[2] == 1


def off_table(levels, current):
    t = np.linspace(0, 2e-9, 201)
    table = {"time": t, "i(vbuffers)": np.full_like(t, -current)}
    for output, level in zip(quad.OUTPUTS, levels):
        table[f"v({output})"] = np.full_like(t, level)
    return table


def test_off_figures_read_the_farthest_output_from_a_rail():
    level, current = quad.off_figures(off_table([0.0, 0.02, 0.0, 1.79, 0.001], 0.4e-6), VDD)
    assert level == pytest.approx(100 * 0.02 / VDD)
    assert current == pytest.approx(0.4e-6)
    level, _ = quad.off_figures(off_table([0.0, 0.0, 0.9, 0.0, 0.0], 0.0), VDD)
    assert level == pytest.approx(50.0)


def test_off_figures_refuse_a_missing_output_or_supply():
    table = off_table([0.0] * 5, 0.0)
    del table["v(div2)"]
    with pytest.raises(KeyError):
        quad.off_figures(table, VDD)
    with pytest.raises(MeasureError):
        quad.off_figures(off_table([0.0] * 5, 0.0), 0.0)


def deck_corner(monkeypatch, tmp_path):
    monkeypatch.setattr(oscillator.spice, "includes", lambda *paths: "* includes")
    monkeypatch.setattr(oscillator.spice, "standard_cells", lambda: "* cells")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt qorder i_p i_n q_p q_n order vb_tap vdd vss\n.ends\n")
    return {"vdd": 1.8, "netlist": netlist}


def test_enable_deck_switches_clk_en_and_runs_to_the_last_edge(monkeypatch, tmp_path):
    text = quad.enable_deck(deck_corner(monkeypatch, tmp_path), 4, 0.92, "enable")
    source = next(line for line in text.splitlines() if line.startswith("vclock_enable "))
    assert source.startswith("vclock_enable clk_en 0 pwl(0 0 ")
    words = next(line for line in text.splitlines() if line.startswith("tran ")).split()
    step, stop, largest = (spice.number(words[k]) for k in (1, 2, 4))
    assert step == pytest.approx(1 / (80 * 4.0e9), rel=1e-3) and largest < step
    assert next(line for line in text.splitlines() if line.startswith("ven_buffers ")).startswith("ven_buffers en_buffers 0 pwl(0 0 ")
    buffers = [line for line in text.splitlines() if line.split()[:1] and line.split()[0] in oscillator.BUFFERS]
    assert len(buffers) == 5 and all(line.split()[-5] == "en_buffers" for line in buffers)
    assert stop > quad.ENABLE_FIRST + 15 * quad.ENABLE_SPACING + 1e-9
    assert "wrdata enable.txt" in text and "v(clk270)" in text


def test_off_deck_stops_the_oscillator_and_the_buffers_alone(monkeypatch, tmp_path):
    text = quad.off_deck(deck_corner(monkeypatch, tmp_path), 4, 0.92, "off")
    lines = text.splitlines()
    assert "ven_vco en_vco 0 0" in lines and "vbuffers vdd_buffers 0 1.8" in lines
    assert "venable en 0 1.8" in lines
    assert any(line.startswith("xqvco ") and " en_vco preset " in line for line in lines)
    buffers = [line for line in lines if line.split()[:1] and line.split()[0] in oscillator.BUFFERS]
    assert len(buffers) == 5 and all(" en_vco " in line and line.endswith("vdd_buffers vss cml2cmos") for line in buffers)
    assert not any(line.startswith((".ic ", "ikick ")) for line in lines)
    assert "i(vbuffers)" in text and "v(div2)" in text
