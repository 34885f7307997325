import numpy as np
import pytest

import buffer_spread
from measure import MeasureError

PERIOD = buffer_spread.PERIOD
VDD = 1.71


def signals(delay, stop=14e-9, step=0.5e-12, edge=20e-12):
    t = np.arange(0.0, stop, step)
    reference = np.sin(2 * np.pi * t / PERIOD)
    phase = np.mod(t - delay + PERIOD / 4, PERIOD) - PERIOD / 4
    output = np.clip((phase + edge / 2) / edge, 0, 1) - np.clip((phase - PERIOD / 2 + edge / 2) / edge, 0, 1)
    return t, reference, VDD * output


# delay reading


@pytest.mark.parametrize("delay", [40e-12, 130e-12])
def test_delay_is_read_from_the_reference_edge_before(delay):
    t, reference, output = signals(delay)
    values = buffer_spread.delays(t, reference, output, VDD / 2, 10e-9)
    assert values.size >= buffer_spread.CYCLES
    assert np.allclose(values, delay, atol=0.05e-12)


def test_delay_level_moves_the_edge_the_right_way():
    t, reference, output = signals(40e-12, edge=40e-12)
    low = np.mean(buffer_spread.delays(t, reference, output, 0.25 * VDD, 10e-9))
    high = np.mean(buffer_spread.delays(t, reference, output, 0.75 * VDD, 10e-9))
    assert high - low == pytest.approx(20e-12, abs=0.1e-12)


def test_too_few_output_edges_fail():
    t, reference, output = signals(40e-12)
    with pytest.raises(MeasureError):
        buffer_spread.delays(t, reference, output, VDD / 2, 13e-9)


def test_an_output_that_does_not_follow_the_reference_fails():
    t, reference, _ = signals(40e-12)
    output = VDD * (np.mod(t, 1.3 * PERIOD) < 0.65 * PERIOD)
    with pytest.raises(MeasureError):
        buffer_spread.delays(t, reference, output, VDD / 2, 10e-9)


# slope


def test_slope_of_a_known_edge():
    t, _, output = signals(40e-12, edge=60e-12)
    assert buffer_spread.slope(t, output, VDD / 2, 10e-9) == pytest.approx(VDD / 60e-12, rel=0.02)


def test_slope_without_an_edge_fails():
    t = np.linspace(0, 14e-9, 1000)
    with pytest.raises(MeasureError):
        buffer_spread.slope(t, np.zeros_like(t), VDD / 2, 10e-9)


# pooled sigma


def test_pooled_sigma_removes_each_group_mean():
    groups = [[1.0, 3.0], [10.0, 14.0]]
    assert buffer_spread.pooled_sigma(groups) == pytest.approx(np.sqrt(5.0))
    assert buffer_spread.pooled_sigma(groups[::-1]) == pytest.approx(np.sqrt(5.0))
    assert buffer_spread.pooled_sigma([[1.0, 3.0], [110.0, 114.0]]) == pytest.approx(np.sqrt(5.0))


def test_pooled_sigma_scales_with_the_values():
    groups = [[0.0, 1.0, 2.0], [5.0, 5.0, 8.0]]
    assert buffer_spread.pooled_sigma([[2 * v for v in g] for g in groups]) == pytest.approx(
        2 * buffer_spread.pooled_sigma(groups)
    )


@pytest.mark.parametrize("groups", [[], [[1.0]], [[1.0, np.nan]], [[1.0, 2.0], [3.0]]])
def test_pooled_sigma_of_bad_groups_fails(groups):
    with pytest.raises(MeasureError):
        buffer_spread.pooled_sigma(groups)


# header and deck


def test_supply_is_read_from_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".option seed=2\n.temp 125\n.param vdd=1.71\n")
    assert buffer_spread.header_vdd(header) == pytest.approx(1.71)


def test_header_without_supply_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".option seed=2\n.temp 125\n")
    with pytest.raises(MeasureError):
        buffer_spread.header_vdd(header)


def test_deck_holds_sixteen_loaded_buffers(tmp_path, monkeypatch):
    monkeypatch.setattr(buffer_spread.spice, "standard_cells", lambda: ".include cells.spice")
    text = buffer_spread.deck(tmp_path / "h.spice", tmp_path / "n.sp", "cml2cmos_trial", VDD)
    assert text.count(" vdd_buf 0 cml2cmos_trial\n") == 16
    assert text.count(" sky130_fd_sc_hd__clkinv_4\n") == 16
    assert "sin({vdd} 0.25 4e+09 0 0 180)" in text
