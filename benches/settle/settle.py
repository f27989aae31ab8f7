#!/usr/bin/env python3
# ============================================================================
# settle.py    ring DAC settling as the count window reads it
# ============================================================================
import math
import resource
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from rxbench import measure, ring  # noqa: E402
from rxbench.measure import MeasureError  # noqa: E402
from rxbench.spice import Sim, SimError, corner_vdd  # noqa: E402

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------
REFCLK         = 8e-9                    # s, training logic clock period
WINDOW         = 256 * REFCLK            # s, one count window
WAITS          = (8, 16, 32)             # refclk periods from code change to window
STEPS          = ((16, 8), (16, 24), (8, 4), (24, 28), (12, 13))
STEP_TIME      = 30e-9                   # s, middle of the code edge
CODE_EDGE      = 50e-12                  # s, 0 to 100 %
PRE_START      = ring.SETTLE             # s, first crossing counted before the step
TAIL           = 200e-9                  # s, end of the step run compared with the reference
PEAK_BLOCK     = 20e-9                   # s, stretch of the largest excursion
TAIL_BLOCK     = 50e-9                   # s, stretch of the tail fit
TAIL_FLOOR     = 1e-4                    # relative deviation where the tail fit stops
REFERENCE_STOP = 100e-9                  # s
REFERENCE_FROM = 20e-9                   # s
MAX_STEP       = ring.MAX_STEP
WORKERS        = 3

STEP_STOP = STEP_TIME + max(WAITS) * REFCLK + WINDOW + 2e-9


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def code_sources(vdd, start, end):
    """Code bit sources that hold start and switch to end at STEP_TIME."""
    for code in (start, end):
        if not isinstance(code, (int, np.integer)) or not 0 <= code < ring.CODES:
            raise ValueError(f"code {code!r} is not an integer from 0 to {ring.CODES - 1}")
    lines = []
    for bit in range(5):
        before = vdd * ((start >> bit) & 1)
        after = vdd * ((end >> bit) & 1)
        if before == after:
            level = f"{before:.4f}"
        else:
            begin = STEP_TIME - CODE_EDGE / 2
            level = (f"PWL(0 {before:.4f} {begin:.6e} {before:.4f} "
                     f"{begin + CODE_EDGE:.6e} {after:.4f})")
        lines.append(f"Vcode{bit}     code{bit}    0        {level}")
    return lines


def step_circuit(vdd, start, end):
    """The ring bench circuit with its code sources replaced by a step."""
    lines = ring.bench_circuit(vdd, code=start).splitlines()
    kept = [line for line in lines if not line.split()[0].lower().startswith("vcode")]
    if len(lines) - len(kept) != 5:
        raise SimError(f"the ring bench circuit holds {len(lines) - len(kept)} code sources, not 5")
    return "\n".join(kept + code_sources(vdd, start, end))


def control(label, stop):
    return "\n".join([
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save p0 p4",
        f"tran 1p {stop:g} 0 {MAX_STEP:g}",
        "let vd = v(p0) - v(p4)",
        f"wrdata {label}.txt vd",
        "quit",
        ".endc",
    ])


def step_name(start, end):
    return f"step{start:02d}_{end:02d}"


def decks(vdd):
    """Step decks first, since they are the long ones, then a reference at each end code."""
    runs = {}
    for start, end in STEPS:
        name = step_name(start, end)
        runs[name] = step_circuit(vdd, start, end) + "\n" + control(name, STEP_STOP)
    for end in sorted({end for _, end in STEPS}):
        name = f"reference{end:02d}"
        runs[name] = ring.bench_circuit(vdd, code=end) + "\n" + control(name, REFERENCE_STOP)
    return runs


def simulate(sim, name, body):
    """One deck in a worker process, so that its CPU log line is its own."""
    sim.run(name, body)
    return name


# ----------------------------------------------------------------------------
# Window counts
# ----------------------------------------------------------------------------

def rising_edges(t, vd, start=0.0):
    edges = measure.crossings(t, vd, 0.0, "rise")
    return edges[edges >= start]


def cycle_phase(edges, time):
    """Ring cycles completed at time, interpolated between rising edges."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError("the rising edges must be at least two rising times")
    if not edges[0] <= time <= edges[-1]:
        raise MeasureError(f"{time:g} s lies outside the edges from {edges[0]:g} to {edges[-1]:g} s")
    index = min(int(np.searchsorted(edges, time, side="right")) - 1, edges.size - 2)
    return index + (time - edges[index]) / (edges[index + 1] - edges[index])


def window_count(edges, opening, length=WINDOW):
    """Cycles counted between two strobe edges length apart, the first at opening."""
    return cycle_phase(edges, opening + length) - cycle_phase(edges, opening)


def count_error(edges, wait, reference, step_time=STEP_TIME, length=WINDOW):
    """Window count after the step less the settled ring's count over the same length."""
    if not math.isfinite(reference) or reference <= 0.0:
        raise MeasureError(f"reference frequency {reference!r} is not positive")
    return window_count(edges, step_time + wait, length) - reference * length


def edge_frequency(edges, begin, end):
    """Mean frequency of the rising edges from begin to end."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= begin) & (edges <= end)]
    if inside.size < 5:
        raise MeasureError(f"only {inside.size} rising edges from {begin:g} to {end:g} s")
    return (inside.size - 1) / (inside[-1] - inside[0])


def block_deviations(edges, reference, begin, end, block):
    """Frequency of consecutive blocks from begin to end, relative to reference, less one."""
    if not math.isfinite(reference) or reference <= 0.0:
        raise MeasureError(f"reference frequency {reference!r} is not positive")
    if not block > 0.0:
        raise MeasureError(f"block {block!r} is not a positive time")
    count = int(math.floor((end - begin) / block + 1e-9))
    if count < 1:
        raise MeasureError(f"no {block:g} s block fits from {begin:g} to {end:g} s")
    centres = begin + block * (np.arange(count) + 0.5)
    deviations = np.array([edge_frequency(edges, begin + k * block, begin + (k + 1) * block) / reference - 1
                           for k in range(count)])
    return centres, deviations


def tail_time_constant(centres, deviations, floor):
    """Time constant of the last one-signed lobe of a deviation, fitted from its peak down to floor.

    Returns the time constant and the centre of the lobe's peak.
    """
    centres = np.asarray(centres, dtype=float)
    deviations = np.asarray(deviations, dtype=float)
    if centres.ndim != 1 or centres.shape != deviations.shape:
        raise MeasureError("centres and deviations must be 1-D arrays of one length")
    if not np.all(np.isfinite(centres)) or not np.all(np.isfinite(deviations)):
        raise MeasureError("the deviations hold a NaN or infinity")
    above = np.abs(deviations) > floor
    if not np.any(above):
        raise MeasureError(f"no deviation exceeds {floor:g}")
    last = int(np.nonzero(above)[0][-1])
    sign = np.sign(deviations[last])
    first = last
    while first > 0 and above[first - 1] and np.sign(deviations[first - 1]) == sign:
        first -= 1
    peak = first + int(np.argmax(np.abs(deviations[first:last + 1])))
    if last - peak < 2:
        raise MeasureError("fewer than three blocks fall from the last peak to the floor")
    slope, _ = np.polyfit(centres[peak:last + 1], np.log(np.abs(deviations[peak:last + 1])), 1)
    if slope >= 0.0:
        raise MeasureError("the last lobe does not decay")
    return -1.0 / slope, float(centres[peak])


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def emit(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def edges_of(sim, name, start=0.0):
    table = sim.table(f"{name}.txt")
    if "time" not in table or "vd" not in table:
        raise MeasureError(f"{name}.txt lacks time or vd")
    return rising_edges(table["time"], table["vd"], start)


def step_figures(name, edges, reference):
    before = edge_frequency(edges, PRE_START, STEP_TIME)
    emit(f"{name}_size_pct", (reference / before - 1) * 100)

    for wait in WAITS:
        error = count_error(edges, wait * REFCLK, reference)
        label = f"{name}_wait{round(wait * REFCLK * 1e9)}"
        emit(f"{label}_counts", error)
        emit(f"{label}_pct", 100 * error / (reference * WINDOW))

    # The step run's last stretch against the reference bounds the reference
    # error in every count error above.
    tail = edge_frequency(edges, STEP_STOP - TAIL, STEP_STOP)
    emit(f"{name}_tail_pct", (tail / reference - 1) * 100)

    _, swings = block_deviations(edges, reference, STEP_TIME, STEP_STOP, PEAK_BLOCK)
    emit(f"{name}_peak_pct", 100 * swings[np.argmax(np.abs(swings))])

    centres, deviations = block_deviations(edges, reference, STEP_TIME, STEP_STOP, TAIL_BLOCK)
    try:
        tau, peak = tail_time_constant(centres, deviations, TAIL_FLOOR)
    except MeasureError as error:
        print(f"{name}: no tail time constant, {error}", file=sys.stderr, flush=True)
        return
    emit(f"{name}_tail_tau_ns", tau * 1e9)
    emit(f"{name}_tail_from_ns", (peak - STEP_TIME) * 1e9)


def bench(sim, vdd):
    runs = decks(vdd)
    with ProcessPoolExecutor(WORKERS) as pool:
        futures = [pool.submit(simulate, sim, name, body) for name, body in runs.items()]
        for future in futures:
            future.result()

    references = {}
    for end in sorted({end for _, end in STEPS}):
        edges = edges_of(sim, f"reference{end:02d}", REFERENCE_FROM)
        references[end] = edge_frequency(edges, REFERENCE_FROM, REFERENCE_STOP)
        emit(f"ring_code{end:02d}_mhz", references[end] / 1e6)

    for start, end in STEPS:
        name = step_name(start, end)
        step_figures(name, edges_of(sim, name, PRE_START), references[end])

    emit("cpu_min", cpu_seconds() / 60)


def main():
    try:
        bench(Sim.from_environment(), corner_vdd())
    except (SimError, ValueError) as error:
        print(f"bench settle failed: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
