import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from dasla_meas import DataError, settle_time  # noqa: E402

TAU = 100e-9


def test_exponential_rise_settles_at_log_of_the_tolerance():
    time = np.linspace(0, 2e-6, 20001)
    values = 1 - np.exp(-time / TAU)
    assert settle_time(time, values, 1.0, 0.01) == pytest.approx(TAU * np.log(100), rel=1e-3)


def test_fall_from_above_gives_the_same_time():
    time = np.linspace(0, 2e-6, 20001)
    values = 1 + np.exp(-time / TAU)
    assert settle_time(time, values, 1.0, 0.01) == pytest.approx(TAU * np.log(100), rel=1e-3)


def test_ringing_counts_the_last_exit_from_the_band():
    time = np.linspace(0, 2e-6, 20001)
    values = 1 - np.exp(-time / TAU) * np.cos(2 * np.pi * time / (2 * TAU))
    settled = settle_time(time, values, 1.0, 0.01)
    assert np.all(np.abs(values[time > settled + 1e-9] - 1) <= 0.01)
    assert np.abs(np.interp(settled - 1e-9, time, values) - 1) > 0.0099


def test_a_waveform_that_never_settles_fails():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(DataError, match="still"):
        settle_time(time, 1 - np.exp(-time / TAU), 1.0, 1e-6)


def test_garbled_input_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(DataError):
        settle_time(time, np.ones(10), 1.0, 0.01)
    with pytest.raises(DataError):
        settle_time(time, np.full(11, np.nan), 1.0, 0.01)
    with pytest.raises(DataError):
        settle_time([], [], 1.0, 0.01)
