# ============================================================================
# ripple.py    shared-rail ripple from neighbouring lanes
# ============================================================================
import numpy as np

from .sources import PACKAGE_L, PACKAGE_R, neighbour_currents

SCALE_UIS = 10_000       # UIs over which the peak-to-peak is set


def rail_ripple(count, ui, ripple_mvpp, seed):
    """Mean rail deviation (mV) over each of count UIs.

    The rail drop is R i + L di/dt of the neighbours' PWL currents, as the lane
    bench draws them. The ring integrates its rail, so only the mean over each
    UI moves the phase, and over a UI the L di/dt term becomes L times the
    current change. These UI means are scaled so that their peak-to-peak over
    the first SCALE_UIS is ripple_mvpp. This puts the whole specified ripple
    where the ring responds to it, which is the pessimistic reading, and keeps
    the scale independent of the record length.
    """
    if count <= 0:
        raise ValueError(f"count must be positive, not {count!r}")
    if ripple_mvpp == 0:
        return np.zeros(count)
    edges = np.arange(count + 1) * ui
    current = np.zeros(count + 1)
    for waveform in neighbour_currents(edges[-1], seed):
        times, values = zip(*waveform)
        current += np.interp(edges, times, values)

    drop = PACKAGE_R * 0.5 * (current[:-1] + current[1:]) + PACKAGE_L * np.diff(current) / ui
    drop -= np.mean(drop)
    span = np.ptp(drop[:SCALE_UIS])
    if span <= 0:
        raise ValueError("the neighbour currents give no ripple")
    return -ripple_mvpp * drop / span
