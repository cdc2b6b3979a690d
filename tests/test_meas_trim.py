import sys
from fractions import Fraction
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from dasla_meas import DataError, code_value, logic_level, search_codes  # noqa: E402


def test_nearest_code():
    assert search_codes(0) == {32}
    assert search_codes(Fraction("9.2")) == {41}
    assert search_codes(Fraction("-9.2")) == {23}
    assert search_codes(4) == {36}


def test_half_lsb_shift():
    assert search_codes(Fraction("0.4")) == {32}
    assert search_codes(Fraction("0.6")) == {33}
    assert search_codes(Fraction("-0.4")) == {32}
    assert search_codes(Fraction("-0.6")) == {31}


def test_exact_boundary_takes_both_codes():
    assert search_codes(Fraction("9.5")) == {41, 42}
    assert search_codes(Fraction("9.48")) == {41}
    assert search_codes(Fraction("9.52")) == {42}
    assert search_codes(Fraction("-31.5")) == {0, 1}
    assert search_codes(Fraction("30.5")) == {62, 63}


def test_end_codes():
    assert search_codes(Fraction("31.2")) == {63}
    assert search_codes(40) == {63}
    assert search_codes(Fraction("-32.2")) == {0}
    assert search_codes(-100) == {0}


def test_every_offset_between_boundaries():
    for tenths in range(-400, 401):
        offset = Fraction(tenths, 10)
        if offset.denominator == 2:
            continue
        nearest = min(63, max(0, round(offset) + 32))
        assert search_codes(offset) == {nearest}, offset


def test_logic_levels():
    assert logic_level(1.75, 1.8) == 1
    assert logic_level(0.02, 1.8) == 0
    assert logic_level(0.9, 1.8) is None


def test_code_value():
    assert code_value([1, 0, 1, 0, 0, 1]) == 41
    assert code_value([0, 0, 0, 0, 0, 1]) == 1
    assert code_value([1, 0, None, 0, 0, 1]) is None
    with pytest.raises(DataError, match="5 code bits"):
        code_value([1, 0, 1, 0, 0])
