# ============================================================================
# phase.py    ring phase response to one data edge
# ============================================================================
import numpy as np

from . import clock
from .measure import MeasureError, crossings
from .spice import SimError

# ----------------------------------------------------------------------------
# Schedule
# ----------------------------------------------------------------------------
# The ring runs free with inj_en low, then idle with inj_en high, and then
# meets groups of data edges, each group a lone edge after a long run or a
# pair of edges r bits apart. The ring's phase is read from its edges in the
# quiet stretch after each group, so one deck gives every group's shift.
RUNS          = (1, 2, 4, 7)     # bits before the edge; 7 stands for seven or more
PHASES        = 16               # table points over two UI of ring phase
HARMONICS     = 2                # Fourier terms fitted over one UI
WIDEST_GAP    = 0.45             # UI, widest stretch of ring phase without a sample
ROUNDS        = 10               # groups of each kind in the first deck
AIMED_DECKS   = 5                # short decks aimed from the fits so far
AIMED_ROUNDS  = 2                # groups of each kind in each aimed deck
CORRECTION    = 1                # Fourier terms of a pair's correction to the lone response
CORRECTION_GAP = 0.75            # UI, widest stretch without a sample in a correction's fit
SETTLE_PERIODS = 2.5             # ring periods after a group's last edge before its phase is read
READ_PERIODS  = 1.5              # ring periods read at least before the next group
GOLDEN        = (5 ** 0.5 - 1) / 2
IDLE_START    = 12e-9            # first ring edge of the idle fit
FIRST_GROUP   = 24e-9
EDGE_RES      = 1e3
DATA_WIRE     = 10e-15
MAX_STEP      = 20e-12
FIT_TOLERANCE = 0.01             # UI, largest spread of a quiet stretch's edges about its fit


class PhaseError(ValueError):
    pass


def group_kinds(rounds=ROUNDS):
    """Kind of each group in order: a round is a lone edge, then pairs 1, 2 and 4 bits apart."""
    if isinstance(rounds, bool) or not isinstance(rounds, int) or rounds < 1:
        raise PhaseError(f"rounds {rounds!r} must be a positive count")
    return [kind for _ in range(rounds) for kind in (RUNS[-1],) + RUNS[:-1]]


def schedule(period, rounds=ROUNDS, first=FIRST_GROUP):
    """(kind, edge times) of every group, for a ring of the given period (s).

    A periodic schedule would lock the ring to itself and meet it at a few
    phases only, so each group starts a further golden-ratio fraction of a
    period late, which spreads the phases whatever each group's shift.
    """
    if not np.isfinite(period) or not 0.5e-9 < period < 5e-9:
        raise PhaseError(f"ring period {period!r} s is outside 0.5 to 5 ns")
    ui = period / 2
    groups = []
    free = first
    for index, kind in enumerate(group_kinds(rounds)):
        start = free + ((index * GOLDEN) % 1.0) * period
        times = [start] if kind == RUNS[-1] else [start, start + kind * ui]
        groups.append((kind, times))
        free = times[-1] + (SETTLE_PERIODS + READ_PERIODS) * period
    return groups


def data_points(groups, high, low, edge=clock.DATA_EDGE):
    """PWL points of the data: a level that flips at every edge of every group."""
    level = low
    points = [(0.0, level)]
    for _, times in groups:
        for time in times:
            following = high if level == low else low
            points += [(time - edge / 2, level), (time + edge / 2, following)]
            level = following
    return points


# ----------------------------------------------------------------------------
# Analysis
# ----------------------------------------------------------------------------
def ring_offsets(edges, windows, falling=None):
    """Common half period and the phase offset of the ring edges in each window.

    edges are the ring's crossings, rising and falling, numbered in order
    from the first; every window (start, stop) holds a quiet stretch. The
    edges of window s fit t = offset[s] + k * half, with one half period for
    all and, where falling marks the falling crossings, one shift of those
    for the ring's duty cycle. Returns half, offsets and the largest
    residual in half periods.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 4 or not np.all(np.isfinite(edges)) \
            or np.any(np.diff(edges) <= 0):
        raise PhaseError("the ring edges must be a rising list of four or more finite times")
    if not windows:
        raise PhaseError("no window to read the ring's phase in")
    if falling is not None:
        falling = np.asarray(falling, dtype=bool)
        if falling.shape != edges.shape:
            raise PhaseError("falling must mark each ring edge")
    rows, counts = [], []
    for index, (start, stop) in enumerate(windows):
        inside = np.nonzero((edges >= start) & (edges < stop))[0]
        least = 2 if falling is None else 3
        if inside.size < least:
            raise PhaseError(f"window {index} ({start * 1e9:.2f} to {stop * 1e9:.2f} ns) "
                             f"holds {inside.size} ring edges, fewer than {least}")
        rows += [index] * inside.size
        counts += inside.tolist()
    rows, counts = np.array(rows), np.array(counts)
    extra = 1 if falling is None else 2
    design = np.zeros((rows.size, len(windows) + extra))
    design[np.arange(rows.size), rows] = 1.0
    design[:, len(windows)] = counts
    if falling is not None:
        design[:, -1] = falling[counts]
    times = edges[counts]
    solution, *_ = np.linalg.lstsq(design, times, rcond=None)
    half = float(solution[len(windows)])
    if not half > 0:
        raise PhaseError("the ring edges give no positive half period")
    residual = times - design @ solution
    return half, solution[:len(windows)], float(np.max(np.abs(residual)) / half)


def edge_phase(offset, parity, half, arrival):
    """Ring phase (UI, 0 to 2) at which a pulse arriving at arrival meets the ring.

    The ring's rising edges sit at offset + (parity + 2j) half; the phase is
    how far the rising edge lies after the arrival, modulo two UI.
    """
    rising = offset + parity * half
    return float(np.mod((rising - arrival) / half, 2.0))


def fourier_fit(phase, value, harmonics=HARMONICS, period=1.0, widest=WIDEST_GAP):
    """Least-squares coefficients (a0, a1, b1, a2, b2, ...) over the period.

    The samples must leave no gap wider than widest, since a fit across a
    wider gap is a guess.
    """
    phase = np.asarray(phase, dtype=float)
    value = np.asarray(value, dtype=float)
    if phase.shape != value.shape or phase.ndim != 1:
        raise PhaseError("phases and values must be equal 1-D arrays")
    if phase.size < 2 * harmonics + 1:
        raise PhaseError(f"{phase.size} samples can't fit {harmonics} harmonics")
    if not np.all(np.isfinite(phase)) or not np.all(np.isfinite(value)):
        raise PhaseError("a phase or a value is not finite")
    ordered = np.sort(np.mod(phase, period))
    gap = float(np.max(np.diff(np.r_[ordered, ordered[0] + period])))
    if gap > widest:
        raise PhaseError(f"the samples leave a gap of {gap:.3f} in a period of {period:g}")
    design = _basis(phase, harmonics, period)
    coefficients, *_ = np.linalg.lstsq(design, value, rcond=None)
    residual = value - design @ coefficients
    return coefficients, float(np.sqrt(np.mean(residual ** 2)))


def fourier_value(coefficients, phase, period=1.0):
    harmonics = (len(coefficients) - 1) // 2
    return _basis(np.atleast_1d(np.asarray(phase, dtype=float)), harmonics, period) @ coefficients


def _basis(phase, harmonics, period):
    columns = [np.ones_like(phase)]
    for k in range(1, harmonics + 1):
        angle = 2 * np.pi * k * phase / period
        columns += [np.cos(angle), np.sin(angle)]
    return np.stack(columns, axis=1)


def lone_points(deck):
    """(rising, phase, shift) of every lone edge of one deck."""
    points = []
    for index, kind in enumerate(deck["kinds"]):
        if kind == RUNS[-1]:
            phase = edge_phase(deck["offsets"][index], deck["parity"], deck["half"],
                               deck["arrivals"][index][0])
            points.append((deck["polarities"][index][0], phase, deck["shifts"][index]))
    return points


def pair_points(deck, lone):
    """(run, rising, phase, pull) of the second edge of every pair of one deck.

    The pair's shift less the lone-edge response at its first edge is the
    second edge's pull; the first edge's shift also moves the phase that
    the second edge meets.
    """
    points = []
    half, parity = deck["half"], deck["parity"]
    for index, kind in enumerate(deck["kinds"]):
        if kind == RUNS[-1]:
            continue
        offset = deck["offsets"][index]
        first = edge_phase(offset, parity, half, deck["arrivals"][index][0])
        pulled = float(fourier_value(lone[deck["polarities"][index][0]], first)[0])
        phase = edge_phase(offset + pulled * half, parity, half, deck["arrivals"][index][1])
        points.append((kind, deck["polarities"][index][1], phase, deck["shifts"][index] - pulled))
    return points


def fits(decks, harmonics=HARMONICS, widest=WIDEST_GAP, correction=CORRECTION,
         correction_gap=CORRECTION_GAP):
    """Fits of P over one UI by (run, rising), each with its rms residual.

    The ring's two half periods respond alike, so each fit runs over one UI;
    rising and falling data edges do not, so each has its own fit. A lone
    edge's response is fitted directly. A pair's second edge is fitted as
    the lone response of its polarity plus a correction of fewer terms,
    because a strong first pulse pulls the ring towards its lock point and
    the second edge then meets only part of the ring's phase. Returns, by
    key, (lone coefficients, correction coefficients or None), the rms
    residuals and the points.
    """
    models, rms = {}, {}
    lone = [point for deck in decks for point in lone_points(deck)]
    for rising in (True, False):
        chosen = [(phase, shift) for edge, phase, shift in lone if edge == rising]
        if not chosen:
            raise PhaseError(f"no lone {'rising' if rising else 'falling'} edge")
        key = (RUNS[-1], rising)
        coefficients, rms[key] = fourier_fit(*zip(*chosen), harmonics=harmonics, widest=widest)
        models[key] = (coefficients, None)
    lone_fit = {rising: models[(RUNS[-1], rising)][0] for rising in (True, False)}
    pairs = [point for deck in decks for point in pair_points(deck, lone_fit)]
    for kind in RUNS[:-1]:
        for rising in (True, False):
            chosen = [(phase, pull - float(fourier_value(lone_fit[rising], phase)[0]))
                      for run, edge, phase, pull in pairs if run == kind and edge == rising]
            if not chosen:
                raise PhaseError(f"no pair {kind} bits apart ends on a "
                                 f"{'rising' if rising else 'falling'} edge")
            terms = min(correction, (len(chosen) - 1) // 2)
            coefficients, rms[(kind, rising)] = fourier_fit(*zip(*chosen), harmonics=terms,
                                                            widest=correction_gap)
            models[(kind, rising)] = (lone_fit[rising], coefficients)
    return models, rms, {"lone": lone, "pairs": pairs}


def model_value(models, key, phase):
    """P (UI) of one key's fit at the phases given."""
    lone, correction = models[key]
    value = fourier_value(lone, phase)
    return value if correction is None else value + fourier_value(correction, phase)


def tables(models, phases=PHASES):
    """P on the table's phases over two UI, by (run, rising)."""
    grid = 2.0 * np.arange(phases) / phases
    return {key: model_value(models, key, grid) for key in models}


def arrival_lags(deck):
    """Mean time (s) from a scheduled edge to its pulse's arrival, by run length."""
    lags = {kind: [] for kind in RUNS}
    for kind, times, arrivals in zip(deck["kinds"], deck["scheduled"], deck["arrivals"]):
        lags[RUNS[-1]].append(arrivals[0] - times[0])
        if kind != RUNS[-1]:
            lags[kind].append(arrivals[1] - times[1])
    missing = [kind for kind, values in lags.items() if not values]
    if missing:
        raise PhaseError(f"the deck sent no group of run {missing[0]}")
    return {kind: float(np.mean(values)) for kind, values in lags.items()}


def first_phase_for(pull, wanted, points=256):
    """Phase x of a pair's first edge with x + pull(x) = wanted, modulo two UI.

    x + pull(x) gains two UI over two UI of x whatever the pull, so a root
    always lies between two grid points where the difference changes sign;
    the one nearest wanted is refined by bisection.
    """
    grid = wanted + np.linspace(-1.0, 1.0, points + 1)
    error = np.array([value + pull(value) - wanted for value in grid])
    crossings_ = np.nonzero(np.sign(error[:-1]) != np.sign(error[1:]))[0]
    if crossings_.size == 0:
        raise PhaseError("no first-edge phase reaches the aimed phase")
    index = crossings_[np.argmin(np.abs(grid[crossings_] - wanted))]
    low, high = grid[index], grid[index + 1]
    for _ in range(40):
        middle = 0.5 * (low + high)
        if np.sign(middle + pull(middle) - wanted) == np.sign(error[index]):
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def targeted_schedule(deck, models, period, rounds=AIMED_ROUNDS, first=FIRST_GROUP, done=0,
                      total=AIMED_DECKS * AIMED_ROUNDS):
    """(kind, edge times) of groups aimed at even phases, from a first deck's fits.

    The first deck's ring starts alike, so its phase before the first group
    and its half period place the ring; each group's predicted shift then
    moves it on. The m-th group of each run and polarity aims at phase
    (m + 1/2) / count of a UI, on alternate halves of the ring period, and
    the runs of one round are staggered by a quarter UI so that the
    prediction's errors at one phase do not add up round after round.
    done counts the rounds aimed in earlier decks, of total.
    """
    half, parity = deck["half"], deck["parity"]
    lag = arrival_lags(deck)
    ui = period / 2
    offset = deck["offsets"][0]
    level = False
    free = first
    counts = {}
    per_key = total / 2
    groups = []

    def pull(key, phase):
        return float(model_value(models, key, phase)[0])

    for slot, kind in enumerate(group_kinds(rounds)):
        rising = not level
        last = rising if kind == RUNS[-1] else not rising
        index = counts.get((kind, last), done // 2)
        counts[(kind, last)] = index + 1
        target = aim(index, per_key, slot % len(RUNS))
        if kind == RUNS[-1]:
            phase = target
        else:
            # the first edge's phase that puts the second at the target
            spacing = (kind * ui + lag[kind] - lag[RUNS[-1]]) / half
            phase = first_phase_for(lambda value: pull((RUNS[-1], rising), value),
                                    target + spacing)
        rising_edge = offset + parity * half
        start = rising_edge - phase % 2.0 * half - lag[RUNS[-1]]
        start += np.ceil((free - start) / (2 * half)) * 2 * half
        times = [start] if kind == RUNS[-1] else [start, start + kind * ui]
        groups.append((kind, times))

        # predicted ring phase after the group
        first_phase = edge_phase(offset, parity, half, start + lag[RUNS[-1]])
        moved = pull((RUNS[-1], rising), first_phase)
        if kind != RUNS[-1]:
            second = edge_phase(offset + moved * half, parity, half, times[1] + lag[kind])
            moved += pull((kind, last), second)
        offset += moved * half
        level = level if len(times) == 2 else not level
        free = times[-1] + (SETTLE_PERIODS + READ_PERIODS) * period
    return groups


def run_delays(groups, crossings_of, a_edges, b_edges, half):
    """Edge detector delay to a and pulse width, in UI, for each run length.

    Each data crossing is paired with the first a and b crossing after it;
    a pair's first edge counts as a run of seven or more.
    """
    a_edges = np.asarray(a_edges, dtype=float)
    b_edges = np.asarray(b_edges, dtype=float)
    delays = {kind: [] for kind in RUNS}
    widths = {kind: [] for kind in RUNS}
    for kind, times in zip(groups, crossings_of):
        kinds = [RUNS[-1]] if len(times) == 1 else [RUNS[-1], kind]
        for run, crossing in zip(kinds, times):
            a = _first_after(a_edges, crossing)
            b = _first_after(b_edges, a)
            delays[run].append((a - crossing) / half)
            widths[run].append((b - a) / half)
    return delays, widths


def _first_after(edges, time):
    later = edges[edges > time]
    if later.size == 0:
        raise PhaseError(f"no edge after {time * 1e9:.3f} ns")
    return float(later[0])


def arrival_times(crossings_of, a_edges):
    a_edges = np.asarray(a_edges, dtype=float)
    return [[_first_after(a_edges, time) for time in times] for times in crossings_of]


def match_crossings(groups, data_edges, tolerance):
    """The data crossings of each group, matched to the scheduled edge times."""
    data_edges = np.asarray(data_edges, dtype=float)
    matched = []
    for _, times in groups:
        found = []
        for time in times:
            near = data_edges[np.abs(data_edges - time) < tolerance]
            if near.size != 1:
                raise PhaseError(f"{near.size} data crossings near the edge at {time * 1e9:.3f} ns")
            found.append(float(near[0]))
        matched.append(found)
    if data_edges.size != sum(len(times) for _, times in groups):
        raise PhaseError(f"{data_edges.size} data crossings against "
                         f"{sum(len(times) for _, times in groups)} scheduled edges")
    return matched


def quiet_windows(crossings_of, half, stop):
    """(start, stop) of the stretch before the first group and after each group."""
    windows = [(IDLE_START, crossings_of[0][0])]
    for index, times in enumerate(crossings_of):
        start = times[-1] + SETTLE_PERIODS * 2 * half
        end = crossings_of[index + 1][0] if index + 1 < len(crossings_of) else stop
        windows.append((start, end))
    return windows


def measure(table, groups, stop, period):
    """Per group of one deck: kind, edge polarities and pulse arrivals, and the ring's
    phase offsets, shifts, half period and the edge detector's delays."""
    time = table["time"]
    edges = crossings(time, table["ring"], 0.0, "both")
    rising = crossings(time, table["ring"], 0.0, "rise")
    data = crossings(time, table["data"], 0.0, "both")
    rises = crossings(time, table["data"], 0.0, "rise")
    if rises.size == 0:
        raise PhaseError("the data never rises")
    a_edges = crossings(time, table["apair"], 0.0, "both")
    b_edges = crossings(time, table["bpair"], 0.0, "both")

    crossings_of = match_crossings(groups, data, 0.25 * period)
    polarities = [[bool(np.min(np.abs(rises - moment)) < 1e-15) for moment in times]
                  for times in crossings_of]
    windows = quiet_windows(crossings_of, period / 2, stop)
    counted = edges[edges >= IDLE_START]
    falling = ~np.isin(counted, rising)
    half, offsets, residual = ring_offsets(counted, windows, falling)
    if residual > FIT_TOLERANCE:
        raise PhaseError(f"ring edges stray {residual:.4f} UI from their fit in a quiet stretch")
    quiet, _, _ = ring_offsets(counted, windows[:1], falling)
    kinds = [kind for kind, _ in groups]
    pulses = sum(len(times) for times in crossings_of)
    delays, widths = run_delays(kinds, crossings_of, a_edges, b_edges, half)
    return {
        "kinds": kinds,
        "scheduled": [times for _, times in groups],
        "polarities": polarities,
        "arrivals": arrival_times(crossings_of, a_edges),
        "offsets": np.asarray(offsets),
        "shifts": np.diff(np.asarray(offsets)) / half,
        "half": half,
        "parity": 1 if falling[0] else 0,
        "delays": delays,
        "widths": widths,
        "residual": residual,
        "quiet_half": quiet,
        "pulses_per_ui": pulses * half / (stop - crossings_of[0][0]),
    }


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def deck(sim, code, wide, groups, stop, name, supply=None):
    section, _ = clock._clock_section(sim, slicers=False)
    high = clock.DATA_COMMON_MODE + clock.DATA_SWING / 2
    low = clock.DATA_COMMON_MODE - clock.DATA_SWING / 2
    positive = data_points(groups, high, low)
    negative = [(time, 2 * clock.DATA_COMMON_MODE - level) for time, level in positive]
    pwl = lambda points: " ".join(f"{time:.7e} {level:.4f}" for time, level in points)  # noqa: E731
    control = ["set num_threads=1"]
    control += clock.supply_lines(supply)
    control += [
        "save p0 p4 dp dn a ab b bb ck0",
        f"tran 2p {stop:.6e} 0 {MAX_STEP:.3e}",
        "let ring = v(p0) - v(p4)",
        "let data = v(dp) - v(dn)",
        "let apair = v(a) - v(ab)",
        "let bpair = v(b) - v(bb)",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.dat ring data apair bpair v(ck0)",
        "quit",
    ]
    body = "\n".join(
        section + clock._controls(code, 0) + [
            f"Vdp dps 0 pwl({pwl(positive)})",
            f"Vdn dns 0 pwl({pwl(negative)})",
            f"Rdp dps dp {EDGE_RES:g}",
            f"Rdn dns dn {EDGE_RES:g}",
            f"Cdp dp 0 {DATA_WIRE:g}",
            f"Cdn dn 0 {DATA_WIRE:g}",
            "Ven inj_en 0 {vdd}",
            f"Vwide wide 0 {{{int(wide)}*vdd}}",
            "Xedge dp dn inj_en ictlr vbl a ab b bb vdd 0 edge_det",
            "Xpulse a ab b bb wide injp injn ictlr vdd 0 pulse_gen",
            ".control", *control, ".endc",
        ])
    return body


def _run(sim, code, wide, groups, period, name):
    stop = groups[-1][1][-1] + (SETTLE_PERIODS + 2.5) * period
    (sim.workdir / f"{name}.dat").unlink(missing_ok=True)
    sim.run(name, deck(sim, code, wide, groups, stop, name))
    table = sim.table(f"{name}.dat")
    for key in ("time", "ring", "data", "apair", "bpair"):
        if key not in table:
            raise SimError(f"{name}.dat has no column {key}")
    try:
        return measure(table, groups, stop, period)
    except MeasureError as error:
        raise PhaseError(f"{name}: {error}") from None


def response(sim, code, wide, period):
    """Phase response of one injection mode at a code, the ring near period (s).

    A first deck spreads its groups over the ring's phase blindly. Short
    decks then aim their groups at even phases from the fits so far; each
    starts the ring afresh, so the prediction's error never runs on for
    more than a few groups.
    """
    clock.require_cells(sim, ("ring", "ring_dac", "clkbuf", "ring_stage", "edge_det", "pulse_gen"))
    mode = "wide" if wide else "narrow"
    first = _run(sim, code, wide, schedule(period), period, f"phase_{code}_{mode}_spread")
    decks = [first]
    for part in range(AIMED_DECKS):
        samples = min(len(points) for points in _samples_by_key(decks).values())
        rough, _, _ = fits(decks, harmonics=2 if samples >= 8 else 1, widest=1.0,
                           correction_gap=1.0)
        groups = targeted_schedule(first, rough, period, done=part * AIMED_ROUNDS)
        decks.append(_run(sim, code, wide, groups, period, f"phase_{code}_{mode}_aimed{part}"))
    models, rms, points = fits(decks)

    # The ring between groups runs a little slower than before the first
    # group, because each pulse also disturbs slow bias nodes. Each pulse
    # is charged its share of that, so the table's mean carries it.
    quiet = float(np.mean([deck["quiet_half"] for deck in decks]))
    background = float(np.mean([deck["half"] for deck in decks]))
    rate = float(np.mean([deck["pulses_per_ui"] for deck in decks]))
    extra = (background / quiet - 1.0) / rate
    return {
        "table": {key: values + extra for key, values in tables(models).items()},
        "background_ui": extra,
        "rms": rms,
        "points": points,
        "delay": {kind: float(np.mean(sum((deck["delays"][kind] for deck in decks), [])))
                  for kind in RUNS},
        "width": {kind: float(np.mean(sum((deck["widths"][kind] for deck in decks), [])))
                  for kind in RUNS},
        "idle_hz": 1 / (2 * quiet),
        "fit_residual_ui": max(deck["residual"] for deck in decks),
        "aim_error_ui": max(aim_error(deck, part * AIMED_ROUNDS)
                            for part, deck in enumerate(decks[1:])),
    }


def _samples_by_key(decks):
    lone = [point for deck in decks for point in lone_points(deck)]
    return {rising: [point for point in lone if point[0] == rising] for rising in (True, False)}


def aim(index, per_key, slot):
    """Target phase (UI, 0 to 2) of the index-th aimed group of a run and polarity."""
    return ((index + 0.5) / per_key + slot / len(RUNS)) % 1.0 + index % 2


def aim_error(deck, done=0, total=AIMED_DECKS * AIMED_ROUNDS):
    """Largest distance (UI, modulo one) of an aimed lone edge from its target."""
    errors = []
    counts = {}
    per_key = total / 2
    for rising, phase, _ in lone_points(deck):
        index = counts.get(rising, done // 2)
        counts[rising] = index + 1
        target = aim(index, per_key, 0)
        errors.append(abs((phase - target + 0.5) % 1.0 - 0.5))
    return max(errors)
