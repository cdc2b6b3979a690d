from collections import namedtuple

import numpy as np

from .errors import DataError
from .waveform import crossing_phase, crossings, jitter_pp, window

Eye = namedtuple("Eye", "height width phase")  # V, UI, s after the grid


def traces(time, values, origin, ui, start, stop, phases):
    """Sample every UI that fits between start and stop at the given phases.

    Phases are in seconds after the mean crossing. Returns an array of
    shape (UIs, phases) and the sample times of the first UI.
    """
    time, values = window(time, values, start, stop)
    mean = origin + crossing_phase(crossings(time, values, start, stop), origin, ui)
    phases = np.asarray(phases, float)
    slack = 1e-9 * ui
    first = int(np.ceil((start - slack - phases.min() - mean) / ui))
    last = int(np.floor((stop + slack - phases.max() - mean) / ui))
    if last - first < 1:
        raise DataError(f"window {start:g} to {stop:g} s holds fewer than two whole UIs")
    grid = mean + ui * np.arange(first, last + 1)[:, None] + phases[None, :]
    return np.interp(grid, time, values), grid[0]


def eye_opening(time, values, origin, ui, start, stop, steps=200):
    """Eye height and width from traces folded on the bit grid.

    Each UI is classed as a one or a zero by its sign at the eye centre,
    half a UI after the mean crossing. The height at a phase is the lowest
    one minus the highest zero, and the best phase is where that is largest.
    The width is taken at the zero threshold: the unit interval less the
    peak-to-peak spread of the zero crossings between start and stop
    (jitter_pp), in UI, and 0 if they spread over a whole UI.
    """
    phases = (np.arange(steps) + 0.5) / steps * ui
    samples, times = traces(time, values, origin, ui, start, stop, phases)
    ones = samples[:, steps // 2] > 0
    if ones.all() or not ones.any():
        raise DataError("every UI has the same sign at the eye centre, there is no eye")

    height = samples[ones].min(axis=0) - samples[~ones].max(axis=0)
    best = _best_step(height)
    spread = jitter_pp(crossings(time, values, start, stop), origin, ui)
    width = max(0.0, 1.0 - spread / ui)
    return Eye(float(height[best]), float(width), float((times[best] - origin) % ui))


def _best_step(height):
    """Highest step, nearest the centre where a flat top leaves several."""
    level = height.max()
    candidates = np.flatnonzero(height >= level - 1e-9 * abs(level))
    return int(candidates[np.argmin(np.abs(candidates - height.size // 2))])


# PLOT

def eye_title(title, eye, spread, ui):
    """Title of the eye plot: height, width in UI and the crossing spread it leaves out."""
    return (f"{title} height {eye.height * 1e3:.1f} mV, width {eye.width:.3f} UI\n"
            f"width: {ui * 1e12:.0f} ps UI less {spread * 1e12:.1f} ps p-p of zero crossings").strip()


def plot_eye(path, time, values, origin, ui, start, stop, title=""):
    """Two-UI eye diagram as a PNG, in mV against ps."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    phases = np.linspace(-0.5 * ui, 1.5 * ui, 201)
    samples, _ = traces(time, values, origin, ui, start, stop, phases)
    eye = eye_opening(time, values, origin, ui, start, stop)
    spread = jitter_pp(crossings(time, values, start, stop), origin, ui)

    figure, axes = plt.subplots(figsize=(6, 4))
    axes.plot((phases - phases[0]) * 1e12, samples.T * 1e3, color="tab:blue", linewidth=0.5, alpha=0.3)
    axes.set_xlabel("time (ps)")
    axes.set_ylabel("differential output (mV)")
    axes.set_title(eye_title(title, eye, spread, ui), fontsize=10)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)
    return eye
