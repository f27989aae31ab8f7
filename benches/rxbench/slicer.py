# ============================================================================
# slicer.py    StrongARM slicer decision time, offset and current
# ============================================================================
import math
import re

import numpy as np

from . import digital
from .measure import MeasureError, crossings
from .spice import SimError

# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------
PERIOD = 1.6e-9
FIRST_EDGE = 0.8e-9
CLOCK_EDGE = 60e-12
CLOCK_RESISTANCE = 300.0
DATA_EDGE = 100e-12
DATA_RESISTANCE = 500.0
VOTE_LOAD = 5e-15

# Expected q after each rising clock edge of the decision-time deck. The
# first edge only presets the latch so every later edge must flip it.
POLARITIES = (-1, 1, -1, 1)

BISECT_LINE = re.compile(r"^\s*bisect\s+(\S+)\s+(\d+)\s+(\S+)\s+(\S+)\s*$")


class SlicerError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Pure helpers
# ----------------------------------------------------------------------------
def worst(delays):
    """Largest delay of a {label: seconds} mapping, as (label, seconds)."""
    if not delays:
        raise SlicerError("no decision delays to compare")
    for label, value in delays.items():
        if value is None or not math.isfinite(value) or value <= 0:
            raise SlicerError(f"decision delay for {label!r} is {value!r}")
    label = max(delays, key=lambda key: delays[key])
    return label, delays[label]


def decision_delays(t, clk, q, qb, polarities, vdd=None):
    """Delay from each clk rise to the later of the q and qb 50 % crossings.

    polarities holds the expected q (+1 high, -1 low) after each rising
    clock edge. An edge whose q does not move the expected way raises.
    Returns one delay a clock edge; the first (preset) edge gives None.
    """
    t = np.asarray(t, dtype=float)
    clk, q, qb = (np.asarray(v, dtype=float) for v in (clk, q, qb))
    if vdd is None:
        vdd = float(np.max(clk))
    if not vdd > 0.5:
        raise SlicerError(f"supply {vdd!r} V is not a CMOS level")
    level = vdd / 2
    try:
        edges = crossings(t, clk, level, "rise")
        q_rise, q_fall = crossings(t, q, level, "rise"), crossings(t, q, level, "fall")
        qb_rise, qb_fall = crossings(t, qb, level, "rise"), crossings(t, qb, level, "fall")
    except MeasureError as error:
        raise SlicerError(f"waveform unusable: {error}") from None
    if edges.size != len(polarities):
        raise SlicerError(f"{edges.size} rising clock edges, expected {len(polarities)}")

    delays = [None]
    for index in range(1, len(polarities)):
        start = edges[index]
        stop = edges[index + 1] if index + 1 < edges.size else t[-1]
        if polarities[index] == polarities[index - 1]:
            delays.append(None)
            continue
        if polarities[index] > 0:
            q_times, qb_times = q_rise, qb_fall
        else:
            q_times, qb_times = q_fall, qb_rise
        found = []
        for name, times in (("q", q_times), ("qb", qb_times)):
            inside = times[(times > start) & (times < stop)]
            if inside.size == 0:
                raise SlicerError(f"{name} did not switch after clock edge {index} at {start:.4g} s")
            found.append(inside[0])
        delays.append(max(found) - start)
    return delays


def bisect_narrow(low, high, probe, decision):
    """Next bracket of the threshold after one probe.

    decision is +1 when q came out high (input above threshold) and -1 when
    low, so a high decision moves the upper bound down to the probe.
    """
    if not low < high:
        raise SlicerError(f"bracket [{low!r}, {high!r}] is empty")
    if not low <= probe <= high:
        raise SlicerError(f"probe {probe!r} lies outside [{low!r}, {high!r}]")
    if decision > 0:
        return low, probe
    if decision < 0:
        return probe, high
    raise SlicerError("a decision of zero is metastable, not a bit")


def replay_bisection(steps, low, high):
    """Check a printed bisection step by step and return the threshold.

    steps is a list of (index, probe, decision). The two first steps probe
    the bracket ends and must decide low and high; each later probe must be
    the middle of the bracket so far.
    """
    if len(steps) < 3:
        raise SlicerError(f"bisection printed {len(steps)} steps, needs at least 3")
    for position, (index, _, _) in enumerate(steps):
        if index != position:
            raise SlicerError(f"bisection step {position} is numbered {index}")
    (_, first, first_decision), (_, second, second_decision) = steps[:2]
    if not (math.isclose(first, low, abs_tol=1e-9) and math.isclose(second, high, abs_tol=1e-9)):
        raise SlicerError(f"bracket ends probed at {first!r} and {second!r}, not {low!r} and {high!r}")
    if first_decision > 0:
        raise SlicerError(f"offset is below {low!r} V, outside the bisection range")
    if second_decision < 0:
        raise SlicerError(f"offset is above {high!r} V, outside the bisection range")
    for _, probe, decision in steps[2:]:
        middle = (low + high) / 2
        # ngspice echoes six significant digits
        if not math.isclose(probe, middle, rel_tol=1e-5, abs_tol=1e-9):
            raise SlicerError(f"probe {probe!r} is not the bracket middle {middle!r}")
        low, high = bisect_narrow(low, high, middle, decision)
    return (low + high) / 2


def parse_bisection(text, sign):
    """(index, probe, decision) tuples of one preset side.

    ngspice prints 'bisect SIGN N PROBE Q_MINUS_QB' for every probe.
    """
    steps = []
    for line in text.splitlines():
        match = BISECT_LINE.match(line)
        if not match:
            continue
        try:
            side = float(match.group(1))
            probe, difference = float(match.group(3)), float(match.group(4))
        except ValueError:
            raise SlicerError(f"garbled bisection line: {line.strip()!r}") from None
        if side != sign:
            continue
        decision = 1 if difference > 0 else -1 if difference < 0 else 0
        steps.append((int(match.group(2)), probe, decision))
    return steps


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def _sources(clock_edges):
    clock = (f"Vclk clk_src 0 PULSE(0 {{vdd}} {FIRST_EDGE - CLOCK_EDGE / 2:.4g} {CLOCK_EDGE:.4g} "
             f"{CLOCK_EDGE:.4g} {PERIOD / 2 - CLOCK_EDGE:.4g} {PERIOD:.4g} {clock_edges})")
    return "\n".join([
        "Vsupply vdd 0 {vdd}",
        clock,
        f"Rclk clk_src clk {CLOCK_RESISTANCE:g}",
        f"Rinp inp_src inp {DATA_RESISTANCE:g}",
        f"Rinn inn_src inn {DATA_RESISTANCE:g}",
        "Xdut inp inn clk q qb vdd 0 slicer",
        f"Cvote_q  q  0 {VOTE_LOAD:g}",
        f"Cvote_qb qb 0 {VOTE_LOAD:g}",
    ])


def _data_pwl(vcm, vin_diff, polarities, sign):
    # Data moves at each falling clock edge, well away from the sampling edge.
    points = [(0.0, vcm + sign * polarities[0] * vin_diff / 2)]
    for index in range(1, len(polarities)):
        change = FIRST_EDGE + (index - 0.5) * PERIOD
        points.append((change, points[-1][1]))
        points.append((change + DATA_EDGE, vcm + sign * polarities[index] * vin_diff / 2))
    return " ".join(f"{time:.5g} {value:.6g}" for time, value in points)


def decision_time(sim, vin_diff=0.02, vcm=1.25, name="slicer_decision"):
    """Worse of the rising and falling decision delays at vin_diff, in seconds."""
    if not vin_diff > 0:
        raise SlicerError(f"vin_diff must be positive, not {vin_diff!r}")
    stop = FIRST_EDGE + (len(POLARITIES) - 0.5) * PERIOD
    body = "\n".join([
        _sources(len(POLARITIES)),
        f"Vinp inp_src 0 PWL({_data_pwl(vcm, vin_diff, POLARITIES, 1)})",
        f"Vinn inn_src 0 PWL({_data_pwl(vcm, vin_diff, POLARITIES, -1)})",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 1p {stop:.4g}",
        f"wrdata {name}.dat v(clk) v(q) v(qb) v(vdd)",
        "quit",
        ".endc",
    ])
    sim.run(name, body)
    table = sim.table(f"{name}.dat")
    try:
        t, clk, q, qb, vdd = (table[key] for key in ("time", "v(clk)", "v(q)", "v(qb)", "v(vdd)"))
    except KeyError as error:
        raise SimError(f"{name}.dat lacks column {error}") from None
    delays = decision_delays(t, clk, q, qb, POLARITIES, float(np.median(vdd)))
    by_polarity = {}
    for polarity, delay in zip(POLARITIES, delays):
        if delay is None:
            continue
        label = "rise" if polarity > 0 else "fall"
        by_polarity[label] = max(delay, by_polarity.get(label, 0.0))
    return worst(by_polarity)[1]


def thresholds(sim, span=0.08, steps=10, vcm=1.25, name="slicer_offset"):
    """Input threshold in volts after q was preset low and preset high.

    Both bisections run inside one ngspice run, so a mismatch sample drawn
    at parse time is the same for every probe. Each probe is its own
    transient with two clock edges. The first edge sees a large preset input
    and the second sees the probe alone, and q - qb is read at the end of
    the second clock-high phase. Returns {-1: volts, 1: volts}.
    """
    if not span > 0 or not 1 <= steps <= 30:
        raise SlicerError(f"span {span!r} or steps {steps!r} out of range")
    edges = 2
    stop = FIRST_EDGE + (edges - 0.5) * PERIOD
    change = FIRST_EDGE + PERIOD / 2
    body = "\n".join([
        _sources(edges),
        f"Vprobe_p inp_probe 0 DC {vcm:.6g}",
        f"Vprobe_n inn_probe 0 DC {vcm:.6g}",
        "Vpreset preset 0 DC 0",
        f"Vshape shape 0 PWL(0 1 {change:.4g} 1 {change + DATA_EDGE:.4g} 0)",
        "Bpreset_p inp_src inp_probe V = v(shape) * v(preset) / 2",
        "Bpreset_n inn_src inn_probe V = -v(shape) * v(preset) / 2",
        ".control",
        "set num_threads=1",
        "let sides = 0",
        "while sides < 2",
        "  let sign = 2 * sides - 1",
        f"  let preset_value = {4 * span:.6g} * sign",
        "  alter vpreset dc = preset_value",
        f"  let low = {-span:.6g}",
        f"  let high = {span:.6g}",
        "  let step = 0",
        f"  while step < {steps + 2}",
        "    if step = 0",
        "      let probe = low",
        "    else",
        "      if step = 1",
        "        let probe = high",
        "      else",
        "        let probe = (low + high) / 2",
        "      end",
        "    end",
        f"    let pside = {vcm:.6g} + probe / 2",
        f"    let nside = {vcm:.6g} - probe / 2",
        "    alter vprobe_p dc = pside",
        "    alter vprobe_n dc = nside",
        f"    tran 2p {stop:.4g}",
        "    let last = length(time) - 1",
        "    let difference = v(q)[last] - v(qb)[last]",
        "    echo bisect $&sign $&step $&probe $&difference",
        "    if step > 1",
        "      if difference > 0",
        "        let high = probe",
        "      else",
        "        let low = probe",
        "      end",
        "    end",
        "    destroy",
        "    let step = step + 1",
        "  end",
        "  let sides = sides + 1",
        "end",
        "quit",
        ".endc",
    ])
    sim.run(name, body)
    text = (sim.workdir / f"{name}.log").read_text()
    found = {}
    for sign in (-1, 1):
        found[sign] = replay_bisection(parse_bisection(text, sign), -span, span)
    return found


def _sides(found):
    try:
        low, high = found[-1], found[1]
    except (KeyError, TypeError):
        raise SlicerError(f"thresholds {found!r} lack a preset side") from None
    for value in (low, high):
        if value is None or not math.isfinite(value):
            raise SlicerError(f"threshold {value!r} is not a voltage")
    return low, high


def centre(found):
    """Mean of the two preset thresholds in volts."""
    low, high = _sides(found)
    return (low + high) / 2


def offset(sim, **options):
    """Input offset in volts, the mean of the two preset thresholds."""
    return centre(thresholds(sim, **options))


def hysteresis(found):
    """Threshold after q low minus threshold after q high, in volts."""
    low, high = _sides(found)
    return low - high


def supply_current(sim, vcm=1.25, vin_diff=0.02, name="slicer_current"):
    """Mean supply current in amperes over two clock periods of toggling data."""
    stop = FIRST_EDGE + (len(POLARITIES) - 0.5) * PERIOD
    start = stop - 2 * PERIOD
    body = "\n".join([
        _sources(len(POLARITIES)),
        f"Vinp inp_src 0 PWL({_data_pwl(vcm, vin_diff, POLARITIES, 1)})",
        f"Vinn inn_src 0 PWL({_data_pwl(vcm, vin_diff, POLARITIES, -1)})",
        ".control",
        "set num_threads=1",
        f"tran 1p {stop:.4g}",
        f"meas tran slicer_supply avg i(vsupply) from={start:.4g} to={stop:.4g}",
        "quit",
        ".endc",
    ])
    value = sim.run(name, body, expect=["slicer_supply"])["slicer_supply"]
    if not value < 0:
        raise SlicerError(f"supply source delivers {-value!r} A, expected a positive current")
    return -value


# ----------------------------------------------------------------------------
# Back end behind the slicers
# ----------------------------------------------------------------------------
BACKEND_KEYS = ("words", "word_errors", "flag_errors", "idd", "word_delay", "word_setup",
                "strobe_latency_min", "strobe_latency_max", "strobe_div_errors", "strobe_div_stray")


def edge_start(decision, edge=digital.EDGE):
    """Start of a linear output edge whose midpoint lies decision after the clock."""
    if decision is None or not math.isfinite(decision) or decision <= 0:
        raise SlicerError(f"decision delay {decision!r} is not a delay")
    start = decision - edge / 2
    if start <= 0:
        raise SlicerError(f"decision delay {decision:.4g} s is shorter than half a {edge:.3g} s edge")
    return start


def backend_figures(result):
    """Bench figures of one back-end check, in ps and mA."""
    missing = [key for key in BACKEND_KEYS if key not in result]
    if missing:
        raise SlicerError(f"back-end check lacks {', '.join(missing)}")
    for key in BACKEND_KEYS:
        value = result[key]
        if value is None or not math.isfinite(value):
            raise SlicerError(f"back-end {key} is {value!r}")
    if result["words"] < 1:
        raise SlicerError("the back-end check compared no words")
    return {
        "backend_words": int(result["words"]),
        "backend_word_errors": int(result["word_errors"]),
        "backend_flag_errors": int(result["flag_errors"]),
        "backend_errors": int(result["word_errors"] + result["flag_errors"]),
        "backend_setup_margin_ps": result["word_setup"] * 1e12,
        "backend_word_delay_ps": result["word_delay"] * 1e12,
        "backend_idd_ma": result["idd"] * 1e3,
        "strobe_latency_cycles_min": result["strobe_latency_min"],
        "strobe_latency_cycles_max": result["strobe_latency_max"],
        "strobe_div_errors": int(result["strobe_div_errors"] + result["strobe_div_stray"]),
    }


def backend_check(sim, decision, check=digital.check_backend):
    """Vote, retimer and deser fed at the slicer decision delay of this corner."""
    return backend_figures(check(sim, decision_delay=edge_start(decision)))
