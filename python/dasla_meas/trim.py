from fractions import Fraction

from .errors import DataError

CODE_BITS = 6
CODE_MID = 1 << (CODE_BITS - 1)
HALF = Fraction(1, 2)


def search_codes(offset):
    """Final codes that the trim search can reach for an input-referred offset in LSB.

    A higher code lowers the output by one LSB, code 32 adds nothing and the
    calibration unit raises the output by half an LSB during the search. A
    trial code is kept while the output is positive. At exact balance the
    comparator may decide either way, so both branches are followed.
    """
    offset = Fraction(offset)
    codes = set()

    def walk(code, bit):
        if bit < 0:
            codes.add(code)
            return
        trial = code | (1 << bit)
        output = offset - (trial - CODE_MID) + HALF
        if output >= 0:
            walk(trial, bit - 1)
        if output <= 0:
            walk(code, bit - 1)

    walk(0, CODE_BITS - 1)
    return codes


def logic_level(volts, vdd):
    """1 above 80% of vdd, 0 below 20%, None between."""
    if volts > 0.8 * vdd:
        return 1
    if volts < 0.2 * vdd:
        return 0
    return None


def code_value(levels):
    """Code from logic levels, most significant bit first; None if any level is undefined."""
    if len(levels) != CODE_BITS:
        raise DataError(f"{len(levels)} code bits, expected {CODE_BITS}")
    if any(level is None for level in levels):
        return None
    return sum(level << (CODE_BITS - 1 - index) for index, level in enumerate(levels))
