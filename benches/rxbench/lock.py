# ============================================================================
# lock.py    injection lock range and centre-clock phase on a 1010 pattern
# ============================================================================
import numpy as np

from . import measure
from .spice import SimError

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------
SETTLE        = 40e-9     # s, ignored before the phase is judged
OBSERVE       = 50e-9     # s, window in which the phase must hold
FREE_STOP     = 25e-9     # s, free-running run with inj_en low
FREE_START    = 10e-9     # s, first crossing counted in that run
MAX_STEP      = 25e-12    # s, moves the phase by under 3 ps against 10 ps
DATA_START    = 2e-9      # s, first data edge, after the ring is released
EDGE_TIME     = 100e-12   # s, source edge, 0 to 100 %
SOURCE_RES    = 1000.0    # ohm, about the CTLE load
DATA_CM       = 1.275     # V, middle of the CTLE output range
DATA_SWING    = 0.4       # V peak-to-peak differential
PHASE_LIMIT   = 0.05      # UI, largest phase wander over the window when locked
BISECT_STEPS  = 5
BRACKET       = {0: 0.12, 1: 0.24}   # outer end of each side's search, by wide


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


def data_grid(data_edges):
    """Start and unit interval of the data edge grid, fitted to every edge."""
    edges = _edges(data_edges, "data edges")
    spacing = np.median(np.diff(edges))
    index = np.round((edges - edges[0]) / spacing)
    if np.any(np.diff(index) < 1):
        raise LockError("data edges do not sit on a grid")
    ui, start = np.polyfit(index, edges, 1)
    return float(start), float(ui)


def ring_phase(ring_edges, data_edges):
    """Unwrapped phase of each ring edge after the last data edge, in UI."""
    ring = _edges(ring_edges, "ring edges")
    start, ui = data_grid(data_edges)
    position = np.mod((ring - start) / ui, 1.0)
    return np.unwrap(position * 2 * np.pi) / (2 * np.pi)


def slip_check(ring_edges, data_edges, limit=PHASE_LIMIT):
    """(locked, wander in UI, whole-UI slips) over the edges given."""
    phase = ring_phase(ring_edges, data_edges)
    wander = float(phase.max() - phase.min())
    slips = int(np.floor(abs(phase[-1] - phase[0]) + 0.5))
    return wander < limit and slips == 0, wander, slips


def eye_position(ring_edges, data_edges):
    """Mean position of the ring edges after the data crossing, 0 to 1 UI."""
    ring = _edges(ring_edges, "ring edges")
    start, ui = data_grid(data_edges)
    angle = 2 * np.pi * np.mod((ring - start) / ui, 1.0)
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


def smaller_side(low, high):
    """The narrower side of the lock range, with its name."""
    for name, value in (("low", low), ("high", high)):
        if value is None or not np.isfinite(value) or value < 0:
            raise LockError(f"{name} side {value!r} is not a lock range")
    return ("low", low) if low <= high else ("high", high)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def deck(code, wide, enable, rate, stop):
    """Deck body: data at rate (bit/s) into edge_det, pulse_gen, ring and ring_dac.

    Each phase pair drives a replica stage, the first stage of clkbuf, so the
    ring runs at the frequency that the DAC sweep gives for the code.
    """
    if not 0 <= code <= 31:
        raise LockError(f"code {code} is outside 0..31")
    period = 2.0 / rate
    low = DATA_CM - DATA_SWING / 4
    high = DATA_CM + DATA_SWING / 4
    pulse = f"{DATA_START:.6e} {EDGE_TIME:.3e} {EDGE_TIME:.3e} {period / 2 - EDGE_TIME:.6e} {period:.6e}"
    bits = "\n".join(f"Vcode{k} code{k} 0 {{vdd*{(code >> k) & 1}}}" for k in range(5))
    loads = "\n".join(f"Xload{k}  p{k} p{k + 4} load{k}p load{k}n load{k}t ictlr vdd 0 ring_stage"
                      for k in range(4))
    return f"""
Vsupply vdd 0 {{vdd}}
Iref    vdd iref  50u
Ipulse  vdd ib_pg 50u
{bits}
Vtrim0  trim0 0 0
Vtrim1  trim1 0 0
Vwide   wide  0 {{vdd*{int(wide)}}}
Venable inj_en 0 {{vdd*{int(enable)}}}
Vrstb   rstb  0 pwl(0 0 1n 0 1.1n {{vdd}})
Vdatap  sp 0 pulse({low:.4f} {high:.4f} {pulse})
Vdatan  sn 0 pulse({high:.4f} {low:.4f} {pulse})
Rdatap  sp dp {SOURCE_RES:g}
Rdatan  sn dn {SOURCE_RES:g}
Xedge   dp dn inj_en ictlr edge vdd 0 edge_det
Xpulse  edge wide injp injn ib_pg vdd 0 pulse_gen
Xdac    iref code0 code1 code2 code3 code4 trim0 trim1 ictl ictlr vdd 0 ring_dac
Xring   p0 p1 p2 p3 p4 p5 p6 p7 injp injn ictl rstb vdd 0 ring
{loads}
.control
set num_threads=1
tran 1p {stop:.6e} 0 {MAX_STEP:.3e}
let ring = v(p0) - v(p4)
let data = v(dp) - v(dn)
set wr_singlescale
set wr_vecnames
wrdata lock.txt ring data
meas tran supply avg i(Vsupply) from={stop / 2:.6e} to={stop:.6e}
quit
.endc
"""


def _run(sim, name, code, wide, enable, rate, stop):
    (sim.workdir / "lock.txt").unlink(missing_ok=True)
    sim.run(name, deck(code, wide, enable, rate, stop), expect=["supply"])
    table = sim.table("lock.txt")
    for key in ("time", "ring", "data"):
        if key not in table:
            raise SimError(f"{name}: lock.txt has no column {key}")
    return table


def free_running(sim, code):
    """Ring frequency with inj_en low, in Hz."""
    table = _run(sim, f"lock_free_{code}", code, 0, 0, 1.25e9, FREE_STOP)
    return measure.frequency(table["time"], table["ring"], start=FREE_START)


def locked_at(sim, code, wide, rate, name):
    """(locked, wander, slips, ring edges, data edges) over the observing window."""
    table = _run(sim, name, code, wide, 1, rate, SETTLE + OBSERVE)
    time = table["time"]
    ring = measure.crossings(time, table["ring"], 0.0, "rise")
    data = measure.crossings(time, table["data"], 0.0, "both")
    ring = ring[ring >= SETTLE]
    data = data[data >= SETTLE]
    locked, wander, slips = slip_check(ring, data)
    return locked, wander, slips, ring, data


def lock_edges(sim, code, wide, log=None):
    """Lock range (low_pct, high_pct) about the free-running frequency."""
    free = free_running(sim, code)
    outer = BRACKET[int(bool(wide))]
    sides = {}
    for side, sign in (("low", -1.0), ("high", 1.0)):
        def test(offset, side=side, sign=sign):
            rate = 2.0 * free * (1.0 + sign * offset)
            locked, wander, slips, _, _ = locked_at(
                sim, code, wide, rate, f"lock_{int(bool(wide))}_{side}_{offset * 1e4:.0f}")
            if log is not None:
                log(f"{side:4s} {offset * 100:6.2f} %  wander {wander:.3f} UI  slips {slips}  "
                    f"{'locked' if locked else 'unlocked'}")
            return locked
        inside, _ = bisect_edge(test, 0.0, outer)
        sides[side] = 100.0 * inside
    if log is not None:
        log(f"free-running {free / 1e6:.2f} MHz")
    return sides["low"], sides["high"]


def centre_phase(sim, code, wide=0):
    """Centre clock (p0 rising) after the data crossing at zero detuning, in UI."""
    free = free_running(sim, code)
    locked, wander, slips, ring, data = locked_at(sim, code, wide, 2.0 * free, f"lock_centre_{code}")
    if not locked:
        raise LockError(f"no lock at zero detuning: wander {wander:.3f} UI, {slips} slips")
    return eye_position(ring, data)
