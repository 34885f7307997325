import numpy as np
import pytest

import measure
from measure import MeasureError


def sine(frequency, amplitude=1.0, offset=0.0, phase=0.0, stop=20e-9, steps=50):
    t = np.arange(0, stop, 1 / (frequency * steps))
    return t, offset + amplitude * np.sin(2 * np.pi * frequency * t + phase)


def square(period, high_fraction, stop, step=1e-12, delay=0.0):
    t = np.arange(0, stop, step)
    position = np.mod(t - delay, period) / period
    return t, np.where(position < high_fraction, 1.8, 0.0)


def test_rising_and_falling_crossings_of_a_sine():
    t, v = sine(1e9, offset=0.9, amplitude=0.5)
    rises = measure.crossings(t, v, 0.9, "rise")
    falls = measure.crossings(t, v, 0.9, "fall")
    assert rises[:3] == pytest.approx([1e-9, 2e-9, 3e-9], abs=1e-12)
    assert falls[:3] == pytest.approx([0.5e-9, 1.5e-9, 2.5e-9], abs=1e-12)


def test_crossings_refuse_an_unknown_edge():
    t, v = sine(1e9)
    with pytest.raises(MeasureError):
        measure.crossings(t, v, 0.0, "both")


def test_frequency_of_a_four_gigahertz_sine():
    t, v = sine(4e9, offset=1.8, amplitude=0.31)
    assert measure.frequency(t, v, 1.8, 40) == pytest.approx(4e9, rel=1e-5)
    assert measure.frequency(t, v, 1.8, 40, "fall") == pytest.approx(4e9, rel=1e-5)


def test_frequency_needs_enough_cycles():
    t, v = sine(1e9, stop=3e-9)
    with pytest.raises(MeasureError):
        measure.frequency(t, v, 0.0, 10)


def test_periods_of_a_sine():
    t, v = sine(2e9)
    periods = measure.periods(t, v, 0.0)
    assert periods.size >= 38
    assert periods == pytest.approx(np.full(periods.size, 0.5e-9), abs=1e-13)


def test_amplitude_after_start():
    t, v = sine(4e9, amplitude=0.31, offset=1.8, steps=400)
    v = np.where(t < 5e-9, 1.8 + 2 * (v - 1.8), v)
    assert measure.amplitude(t, v, 5e-9) == pytest.approx(0.31, rel=1e-3)
    assert measure.amplitude(t, v, 0.0) == pytest.approx(0.62, rel=1e-3)


def test_duty_of_unequal_squares():
    t, v = square(1e-9, 0.3, 20e-9)
    assert measure.duty(t, v, 0.9, 10) == pytest.approx(0.3, abs=0.002)
    t, v = square(1e-9, 0.7, 20e-9)
    assert measure.duty(t, v, 0.9, 10) == pytest.approx(0.7, abs=0.002)


def test_delay_keeps_its_sign():
    reference = np.arange(10) * 8e-9
    assert measure.delay(reference, reference + 100e-12) == pytest.approx(np.full(10, 100e-12))
    assert measure.delay(reference, reference - 100e-12) == pytest.approx(np.full(10, -100e-12))


def test_delay_needs_edges():
    with pytest.raises(MeasureError):
        measure.delay([], [1.0])


def test_average_of_a_ramp_and_a_constant():
    t = np.linspace(0, 1e-6, 1001)
    assert measure.average(t, np.full_like(t, 17e-3), 0, 1e-6) == pytest.approx(17e-3)
    assert measure.average(t, t * 1e6, 0.25e-6, 0.75e-6) == pytest.approx(0.5)


def test_average_window_must_lie_inside():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        measure.average(t, t, 0, 2e-6)


def test_phase_of_a_lagging_and_a_leading_signal():
    t, a = sine(4e9, steps=200)
    _, lagging = sine(4e9, phase=-np.pi / 2, steps=200)
    _, leading = sine(4e9, phase=np.pi / 2, steps=200)
    assert measure.phase_deg(t, a, lagging, 0.0, 40) == pytest.approx(90.0, abs=0.1)
    assert measure.phase_deg(t, a, leading, 0.0, 40) == pytest.approx(270.0, abs=0.1)


def test_lock_error_picks_the_largest_magnitude_in_either_order():
    assert measure.lock_error([0, 0, -80e-12, 50e-12], cycles=2) == pytest.approx(80e-12)
    assert measure.lock_error([0, 0, 50e-12, -80e-12], cycles=2) == pytest.approx(80e-12)
    assert measure.lock_error([900e-12, 10e-12, 20e-12], cycles=2) == pytest.approx(20e-12)


def test_lock_error_needs_its_cycles():
    with pytest.raises(MeasureError):
        measure.lock_error([1e-12] * 5, cycles=16)


def test_phase_errors_are_fb_minus_ref():
    reference = np.arange(20) * 8e-9
    assert measure.phase_errors(reference, reference + 30e-12)[5] == pytest.approx(30e-12)
    assert measure.phase_errors(reference + 30e-12, reference)[5] == pytest.approx(-30e-12)


def test_ratio_error_of_right_and_wrong_counts():
    oscillator = np.arange(0, 2000) * 0.25e-9
    right = np.arange(0, 15) * 8e-9
    wrong = np.arange(0, 15) * 33 * 0.25e-9
    assert measure.ratio_error_ppm(oscillator, right, 32, 8) == pytest.approx(0.0, abs=1.0)
    assert measure.ratio_error_ppm(oscillator, wrong, 32, 8) == pytest.approx(31250.0, rel=1e-6)
    half = np.arange(0, 15) * 16 * 0.25e-9
    assert measure.ratio_error_ppm(oscillator, half, 32, 8) == pytest.approx(500000.0, rel=1e-6)


def test_ratio_error_needs_spanning_edges():
    with pytest.raises(MeasureError):
        measure.ratio_error_ppm(np.arange(10) * 1e-9, np.arange(20) * 8e-9, 32, 8)


def test_correction_sign_in_both_directions():
    errors = np.array([200e-12, -150e-12, 1e-12])
    assert measure.correction_sign(errors, np.array([1e-15, -2e-15, -5e-15])) == 1
    assert measure.correction_sign(errors, np.array([-1e-15, 2e-15, 0.0])) == -1
    assert measure.correction_sign(errors, np.array([1e-15, 2e-15, 0.0])) == -1
    assert measure.correction_sign(-errors, np.array([1e-15, -2e-15, 0.0]), gain_sign=-1) == 1
    assert measure.correction_sign([1e-13], [1e-15]) == 0


def test_correction_sign_refuses_unequal_inputs():
    with pytest.raises(MeasureError):
        measure.correction_sign([1e-10, 2e-10], [1e-15])


def test_charges_around_reference_edges():
    t = np.linspace(0, 40e-9, 40001)
    reference = np.array([0, 8, 16, 24, 32]) * 1e-9 + 4e-9
    current = np.zeros_like(t)
    current[(t >= 11.9e-9) & (t < 12.1e-9)] = 250e-6
    current[(t >= 19.0e-9) & (t < 20.0e-9)] = -250e-6
    charges = measure.charges_around(t, current, reference)
    assert charges == pytest.approx([50e-15, -250e-15, 0.0], abs=1e-15)


def write(path, text):
    path.write_text(text)
    return path


def test_read_table(tmp_path):
    path = write(tmp_path / "a.txt", " time v(out)\n 0 1.0\n 1e-9 1.5\n 2e-9 1.7\n")
    table = measure.read_table(path)
    assert table["time"] == pytest.approx([0, 1e-9, 2e-9])
    assert table["v(out)"] == pytest.approx([1.0, 1.5, 1.7])


@pytest.mark.parametrize(
    "text",
    [
        " time v(out)\n 0 1.0\n 1e-9 garbage\n 2e-9 1.7\n",
        " time v(out)\n 0 1.0\n 1e-9 nan\n 2e-9 1.7\n",
        " time v(out)\n 0 1.0\n 1e-9\n 2e-9 1.7\n",
        " time v(out)\n 0 1.0\n",
        " time v(out)\n 0 1.0\n 0 1.1\n 0 1.2\n",
        " time v(out)\n 0 1.0\n 2e-9 1.1\n 1e-9 1.2\n",
    ],
)
def test_read_table_refuses_garbled_files(tmp_path, text):
    with pytest.raises(MeasureError):
        measure.read_table(write(tmp_path / "bad.txt", text))


def test_read_table_keeps_the_later_of_a_repeated_time(tmp_path):
    path = write(tmp_path / "a.txt", " time v(out)\n 0 1.0\n 1e-9 1.5\n 1e-9 1.6\n 2e-9 1.7\n")
    table = measure.read_table(path)
    assert table["time"] == pytest.approx([0, 1e-9, 2e-9])
    assert table["v(out)"] == pytest.approx([1.0, 1.6, 1.7])


def test_read_table_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "none.txt")


def test_farthest_in_either_order():
    assert measure.farthest([89.0, 95.0], 90.0) == 95.0
    assert measure.farthest([95.0, 89.0], 90.0) == 95.0
    assert measure.farthest([92.0, 270.0], 90.0, period=360.0) == 270.0
    assert measure.farthest([270.0, 92.0], 90.0, period=360.0) == 270.0
    assert measure.farthest([359.0, 100.0], 90.0, period=360.0) == 359.0


def test_farthest_refuses_nothing_and_nan():
    with pytest.raises(MeasureError):
        measure.farthest([], 90.0)
    with pytest.raises(MeasureError):
        measure.farthest([float("nan"), 90.0], 90.0)
