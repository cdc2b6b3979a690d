import numpy as np

TAPS = {7: 6, 15: 14}  # x^order + x^tap + 1


def prbs(order, count=None):
    """PRBS bits from a seed of all ones, one period unless count is given.

    The first `order` bits are the seed, and every later bit is
    b[n] = b[n - order] xor b[n - tap].
    """
    if order not in TAPS:
        raise ValueError(f"no PRBS of order {order}, only {sorted(TAPS)}")
    tap = TAPS[order]
    count = 2**order - 1 if count is None else count

    bits = [1] * order
    for n in range(order, count):
        bits.append(bits[n - order] ^ bits[n - tap])
    return np.array(bits[:count], dtype=np.uint8)
