import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from dasla_meas import DataError, high_spans, los_figures, settles_low  # noqa: E402

VDD = 1.8
THRESHOLD = 0.9
TIME = np.arange(0.0, 2000e-9, 0.5e-9)


def logic(*changes, start=0.0):
    """A logic trace from its level at time 0 and the times at which it flips, with 100 ps edges."""
    corners, level = [(0.0, start)], start
    for moment in changes:
        corners += [(moment - 50e-12, level), (moment + 50e-12, VDD - level)]
        level = VDD - level
    corners = np.array(corners)
    return np.interp(TIME, corners[:, 0], corners[:, 1])


SHORT = logic(350e-9, 1250e-9)
DONE = logic(1450e-9)


def test_high_spans():
    spans = high_spans(TIME, SHORT, THRESHOLD)
    assert len(spans) == 1
    assert spans[0] == (pytest.approx(350e-9, abs=1e-12), pytest.approx(1250e-9, abs=1e-12))
    assert high_spans(TIME, logic(start=VDD), THRESHOLD) == [(0.0, TIME[-1])]


def test_link_figures_of_a_clean_los():
    los = logic(13e-9, 350e-9, 1772e-9, start=VDD)
    result = los_figures(TIME, los, SHORT, DONE, THRESHOLD)
    assert result.during_cal
    assert result.toggles == 0
    assert result.low_after_done == pytest.approx(322e-9, abs=1e-12)
    assert result.first_low == pytest.approx(1772e-9, abs=1e-12)


def test_toggles_after_the_first_fall_are_counted():
    los = logic(1772e-9, 1850e-9, 1870e-9, start=VDD)
    result = los_figures(TIME, los, SHORT, DONE, THRESHOLD)
    assert result.toggles == 2
    assert result.low_after_done == pytest.approx(420e-9, abs=1e-12)


def test_a_dip_during_calibration_is_found():
    los = logic(600e-9, 610e-9, 1772e-9, start=VDD)
    assert not los_figures(TIME, los, SHORT, DONE, THRESHOLD).during_cal


def test_los_high_at_the_end_is_an_error():
    with pytest.raises(DataError, match="high at the end"):
        los_figures(TIME, logic(start=VDD), SHORT, DONE, THRESHOLD)


def test_missing_calibration_is_an_error():
    los = logic(1772e-9, start=VDD)
    with pytest.raises(DataError, match="CAL_SHORT"):
        los_figures(TIME, los, logic(), DONE, THRESHOLD)
    with pytest.raises(DataError, match="CAL_DONE"):
        los_figures(TIME, los, SHORT, logic(), THRESHOLD)


def test_los_low_throughout_counts_nothing():
    assert settles_low(TIME, logic(), 100e-9, THRESHOLD) == (0.0, 0, 100e-9)
