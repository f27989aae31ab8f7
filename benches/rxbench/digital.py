# ============================================================================
# digital.py    vote, retimer and deserialiser transient check
# ============================================================================
import sys

import numpy as np

from . import measure
from .spice import Sim, SimError

PERIOD = 1.6e-9
CK2_RISE = 400e-12
EDGE = 50e-12
SOURCE_OHMS = 2000.0
WORD_CYCLES = 5
WORD_LATENCY = 2

# slicer clock phases (s after the ck0 edge of the bit's cycle) and decision delay
SAMPLE_CLOCKS = {
    "e0": -200e-12, "c0": 0.0,    "l0": 200e-12,
    "e1": 600e-12,  "c1": 800e-12, "l1": 1000e-12,
}
DECISION_DELAY = 250e-12
STEP = 20e-12
MAX_STEP = 40e-12

WORD_PINS = [f"word{k}" for k in range(10)]
FLAG_PINS = ["early", "late"]
DIV_PINS = ["div2", "div1", "div0"]

# divide-by-5 states as (div2, div1, div0), in count order from the load
JOHNSON = ((0, 0, 0), (0, 0, 1), (0, 1, 1), (1, 1, 1), (1, 1, 0))
LOAD_INDEX = 4

# Strobe toggles. Eleven cycles apart, each lands one word phase later than
# the last, and the fractions keep it clear of the flop aperture so the
# expected capture edge is known.
SYNC_EDGES = 2
STROBE_FIRST_CYCLE = 6
STROBE_SPACING = 11
# the shortest run that holds five strobes, one in each word phase
BACKEND_CYCLES = STROBE_FIRST_CYCLE + (WORD_CYCLES - 1) * STROBE_SPACING + STROBE_SPACING
STROBE_FRACTIONS = (0.30, 0.55, 0.40, 0.65, 0.50, 0.35, 0.60)
STROBE_LATENCY = (2.0, 3.0)


class DigitalError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Reference model
# ----------------------------------------------------------------------------

def _bit_array(values, name):
    array = np.asarray(values)
    if array.ndim != 1:
        raise DigitalError(f"{name} must be a 1-D sequence of bits")
    if array.size and not np.all(np.isin(array, (0, 1))):
        raise DigitalError(f"{name} holds a value other than 0 or 1")
    return array.astype(int)


def vote_model(early, centre, late):
    """Majority decision and the two disagreement flags, bit by bit."""
    e = _bit_array(early, "early sample")
    c = _bit_array(centre, "centre sample")
    l = _bit_array(late, "late sample")
    if not (e.size == c.size == l.size):
        raise DigitalError("early, centre and late samples differ in length")
    decision = ((e + c + l) >= 2).astype(int)
    return decision, e ^ c, l ^ c


def expected_words(bits, early, late, phase):
    """Words of ten bits, the first starting at ring cycle phase, every five cycles.

    bits holds two bits a cycle, even bit first. early and late hold the
    disagreement flag of every bit. Each entry is (word, early, late), with
    word[0] the earliest bit.
    """
    bits = _bit_array(bits, "bits")
    early = _bit_array(early, "early flags")
    late = _bit_array(late, "late flags")
    if bits.size % 2:
        raise DigitalError(f"{bits.size} bits is not a whole number of ring cycles")
    if early.size != bits.size or late.size != bits.size:
        raise DigitalError("the flags and the bits differ in length")
    if int(phase) != phase or phase < 0:
        raise DigitalError(f"phase {phase!r} is not a cycle index")
    words = []
    start = 2 * int(phase)
    while start + 2 * WORD_CYCLES <= bits.size:
        span = slice(start, start + 2 * WORD_CYCLES)
        words.append((tuple(bits[span]), int(early[span].any()), int(late[span].any())))
        start += 2 * WORD_CYCLES
    return words


def div_index(state):
    """Count index 0..4 of a presented (div2, div1, div0) state."""
    try:
        key = tuple(int(bit) for bit in state)
    except (TypeError, ValueError):
        raise DigitalError(f"div state {state!r} is not three bits") from None
    if key not in JOHNSON:
        raise DigitalError(f"div state {key} is not a divide-by-5 state")
    return JOHNSON.index(key)


def index_before(edge, load_edge):
    """Counter index held just before ring edge edge, given any one load edge."""
    return (int(edge) - int(load_edge) - 1) % WORD_CYCLES


def strobe_expectation(strobe_edge, load_edge):
    """Capture edge, presenting load edge and presented index of one strobe.

    strobe_edge is the last ring edge at or before the strobe toggle. The
    synchronised toggle changes SYNC_EDGES edges later and is seen one edge
    after that, which latches the state then held. The state and sack come
    out on the first load edge at or after the capture edge.
    """
    capture = int(strobe_edge) + SYNC_EDGES + 1
    index = index_before(capture, load_edge)
    return capture, capture + LOAD_INDEX - index, index


def check_strobes(strobes, load_edge, sack_edges, presented, div_edges):
    """Compare each strobe's sack edge and presented div with the expectation.

    strobes holds (toggle time in ring periods from edge 0, last edge at or
    before it). sack_edges and presented give, for each strobe, the ring edge
    at which sack toggled and the presented div index, or None when sack did
    not toggle. div_edges lists the ring edges at which any div pin changed.
    Returns the latency range in ring periods (taken from the capture edge
    that the presented index implies), the div errors and the div changes
    away from a presenting edge.
    """
    if not strobes:
        raise DigitalError("no strobe to check")
    if len(sack_edges) != len(strobes) or len(presented) != len(strobes):
        raise DigitalError("the strobes, sack edges and presented states differ in number")
    errors = 0
    latencies = []
    for (time, edge), sack_edge, index in zip(strobes, sack_edges, presented):
        if not 0.0 <= time - edge < 1.0:
            raise DigitalError(f"strobe at {time!r} periods does not follow edge {edge!r}")
        capture, present, expected = strobe_expectation(edge, load_edge)
        if sack_edge is None or index is None:
            errors += 1
            latencies.append(np.nan)
            continue
        errors += int(sack_edge != present or index != expected)
        latencies.append(sack_edge - LOAD_INDEX + index - time)
    presenting = {edge for edge in sack_edges if edge is not None}
    stray = sum(1 for edge in div_edges if int(edge) not in presenting)
    return {
        "latency_min": float(np.min(latencies)),
        "latency_max": float(np.max(latencies)),
        "div_errors": int(errors),
        "div_stray": int(stray),
    }


# ----------------------------------------------------------------------------
# Waveform sampling
# ----------------------------------------------------------------------------

def sample_levels(t, v, times, vdd):
    """Logic level of v at each time: 1, 0, or -1 between 35 % and 65 % of vdd."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if not (vdd > 0):
        raise DigitalError(f"supply {vdd!r} is not positive")
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise DigitalError("time and value must be 1-D arrays of one length, two points or more")
    if not np.all(np.isfinite(v)) or not np.all(np.isfinite(t)) or np.any(np.diff(t) <= 0):
        raise DigitalError("the waveform holds a NaN or its time does not rise")
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise DigitalError("a sampling time lies outside the waveform")
    level = np.interp(times, t, v) / vdd
    return np.where(level > 0.65, 1, np.where(level < 0.35, 0, -1))


def last_change(t, v, start, stop, vdd):
    """Time of the last mid-supply crossing of v in [start, stop], or None."""
    times = measure.crossings(t, v, vdd / 2, "both")
    times = times[(times >= start) & (times <= stop)]
    return float(times[-1]) if times.size else None


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

def slicer_samples(n_cycles, seed):
    """Early, centre and late decisions of every bit, with a few outer disagreements."""
    rng = np.random.default_rng(seed)
    bits = rng.integers(0, 2, 2 * n_cycles)
    flip_early = rng.random(bits.size) < 0.03
    flip_late = rng.random(bits.size) < 0.03
    flip_centre = (rng.random(bits.size) < 0.01) & ~flip_early & ~flip_late
    return bits ^ flip_early, bits ^ flip_centre, bits ^ flip_late


def pwl_points(levels, times, start_level=0, digits=4):
    points = [(0.0, start_level)]
    now = start_level
    for level, time in zip(levels, times):
        if level != now:
            points += [(time, now), (time + EDGE, level)]
            now = level
    return " ".join(f"{time:.{digits}e} {{{level}*vdd}}" for time, level in points)


def stimulus_lines(early, centre, late, origin, decision_delay=DECISION_DELAY):
    lines = []
    n_cycles = early.size // 2
    for name, clock in SAMPLE_CLOCKS.items():
        kind, phase = name[0], int(name[1])
        levels = {"e": early, "c": centre, "l": late}[kind][phase::2]
        times = origin + np.arange(n_cycles) * PERIOD + clock + decision_delay
        lines.append(f"Vs{name} s{name} 0 PWL({pwl_points(levels, times)})")
        lines.append(f"Rs{name} s{name} {name} {SOURCE_OHMS:g}")
    return lines


def strobe_schedule(n_cycles):
    """Strobe toggle times in ring periods after edge 0, one word phase apart."""
    last = n_cycles - STROBE_SPACING
    cycles = range(STROBE_FIRST_CYCLE, last + 1, STROBE_SPACING)
    times = [cycle + STROBE_FRACTIONS[k % len(STROBE_FRACTIONS)] for k, cycle in enumerate(cycles)]
    if len(times) < WORD_CYCLES:
        raise DigitalError(f"{n_cycles} cycles hold {len(times)} strobes, fewer than one a word phase")
    return times


def strobe_line(times, origin):
    levels = [(k + 1) % 2 for k in range(len(times))]
    seconds = [origin + CK2_RISE + time * PERIOD - EDGE / 2 for time in times]
    return [f"Vstrobe sstrobe 0 PWL({pwl_points(levels, seconds, digits=7)})",
            f"Rstrobe sstrobe strobe {SOURCE_OHMS:g}"]


def clock_line(origin, stop):
    """Ring clock as explicit edges.

    A PULSE source stopped the transient with a 2.5e-23 s step at its 87th
    and 91st edges, with and without KLU, so every edge is listed instead.
    """
    count = int(np.ceil((stop - origin) / PERIOD)) + 1
    first = origin + CK2_RISE - EDGE / 2
    times = first + PERIOD / 2 * np.arange(2 * count)
    levels = [(k + 1) % 2 for k in range(times.size)]
    return f"Vck ck 0 PWL({pwl_points(levels, times, digits=7)})"


def bench_body(early, centre, late, origin, release, stop, decision_delay=DECISION_DELAY,
               strobes=()):
    names = " ".join(["time", "v(vdig)", "v(ck)", "v(wclk)", "v(strobe)", "v(sack)"]
                     + [f"v({pin})" for pin in WORD_PINS + FLAG_PINS + DIV_PINS])
    lines = [
        "Vdig vdig 0 {vdd}",
        clock_line(origin, stop),
        f"Vrst rstb 0 PWL(0 0 {release:.4e} 0 {release + EDGE:.4e} {{vdd}})",
        *stimulus_lines(early, centre, late, origin, decision_delay),
        *strobe_line(strobes, origin),
        "Xvote e0 c0 l0 e1 c1 l1 d0 d1 x0e x0l x1e x1l vdig 0 vote",
        "Xretimer d0 d1 x0e x0l x1e x1l ck r0 r1 rxe rxl vdig 0 retimer",
        "Xdeser r0 r1 rxe rxl ck rstb " + " ".join(WORD_PINS)
        + " early late wclk div0 div1 div2 strobe sack vdig 0 deser",
        *[f"Cload_{pin} {pin} 0 5f" for pin in WORD_PINS + FLAG_PINS + DIV_PINS + ["sack"]],
        "Cload_wclk wclk 0 20f",
        ".control",
        "set num_threads=1",
        f"tran {STEP:.3e} {stop:.4e} 0 {MAX_STEP:.3e}",
        f"meas tran digital_idd avg i(vdig) from={release + 2 * PERIOD:.4e} to={stop:.4e}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata digital.txt {names.replace('time ', '')}",
        "quit",
        ".endc",
    ]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

def edge_index(times, origin):
    """Ring edge at or before each time, counted from the first edge after origin."""
    return np.floor((np.asarray(times, dtype=float) - origin - CK2_RISE) / PERIOD).astype(int)


def _strobe_figures(t, table, vdd, origin, strobe_times, falls, rises, stop):
    load_edges = edge_index(falls, origin)
    seconds = origin + CK2_RISE + np.asarray(strobe_times) * PERIOD
    strobes = [(time, int(np.floor(time))) for time in strobe_times]
    sack_times = measure.crossings(t, table["v(sack)"], vdd / 2, "both")
    bounds = list(seconds[1:]) + [stop]

    sack_edges, presented = [], []
    smallest_setup = np.inf
    for start, end in zip(seconds, bounds):
        inside = sack_times[(sack_times > start) & (sack_times < end)]
        if inside.size != 1:
            sack_edges.append(None)
            presented.append(None)
            continue
        later = rises[rises > inside[0]]
        if later.size == 0:
            raise DigitalError(f"wclk does not rise after sack at {inside[0]:.4e} s")
        sample = later[0]
        state = [int(sample_levels(t, table[f"v({pin})"], sample, vdd)[0]) for pin in DIV_PINS]
        try:
            index = div_index(state)
        except DigitalError:
            index = None
        sack_edges.append(int(edge_index(inside[0], origin)))
        presented.append(index)
        for pin in DIV_PINS + ["sack"]:
            change = last_change(t, table[f"v({pin})"], inside[0] - PERIOD, sample, vdd)
            if change is not None:
                smallest_setup = min(smallest_setup, sample - change)

    div_times = np.concatenate([measure.crossings(t, table[f"v({pin})"], vdd / 2, "both")
                                for pin in DIV_PINS])
    div_edges = edge_index(div_times[div_times > seconds[0]], origin)
    result = check_strobes(strobes, load_edges[0], sack_edges, presented, div_edges)
    result["strobes"] = len(strobes)
    result["setup"] = float(smallest_setup)
    return result


def check_backend(sim, n_cycles=BACKEND_CYCLES, seed=1, decision_delay=DECISION_DELAY):
    """Run vote, retimer and deser in one transient and compare every word.

    decision_delay is the time from a slicer clock to the start of its
    output edge, which moves every data window together.

    Returns a dict with the words compared, the word and flag mismatches, the
    supply current, the latest word change after wclk falls, the smallest
    setup time to the next wclk rise and the strobe figures.
    """
    if n_cycles < 4 * WORD_CYCLES:
        raise DigitalError(f"{n_cycles} cycles hold too few words to check")
    early, centre, late = slicer_samples(n_cycles, seed)
    bits, flag_early, flag_late = vote_model(early, centre, late)
    strobe_times = strobe_schedule(n_cycles)

    origin = 2 * PERIOD
    release = origin + CK2_RISE + PERIOD / 2
    # The transient failed to converge 17 ns after the data ended, so it stops 14 ns after.
    stop = origin + (n_cycles + WORD_LATENCY + WORD_CYCLES + 2) * PERIOD
    body = bench_body(early, centre, late, origin, release, stop, decision_delay, strobe_times)
    values = sim.run("digital_backend", body,
                     expect=["digital_idd"])
    table = sim.table("digital.txt")
    pins = WORD_PINS + FLAG_PINS + DIV_PINS + ["sack"]
    missing = [key for key in ["v(wclk)", "v(vdig)"] + [f"v({pin})" for pin in pins]
               if key not in table]
    if missing:
        raise SimError(f"digital.txt lacks {', '.join(missing)}")
    t, keep = np.unique(table["time"], return_index=True)
    table = {key: value[keep] for key, value in table.items()}
    vdd = float(np.median(table["v(vdig)"]))

    falls = measure.crossings(t, table["v(wclk)"], vdd / 2, "fall")
    rises = measure.crossings(t, table["v(wclk)"], vdd / 2, "rise")
    falls = falls[falls > release + PERIOD]
    if falls.size == 0:
        raise DigitalError("wclk never falls after reset")
    strobe = _strobe_figures(t, table, vdd, origin, strobe_times, falls, rises, stop)

    # the edge index of each load; its word holds the cycles ending WORD_LATENCY earlier
    edges = edge_index(falls, origin)
    first_cycle = edges - WORD_LATENCY - (WORD_CYCLES - 1)
    usable = (first_cycle >= 0) & (first_cycle + WORD_CYCLES <= n_cycles)
    falls, first_cycle = falls[usable], first_cycle[usable]
    if falls.size < 3:
        raise DigitalError(f"only {falls.size} complete words after reset")
    reference = expected_words(bits, flag_early, flag_late, first_cycle[0])

    word_errors = flag_errors = 0
    latest_change, smallest_setup = -np.inf, np.inf
    for index, fall in enumerate(falls):
        later = rises[rises > fall]
        if later.size == 0:
            raise DigitalError(f"wclk does not rise after its fall at {fall:.4e} s")
        sample = later[0]
        word = tuple(int(sample_levels(t, table[f"v({pin})"], sample, vdd)[0]) for pin in WORD_PINS)
        flags = [int(sample_levels(t, table[f"v({pin})"], sample, vdd)[0]) for pin in FLAG_PINS]
        if index >= len(reference) or first_cycle[index] != first_cycle[0] + WORD_CYCLES * index:
            word_errors += 1
            flag_errors += 2
            continue
        expected_word, expected_early, expected_late = reference[index]
        word_errors += int(word != expected_word)
        flag_errors += int(flags[0] != expected_early) + int(flags[1] != expected_late)
        for pin in WORD_PINS + FLAG_PINS:
            change = last_change(t, table[f"v({pin})"], fall - PERIOD / 2, sample, vdd)
            if change is not None:
                latest_change = max(latest_change, change - fall)
                smallest_setup = min(smallest_setup, sample - change)

    return {
        "words": int(falls.size),
        "word_errors": int(word_errors),
        "flag_errors": int(flag_errors),
        "idd": -values["digital_idd"],
        "word_delay": float(latest_change),
        "word_setup": float(smallest_setup),
        "strobes": strobe["strobes"],
        "strobe_latency_min": strobe["latency_min"],
        "strobe_latency_max": strobe["latency_max"],
        "strobe_div_errors": strobe["div_errors"],
        "strobe_div_stray": strobe["div_stray"],
        "strobe_setup": strobe["setup"],
    }


def backend_passes(result):
    """True when every word, flag and strobe checks out."""
    low, high = STROBE_LATENCY
    latencies = (result["strobe_latency_min"], result["strobe_latency_max"])
    return (result["word_errors"] == 0 and result["flag_errors"] == 0
            and result["strobe_div_errors"] == 0 and result["strobe_div_stray"] == 0
            and all(np.isfinite(value) and low <= value <= high for value in latencies))


def main():
    sim = Sim.from_environment()
    result = check_backend(sim, n_cycles=BACKEND_CYCLES, seed=1)
    print(f"digital_words       = {result['words']}")
    print(f"digital_word_errors = {result['word_errors']}")
    print(f"digital_flag_errors = {result['flag_errors']}")
    print(f"digital_idd_ma      = {result['idd'] * 1e3:.4f}")
    print(f"digital_word_delay_ps = {result['word_delay'] * 1e12:.1f}")
    print(f"digital_word_setup_ps = {result['word_setup'] * 1e12:.1f}")
    print(f"strobe_count            = {result['strobes']}")
    print(f"strobe_latency_cycles_min = {result['strobe_latency_min']:.3f}")
    print(f"strobe_latency_cycles_max = {result['strobe_latency_max']:.3f}")
    print(f"strobe_div_errors       = {result['strobe_div_errors']}")
    print(f"strobe_div_stray        = {result['strobe_div_stray']}")
    print(f"strobe_setup_ps         = {result['strobe_setup'] * 1e12:.1f}")
    return 0 if backend_passes(result) else 1


if __name__ == "__main__":
    sys.exit(main())
