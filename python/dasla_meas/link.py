from collections import namedtuple

import numpy as np

from .waveform import centre_samples

LinkResult = namedtuple("LinkResult", "errors latency compared")  # latency in UI


def sample_bits(time, values, origin, ui, start, stop):
    """Decide one bit per UI at the eye centre, half a UI after the mean crossing.

    Returns the decisions, the index of the sending bit slot of each sample
    and the phase of the mean crossing (s, from 0 to ui).
    """
    samples, slots, phase = centre_samples(time, values, origin, ui, start, stop)
    return (samples > 0).astype(np.uint8), slots, phase


def sent_levels(sent, slots):
    """Bit in each slot, with the last bit held before the first slot and after the end."""
    sent = np.asarray(sent, dtype=np.uint8)
    inside = (slots >= 0) & (slots < sent.size)
    return np.where(inside, sent[np.clip(slots, 0, sent.size - 1)], sent[-1])


def bit_errors(time, values, sent, origin, ui, start, stop, longest=128):
    """Count errors against the sent bits after the latency that fits best.

    Every whole-UI lag below `longest` is tried and the smallest lag with
    the fewest mismatches is taken. The latency returned is that lag plus
    the mean crossing phase, which is the delay from a sent edge to the
    received crossing, in UI.
    """
    decisions, slots, phase = sample_bits(time, values, origin, ui, start, stop)
    mismatches = [np.count_nonzero(decisions != sent_levels(sent, slots - lag)) for lag in range(longest)]
    lag = int(np.argmin(mismatches))
    return LinkResult(int(mismatches[lag]), lag + phase / ui, int(slots.size))
