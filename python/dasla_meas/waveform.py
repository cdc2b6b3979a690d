import numpy as np

from .errors import DataError


def window(time, values, start, stop):
    """Samples from start to stop, with interpolated end points."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if not start < stop:
        raise ValueError(f"empty window {start:g} to {stop:g} s")
    if time.size < 2 or start < time[0] or stop > time[-1]:
        span = f"{time[0]:g} to {time[-1]:g} s" if time.size else "nothing"
        raise DataError(f"data covers {span}, the window needs {start:g} to {stop:g} s")
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, values)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate(([ends[0]], values[inside], [ends[1]])))


def swing_pp(time, values, start, stop):
    """Peak-to-peak of the waveform between start and stop, overshoot included."""
    _, values = window(time, values, start, stop)
    return values.max() - values.min()


def crossings(time, values, start, stop):
    """Zero-crossing times between start and stop, by linear interpolation."""
    time, values = window(time, values, start, stop)
    positive = values > 0
    index = np.flatnonzero(positive[:-1] != positive[1:])
    before, after = values[index], values[index + 1]
    return time[index] - before * (time[index + 1] - time[index]) / (after - before)


# FOLDING ONTO THE BIT GRID

def crossing_phase(times, origin, ui):
    """Circular mean of the crossing times on the bit grid, from 0 to ui."""
    if np.size(times) == 0:
        raise DataError("no zero crossing, the output never changes sign")
    angle = np.angle(np.mean(np.exp(2j * np.pi * _fold(times, origin, ui) / ui)))
    return (angle / (2 * np.pi) % 1.0) * ui


def jitter_pp(times, origin, ui):
    """Peak-to-peak spread of the crossings against the bit grid.

    Each crossing is measured from the circular mean, so a cluster that
    straddles a bit boundary is not counted as a full UI of spread.
    """
    times = np.asarray(times, float)
    if times.size < 2:
        raise DataError(f"{times.size} zero crossing(s), at least two are needed for jitter")
    centre = crossing_phase(times, origin, ui)
    offset = (_fold(times, origin, ui) - centre + ui / 2) % ui - ui / 2
    return offset.max() - offset.min()


# EYE CENTRE

def centre_samples(time, values, origin, ui, start, stop):
    """One sample per UI at the eye centre, half a UI after the mean crossing.

    The mean crossing phase is taken from the zero crossings between start
    and stop. Returns the samples, the index of the bit slot of each (slot k
    is the UI that starts k UIs after origin plus the phase) and the phase
    (s, from 0 to ui).
    """
    time, values = window(time, values, start, stop)
    phase = crossing_phase(crossings(time, values, start, stop), origin, ui)
    centre = origin + phase + ui / 2
    slots = np.arange(np.ceil((start - centre) / ui), np.floor((stop - centre) / ui) + 1).astype(int)
    if slots.size == 0:
        raise DataError(f"no eye centre between {start:g} and {stop:g} s")
    return np.interp(centre + slots * ui, time, values), slots, phase


def settled_pp(time, values, origin, ui, start, stop):
    """Settled amplitude: mean eye-centre level of the ones less that of the zeros.

    Every UI between start and stop is sampled once at its eye centre (see
    centre_samples) and counts as a one when positive, a zero otherwise.
    Unlike swing_pp, overshoot and the edges do not count.
    """
    samples, _, _ = centre_samples(time, values, origin, ui, start, stop)
    ones = samples > 0
    if ones.all() or not ones.any():
        raise DataError(f"every eye centre between {start:g} and {stop:g} s has the same sign")
    return samples[ones].mean() - samples[~ones].mean()


def _fold(times, origin, ui):
    return (np.asarray(times, float) - origin) % ui


# SETTLING

def settle_time(time, values, final, tolerance):
    """Time after which the waveform stays within tolerance of final, by linear interpolation."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.size < 2 or time.size != values.size:
        raise DataError(f"{time.size} times against {values.size} values")
    if not np.all(np.isfinite(values)):
        raise DataError("the waveform holds values that are not numbers")
    outside = np.flatnonzero(np.abs(values - final) > tolerance)
    if outside.size == 0:
        return time[0]
    last = outside[-1]
    if last == time.size - 1:
        raise DataError(f"still {values[-1] - final:+.4g} from {final:g} at {time[-1]:g} s, outside {tolerance:g}")
    edge = final + np.sign(values[last] - final) * tolerance
    before, after = values[last], values[last + 1]
    return time[last] + (edge - before) * (time[last + 1] - time[last]) / (after - before)
