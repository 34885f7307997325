import numpy as np
import pytest

import behavioural_loop
import measure


def run(tmp_path, name, **options):
    import spice

    spice.run(tmp_path, name, behavioural_loop.deck(name, **options))
    return behavioural_loop.phase_errors(tmp_path, name)


def test_the_behavioural_loop_locks_from_a_nanosecond(tmp_path):
    errors = run(tmp_path, "locks")
    assert errors[0] == pytest.approx(1e-9, abs=30e-12)
    assert measure.lock_error(errors, 16) < 10e-12
    assert np.all(np.abs(errors[:8]) > 300e-12)


def test_an_inverted_gain_never_locks(tmp_path):
    errors = run(tmp_path, "inverted", kvco=-460e6, stop=1e-6)
    assert measure.lock_error(errors, 16) > 100e-12


def test_a_halved_pump_settles_more_slowly(tmp_path):
    full = run(tmp_path, "full", stop=0.6e-6)
    half = run(tmp_path, "half", stop=0.6e-6, icp=100e-6)
    assert np.max(np.abs(half[-16:])) > 2 * np.max(np.abs(full[-16:]))
