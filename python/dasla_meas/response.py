import numpy as np

from .errors import DataError


def _checked(freq, response):
    freq = np.asarray(freq, float)
    response = np.asarray(response)
    if freq.ndim != 1 or freq.size < 3 or response.shape != freq.shape:
        raise DataError(f"a response needs at least three points on one frequency axis, got {freq.shape} and {response.shape}")
    if not (np.isfinite(freq).all() and np.isfinite(response).all()):
        raise DataError("response contains nan or inf")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise DataError("frequencies must be positive and rising")
    if np.any(np.abs(response) == 0):
        raise DataError("response has a zero magnitude")
    return freq, response


def gain_at(freq, response, at):
    """Magnitude of the response at one frequency, interpolated in log frequency."""
    freq, response = _checked(freq, response)
    if not freq[0] <= at <= freq[-1]:
        raise DataError(f"{at:g} Hz is outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    return float(np.exp(np.interp(np.log(at), np.log(freq), np.log(np.abs(response)))))


def bandwidth(freq, response, reference=1e7):
    """First frequency above the reference where the magnitude falls 3 dB below it.

    As the ac bench's `meas ... when drop=-3 fall=1`, by linear interpolation
    of dB in frequency.
    """
    freq, response = _checked(freq, response)
    drop = 20 * np.log10(np.abs(response) / gain_at(freq, response, reference)) + 3.0
    above = freq >= reference
    index = np.flatnonzero(above[:-1] & (drop[:-1] >= 0) & (drop[1:] < 0))
    if index.size == 0:
        raise DataError(f"the response never falls 3 dB below its level at {reference:g} Hz")
    k = index[0]
    return float(freq[k] + drop[k] * (freq[k + 1] - freq[k]) / (drop[k] - drop[k + 1]))


def two_pole_bandwidth(fp1, fp2):
    """-3 dB frequency of two real poles."""
    if fp1 <= 0 or fp2 <= 0:
        raise ValueError(f"poles must be positive, got {fp1:g} and {fp2:g} Hz")
    a, b = 1.0 / fp1**2, 1.0 / fp2**2
    u = (-(a + b) + np.sqrt((a + b) ** 2 + 4 * a * b)) / (2 * a * b)
    return float(np.sqrt(u))


def two_pole_response(freq, gain, fp1, fp2):
    s = 1j * np.asarray(freq, float)
    return gain / ((1 + s / fp1) * (1 + s / fp2))


def fit_two_poles(freq, response, reference=1e7, depth_db=6.0):
    """Gain and two real poles (Hz, fp1 <= fp2) that fit the magnitude of a low-pass response.

    The gain is the magnitude at the reference frequency. The poles minimise
    the squared error in dB from the reference up to where the response has
    fallen depth_db, which weights the fit around the -3 dB frequency.
    """
    freq, response = _checked(freq, response)
    gain = gain_at(freq, response, reference)
    drop = 20 * np.log10(np.abs(response) / gain)
    deep = np.flatnonzero((freq > reference) & (drop < -depth_db))
    if deep.size == 0:
        raise DataError(f"the response never falls {depth_db:g} dB below its level at {reference:g} Hz")
    band = (freq >= reference) & (freq <= freq[deep[0]])
    if np.count_nonzero(band) < 5:
        raise DataError("fewer than five points between the reference and the fitted depth")
    f, target = freq[band], drop[band]

    def error(log_poles):
        p1, p2 = np.exp(log_poles)
        model = -10 * np.log10((1 + (f / p1) ** 2) * (1 + (f / p2) ** 2))
        return float(np.sum((model - target) ** 2))

    # Coarse grid, then a shrinking pattern search in log frequency.
    f3 = bandwidth(freq, response, reference)
    grid = np.log(f3) + np.linspace(-0.5, 3.0, 36)
    best = min(((a, b) for a in grid for b in grid if a <= b), key=lambda point: error(np.array(point)))
    point, step = np.array(best), 0.1
    while step > 1e-5:
        moves = [point + step * np.array(d) for d in ((1, 0), (-1, 0), (0, 1), (0, -1), (1, 1), (-1, -1))]
        candidate = min(moves, key=error)
        if error(candidate) < error(point):
            point = candidate
        else:
            step /= 2
    fp1, fp2 = sorted(np.exp(point))
    return float(gain), float(fp1), float(fp2)


def limit_amplitude(vin, vout, flat=0.05):
    """Limited output amplitude (differential peak) of a DC transfer swept through zero.

    Half the difference of the two plateaus. Each end must be flat, its slope
    under `flat` times the slope at the middle, or the sweep did not reach
    full limiting.
    """
    vin, vout = np.asarray(vin, float), np.asarray(vout, float)
    if vin.ndim != 1 or vin.size < 5 or vout.shape != vin.shape:
        raise DataError("a transfer needs at least five points")
    if not (np.isfinite(vin).all() and np.isfinite(vout).all()):
        raise DataError("transfer contains nan or inf")
    if np.any(np.diff(vin) <= 0) or not vin[0] < 0 < vin[-1]:
        raise DataError("the sweep must rise through zero")
    slope = np.gradient(vout, vin)
    middle = abs(np.interp(0.0, vin, slope))
    if middle == 0 or max(abs(slope[0]), abs(slope[-1])) > flat * middle:
        raise DataError("the transfer is not flat at the ends of the sweep, the output is not limited")
    return float(abs(vout[-1] - vout[0]) / 2)


def white_equivalent(freq, density, start, stop):
    """White density (per root Hz) with the same power as `density` from start to stop."""
    freq, density = _checked(freq, density)
    if not freq[0] <= start < stop <= freq[-1]:
        raise DataError(f"band {start:g} to {stop:g} Hz is outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    grid = np.geomspace(start, stop, 2000)
    power = np.interp(np.log(grid), np.log(freq), np.abs(density) ** 2)
    area = np.sum((power[1:] + power[:-1]) * np.diff(grid)) / 2
    return float(np.sqrt(area / (stop - start)))


def phase_margin(freq, loop):
    """Phase margin (degrees) and unity-gain frequency (Hz) of a loop gain T.

    T is the return ratio of a negative-feedback loop, positive at low
    frequency. The phase is unwrapped from the first point, and the margin is
    180 degrees plus the phase where |T| first falls through 1.
    """
    freq, loop = _checked(freq, loop)
    if loop[0].real <= 0:
        raise DataError(f"the loop gain is not positive at {freq[0]:g} Hz, so the feedback is not negative")
    magnitude = np.log(np.abs(loop))
    if magnitude[0] <= 0:
        raise DataError(f"the loop gain is below 1 at {freq[0]:g} Hz")
    index = np.flatnonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))
    if index.size == 0:
        raise DataError("the loop gain never falls through 1 in the sweep")
    k = index[0]
    share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
    log_freq = np.log(freq[k]) + share * (np.log(freq[k + 1]) - np.log(freq[k]))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    crossing = phase[k] + share * (phase[k + 1] - phase[k])
    return float(180.0 + crossing), float(np.exp(log_freq))
