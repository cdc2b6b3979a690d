from dataclasses import dataclass

import numpy as np

from .errors import DataError

SHORT_SETTLE = 5e-9  # LOS follows a rising CAL_SHORT through two gates


@dataclass
class LosResult:
    during_cal: bool        # LOS high at every sample while CAL_SHORT was high
    low_after_done: float   # time from CAL_DONE to the fall after which LOS stays low (s)
    toggles: int            # LOS edges after its first fall following CAL_DONE
    first_low: float        # time of that first fall (s)


def edges(time, values, threshold):
    """Times at which values crosses threshold, either way, by linear interpolation."""
    above = values > threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0), above[index + 1]


def high_spans(time, values, threshold):
    """(start, end) of every span where values is above threshold; an open span ends at the last sample."""
    times, rising = edges(time, values, threshold)
    spans, start = [], time[0] if values[0] > threshold else None
    for moment, up in zip(times, rising):
        if up:
            start = moment
        elif start is not None:
            spans.append((start, moment))
            start = None
    if start is not None:
        spans.append((start, time[-1]))
    return spans


def los_figures(time, los, short, done, threshold):
    """LOS through a calibration and the data after it.

    CAL_SHORT must be high at least once and CAL_DONE must rise, and LOS must
    end low, or there is nothing to judge and DataError is raised.
    """
    spans = high_spans(time, short, threshold)
    if not spans:
        raise DataError("CAL_SHORT never rises, so LOS during calibration cannot be judged")
    during_cal = True
    for start, end in spans:
        inside = (time >= start + SHORT_SETTLE) & (time <= end)
        if np.any(los[inside] <= threshold):
            during_cal = False

    done_times, done_rising = edges(time, done, threshold)
    if not np.any(done_rising):
        raise DataError("CAL_DONE never rises")
    done_at = done_times[np.argmax(done_rising)]

    low_after, toggles, first_low = settles_low(time, los, done_at, threshold)
    return LosResult(during_cal, low_after, toggles, first_low)


def settles_low(time, los, after, threshold):
    """(time from after to the fall after which LOS stays low, edges after its first fall, time of that fall).

    LOS must end low. One that is low at after and never moves gives (0, 0, after).
    """
    if los[-1] > threshold:
        raise DataError(f"LOS is high at the end of the run, {time[-1] * 1e9:g} ns")
    times, rising = edges(time, los, threshold)
    later = times > after
    times, rising = times[later], rising[later]
    if len(times) == 0:
        return 0.0, 0, after
    # LOS ends low, so the last edge is a fall.
    first = int(np.argmax(~rising))
    return float(times[-1] - after), len(times) - first - 1, float(times[first])
