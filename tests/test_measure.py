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


def test_correction_sign_counts_from_the_lock_point():
    # lock point 12.6 ps early; the loop pushes up at 8 ps early and down at 20 ps early
    errors = np.array([-8e-12, -20e-12, 40e-12])
    charges = np.array([1.4e-15, -2.5e-15, 9e-15])
    assert measure.correction_sign(errors, charges) == -1
    assert measure.correction_sign(errors, charges, centre=-12.6e-12) == 1
    charges[1] = 2.5e-15
    assert measure.correction_sign(errors, charges, centre=-12.6e-12) == -1
    assert measure.correction_sign([-2e-12], [-1e-15], centre=-12.6e-12) == -1
    assert measure.correction_sign([-10e-12], [1e-15], centre=-12.6e-12) == 0


def test_correction_sign_refuses_a_missing_centre():
    with pytest.raises(MeasureError):
        measure.correction_sign([1e-10], [1e-15], centre=float("nan"))


def test_charge_zero_of_a_clean_split_in_either_order():
    errors = np.array([-62e-12, -40e-12, -20e-12, -5e-12, 20e-12, 37e-12])
    charges = 0.35e-3 * (errors + 12.6e-12)
    assert measure.charge_zero(errors, charges) == pytest.approx(-12.6e-12, abs=1e-15)
    assert measure.charge_zero(errors[::-1], charges[::-1]) == pytest.approx(-12.6e-12, abs=1e-15)
    # a gain of half or twice keeps the zero, an offset of the charge moves it
    assert measure.charge_zero(errors, 2 * charges) == pytest.approx(-12.6e-12, abs=1e-15)
    assert measure.charge_zero(errors, charges + 3.5e-15) == pytest.approx(-22.6e-12, abs=1e-15)


def test_charge_zero_fits_through_overlapping_cycles():
    errors = np.array([-50e-12, -30e-12, -14e-12, -11e-12, -8e-12, 10e-12, 30e-12])
    charges = 0.3e-3 * (errors + 12e-12)
    charges[2], charges[3] = 0.2e-15, -0.2e-15
    assert measure.charge_zero(errors, charges) == pytest.approx(-12e-12, abs=1.5e-12)


def test_charge_zero_refuses_a_wrong_slope_one_sign_and_bad_input():
    errors = np.array([-40e-12, -20e-12, 10e-12, 30e-12])
    with pytest.raises(MeasureError):
        measure.charge_zero(errors, -0.3e-3 * errors)
    with pytest.raises(MeasureError):
        measure.charge_zero(errors, np.full(4, 1e-15))
    with pytest.raises(MeasureError):
        measure.charge_zero(errors[:3], 0.3e-3 * errors)
    with pytest.raises(MeasureError):
        measure.charge_zero(errors, np.array([-1e-15, np.nan, 1e-15, 2e-15]))


def test_relative_difference_above_a_floor_in_either_order():
    reference = np.array([1000e-12, -100e-12, 20e-12, 4e-12])
    compared = np.array([1010e-12, -80e-12, 19e-12, 40e-12])
    assert measure.relative_difference(reference, compared, 10e-12) == pytest.approx(0.2)
    assert measure.relative_difference(reference[::-1], compared[::-1], 10e-12) == pytest.approx(0.2)
    assert measure.relative_difference(reference, compared, 1e-12) == pytest.approx(9.0)
    # the difference is taken of the reference, not of the compared value
    assert measure.relative_difference(compared[:2], reference[:2], 10e-12) == pytest.approx(0.25)


def test_relative_difference_refuses_nothing_above_the_floor_and_bad_input():
    with pytest.raises(MeasureError):
        measure.relative_difference([4e-12, -3e-12], [5e-12, 0.0], 10e-12)
    with pytest.raises(MeasureError):
        measure.relative_difference([40e-12, 30e-12], [50e-12], 10e-12)
    with pytest.raises(MeasureError):
        measure.relative_difference([40e-12, np.inf], [50e-12, 0.0], 10e-12)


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
