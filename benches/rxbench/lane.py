# ============================================================================
# lane.py    whole-lane PRBS7 run through pads and channel
# ============================================================================
import json
import math
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from . import ring, sources
from .measure import MeasureError, crossings

UI = 800e-12
WORD_BITS = 10
CODES = 32
REF_CURRENT = 50e-6
TARGET = 625e6
PATTERN_BITS = 127
ROOT = Path(__file__).resolve().parents[2]
LANE = ROOT / "circuits" / "lane.spice"
CHANNEL = ROOT / "channel" / "channel.spice"

# ----------------------------------------------------------------------------
# Detuning and lock rules
# ----------------------------------------------------------------------------
DETUNING = 0.01 + 200e-6     # residual calibration error plus reference offset
DETUNING_SIGN = +1           # +1 sends the data faster than twice the ring
WANDER_LIMIT = 0.05          # UI, phase change over one pattern period
LOCK_FLAGS = 4               # flagged words in 64 below which the logic locks
LOSS_FLAGS = 16              # flagged words in 64 at which the logic drops lock
RULE_WORDS = 64
MIN_AGREEMENT = 0.9          # centre decisions against received bits

SIGNALS = ["v(wclk)"] + [f"v(word{index})" for index in range(WORD_BITS)] + [
    "v(early)", "v(late)", "v(vdd_lane)", "i(vlane_supply)", "v(xlane.dp)", "v(xlane.dn)",
    "v(xlane.p0)", "v(xlane.p4)", "v(xlane.ck0)", "v(xlane.ck4)", "v(wide)",
    "v(xlane.ck7)", "v(xlane.ck1)", "v(xlane.ck3)", "v(xlane.ck5)"]
# early, centre and late clocks of the even and the odd slicers
OUTER_CLOCKS = {"even": ("v(xlane.ck7)", "v(xlane.ck1)"), "odd": ("v(xlane.ck3)", "v(xlane.ck5)")}


@dataclass
class LanePlan:
    code: int
    input_common_mode: float
    ui: float = UI
    trim: int = 0
    wide_bits: int = 40
    bits: int = 340
    rstb_ns: float = 2.0
    data_start_ns: float = 4.0
    settle_words: int = 3
    seed: int = 0x7F
    rail_seed: int = 7
    step_ps: float = 5.0
    max_step_ps: float = 20.0

    @property
    def rate(self):
        return 1.0 / self.ui

    @property
    def start(self):
        return self.data_start_ns * 1e-9

    @property
    def narrow_from(self):
        return self.start + self.wide_bits * self.ui


# ----------------------------------------------------------------------------
# Code search and data rate
# ----------------------------------------------------------------------------
def probe_frequency(sim, vdd, code, trim=0):
    """Free-running ring frequency (Hz) at one code and trim, from a short ring bench run."""
    label = f"probe_c{code:02d}" + (f"_t{trim}" if trim else "")
    result = ring._run_codes(sim, f"ring_{label}", vdd, [(label, code, trim, vdd)])[label]
    return float(ring.free_running_frequency(result["time"], result["vd"]))


def search_code(frequency_at, target=TARGET, codes=CODES):
    """Code nearest target by a binary search, MSB first, and the frequencies it visited.

    The search keeps each bit whose trial code runs at or below target, then
    compares the result with the next code up. That visits five or six codes
    and needs the frequency to rise with the code.
    """
    width = int(codes - 1).bit_length()
    if codes < 2 or 1 << width != codes:
        raise ValueError(f"{codes} codes is not a power of two")
    if not math.isfinite(target) or target <= 0:
        raise ValueError(f"target {target!r} is not a positive frequency")

    visited = {}

    def frequency(code):
        if code not in visited:
            value = float(frequency_at(code))
            if not math.isfinite(value) or value <= 0:
                raise MeasureError(f"code {code} gave frequency {value!r}")
            visited[code] = value
        return visited[code]

    code = 0
    for bit in reversed(range(width)):
        trial = code | (1 << bit)
        if frequency(trial) <= target:
            code = trial
    candidates = [code] + ([code + 1] if code + 1 < codes else [])
    best = min(candidates, key=lambda candidate: abs(frequency(candidate) - target))

    ordered = [visited[key] for key in sorted(visited)]
    if any(later <= earlier for earlier, later in zip(ordered, ordered[1:])):
        raise MeasureError("the ring frequency does not rise with the code over the codes visited: "
                           + ", ".join(f"{key}: {visited[key] / 1e6:.2f} MHz" for key in sorted(visited)))
    return best, visited


def lane_code(sim, vdd, target=TARGET):
    """Lane code and the free-running frequencies probed on the way.

    Stands in for the training logic's calibration until the logic runs on the model.
    """
    return search_code(lambda code: probe_frequency(sim, vdd, code), target)


def data_ui(free_running, detuning=DETUNING, sign=DETUNING_SIGN):
    """Unit interval of data sent detuning away from twice the ring frequency."""
    if not math.isfinite(free_running) or free_running <= 0:
        raise ValueError(f"free-running frequency {free_running!r} is not positive")
    if sign not in (-1, 1):
        raise ValueError(f"detuning sign must be +1 or -1, not {sign!r}")
    if not 0 <= detuning < 0.2:
        raise ValueError(f"detuning {detuning!r} is not a fraction below 0.2")
    return 1.0 / (2.0 * free_running * (1.0 + sign * detuning))


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def _logic_source(name, node, level, vdd):
    return f"V{name} {node}_s 0 {vdd if level else 0}\nR{name} {node}_s {node} 1k\n"


def deck_body(plan, vdd, bits, out_file):
    if not 0 <= plan.code < CODES or not 0 <= plan.trim < 4:
        raise ValueError(f"code {plan.code} or trim {plan.trim} out of range")
    if not 0.5 < plan.input_common_mode < vdd:
        raise ValueError(f"input common mode {plan.input_common_mode!r} V is not inside the rail")
    ui = plan.ui
    t0 = plan.start
    stop = t0 + (len(bits) + 2) * ui
    wide_off = plan.narrow_from

    # far end: 800 mVppd into a matched load from 50 ohm each side
    high, low = 0.4, -0.4
    # The line idles at zero before the first bit, so the preset coupling holds no offset.
    positive = [(0.0, 0.0)] + sources.nrz_pwl(bits, ui=ui, edge=100e-12, high=high, low=low, t0=t0)
    negative = [(time, -value) for time, value in positive]

    text = []
    neighbours = sources.neighbour_currents(stop, plan.rail_seed)
    text.append(sources.rail_netlist(neighbours, lane_vdd="vdd_lane", supply=f"{vdd}"))
    text.append("Vfp fp 0 " + sources.pwl_text(positive))
    text.append("Vfn fn 0 " + sources.pwl_text(negative))
    text.append("Rfp fp chp 50\nRfn fn chn 50")
    text.append("Xch chp chn farp farn channel")

    # AC coupling, preset to the front end's operating point by .ic
    common = f"{plan.input_common_mode:.4f}"
    text.append("Cacp farp inp 100n\nCacn farn inn 100n")
    text.append(f".ic v(inp)={common} v(inn)={common}")

    text.append(f"Iref rail_source iref {REF_CURRENT}")
    for bit in range(5):
        text.append(_logic_source(f"code{bit}", f"code{bit}", (plan.code >> bit) & 1, vdd))
    for bit in range(2):
        text.append(_logic_source(f"trim{bit}", f"trim{bit}", (plan.trim >> bit) & 1, vdd))
    text.append(_logic_source("inj", "inj_en", 1, vdd))
    rise = 50e-12
    text.append(f"Vwide wide_s 0 pwl(0 {vdd} {wide_off:.6g} {vdd} {wide_off + rise:.6g} 0)\n"
                "Rwide wide_s wide 1k")
    rstb = plan.rstb_ns * 1e-9
    text.append(f"Vrstb rstb_s 0 pwl(0 0 {rstb:.6g} 0 {rstb + rise:.6g} {vdd})\nRrstb rstb_s rstb 1k")

    # lane instance
    words = " ".join(f"word{index}" for index in range(WORD_BITS))
    text.append(_logic_source("strobe", "strobe", 0, vdd)
                + "Xlane inp inn iref code0 code1 code2 code3 code4 trim0 trim1 wide inj_en rstb\n"
                f"+ {words} wclk early late div0 div1 div2 strobe sack vdd_lane 0 lane")
    for index in range(WORD_BITS):
        text.append(f"Cw{index} word{index} 0 5f")
    text.append("Cwclk wclk 0 20f\nCearly early 0 5f\nClate late 0 5f")

    step = plan.step_ps * 1e-12
    # Saving only what the analysis reads keeps a long run from slowing down.
    text.append(".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
                f"save {' '.join(SIGNALS)}\n"
                f"tran {step:.4g} {stop:.6g} 0 {plan.max_step_ps * 1e-12:.4g}\n"
                f"wrdata {out_file} {' '.join(SIGNALS)}\n"
                "quit\n.endc")
    return "\n".join(text) + "\n", stop


# ----------------------------------------------------------------------------
# Words and bits
# ----------------------------------------------------------------------------
def sample_words(time, wclk, words, threshold):
    """Word bits (word0 first) at each rising wclk crossing, with the edge times."""
    edges = crossings(time, wclk, threshold, "rise")
    if edges.size == 0:
        raise MeasureError("wclk never rises")
    columns = [np.interp(edges, time, word) > threshold for word in words]
    return edges, np.array(columns, dtype=int).T


def align_prbs(received, pattern):
    """Best cyclic shift of a periodic pattern against the received bits, and its errors."""
    received = np.asarray(received, dtype=int)
    pattern = np.asarray(pattern, dtype=int)
    if received.size == 0:
        raise MeasureError("no bits were received to compare")
    if pattern.size == 0:
        raise MeasureError("the sent pattern is empty")
    period = pattern.size
    index = np.arange(received.size)
    errors = [int(np.count_nonzero(received != pattern[(index + shift) % period]))
              for shift in range(period)]
    best = int(np.argmin(errors))
    return best, errors[best]


def sampling_instants(edge_times, decisions, word_times, words, latest=40):
    """Index of the centre-clock edge that sampled each received bit.

    Consecutive words hold consecutive centre samples, word0 first, so bit b
    of word j came from edge base + WORD_BITS * j + b. The base is the one at
    which the centre decisions agree best with the received bits, searched
    over the latest edges before the first word edge.
    """
    edge_times = np.asarray(edge_times, dtype=float)
    decisions = np.asarray(decisions, dtype=int)
    word_times = np.asarray(word_times, dtype=float)
    words = np.asarray(words, dtype=int)
    if edge_times.ndim != 1 or edge_times.shape != decisions.shape or edge_times.size == 0:
        raise MeasureError("edge times and decisions must be equal, non-empty 1-D arrays")
    if words.ndim != 2 or words.shape[0] == 0 or words.shape != (word_times.size, WORD_BITS):
        raise MeasureError(f"words must be one row of {WORD_BITS} bits for each word time")
    if np.any(np.diff(edge_times) <= 0) or np.any(np.diff(word_times) <= 0):
        raise MeasureError("edge and word times must rise strictly")
    if word_times.size > 1:
        spacing = np.diff(word_times)
        if np.any(np.abs(spacing / np.median(spacing) - 1) > 0.25):
            raise MeasureError("the word clock skipped or added an edge in the compared window")

    before = int(np.searchsorted(edge_times, word_times[0]))
    offsets = WORD_BITS * np.arange(words.shape[0])[:, None] + np.arange(WORD_BITS)[None, :]
    scores = {}
    for base in range(max(before - latest, 0), before):
        index = base + offsets
        if index[-1, -1] >= edge_times.size:
            break
        scores[base] = float(np.mean(decisions[index] == words))
    if not scores:
        raise MeasureError("too few centre-clock edges to map the received bits")
    base = max(scores, key=scores.get)
    if scores[base] < MIN_AGREEMENT:
        raise MeasureError(f"centre decisions agree with at most {scores[base]:.0%} of the "
                           "received bits; the samples can't be mapped")
    return base + offsets


def sampling_margin(values):
    """Smallest magnitude of the slicer input over the given samples."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite slicer input samples")
    return float(np.min(np.abs(values)))


# ----------------------------------------------------------------------------
# Clock against the data grid
# ----------------------------------------------------------------------------
def grid_phase(edge_times, start, ui):
    """Unwrapped phase (UI) of clock edges against the sent grid start + k ui."""
    edges = np.asarray(edge_times, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or not np.all(np.isfinite(edges)):
        raise MeasureError("at least two finite clock edges are needed")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("clock edges must rise strictly")
    if not ui > 0:
        raise MeasureError(f"unit interval {ui!r} is not positive")
    position = np.mod((edges - start) / ui, 1.0)
    return np.unwrap(2 * np.pi * position) / (2 * np.pi)


def clock_wander(edge_times, start, ui, pattern_bits=PATTERN_BITS):
    """(wander, slips) of a centre clock against the data grid.

    A locked clock repeats its phase wherever the pattern repeats, so wander
    is the largest phase change between edges one pattern period apart
    (pattern-dependent jitter cancels; a free ring shows its own drift).
    Slips counts the whole UI by which the phase leaves its first value.
    """
    phase = grid_phase(edge_times, start, ui)
    step = int(round(np.median(np.diff(edge_times)) / ui))
    if step < 1:
        raise MeasureError("clock edges are closer than one unit interval")
    lag = math.lcm(pattern_bits, step) // step
    if phase.size <= lag:
        raise MeasureError(f"{phase.size} clock edges do not span one pattern period "
                           f"({lag + 1} are needed)")
    wander = float(np.max(np.abs(phase[lag:] - phase[:-lag])))
    slips = int(np.floor(np.max(np.abs(phase - phase[0])) + 0.5))
    return wander, slips


def grid_slips(edge_times, start, ui):
    """Whole UI by which a centre clock leaves its first phase against the data grid.

    These are the slips of clock_wander, for a window too short to hold one
    pattern period.
    """
    phase = grid_phase(edge_times, start, ui)
    return int(np.floor(np.max(np.abs(phase - phase[0])) + 0.5))


def lock_time(edge_times, period, tolerance, tail_time):
    """First time after which the clock phase stays within tolerance of its final value.

    The phase is taken modulo period, so with twice the data UI it is judged
    against the data grid.
    """
    edge_times = np.asarray(edge_times, dtype=float)
    if edge_times.size < 8:
        raise MeasureError(f"only {edge_times.size} clock edges to judge lock")
    phase = np.mod(edge_times, period) / period
    tail = phase[edge_times >= tail_time]
    if tail.size < 4:
        raise MeasureError("too few clock edges after the settling time")
    final = np.angle(np.mean(np.exp(2j * np.pi * tail))) / (2 * np.pi)
    error = np.abs((phase - final + 0.5) % 1.0 - 0.5)
    outside = np.nonzero(error > tolerance)[0]
    if outside.size == 0:
        return float(edge_times[0])
    if outside[-1] == edge_times.size - 1:
        raise MeasureError("the clock phase had not settled at the end of the run")
    return float(edge_times[outside[-1] + 1])


# ----------------------------------------------------------------------------
# Flagged words
# ----------------------------------------------------------------------------
def flagged_words(early, late):
    """Words with early or late set, from the two flag columns."""
    early = np.asarray(early, dtype=int)
    late = np.asarray(late, dtype=int)
    if early.ndim != 1 or early.shape != late.shape or early.size == 0:
        raise MeasureError("early and late must be equal, non-empty 1-D arrays")
    if np.any((early != 0) & (early != 1)) or np.any((late != 0) & (late != 1)):
        raise MeasureError("early and late must be 0 or 1")
    return (early | late).astype(bool)


def flags_per_64(flagged):
    """Flagged words per 64: the worst 64-word window, or scaled from a shorter run."""
    flagged = np.asarray(flagged, dtype=int)
    if flagged.ndim != 1 or flagged.size == 0:
        raise MeasureError("no words to count flags over")
    if flagged.size < RULE_WORDS:
        return float(flagged.sum()) * RULE_WORDS / flagged.size
    window = np.convolve(flagged, np.ones(RULE_WORDS, dtype=int), mode="valid")
    return float(window.max())


def lock_rule(per_64):
    """(locks, keeps lock) under the logic's rule on flagged words per 64."""
    if not math.isfinite(per_64) or per_64 < 0:
        raise MeasureError(f"flagged words per 64 of {per_64!r} is not a count")
    return per_64 < LOCK_FLAGS, per_64 < LOSS_FLAGS


# ----------------------------------------------------------------------------
# What the model replays and is compared on
# ----------------------------------------------------------------------------
def bit_grid(crossing_times, bits, ui, start):
    """Time of sent bit 0's grid point at the slicer input, and the grid's rms error in UI.

    The grid is fitted through the crossings given, so it runs through
    their mean; each crossing is numbered by the sent transition it
    carries, taking the numbering that puts bit 0 within one pattern
    period after the data's start.
    """
    crossing_times = np.asarray(crossing_times, dtype=float)
    if crossing_times.ndim != 1 or crossing_times.size < 8:
        raise MeasureError("too few data crossings to fit the bit grid")
    bits = np.asarray(bits)
    steps = np.round(np.diff(crossing_times) / ui).astype(int)
    if np.any(steps < 1):
        raise MeasureError("data crossings closer than one bit")
    relative = np.r_[0, np.cumsum(steps)]
    transitions = set((np.nonzero(bits[1:] != bits[:-1])[0] + 1).tolist())
    best = None
    for first in sorted(transitions):
        index = relative + first
        if index[-1] >= bits.size or not all(int(k) in transitions for k in index):
            continue
        origin = float(np.mean(crossing_times - index * ui))
        if not 0 <= origin - start < PATTERN_BITS * ui:
            continue
        error = float(np.sqrt(np.mean((crossing_times - origin - index * ui) ** 2)) / ui)
        if best is None or error < best[1]:
            best = (origin, error)
    if best is None:
        raise MeasureError("the data crossings match no run of sent transitions")
    return best


def per_bit_mean(time, values, origin, ui, count):
    """Mean of values over each bit interval origin + [n, n + 1) ui, n below count."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    edges = origin + np.arange(count + 1) * ui
    edges = np.clip(edges, time[0], time[-1])
    integral = np.r_[0.0, np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(time))]
    at = np.interp(edges, time, integral)
    width = np.diff(edges)
    result = np.full(count, np.nan)
    valid = width > 0
    result[valid] = np.diff(at)[valid] / width[valid]
    last = np.nonzero(valid)[0]
    if last.size == 0:
        raise MeasureError("no bit interval lies inside the run")
    # The last bits sent reach the slicer input after the run ends (the
    # channel's delay), past every compared word; they keep the last value.
    result[last[-1] + 1:] = result[last[-1]]
    result[:last[0]] = result[last[0]]
    return result


def circular_mean(positions):
    """Mean of positions modulo one, taken on the circle, in [0, 1)."""
    positions = np.asarray(positions, dtype=float)
    if positions.size == 0 or not np.all(np.isfinite(positions)):
        raise MeasureError("no finite position to average")
    return float(np.mod(np.angle(np.mean(np.exp(2j * np.pi * positions))) / (2 * np.pi), 1.0))


def outer_values(time, differential, centre, even, clocks, threshold):
    """Slicer input at the early and late sample of each centre sample.

    Each centre edge takes its own slicers' early clock edge just before it
    and late clock edge just after it.
    """
    values = np.empty((centre.size, 2))
    for side in (0, 1):
        for parity, mask in (("even", even), ("odd", ~even)):
            edges = crossings(time, clocks[parity][side], threshold, "rise")
            if edges.size == 0:
                raise MeasureError(f"the {parity} {'early' if side == 0 else 'late'} clock never rises")
            chosen = centre[mask]
            if side == 0:
                index = np.searchsorted(edges, chosen) - 1
            else:
                index = np.searchsorted(edges, chosen)
            if np.any(index < 0) or np.any(index >= edges.size):
                raise MeasureError("an outer clock edge is missing around a centre sample")
            values[mask, side] = np.interp(edges[index], time, differential)
    return values


def signed_margins(centre_values, outer):
    """Smallest early and late slicer input towards the centre's decision (mV)."""
    sign = np.sign(np.asarray(centre_values, dtype=float))
    if np.any(sign == 0):
        raise MeasureError("a centre sample sits exactly at zero")
    signed = sign[:, None] * np.asarray(outer, dtype=float)
    return float(signed[:, 0].min() * 1e3), float(signed[:, 1].min() * 1e3)


# ----------------------------------------------------------------------------
# Start, energy
# ----------------------------------------------------------------------------
def start_time(time, differential, release, fraction=0.8):
    """Time from release until the ring's swing first reaches a fraction of its final swing."""
    time = np.asarray(time, dtype=float)
    differential = np.asarray(differential, dtype=float)
    late = time >= time[-1] - 0.25 * (time[-1] - release)
    final = np.max(np.abs(differential[late]))
    if final <= 0:
        raise MeasureError("the ring has no swing at the end of the run")
    after = np.nonzero((time >= release) & (np.abs(differential) >= fraction * final))[0]
    if after.size == 0:
        raise MeasureError("the ring never reached its swing")
    return float(time[after[0]] - release)


def energy_pj_per_bit(time, current, voltage, rate, extra_current=0.0):
    """Mean supply power over time (trapezoid on the simulator's own points) per bit."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.size < 2 or current.shape != time.shape or voltage.shape != time.shape:
        raise MeasureError("time, supply current and voltage must be equal arrays of two or more points")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise strictly")
    if not rate > 0:
        raise MeasureError(f"bit rate {rate!r} is not positive")
    power = np.abs(current) * voltage + extra_current * voltage
    mean = np.trapezoid(power, time) / (time[-1] - time[0])
    return float(mean / rate * 1e12)


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------
def run(sim, vdd, plan, eye_png=None, record=None, context=None, name="lane", measure_wander=True):
    """Run the lane and return its printed figures; record keeps what the model needs.

    name sets the deck and its output, so two runs in one work directory keep
    their own files.
    """
    bits = sources.prbs7(plan.bits, plan.seed)
    output = f"{name}.dat"
    body, stop = deck_body(plan, vdd, bits, output)
    sim.run(name, f".include {LANE}\n.include {CHANNEL}\n" + body)
    table = sim.table(output)
    missing = [signal for signal in ["time"] + SIGNALS if signal not in table]
    if missing:
        raise MeasureError(f"{output} lacks {', '.join(missing)}")
    figures, facts = analyse(table, plan, vdd, stop, eye_png, bits, measure_wander)
    if record:
        write_record(record, plan, bits, stop, {**facts, **(context or {})})
    return figures


def write_record(path, plan, bits, stop, facts):
    """Bits, rate, code and mode schedule of a lane run, for the model to replay."""
    record = {
        "plan": asdict(plan),
        "bits": [int(bit) for bit in bits],
        "data_rate_bps": plan.rate,
        "ui_s": plan.ui,
        "first_bit_s": plan.start,
        "stop_s": stop,
        "schedule": [
            {"mode": "reset", "from_s": 0.0, "to_s": plan.rstb_ns * 1e-9},
            {"mode": "wide", "from_s": plan.rstb_ns * 1e-9, "to_s": plan.narrow_from},
            {"mode": "narrow", "from_s": plan.narrow_from, "to_s": stop},
        ],
        **facts,
    }
    Path(path).write_text(json.dumps(record, indent=1) + "\n")


def analyse(table, plan, vdd, stop, eye_png=None, bits=None, measure_wander=True):
    """Figures of a lane run, and the facts the run record keeps.

    Without measure_wander, for a window shorter than one pattern period,
    slips are counted over the window alone and neither clock_wander_ui nor
    clock_locked is given.
    """
    if bits is None:
        bits = sources.prbs7(plan.bits, plan.seed)
    time = table["time"]
    threshold = vdd / 2
    ui = plan.ui
    release = plan.rstb_ns * 1e-9
    narrow_from = plan.narrow_from

    ring_swing = table["v(xlane.p0)"] - table["v(xlane.p4)"]
    started = start_time(time, ring_swing, release)

    # lock against the data grid
    even_edges = crossings(time, table["v(xlane.ck0)"], threshold, "rise")
    odd_edges = crossings(time, table["v(xlane.ck4)"], threshold, "rise")
    try:
        locked = lock_time(even_edges, 2 * ui, 0.1, stop - 100e-9)
    except MeasureError:
        locked = None

    # received words and flags
    columns = [table[f"v(word{index})"] for index in range(WORD_BITS)]
    word_edges, samples = sample_words(time, table["v(wclk)"],
                                       columns + [table["v(early)"], table["v(late)"]], threshold)
    words, early, late = samples[:, :WORD_BITS], samples[:, WORD_BITS], samples[:, WORD_BITS + 1]
    first = max(locked if locked is not None else narrow_from, narrow_from) \
        + plan.settle_words * WORD_BITS * ui
    keep = word_edges >= first
    if np.count_nonzero(keep) == 0:
        raise MeasureError("no word was received after lock")
    received = words[keep].reshape(-1)
    pattern = sources.prbs7(PATTERN_BITS, plan.seed)
    shift, errors = align_prbs(received, pattern)

    flagged = flagged_words(early[keep], late[keep])
    per_64 = flags_per_64(flagged)
    locks, keeps = lock_rule(per_64)

    # samples behind the compared bits
    centre = np.concatenate([even_edges, odd_edges])
    is_even = np.concatenate([np.ones(even_edges.size, bool), np.zeros(odd_edges.size, bool)])
    order = np.argsort(centre)
    centre, is_even = centre[order], is_even[order]
    slicer_input = np.interp(centre, time, table["v(xlane.dp)"] - table["v(xlane.dn)"])
    index = sampling_instants(centre, (slicer_input > 0).astype(int), word_edges[keep], words[keep])
    margin = sampling_margin(slicer_input[index])
    used = np.zeros(centre.size, bool)
    used[index.reshape(-1)] = True
    if measure_wander:
        wander, slips = clock_wander(centre[used & is_even], plan.start, ui)
        clock_locked = locked is not None and slips == 0 and wander <= WANDER_LIMIT
    else:
        wander, slips = None, grid_slips(centre[used & is_even], plan.start, ui)
        clock_locked = False

    window = time >= narrow_from
    ripple = float(np.ptp(table["v(vdd_lane)"][window]))
    energy = energy_pj_per_bit(time[window], table["i(vlane_supply)"][window],
                               table["v(vdd_lane)"][window], plan.rate, REF_CURRENT)

    if eye_png:
        plot_eye(time, table["v(xlane.dp)"] - table["v(xlane.dn)"], centre, first, ui, eye_png)

    # the bit grid at the slicer input, and what the model replays
    differential = table["v(xlane.dp)"] - table["v(xlane.dn)"]
    data = crossings(time, differential, 0.0, "both")
    origin, grid_error = bit_grid(data[data >= first - WORD_BITS * ui], bits, ui, plan.start)
    rail = (per_bit_mean(time, table["v(vdd_lane)"], origin, ui, len(bits)) - vdd) * 1e3
    ring_edges = crossings(time, ring_swing, 0.0, "rise")
    nearest = ring_edges[np.argmin(np.abs(ring_edges - origin))]
    phase0 = float((nearest - origin) / ui + 1.0) % 2.0 - 1.0
    sampled = centre[index]
    compared = np.floor((sampled - origin) / ui).astype(int)
    clocks = {parity: [table[name] for name in names] for parity, names in OUTER_CLOCKS.items()}
    outer = outer_values(time, differential, sampled.ravel(), is_even[index].ravel(), clocks,
                         threshold)
    early_margin, late_margin = signed_margins(slicer_input[index].ravel(), outer)

    figures = {
        "bit_errors": errors,
        "bits_compared": int(received.size),
        "clock_wander_ui": wander,
        "clock_slips": slips,
        "clock_locked": int(clock_locked),
        "flagged_words": int(flagged.sum()),
        "words_compared": int(flagged.size),
        "flagged_per_64": per_64,
        "lock_rule_met": int(locks),
        "lock_kept": int(keeps),
        "sampling_margin_mv": margin * 1e3,
        "ripple_mvpp": ripple * 1e3,
        "energy_pj_per_bit": energy,
        "start_ns": started * 1e9,
        "first_compared_ns": first * 1e9,
        "prbs_shift": shift,
        "centre_phase_ui": circular_mean((sampled - origin) / ui),
        "early_margin_mv": early_margin,
        "late_margin_mv": late_margin,
        "grid_error_ui": grid_error,
    }
    if wander is None:
        del figures["clock_wander_ui"], figures["clock_locked"]
    if locked is not None:
        figures["lock_ns"] = (locked - release) * 1e9
    facts = {
        "first_compared_s": first,
        "first_sample_s": float(centre[index[0, 0]]),
        "prbs_shift": shift,
        "grid_origin_s": origin,
        "rail_mv": [float(value) for value in rail],
        "ring_phase0_ui": phase0,
        "wide_until_ui": float((narrow_from - origin) / ui),
        "compared_bits": compared.tolist(),
        "flagged": [int(value) for value in flagged],
        "lane": {name: figures[name] for name in ("centre_phase_ui", "early_margin_mv",
                                                   "late_margin_mv", "sampling_margin_mv")},
    }
    return figures, facts


def plot_eye(time, differential, clock_edges, start, ui, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=72)
    for edge in clock_edges[clock_edges >= start][:-1]:
        mask = (time >= edge - ui) & (time <= edge + ui)
        axis.plot((time[mask] - edge) / ui, differential[mask] * 1e3, color="tab:blue",
                  alpha=0.15, linewidth=0.7)
    axis.axvline(0, color="tab:red", linewidth=0.8)
    axis.set_xlabel("time from centre clock (UI)")
    axis.set_ylabel("slicer input (mV)")
    axis.set_xlim(-1, 1)
    axis.grid(alpha=0.3)
    axis.set_title("Transistor lane, extracted ring, DAC and pulse generator", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
