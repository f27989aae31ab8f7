# ============================================================================
# clock.py    clock-path phase spacing, duty cycle and latency
# ============================================================================
import math
import re

import numpy as np

from .measure import MeasureError, crossings
from .ring import CTLE_BIAS_LOAD
from .spice import SimError

# ----------------------------------------------------------------------------
# Lane timing and bench settings
# ----------------------------------------------------------------------------
UI = 800e-12
PERIOD = 2 * UI
PHASES = 8

IREF = 50e-6
CONTROL_RESISTANCE = 1e3
RESET_RELEASE = 1e-9

SLICER_LOAD = 12e-15
RETIMER_LOAD = 22e-15
SLICER_CLOCKS = (0, 1, 3, 4, 5, 7)

DATA_COMMON_MODE = 1.25
DATA_SWING = 0.3
DATA_EDGE = 100e-12
DATA_RESISTANCE = 1e3
DATA_WIRE = 10e-15

# Free-running runs are cut short, so only the last cycles are judged. A
# clock whose frequency moves between the judged cycles is not settled.
FREE_STOP = 45e-9
FREE_WINDOW = 16e-9
# The ring pulls in within about 15 ns of narrow 1010 injection on every corner
# run so far, and a ring still drifting at the window fails the lock check.
LOCK_STOP = 64e-9
LOCK_WINDOW = 24e-9
LOCK_TOLERANCE = 2e-3
LOCK_DRIFT = 0.05
SETTLE_TOLERANCE = 2e-3

SUBCKT_LINE = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


class ClockError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Pure measurements
# ----------------------------------------------------------------------------
def _times(values, label):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ClockError(f"{label} is not a list of times") from None
    if array.ndim != 1:
        raise ClockError(f"{label} must be a 1-D list of times")
    if not np.all(np.isfinite(array)):
        raise ClockError(f"{label} holds a NaN or infinity")
    if np.any(np.diff(array) <= 0):
        raise ClockError(f"{label} must rise strictly")
    return array


def clock_period(edges, label="clock edges"):
    """Mean period of a list of rising-edge times."""
    edges = _times(edges, label)
    if edges.size < 2:
        raise ClockError(f"{label}: a period needs two edges, got {edges.size}")
    return float((edges[-1] - edges[0]) / (edges.size - 1))


def phase_errors(edges, period=None):
    """Error of every clock edge from an even grid of len(edges) phases.

    edges holds one array of rising-edge times for each clock, clock k
    ideally k/len(edges) of a period after clock 0. For every edge of
    clock 0 the nearest edge of each clock is taken, so a clock that
    rises just before clock 0 still counts as late in the cycle. The
    mean error of each cycle is a common delay and is removed. Returns
    an array (cycles x clocks) in seconds.
    """
    if edges is None or len(edges) < 2:
        raise ClockError("phase spacing needs at least two clocks")
    clocks = [_times(values, f"clock {k} edges") for k, values in enumerate(edges)]
    for k, values in enumerate(clocks):
        if values.size == 0:
            raise ClockError(f"clock {k} has no rising edge")
    if period is None:
        period = clock_period(clocks[0], "clock 0 edges")
    if not (isinstance(period, (int, float)) and math.isfinite(period) and period > 0):
        raise ClockError(f"period {period!r} is not a positive time")
    count = len(clocks)
    step = period / count

    rows = []
    for start in clocks[0]:
        row = []
        for k, values in enumerate(clocks):
            target = start + k * step
            nearest = values[np.argmin(np.abs(values - target))]
            error = nearest - target
            if abs(error) > step / 2:
                break
            row.append(error)
        if len(row) == count:
            rows.append(row)
    if not rows:
        raise ClockError("no cycle holds an edge of every clock near its slot")
    errors = np.array(rows)
    return errors - errors.mean(axis=1, keepdims=True)


def spacing_error(edges, period=None, ui=None):
    """Worst phase error in UI, and the clock that has it.

    The UI is half the clock period unless given.
    """
    errors = phase_errors(edges, period)
    if period is None:
        period = clock_period(edges[0], "clock 0 edges")
    if ui is None:
        ui = period / 2
    worst = np.unravel_index(np.argmax(np.abs(errors)), errors.shape)
    return float(errors[worst] / ui), int(worst[1])


def duty_cycle(rises, falls):
    """Mean high fraction of the complete cycles between rising edges."""
    rises = _times(rises, "rising edges")
    falls = _times(falls, "falling edges")
    if rises.size < 2:
        raise ClockError(f"duty cycle needs two rising edges, got {rises.size}")
    fractions = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise ClockError(f"{inside.size} falling edges between rises at {start:.4g} s "
                             f"and {stop:.4g} s")
        fractions.append((inside[0] - start) / (stop - start))
    return float(np.mean(fractions))


def latencies(data, clock):
    """Delay from data crossings to the clock edge that follows them.

    Each crossing is paired with the nearest clock edge after it. Where
    several crossings precede one clock edge, only the last (shortest)
    counts. Returns one delay for every clock edge that has a crossing
    before it, in seconds.
    """
    data = _times(data, "data crossings")
    clock = _times(clock, "clock edges")
    if data.size == 0:
        raise ClockError("no data crossing")
    if clock.size == 0:
        raise ClockError("no clock edge")
    following = np.searchsorted(clock, data, side="right")
    shortest = {}
    for crossing, index in zip(data, following):
        if index == clock.size:
            continue
        delay = clock[index] - crossing
        if index not in shortest or delay < shortest[index]:
            shortest[index] = delay
    if not shortest:
        raise ClockError("no clock edge follows a data crossing")
    return np.array([shortest[index] for index in sorted(shortest)])


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def code_bits(code, width=5):
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 2 ** width:
        raise ClockError(f"code {code!r} is not an integer from 0 to {2 ** width - 1}")
    return [(code >> bit) & 1 for bit in range(width)]


def netlist_cells(sim):
    try:
        text = sim.netlist.read_text()
    except OSError as error:
        raise SimError(f"cell netlist unreadable: {error}") from None
    return {name.lower() for name in SUBCKT_LINE.findall(text)}


def require_cells(sim, names):
    missing = sorted(set(names) - netlist_cells(sim))
    if missing:
        raise SimError(f"cell netlist {sim.netlist} has no subcircuit {', '.join(missing)}")


def _controls(code, trim):
    lines = []
    for bit, value in enumerate(code_bits(code)):
        lines.append(f"Vcode{bit} code{bit} 0 {{{value}*vdd}}")
    for bit, value in enumerate(code_bits(trim, 2)):
        lines.append(f"Vtrim{bit} trim{bit} 0 {{{value}*vdd}}")
    return lines


# ring phases into clkbuf, as in circuits/lane.spice
LANE_PHASES = "p7 p0 p1 p2 p3 p4 p5 p6"


def _clock_section(sim, slicers=None):
    """Ring, DAC, clock buffer and their loads, shared by both decks.

    The slicers load the clocks where the netlist has them, unless slicers
    is False, which puts their input capacitance in their place.
    """
    if slicers is None or slicers:
        slicers = "slicer" in netlist_cells(sim)
    lines = [
        "Vdd vdd 0 {vdd}",
        "Vck vddck 0 {vdd}",
        f"Iref vdd iref {IREF}",
        f"Vrst rstb_src 0 pwl(0 0 {RESET_RELEASE} 0 {RESET_RELEASE + 50e-12} {{vdd}})",
        f"Rrst rstb_src rstb {CONTROL_RESISTANCE}",
        "Xbias iref ib_ctle ib_ring ib_dac vdd 0 bias",
        "Xswing ib_ring ictlr wide vbl vdd 0 swing_bias",
        CTLE_BIAS_LOAD,
        "Xdac ib_dac code0 code1 code2 code3 code4 trim0 trim1 ictl ictlr vdd 0 ring_dac",
        "Xring p0 p1 p2 p3 p4 p5 p6 p7 injp injn ictl vbl rstb vdd 0 ring",
        f"Xclk {LANE_PHASES} ictlr vbl ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 vddck 0 clkbuf",
        f"Cret ck2 0 {RETIMER_LOAD}",
    ]
    if slicers:
        lines.append("Vscm scm 0 {vdd*0.7}")
        lines.append("Vsdf sdp scm 0.02")
        for k in SLICER_CLOCKS:
            lines.append(f"Xsl{k} sdp scm ck{k} q{k} qb{k} vdd 0 slicer")
    else:
        for k in SLICER_CLOCKS:
            lines.append(f"Csl{k} ck{k} 0 {SLICER_LOAD}")
    return lines, slicers


def _edges(table, name, level, start, direction="rise"):
    try:
        times = crossings(table["time"], table[name], level, direction)
    except KeyError:
        raise SimError(f"waveform table has no {name}") from None
    except MeasureError as error:
        raise ClockError(f"{name}: {error}") from None
    return times[times >= start]


def _level(table):
    try:
        supply = float(np.median(table["v(vdd)"]))
    except KeyError:
        raise SimError("waveform table has no v(vdd)") from None
    if not supply > 1.0:
        raise ClockError(f"supply reads {supply!r} V")
    return supply, supply / 2


def _check_settled(edges, label):
    half = edges.size // 2
    if half < 2:
        raise ClockError(f"{label}: only {edges.size} edges in the judged window")
    first = clock_period(edges[:half + 1])
    last = clock_period(edges[half:])
    if abs(last - first) > SETTLE_TOLERANCE * last:
        raise ClockError(f"{label}: period moves from {first:.4g} s to {last:.4g} s")


# ----------------------------------------------------------------------------
# Free-running phase spacing
# ----------------------------------------------------------------------------
def phase_spacing(sim, code, trim=0, idle_injection=None, stop=FREE_STOP, window=FREE_WINDOW,
                  name=None, supply=None):
    """Phase spacing of ck0..ck7 with the ring running free at a DAC code.

    With idle_injection (the default when the netlist has pulse_gen) the
    pulse generator sits idle on the tails of stages 1 and 3, as it does
    in the lane during calibration. supply replaces the corner's vdd.
    Returns spacing error (UI, signed, worst clock), ck2 duty cycle,
    frequency, clock buffer current and the delay from the ring's p0 to ck0.
    """
    require_cells(sim, ("ring", "ring_dac", "clkbuf", "ring_stage"))
    if idle_injection is None:
        idle_injection = "pulse_gen" in netlist_cells(sim)
    elif idle_injection:
        require_cells(sim, ("pulse_gen",))
    name = name or f"clock_free_{code}"
    start = stop - window
    section, slicers = _clock_section(sim)

    # idle pulse generator, phase pairs held agreeing as with inj_en low
    injection = ["Vwide wide 0 0"]
    if idle_injection:
        injection += [
            "Vedge edge 0 0",
            "Vagree agree 0 {vdd}",
            "Xpulse agree edge agree edge 0 injp injn ictlr vdd 0 pulse_gen",
        ]

    probes = " ".join(f"v(ck{k})" for k in range(PHASES))
    body = "\n".join(
        section + _controls(code, trim) + injection + [
            ".control",
            "set num_threads=1",
            *supply_lines(supply),
            f"tran 2p {stop} 0 10p",
            f"meas tran iclk avg i(vck) from={start} to={stop}",
            "set wr_singlescale",
            "set wr_vecnames",
            "linearize",
            f"wrdata {name}.dat v(vdd) {probes} v(p0) v(p4)",
            "quit",
            ".endc",
        ])
    values = sim.run(name, body, expect=["iclk"])
    table = sim.table(f"{name}.dat")
    supply, level = _level(table)

    rises = [_edges(table, f"v(ck{k})", level, start) for k in range(PHASES)]
    try:
        ring = crossings(table["time"], table["v(p0)"] - table["v(p4)"], 0.0, "rise")
    except KeyError:
        raise SimError("waveform table has no v(p0) or v(p4)") from None
    _check_settled(rises[0], "ck0")
    period = clock_period(rises[0], "ck0 edges")
    error, worst = spacing_error(rises, period)
    falls = _edges(table, "v(ck2)", level, start, "fall")
    return {
        "frequency": 1 / period,
        "spacing_error": error,
        "worst_clock": worst,
        "duty_ck2": duty_cycle(rises[2], falls),
        "current": -values["iclk"],
        "slicer_loads": slicers,
        "idle_injection": bool(idle_injection),
        "path_delay": path_delay(ring, rises[0]),
        "outer_offsets_ui": [outer_offsets(rises[centre], rises[early], rises[late], period / 2)
                             for centre, early, late in ((0, 7, 1), (4, 3, 5))],
    }


def outer_offsets(centre, early, late, ui):
    """Mean (early, late) clock edge from each centre edge, in UI."""
    centre = _times(centre, "centre clock edges")
    result = []
    for edges, name in ((early, "early"), (late, "late")):
        edges = _times(edges, f"{name} clock edges")
        if edges.size == 0 or centre.size == 0:
            raise ClockError(f"no {name} or centre clock edge")
        nearest = edges[np.argmin(np.abs(edges[None, :] - centre[:, None]), axis=1)]
        # a window's first or last edge may pair across a period (two UI)
        offsets = ((nearest - centre) / ui + 1.0) % 2.0 - 1.0
        if np.any(np.abs(offsets) > 0.5):
            raise ClockError(f"the {name} clock sits {np.max(np.abs(offsets)):.2f} UI from the centre")
        result.append(float(np.mean(offsets)))
    return tuple(result)


def supply_lines(supply):
    """Control lines that run a deck at another supply than the corner's."""
    if supply is None:
        return []
    if not isinstance(supply, (int, float)) or not 1.0 < supply < 2.2:
        raise ClockError(f"supply {supply!r} is not a supply voltage in volts")
    return [f"alterparam vdd={supply:.4f}", "reset"]


def path_delay(ring_edges, clock_edges):
    """Mean delay from each clock edge's last preceding ring edge, in seconds."""
    ring = _times(ring_edges, "ring edges")
    clock = _times(clock_edges, "clock edges")
    index = np.searchsorted(ring, clock, side="right") - 1
    valid = index >= 0
    if not np.any(valid):
        raise ClockError("no clock edge follows a ring edge")
    return float(np.mean(clock[valid] - ring[index[valid]]))


# ----------------------------------------------------------------------------
# Locked clock-path latency
# ----------------------------------------------------------------------------
def data_source(stop, bit_time=UI):
    """PWL 1010 pattern, +1 then -1, starting at t = 0."""
    points = [(0.0, 1.0)]
    bits = int(stop / bit_time) + 1
    for n in range(1, bits):
        value = 1.0 if n % 2 == 0 else -1.0
        edge = n * bit_time
        points.append((edge - DATA_EDGE / 2, -value))
        points.append((edge + DATA_EDGE / 2, value))
    return points


def clock_latency(sim, code, trim=0, wide=0, stop=LOCK_STOP, window=LOCK_WINDOW,
                  bit_time=UI, name=None):
    """Delay from a data crossing at the edge_det input to ck0's rising edge.

    A 1010 pattern drives edge_det, pulse_gen, ring and clkbuf at a DAC
    code with injection on. The ring must lock to the data, so a ck0
    period more than LOCK_TOLERANCE from two bit times, or a latency that
    moves by more than LOCK_DRIFT of a bit time, raises.
    """
    require_cells(sim, ("ring", "ring_dac", "clkbuf", "ring_stage", "edge_det", "pulse_gen"))
    if wide not in (0, 1):
        raise ClockError(f"wide must be 0 or 1, got {wide!r}")
    name = name or f"clock_lock_{code}_{'wide' if wide else 'narrow'}"
    start = stop - window
    section, slicers = _clock_section(sim)
    half = DATA_SWING / 2
    pwl_p = " ".join(f"{t:.6g} {DATA_COMMON_MODE + half * v:.6g}" for t, v in data_source(stop, bit_time))
    pwl_n = " ".join(f"{t:.6g} {DATA_COMMON_MODE - half * v:.6g}" for t, v in data_source(stop, bit_time))
    body = "\n".join(
        section + _controls(code, trim) + [
            f"Vdp dps 0 pwl({pwl_p})",
            f"Vdn dns 0 pwl({pwl_n})",
            f"Rdp dps dp {DATA_RESISTANCE}",
            f"Rdn dns dn {DATA_RESISTANCE}",
            f"Cdp dp 0 {DATA_WIRE}",
            f"Cdn dn 0 {DATA_WIRE}",
            "Ven inj_en 0 {vdd}",
            f"Vwide wide 0 {{{wide}*vdd}}",
            "Xedge dp dn inj_en ictlr vbl a ab b bb vdd 0 edge_det",
            "Xpulse a ab b bb wide injp injn ictlr vdd 0 pulse_gen",
            ".control",
            "set num_threads=1",
            f"tran 2p {stop} 0 10p",
            "set wr_singlescale",
            "set wr_vecnames",
            "linearize",
            f"wrdata {name}.dat v(vdd) v(dp) v(dn) v(ck0) v(a) v(b) v(p3) v(p7) v(p0) v(p4)",
            "quit",
            ".endc",
        ])
    sim.run(name, body)
    table = sim.table(f"{name}.dat")
    supply, level = _level(table)

    clock = _edges(table, "v(ck0)", level, start)
    period = clock_period(clock, "ck0 edges")
    if abs(period - 2 * bit_time) > LOCK_TOLERANCE * 2 * bit_time:
        raise ClockError(f"ring not locked: ck0 period {period:.5g} s against "
                         f"{2 * bit_time:.5g} s of data")
    try:
        difference = table["v(dp)"] - table["v(dn)"]
        data = crossings(table["time"], difference, 0.0, "both")
    except KeyError:
        raise SimError("waveform table has no v(dp) or v(dn)") from None
    except MeasureError as error:
        raise ClockError(f"data: {error}") from None
    delays = latencies(data[data >= start - 2 * bit_time], clock)
    if np.ptp(delays) > LOCK_DRIFT * bit_time:
        raise ClockError(f"ring not locked: latency moves by {np.ptp(delays) / bit_time:.3f} UI "
                         f"over the window")
    try:
        ring = crossings(table["time"], table["v(p0)"] - table["v(p4)"], 0.0, "rise")
    except KeyError:
        raise SimError("waveform table has no v(p0) or v(p4)") from None
    # the ring's edge sits near a crossing, so its delay is averaged on the circle
    ring_delays = latencies(data[data >= start - 2 * bit_time], ring[ring >= start]) / bit_time
    ring_latency = float(np.angle(np.mean(np.exp(2j * np.pi * ring_delays))) / (2 * np.pi)) % 1.0
    return {
        "latency": float(np.mean(delays)),
        "latency_ui": float(np.mean(delays) / bit_time),
        "ring_latency_ui": ring_latency,
        "latency_spread": float(np.ptp(delays)),
        "frequency": 1 / period,
        "slicer_loads": slicers,
    }


def centre_latency(sim, code, trim=0, free=None):
    """clock_latency at zero detuning: 1010 data at the ring's free-running rate.

    The calibrated code leaves the ring up to half a DAC step off 625 MHz,
    and a locked ring's phase moves with that residual. The clock-centre
    row is judged at zero detuning, so the bit time here is half the period
    that phase_spacing measures at the same code in the lane's clock deck
    (design note 47). free, that deck's result, is measured when not given.
    """
    free = free or phase_spacing(sim, code, trim)
    frequency = free["frequency"]
    if not frequency > 0:
        raise ClockError(f"free-running frequency {frequency!r} is not a frequency")
    result = clock_latency(sim, code, trim, bit_time=1 / (2 * frequency),
                           name=f"clock_lock_{code}_narrow_zero")
    result["bit_time"] = 1 / (2 * frequency)
    return result


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    import argparse

    from .spice import Sim

    parser = argparse.ArgumentParser(description="clock-path figures at one DAC code")
    parser.add_argument("code", type=int)
    parser.add_argument("--trim", type=int, default=0)
    parser.add_argument("--latency", action="store_true", help="also run the locked 1010 bench")
    args = parser.parse_args(argv)

    sim = Sim.from_environment()
    free = phase_spacing(sim, args.code, args.trim)
    print(f"clock_frequency = {free['frequency']:.6e}")
    print(f"clock_spacing_error_ui = {abs(free['spacing_error']):.5f}")
    print(f"clock_duty_ck2 = {free['duty_ck2']:.4f}")
    print(f"clkbuf_current = {free['current']:.4e}")
    if args.latency:
        locked = clock_latency(sim, args.code, args.trim)
        print(f"clock_latency = {locked['latency']:.4e}")
        print(f"clock_latency_ui = {locked['latency_ui']:.4f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
