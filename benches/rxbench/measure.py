# ============================================================================
# measure.py    waveform measurements shared by the benches
# ============================================================================
import numpy as np


class MeasureError(ValueError):
    pass


def _checked(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError("time and value must be 1-D arrays of one length")
    if t.size < 2:
        raise MeasureError("a waveform needs at least two points")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)):
        raise MeasureError("the waveform holds a NaN or infinity")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time must rise strictly")
    return t, v


def crossings(t, v, level=0.0, direction="rise"):
    """Interpolated times at which v crosses level (rise, fall or both)."""
    t, v = _checked(t, v)
    if direction not in ("rise", "fall", "both"):
        raise MeasureError(f"direction {direction!r} is not rise, fall or both")
    above = v >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[index + 1]
    if direction == "rise":
        index = index[rising]
    elif direction == "fall":
        index = index[~rising]
    v0, v1 = v[index], v[index + 1]
    fraction = (level - v0) / (v1 - v0)
    return t[index] + fraction * (t[index + 1] - t[index])


def frequency(t, v, level=0.0, start=0.0, min_cycles=4):
    """Mean frequency from rising crossings after start."""
    times = crossings(t, v, level, "rise")
    times = times[times >= start]
    if times.size < min_cycles + 1:
        raise MeasureError(f"only {times.size} rising crossings after {start:g} s")
    return (times.size - 1) / (times[-1] - times[0])


def peak_to_peak(t, v, start=0.0, stop=None):
    t, v = _checked(t, v)
    mask = t >= start
    if stop is not None:
        mask &= t <= stop
    if not np.any(mask):
        raise MeasureError("no samples in the window")
    return float(v[mask].max() - v[mask].min())
