import numpy as np
import pytest

import filter_start
import measure
import spice
from measure import MeasureError

VDD = 1.8
FREQUENCY = 4.0e9
NODES = [f"v({node})" for node in filter_start.FILTERED]


def tanks(t, phase, lag_deg=90.0):
    i_diff = 0.4 * np.sin(phase)
    q_diff = 0.4 * np.sin(phase - np.radians(lag_deg))
    return {
        "time": t,
        "v(i_p)": VDD + i_diff / 2,
        "v(i_n)": VDD - i_diff / 2,
        "v(q_p)": VDD + q_diff / 2,
        "v(q_n)": VDD - q_diff / 2,
    }


def chirp(stop, start_frequency, end_frequency, points=40):
    """tanks whose frequency moves linearly, with the phase integrated exactly"""
    t = np.arange(0, stop, 1 / (points * max(start_frequency, end_frequency)))
    slope = (end_frequency - start_frequency) / stop
    return t, 2 * np.pi * (start_frequency * t + 0.5 * slope * t**2)


# window frequency


def test_window_frequency_of_a_steady_tank():
    t, phase = chirp(40e-9, FREQUENCY, FREQUENCY)
    edges = filter_start.tank_edges(measure.Table(tanks(t, phase)))
    assert filter_start.window_frequency(edges, 5.13e-9, 35.37e-9) == pytest.approx(FREQUENCY, rel=1e-5)


def test_window_frequency_is_the_mean_of_a_falling_frequency():
    # 4.2 to 3.8 GHz over 40 ns: the mean over 10 to 30 ns is 4.0 GHz, the first half's 4.05
    t, phase = chirp(40e-9, 4.2e9, 3.8e9)
    edges = filter_start.tank_edges(measure.Table(tanks(t, phase)))
    assert filter_start.window_frequency(edges, 10e-9, 30e-9) == pytest.approx(4.0e9, rel=1e-4)
    assert filter_start.window_frequency(edges, 10e-9, 20e-9) == pytest.approx(4.05e9, rel=1e-4)


def test_window_frequency_refuses_a_window_outside_the_edges_or_reversed():
    t, phase = chirp(20e-9, FREQUENCY, FREQUENCY)
    edges = filter_start.tank_edges(measure.Table(tanks(t, phase)))
    with pytest.raises(MeasureError):
        filter_start.window_frequency(edges, 5e-9, 25e-9)
    with pytest.raises(MeasureError):
        filter_start.window_frequency(edges, 15e-9, 5e-9)
    with pytest.raises(MeasureError):
        filter_start.window_frequency(edges[:1], 5e-9, 15e-9)


def test_frequency_trace_follows_a_falling_frequency():
    t, phase = chirp(40e-9, 4.2e9, 3.8e9)
    middles, frequencies = filter_start.frequency_trace(filter_start.tank_edges(measure.Table(tanks(t, phase))), cycles=16)
    expected = 4.2e9 - 0.4e9 * middles / 40e-9
    assert np.allclose(frequencies, expected, rtol=2e-4)
    assert np.all(np.diff(frequencies) < 0)
    with pytest.raises(MeasureError):
        filter_start.frequency_trace(np.arange(10) * 0.25e-9, cycles=16)


# bias distance


def test_bias_distance_is_signed_below_and_above_the_final_value():
    t = np.linspace(0, 10e-9, 1001)
    rising = 0.5 + 0.1 * t / 10e-9
    # mean over 4 to 6 ns is 0.55 V
    assert filter_start.bias_distance(t, rising, 0.6, 4e-9, span=2e-9) == pytest.approx(-0.05, abs=1e-9)
    assert filter_start.bias_distance(t, rising, 0.5, 4e-9, span=2e-9) == pytest.approx(0.05, abs=1e-9)
    with pytest.raises(MeasureError):
        filter_start.bias_distance(t, rising, 0.6, 9e-9, span=2e-9)


# order


def test_check_order_takes_the_specified_order_and_refuses_the_reverse():
    t, phase = chirp(10e-9, FREQUENCY, FREQUENCY)
    assert filter_start.check_order(measure.Table(tanks(t, phase)), 0.0, 10e-9) == pytest.approx(90.0, abs=0.5)
    with pytest.raises(MeasureError):
        filter_start.check_order(measure.Table(tanks(t, phase, lag_deg=270.0)), 0.0, 10e-9)


# whole figures


def runs(start_from, start_to, settled, sequenced_bias, final_bias, drift=0.0):
    """a start run from start_from to start_to Hz across the window and a steady settled run"""
    stop = filter_start.WINDOW_STOP + filter_start.AFTER_WINDOW
    t = np.arange(filter_start.WINDOW_START - 20e-9, stop, 1 / (20 * max(start_from, start_to)))
    slope = (start_to - start_from) / (stop - t[0])
    phase = 2 * np.pi * (start_from * (t - t[0]) + 0.5 * slope * (t - t[0]) ** 2)
    start = tanks(t, phase)
    for node, level in zip(NODES, sequenced_bias):
        start[node] = np.full(t.size, level)

    t_settled = np.arange(0, 30e-9, 1 / (20 * settled))
    steady = tanks(t_settled, 2 * np.pi * settled * t_settled)
    for node, level in zip(NODES, final_bias):
        steady[node] = level + drift * t_settled / t_settled[-1]
    return measure.Table(start), measure.Table(steady)


def test_figures_of_a_start_that_comes_down_to_the_settled_frequency():
    # the mean of a straight fall from 4.10 to 4.00 GHz over the window is close to 4.05 GHz
    start, steady = runs(4.10e9, 4.00e9, 4.00e9, [0.78, 0.30, 0.40, 0.70], [0.79, 0.60, 1.00, 1.50], drift=-0.01)
    result = filter_start.figures(start, steady)
    assert result["difference"] == pytest.approx(50e6, rel=0.02)
    assert result["first_count_frequency"] > result["settled_frequency"]
    assert result["xqvco.var_bias2"] == pytest.approx(-0.80, abs=1e-6)
    assert result["xqvco.tail_gate"] == pytest.approx(-0.01, abs=1e-6)
    assert result["settled_drift"] == pytest.approx(-0.01, abs=1e-3)


def test_figures_of_a_slow_start_are_negative():
    start, steady = runs(3.90e9, 3.90e9, 4.00e9, [0.80, 0.60, 1.00, 1.60], [0.79, 0.60, 1.00, 1.50])
    result = filter_start.figures(start, steady)
    assert result["difference"] == pytest.approx(-100e6, rel=0.01)
    assert result["xqvco.var_bias2"] == pytest.approx(0.10, abs=1e-6)


def test_figures_refuse_a_missing_node_or_a_moving_settled_run():
    start, steady = runs(4.0e9, 4.0e9, 4.0e9, [0.8] * 4, [0.8] * 4)
    del start["v(xqvco.var_bias1)"]
    with pytest.raises(MeasureError):
        filter_start.figures(start, steady)

    start, _ = runs(4.0e9, 4.0e9, 4.0e9, [0.8] * 4, [0.8] * 4)
    t, phase = chirp(30e-9, 3.9e9, 4.1e9)
    moving = tanks(t, phase)
    for node in NODES:
        moving[node] = np.full(t.size, 0.8)
    with pytest.raises(MeasureError):
        filter_start.figures(start, measure.Table(moving))


def test_a_garbled_table_is_refused(tmp_path):
    path = tmp_path / "start.txt"
    path.write_text("time v(i_p) v(i_n)\n0 1.8 1.8\n1e-12 1.8 x\n2e-12 1.8 1.8\n")
    with pytest.raises(MeasureError):
        measure.read_table(path)


# times and deck


def test_the_first_count_spans_the_logic_cycles_after_en_bias():
    # 63 bias, 32 start and 17 settle cycles, less 3 of the count's crossing, then 128
    assert filter_start.EN_VCO - filter_start.EN_BIAS == pytest.approx(1.008e-6)
    assert filter_start.SEARCH - filter_start.EN_BIAS == pytest.approx(1.520e-6)
    assert filter_start.WINDOW_START - filter_start.EN_BIAS == pytest.approx(1.744e-6)
    assert filter_start.WINDOW_STOP - filter_start.WINDOW_START == pytest.approx(2.048e-6)


OSCILLATOR_DECK = """* vco
xbias en ib_vco ib_cp ib_div ib_buf vmid vb_var0 vb_var1 vb_var2 vb_tap vdd_load vss bias
venable en 0 1.8
* preset low, so the bias filters are in as in acquisition and lock
vpreset preset 0 0
xqvco i_p i_n q_p q_n vctrl band0 band1 band2 vb_var0 vb_var1 vb_var2 ib_vco en preset vdd vss qvco
xbuf0 i_p i_n clk0 ib_buf vb_tap en clk_en vdd_load vss cml2cmos
xbuf180 i_n i_p clk180 ib_buf vb_tap en clk_en vdd_load vss cml2cmos
xbuf90 q_p q_n clk90 ib_buf vb_tap en clk_en vdd_load vss cml2cmos
xbuf270 q_n q_p clk270 ib_buf vb_tap en clk_en vdd_load vss cml2cmos
xbufdiv d_p d_n div2 ib_buf vb_tap en vdd_load vdd_load vss cml2cmos
xdiv i_p i_n d_p d_n ib_div vb_tap vss vdd_load vss cml_div2
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
.ic v(i_p)=1.8250 v(i_n)=1.7750 v(q_p)=1.8 v(q_n)=1.8
ikick q_n q_p pwl(0 0 1p 0.04 9p 0.04 10p 0)
.options method=trap
.control
save v(i_p)
tran 4e-12 2.2e-07 0 4e-12
wrdata wave.txt v(i_p)
.endc
.end
"""


def levels(line):
    values = [float(word) for word in line.split("(", 1)[1].rstrip(")").split()]
    return values[0::2], values[1::2]


def source(text, name):
    return next(line for line in text.splitlines() if line.split()[:1] == [name])


def test_sequenced_deck_drives_each_control_as_the_sequencer(monkeypatch):
    monkeypatch.setattr(filter_start.oscillator, "deck", lambda *arguments, **options: OSCILLATOR_DECK)
    text = filter_start.deck({"vdd": VDD}, True, 1e-6)
    assert "ib_vco en_vco preset vdd vss qvco" in text
    assert text.count("vb_tap en_vco clk_en vdd_load vss cml2cmos") == 4
    assert "vb_tap en_vco vdd_load vdd_load vss cml2cmos" in text
    assert "vb_tap rst_div vdd_load vss cml_div2" in text
    assert "vpreset preset 0 1.8" in text
    assert ".ic " not in text and "ikick q_n q_p pwl(0 0 1p" not in text
    checks = {
        "venable": (filter_start.EN_BIAS, 0.0, VDD),
        "ven_vco": (filter_start.EN_VCO, 0.0, VDD),
        "vrst_div": (filter_start.SEARCH, VDD, 0.0),
        "vband2": (filter_start.SEARCH, 0.0, VDD),
    }
    for name, (time, before, after) in checks.items():
        times, values = levels(source(text, name))
        assert np.interp(time - 1e-9, times, values) == before
        assert np.interp(time + 1e-9, times, values) == after
    kick_i, kick_q = source(text, "ikick_i"), source(text, "ikick_q")
    assert kick_i.split()[1:3] == ["i_n", "i_p"] and kick_q.split()[1:3] == ["q_n", "q_p"]
    assert levels(kick_q)[0][1] - levels(kick_i)[0][1] == pytest.approx(filter_start.QUARTER)
    assert levels(kick_i)[0][1] > filter_start.EN_VCO


def test_settled_deck_holds_every_control_at_its_search_level(monkeypatch):
    monkeypatch.setattr(filter_start.oscillator, "deck", lambda *arguments, **options: OSCILLATOR_DECK)
    text = filter_start.deck({"vdd": VDD}, False, 60e-9)
    for line in ("venable en 0 1.8", "ven_vco en_vco 0 1.8", "vrst_div rst_div 0 0", "vband2 band2 0 1.8", "vpreset preset 0 1.8"):
        assert line in text
    assert ".ic v(i_p)" in text and "ikick q_n q_p" in text and ".nodeset" in text


def test_deck_refuses_an_oscillator_deck_of_another_form(monkeypatch):
    for old, new in (("xdiv i_p i_n d_p d_n ib_div vb_tap vss", "xdiv i_p i_n d_p d_n ib_div vb_tap"), ("vband2 band2 0 0\n", ""), (" en preset vdd", " preset vdd")):
        monkeypatch.setattr(filter_start.oscillator, "deck", lambda *arguments, **options: OSCILLATOR_DECK.replace(old, new))
        with pytest.raises(spice.SimulationError):
            filter_start.deck({"vdd": VDD}, True, 1e-6)
