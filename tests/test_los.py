import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "python"))

from dasla_meas import DataError  # noqa: E402
from los import UI, bisect, drive_points, first_crossing, mid_bit  # noqa: E402


def levels_at(points, times):
    t = np.array([time for time, _ in points])
    v = np.array([level for _, level in points])
    return np.interp(times, t, v)


def test_drive_follows_the_schedule_and_the_bits():
    bits = [1, 0, 0, 1, 1, 0, 1, 0] * 8
    change = mid_bit(20 * UI)
    points = drive_points(bits, [(0, 0.02), (change, 0.08)])
    early = levels_at(points, [UI + (k + 0.5) * UI for k in range(4)])
    assert early == pytest.approx([0.01, -0.01, -0.01, 0.01])
    late = levels_at(points, [UI + (k + 0.5) * UI for k in range(24, 28)])
    assert late == pytest.approx([0.04, -0.04, -0.04, 0.04])


def test_drive_rejects_a_change_on_a_bit_edge_and_falling_times():
    bits = [1, 0] * 20
    with pytest.raises(ValueError):
        drive_points(bits, [(0, 0.01), (10 * UI, 0.02)])
    with pytest.raises(ValueError):
        drive_points(bits, [(0, 0.01), (mid_bit(12 * UI), 0.02), (mid_bit(8 * UI), 0.03)])


def test_bisect_finds_a_known_level_in_both_directions():
    level = 5.2e-3
    found, tried = bisect(lambda amplitude: amplitude >= level, 3e-3, 8e-3, 8)
    assert len(tried) == 8
    assert abs(20 * math.log10(found / level)) < 20 * math.log10(8 / 3) / 2 ** 8
    found, _ = bisect(lambda amplitude: amplitude >= 7.7e-3, 3e-3, 8e-3, 8)
    assert found == pytest.approx(7.7e-3, rel=0.01)


def test_bisect_ends_on_an_edge_when_the_level_is_outside():
    assert bisect(lambda amplitude: False, 3e-3, 8e-3, 4)[0] == 8e-3
    assert bisect(lambda amplitude: True, 3e-3, 8e-3, 4)[0] == 3e-3


def test_first_crossing_direction_and_time():
    time = np.linspace(0, 1e-6, 1001)
    values = np.where(time < 0.3e-6, 1.8, 0.0) + np.where(time > 0.7e-6, 1.8, 0.0)
    falling = first_crossing(time, values, 0.2e-6, 0.9, rising=False)
    rising = first_crossing(time, values, 0.5e-6, 0.9, rising=True)
    assert falling == pytest.approx(0.1e-6, abs=2e-9)
    assert rising == pytest.approx(0.2e-6, abs=2e-9)
    assert first_crossing(time, values, 0.8e-6, 0.9, rising=True) is None


def test_first_crossing_needs_samples():
    with pytest.raises(DataError):
        first_crossing(np.array([0.0]), np.array([1.0]), 0.5, 0.9, rising=True)
