import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from dasla_meas import DataError, crossing_phase, crossings, jitter_pp, swing_pp  # noqa: E402

UI = 400e-12
ORIGIN = 20e-9


# SWING

def test_swing_of_a_sine():
    time = np.linspace(0, 10e-9, 20001)
    values = 0.2 * np.sin(2 * np.pi * 1.25e9 * time)
    assert swing_pp(time, values, 2e-9, 10e-9) == pytest.approx(0.4, rel=0.01)


def test_swing_of_an_offset_square_both_ways():
    time = np.linspace(0, 8e-9, 8001)
    square = np.where(np.sin(2 * np.pi * 0.5e9 * time) >= 0, 1.0, -1.0)
    assert swing_pp(time, 0.05 + 0.15 * square, 1e-9, 7e-9) == pytest.approx(0.30, rel=1e-9)
    assert swing_pp(time, np.where(square > 0, 0.35, -0.05), 1e-9, 7e-9) == pytest.approx(0.40, rel=1e-9)
    assert swing_pp(time, np.where(square > 0, 0.05, -0.35), 1e-9, 7e-9) == pytest.approx(0.40, rel=1e-9)


def test_swing_counts_only_the_window():
    time = np.linspace(0, 4e-9, 4001)
    values = np.where(time < 1e-9, 1.0, 0.1 * np.sin(2 * np.pi * 1e9 * time))
    assert swing_pp(time, values, 2e-9, 4e-9) == pytest.approx(0.2, rel=0.01)


def test_window_beyond_the_data():
    time = np.linspace(0, 4e-9, 401)
    with pytest.raises(DataError, match="data covers"):
        swing_pp(time, np.zeros_like(time), 1e-9, 5e-9)


# CROSSINGS

def test_crossings_interpolate_both_directions():
    time = np.array([0.0, 1.0, 5.0, 6.0, 7.0]) * 1e-12
    values = np.array([-1.0, 1.0, -3.0, 0.0, 2.0])
    assert np.allclose(crossings(time, values, 0, 7e-12), [0.5e-12, 2e-12, 6e-12], rtol=0, atol=1e-18)


def test_crossings_of_a_sine():
    time = np.linspace(0, 3e-9, 30001)
    values = np.sin(2 * np.pi * 1e9 * (time - 0.1e-9))
    assert np.allclose(crossings(time, values, 0.05e-9, 2.9e-9), 0.1e-9 + 0.5e-9 * np.arange(6), rtol=0, atol=1e-15)


# JITTER

def grid_crossings(offsets, skew=37e-12):
    return ORIGIN + skew + UI * np.arange(len(offsets)) + np.asarray(offsets)


def test_jitter_of_known_offsets():
    assert jitter_pp(grid_crossings([0, 5e-12, -5e-12, 10e-12]), ORIGIN, UI) == pytest.approx(15e-12, abs=1e-16)


@pytest.mark.parametrize("offsets", [[-3e-12, 0, 0, 9e-12], [-9e-12, 0, 0, 3e-12], [9e-12, 0, 0, -3e-12]])
def test_jitter_takes_the_extremes_in_either_order(offsets):
    assert jitter_pp(grid_crossings(offsets), ORIGIN, UI) == pytest.approx(12e-12, abs=1e-16)
    assert jitter_pp(grid_crossings(offsets)[::-1], ORIGIN, UI) == pytest.approx(12e-12, abs=1e-16)


def test_jitter_across_the_ui_boundary():
    times = grid_crossings([-3e-12, 4e-12, -1e-12, 2e-12], skew=0.0)
    assert jitter_pp(times, ORIGIN, UI) == pytest.approx(7e-12, abs=1e-16)
    assert crossing_phase(times, ORIGIN, UI) == pytest.approx(0.5e-12, abs=0.1e-12)


def test_jitter_ignores_a_common_delay():
    offsets = [0, 5e-12, -5e-12, 10e-12]
    for skew in (0.0, 123e-12, 399e-12, 3 * UI + 11e-12):
        assert jitter_pp(grid_crossings(offsets, skew), ORIGIN, UI) == pytest.approx(15e-12, abs=1e-16)


def test_jitter_from_a_waveform():
    time = np.arange(0, 4e-9, 1e-12) + ORIGIN
    edges = ORIGIN + UI * np.arange(1, 9) + np.tile([8e-12, -4e-12], 4)
    values = np.interp(time, np.repeat(edges, 2) + np.tile([-25e-12, 25e-12], 8), np.tile([-0.2, 0.2, 0.2, -0.2], 4))
    found = crossings(time, values, ORIGIN, ORIGIN + 3.9e-9)
    assert found.size == 8
    assert jitter_pp(found, ORIGIN, UI) == pytest.approx(12e-12, abs=0.01e-12)


def test_jitter_needs_crossings():
    with pytest.raises(DataError, match="zero crossing"):
        jitter_pp(np.array([ORIGIN]), ORIGIN, UI)
