# ============================================================================
# judge.py    lock judgement shared by the model and the benches
# ============================================================================
import numpy as np

from .sources import prbs7

# ----------------------------------------------------------------------------
# Trials
# ----------------------------------------------------------------------------
# A 1010 trial releases the ring, starts the data at DATA_START and judges
# the ring's phase against the data edges from SETTLE to SETTLE + OBSERVE.
SETTLE        = 40e-9     # s, ignored before the phase is judged
OBSERVE       = 50e-9     # s, window in which the phase must hold
DATA_START    = 2e-9      # s, first data edge, after the ring is released
PHASE_LIMIT   = 0.05      # UI, largest phase wander over the window when locked
# Each side is tried at its row's limit first. Three halvings then read a met
# side to 2 % and a missed one to 0.5 % (narrow) or 1 % (wide).
LIMIT         = {0: 0.04, 1: 0.08}   # the 1010 rows, by wide
BRACKET       = {0: 0.2, 1: 0.24}    # outer end of each side's search, by wide
BISECT_STEPS  = 3

# PRBS7 runs
# The ring drifts through the longest runs of a PRBS7 pattern, so the phase
# wanders more than on 1010. A lock is judged by the wander, slips and the
# drift between the mean phase over the first and the last full pattern
# period, which hold the same bits and so cancel the pattern's own wander.
# The wander after a short settle depends on where in the pattern the data
# starts, so every trial settles one period and keeps the worst of
# PRBS_PHASES. The transistor bench and the model judge alike.
PRBS_PERIOD   = 127
PRBS_SETTLE   = 127       # bits
PRBS_OBSERVE  = 190       # bits, 1.5 pattern periods
PRBS_PHASES   = (0, 32, 64, 96)    # bits into the sequence at the first data bit
PRBS_WANDER   = 0.25      # UI, keeps the centre sample within 1/8 UI of its mean
PRBS_DRIFT    = 0.03      # UI, between the two period means
PRBS_LIMIT    = 0.025     # the narrow PRBS7 row at ss
PRBS_BRACKET  = 0.05
PRBS_STEPS    = 2         # after the limit, reads each side to 0.625 %


class LockError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Phase of the ring against the data grid
# ----------------------------------------------------------------------------
def _edges(values, name, minimum=3):
    try:
        edges = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise LockError(f"{name} is not a list of times") from None
    if edges.ndim != 1:
        raise LockError(f"{name} must be one-dimensional")
    if edges.size < minimum:
        raise LockError(f"{name} holds {edges.size} edges, fewer than {minimum}")
    if not np.all(np.isfinite(edges)):
        raise LockError(f"{name} holds a NaN or infinity")
    if np.any(np.diff(edges) <= 0):
        raise LockError(f"{name} must rise strictly")
    return edges


def data_grid(data_edges, ui=None):
    """Start and unit interval of the data edge grid, fitted to every edge.

    Without ui the grid spacing is the median edge spacing, which holds for
    1010. A random pattern needs the nominal bit time to number its edges.
    """
    edges = _edges(data_edges, "data edges")
    spacing = np.median(np.diff(edges)) if ui is None else float(ui)
    if not spacing > 0:
        raise LockError(f"bit time {ui!r} is not positive")
    index = np.round((edges - edges[0]) / spacing)
    steps = np.diff(index).astype(int)
    if np.any(steps < 1):
        raise LockError("data edges do not sit on a grid")
    if np.gcd.reduce(steps) != 1:
        raise LockError(f"data edges are {np.gcd.reduce(steps)} grid steps apart at least; "
                        f"the bit time is a fraction of the real one")
    fitted, start = np.polyfit(index, edges, 1)
    if ui is not None and abs(fitted / spacing - 1) > 0.01:
        raise LockError(f"data edges give a bit time {fitted:.4g} s against {spacing:.4g} s")
    return float(start), float(fitted)


def ring_phase(ring_edges, data_edges, ui=None):
    """Unwrapped phase of each ring edge after the last data edge, in UI."""
    ring = _edges(ring_edges, "ring edges")
    start, bit = data_grid(data_edges, ui)
    position = np.mod((ring - start) / bit, 1.0)
    return np.unwrap(position * 2 * np.pi) / (2 * np.pi)


def slip_check(ring_edges, data_edges, limit=PHASE_LIMIT, ui=None):
    """(locked, wander in UI, whole-UI slips) over the edges given."""
    phase = ring_phase(ring_edges, data_edges, ui)
    wander = float(phase.max() - phase.min())
    slips = int(np.floor(abs(phase[-1] - phase[0]) + 0.5))
    return wander < limit and slips == 0, wander, slips


def pattern_check(ring_edges, data_edges, ui, period_bits=PRBS_PERIOD,
                  limit=PRBS_WANDER, drift_limit=PRBS_DRIFT):
    """(locked, wander, slips, drift) for a repeating pattern of period_bits.

    The ring edges must span more than one pattern period. The drift is the
    change of the mean phase between the first and the last full period.
    """
    ring = _edges(ring_edges, "ring edges")
    phase = ring_phase(ring, data_edges, ui)
    span = period_bits * ui
    if ring[-1] - ring[0] < span:
        raise LockError(f"ring edges span {(ring[-1] - ring[0]) / ui:.1f} bits, "
                        f"less than one pattern period of {period_bits}")
    first = phase[ring < ring[0] + span].mean()
    last = phase[ring > ring[-1] - span].mean()
    drift = float(last - first)
    wander = float(phase.max() - phase.min())
    slips = int(np.floor(abs(phase[-1] - phase[0]) + 0.5))
    locked = wander < limit and slips == 0 and abs(drift) < drift_limit
    return locked, wander, slips, drift


def prbs_bits(phase, count):
    """count PRBS7 bits from phase bits into the sequence."""
    if isinstance(phase, bool) or not isinstance(phase, (int, np.integer)) or phase < 0:
        raise LockError(f"start phase {phase!r} is not a bit count")
    return prbs7(phase + count)[phase:]


def worst_phase(trial, phases=PRBS_PHASES, log=None):
    """(locked, results) of trial(phase) over the start phases, stopping at the first unlocked.

    trial returns pattern_check's (locked, wander, slips, drift).
    """
    if not phases:
        raise LockError("no start phase to try")
    results = {}
    for phase in phases:
        results[phase] = trial(phase)
        locked, wander, slips, drift = results[phase]
        if log is not None:
            log(f"  phase {phase:3d}  wander {wander:.3f} UI  drift {drift:+.3f} UI  slips {slips}  "
                f"{'locked' if locked else 'unlocked'}")
        if not locked:
            return False, results
    return True, results


def eye_position(ring_edges, data_edges, ui=None):
    """Mean position of the ring edges after the data crossing, 0 to 1 UI."""
    ring = _edges(ring_edges, "ring edges")
    start, bit = data_grid(data_edges, ui)
    angle = 2 * np.pi * np.mod((ring - start) / bit, 1.0)
    return float(np.mod(np.angle(np.mean(np.exp(1j * angle))) / (2 * np.pi), 1.0))


# ----------------------------------------------------------------------------
# Search bookkeeping
# ----------------------------------------------------------------------------
def bisect_edge(is_locked, inside, outside, steps=BISECT_STEPS):
    """Largest offset shown locked, halving the bracket a fixed number of times.

    inside must be a locked offset and outside an unlocked one; the caller
    decides what the test costs, so the outer end is assumed and not run.
    """
    if steps < 1:
        raise LockError("the search needs at least one step")
    if inside == outside:
        raise LockError("the bracket is empty")
    for _ in range(steps):
        middle = 0.5 * (inside + outside)
        if is_locked(middle):
            inside = middle
        else:
            outside = middle
    return inside, outside


def search_edge(is_locked, limit, outer, steps=BISECT_STEPS):
    """Largest offset shown locked, trying limit first.

    When the limit holds, the search halves upwards between it and outer,
    otherwise downwards between zero and the limit.
    """
    if not 0 < limit < outer:
        raise LockError(f"limit {limit!r} must lie between zero and the outer end {outer!r}")
    if is_locked(limit):
        return bisect_edge(is_locked, limit, outer, steps)
    return bisect_edge(is_locked, 0.0, limit, steps)
