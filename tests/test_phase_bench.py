# ============================================================================
# test_phase_bench.py    phase-response bench on known ring responses
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from rxbench import phase  # noqa: E402
from rxbench.phase import RUNS, PhaseError  # noqa: E402

LONE     = RUNS[-1]
PERIOD   = 1.6e-9          # s, nominal ring period the decks are scheduled for
UI       = PERIOD / 2
HALF     = 0.8024e-9       # s, the synthetic ring's own half period
DUTY     = 15e-12          # s, falling ring edges late by this
ORIGIN   = 0.37e-9         # s, a rising ring edge of the free ring
SKEW     = 20e-12          # s, data crossing after its scheduled time
PULSE    = 100e-12         # s, width of each a and b pulse
STEP     = 0.1e-9          # s, table grid between the edges
DELAY    = {7: 60e-12, 1: 42e-12, 2: 50e-12, 4: 56e-12}     # data crossing to a
WIDTH    = {7: 210e-12, 1: 150e-12, 2: 170e-12, 4: 190e-12}  # a to b

# Known lone response P (UI) by rising, as (a0, a1, b1, a2, b2) over one UI.
# They stay shallow, so the aim's fixed-point step converges.
LONE_RESPONSE = {
    True:  np.array([ 0.020,  0.030, -0.025,  0.004,  0.005]),
    False: np.array([-0.015,  0.025,  0.030, -0.005,  0.003]),
}
# a pair's second edge pulls as the lone edge of its polarity plus a first-harmonic correction
CORRECTION = {
    (1, True):  np.array([ 0.040, -0.030,  0.020]),
    (1, False): np.array([-0.035,  0.025, -0.040]),
    (2, True):  np.array([ 0.020,  0.045,  0.010]),
    (2, False): np.array([-0.015, -0.020,  0.050]),
    (4, True):  np.array([ 0.010,  0.015, -0.045]),
    (4, False): np.array([-0.005,  0.050,  0.015]),
}
KEYS = [(LONE, True), (LONE, False)] + list(CORRECTION)


def series(coefficients, position):
    angle = 2 * np.pi * np.asarray(position, dtype=float)
    value = np.full_like(angle, coefficients[0])
    for k in range(1, (len(coefficients) - 1) // 2 + 1):
        value = value + coefficients[2 * k - 1] * np.cos(k * angle) \
            + coefficients[2 * k] * np.sin(k * angle)
    return value


def response_at(key, position, lone=LONE_RESPONSE):
    run, rising = key
    value = series(lone[rising], position)
    return value if run == LONE else value + series(CORRECTION[key], position)


def true_models(lone=LONE_RESPONSE):
    models = {(LONE, rising): (lone[rising], None) for rising in (True, False)}
    models.update({key: (lone[key[1]], value) for key, value in CORRECTION.items()})
    return models


# ----------------------------------------------------------------------------
# Synthetic decks
# ----------------------------------------------------------------------------
def square(time, zeros):
    """-1 before the first zero, flipping at each, and exactly zero on them.

    The table's grid holds every zero, and crossings() then returns each
    zero's own time whatever the samples around it.
    """
    count = np.searchsorted(zeros, time, side="right")
    level = np.where(count % 2 == 0, -1.0, 1.0)
    level[np.isin(time, zeros)] = 0.0
    return level


def ring_edges(moves, stop, origin=ORIGIN, drift=None):
    """Ring edges from t = 0, rising first; each move (time, offset) takes effect from its time."""
    edges, offset, k = [], origin, 0
    pending = list(moves)
    while True:
        time = offset + k * HALF + (DUTY if k % 2 else 0.0)
        while pending and time >= pending[0][0]:
            offset = pending.pop(0)[1]
            time = offset + k * HALF + (DUTY if k % 2 else 0.0)
        if time > stop + 2 * HALF:
            break
        edges.append(time)
        k += 1
    edges = np.array(edges)
    if drift is not None:
        edges[drift[0]] += drift[1]
    return edges


def synthetic_deck(groups, origin=ORIGIN, drop=None, drift=None, lone=LONE_RESPONSE):
    """Table of one deck on a ring that moves by the known response group by group, and its truth.

    Each edge meets the ring at the phase its pulse's arrival finds; a pair's
    second edge finds the ring already moved by the first.
    """
    offset = origin
    level = False
    data, apair, bpair, moves, truth = [], [], [], [], []
    for kind, times in groups:
        runs = [LONE] if len(times) == 1 else [LONE, kind]
        before = offset
        met = []
        for run, scheduled in zip(runs, times):
            crossing = scheduled + SKEW
            arrival = crossing + DELAY[run]
            level = not level
            position = (offset - arrival) / HALF % 2.0
            pull = response_at((run, level), position, lone)
            met.append({"run": run, "rising": level, "phase": position, "pull": pull,
                        "arrival": arrival})
            offset += pull * HALF
            data.append(crossing)
            apair += [arrival, arrival + PULSE]
            bpair += [arrival + WIDTH[run], arrival + WIDTH[run] + PULSE]
        moves.append((times[-1] + SKEW + PERIOD, offset))
        truth.append({"before": before, "shift": (offset - before) / HALF, "met": met})
    stop = groups[-1][1][-1] + (phase.SETTLE_PERIODS + 2.5) * PERIOD
    ring = ring_edges(moves, stop, origin, drift)
    if drop is not None:
        data.pop(drop)
    time = np.unique(np.r_[np.arange(0.0, stop + 4 * HALF, STEP), ring, data, apair, bpair])
    table = {"time": time, "ring": square(time, ring), "data": square(time, np.array(data)),
             "apair": square(time, np.array(apair)), "bpair": square(time, np.array(bpair))}
    return table, stop, truth, ring


def first_counted(ring):
    return int(np.nonzero(ring >= phase.IDLE_START)[0][0])


@pytest.fixture(scope="module")
def spread():
    groups = phase.schedule(PERIOD)
    table, stop, truth, ring = synthetic_deck(groups)
    return groups, phase.measure(table, groups, stop, PERIOD), truth, ring


@pytest.fixture(scope="module")
def aimed(spread):
    """The short aimed decks, each placed from the first deck and the true response."""
    _, first, _, _ = spread
    decks = []
    for part in range(phase.AIMED_DECKS):
        groups = phase.targeted_schedule(first, true_models(), PERIOD,
                                         done=part * phase.AIMED_ROUNDS)
        table, stop, truth, _ = synthetic_deck(groups)
        decks.append((groups, phase.measure(table, groups, stop, PERIOD), truth))
    return decks


# ----------------------------------------------------------------------------
# Schedule
# ----------------------------------------------------------------------------
def test_a_round_is_a_lone_edge_then_pairs_one_two_and_four_bits_apart():
    assert phase.group_kinds(2) == [7, 1, 2, 4, 7, 1, 2, 4]
    assert len(phase.group_kinds()) == 4 * phase.ROUNDS


@pytest.mark.parametrize("rounds", [0, -3, True, 2.0, "4", None])
def test_group_kinds_refuse_a_garbled_count(rounds):
    with pytest.raises(PhaseError):
        phase.group_kinds(rounds)


def test_schedule_starts_each_group_a_golden_fraction_late():
    groups = phase.schedule(PERIOD, rounds=3, first=30e-9)
    assert [kind for kind, _ in groups] == phase.group_kinds(3)
    free = 30e-9
    for index, (kind, times) in enumerate(groups):
        late = (index * phase.GOLDEN) % 1.0 * PERIOD
        assert times[0] - free == pytest.approx(late, abs=1e-18)
        if kind == LONE:
            assert len(times) == 1
        else:
            assert len(times) == 2
            assert times[1] - times[0] == pytest.approx(kind * UI, abs=1e-18)
        free = times[-1] + (phase.SETTLE_PERIODS + phase.READ_PERIODS) * PERIOD


@pytest.mark.parametrize("period", [0.4e-9, 6e-9, 0.0, -1.6e-9, float("nan"), float("inf")])
def test_schedule_refuses_a_period_outside_the_ring(period):
    with pytest.raises(PhaseError):
        phase.schedule(period)


def test_data_flips_at_every_edge_starting_low():
    groups = [(7, [30e-9]), (2, [40e-9, 41.6e-9]), (7, [50e-9])]
    points = phase.data_points(groups, 1.4, 1.1, edge=100e-12)
    assert points[0] == (0.0, 1.1)
    ramps = list(zip(points[1::2], points[2::2]))
    assert [(start[1], end[1]) for start, end in ramps] == [(1.1, 1.4), (1.4, 1.1), (1.1, 1.4),
                                                            (1.4, 1.1)]
    centres = [(start[0] + end[0]) / 2 for start, end in ramps]
    assert centres == pytest.approx([30e-9, 40e-9, 41.6e-9, 50e-9], abs=1e-18)
    assert [end[0] - start[0] for start, end in ramps] == pytest.approx([100e-12] * 4)


def test_deck_sends_the_groups_and_runs_at_the_supply_given():
    groups = [(7, [30e-9]), (1, [40e-9, 40.8e-9])]
    body = phase.deck(None, 16, True, groups, 50e-9, "phase_16_wide", supply=1.62)
    lines = body.splitlines()
    source = next(line for line in lines if line.startswith("Vdp"))
    assert "3.0000000e-08" not in source and "2.9950000e-08 1.1000" in source
    assert "4.0050000e-08 1.1000" in source and "4.0850000e-08 1.4000" in source
    assert lines.index("alterparam vdd=1.6200") < lines.index("reset") \
        < next(index for index, line in enumerate(lines) if line.startswith("tran"))
    assert "Vwide wide 0 {1*vdd}" in lines
    assert "wrdata phase_16_wide.dat ring data apair bpair v(ck0)" in lines
    assert not any(line.startswith("Xsl") for line in lines)
    assert "alterparam" not in phase.deck(None, 16, False, groups, 50e-9, "plain")


# ----------------------------------------------------------------------------
# Ring offsets
# ----------------------------------------------------------------------------
def stretches(offsets, length=6, gap=3, duty=0.0, first_falling=False):
    """Ring edges in quiet stretches at offsets[s] + k half, falling ones duty late."""
    edges, falling, windows = [], [], []
    k = 0
    for offset in offsets:
        first = k
        for _ in range(length + gap):
            falls = (k + first_falling) % 2 == 1
            edges.append(offset + k * HALF + (duty if falls else 0.0))
            falling.append(falls)
            k += 1
        windows.append((offset + (first - 0.3) * HALF, offset + (first + length - 0.7) * HALF))
    return np.array(edges), np.array(falling), windows


@pytest.mark.parametrize("first_falling", [False, True])
def test_ring_offsets_return_the_offsets_half_and_duty_exactly(first_falling):
    offsets = [10e-9, 10e-9 + 0.13 * HALF, 10e-9 - 0.21 * HALF, 10e-9 + 0.05 * HALF]
    edges, falling, windows = stretches(offsets, duty=DUTY, first_falling=first_falling)
    half, found, residual = phase.ring_offsets(edges, windows, falling)
    assert half == pytest.approx(HALF, rel=1e-12)
    assert found == pytest.approx(offsets, abs=1e-18)
    assert residual < 1e-9


def test_ring_offsets_without_falling_marks_show_the_duty_as_residual():
    edges, falling, windows = stretches([10e-9, 10e-9 + 0.1 * HALF], duty=40e-12)
    assert phase.ring_offsets(edges, windows, falling)[2] < 1e-9
    _, _, residual = phase.ring_offsets(edges, windows)
    assert residual == pytest.approx(20e-12 / HALF, rel=0.2)


@pytest.mark.parametrize("stretch", [0, 2])
def test_ring_offsets_residual_catches_a_stray_edge_in_either_stretch(stretch):
    offsets = [10e-9, 10e-9 + 0.1 * HALF, 10e-9 - 0.1 * HALF]
    edges, falling, windows = stretches(offsets, duty=DUTY)
    edges[9 * stretch + 3] += 0.05 * HALF
    _, _, residual = phase.ring_offsets(edges, windows, falling)
    assert 0.025 < residual < 0.05


def test_ring_offsets_residual_catches_a_drifting_stretch():
    offsets = [10e-9, 10e-9 + 0.1 * HALF, 10e-9 - 0.1 * HALF]
    edges, falling, windows = stretches(offsets, duty=DUTY)
    edges[9:15] += 0.01 * HALF * np.arange(6)
    assert phase.ring_offsets(edges, windows, falling)[2] > phase.FIT_TOLERANCE


@pytest.mark.parametrize("edges, windows, falling, message", [
    ([1e-9, 2e-9, 3e-9], [(0.0, 4e-9)], None, "four or more"),
    ([1e-9, 3e-9, 2e-9, 4e-9], [(0.0, 5e-9)], None, "rising list"),
    (np.ones((2, 3)), [(0.0, 5e-9)], None, "rising list"),
    ([1e-9, 2e-9, 3e-9, 4e-9, 5e-9], [(0.0, 2.5e-9), (3.5e-9, 4.5e-9)], None, "holds 1 ring"),
    ([1e-9, 2e-9, 3e-9, 4e-9], [(0.0, 5e-9)], [True, False], "mark each"),
])
def test_ring_offsets_refuse_garbled_edges(edges, windows, falling, message):
    with pytest.raises(PhaseError, match=message):
        phase.ring_offsets(edges, windows, falling)


def test_ring_offsets_refuse_an_empty_window_list():
    with pytest.raises(PhaseError):
        phase.ring_offsets([1e-9, 2e-9, 3e-9, 4e-9], [])


def test_ring_offsets_refuse_windows_too_short_to_part_half_and_duty():
    edges, falling, windows = stretches([10e-9, 10e-9 + 0.1 * HALF, 10e-9 - 0.05 * HALF],
                                        length=2, gap=2, duty=DUTY)
    with pytest.raises(PhaseError):
        phase.ring_offsets(edges, windows, falling)


def test_ring_offsets_refuse_a_nan_edge():
    edges, falling, windows = stretches([10e-9, 10e-9 + 0.1 * HALF])
    edges[7] = np.nan
    with pytest.raises(PhaseError):
        phase.ring_offsets(edges, windows, falling)


# ----------------------------------------------------------------------------
# Phase at the arrival
# ----------------------------------------------------------------------------
def test_edge_phase_is_the_rising_edge_after_the_arrival():
    assert phase.edge_phase(10e-9, 0, 0.8e-9, 9.6e-9) == pytest.approx(0.5)
    assert phase.edge_phase(10e-9, 1, 0.8e-9, 9.6e-9) == pytest.approx(1.5)
    assert phase.edge_phase(10e-9, 0, 0.8e-9, 10.2e-9) == pytest.approx(1.75)
    assert phase.edge_phase(10e-9, 0, 0.8e-9, 9.6e-9 - 3.2e-9) == pytest.approx(0.5)
    assert phase.edge_phase(10e-9, 0, 0.4e-9, 9.6e-9) == pytest.approx(1.0)


# ----------------------------------------------------------------------------
# Fourier fit
# ----------------------------------------------------------------------------
KNOWN = np.array([0.03, -0.02, 0.05, 0.01, -0.015])


def test_fourier_fit_recovers_known_coefficients():
    positions = np.linspace(0.0, 2.0, 13, endpoint=False) + 0.01
    values = phase.fourier_value(KNOWN, positions)
    coefficients, rms = phase.fourier_fit(positions, values)
    assert coefficients == pytest.approx(KNOWN, abs=1e-12)
    assert rms < 1e-12
    # cosines in a_k, sines in b_k
    assert phase.fourier_value(KNOWN, 0.25)[0] == pytest.approx(0.03 + 0.05 - 0.01)
    assert phase.fourier_value(KNOWN, [0.0, 1.0]) == pytest.approx([0.03 - 0.02 + 0.01] * 2)


def test_fourier_fit_keeps_the_residual():
    positions = np.arange(10) / 10
    values = phase.fourier_value(KNOWN, positions) + 0.002 * np.cos(2 * np.pi * 4 * positions)
    _, rms = phase.fourier_fit(positions, values)
    assert rms == pytest.approx(0.002 / np.sqrt(2), rel=1e-6)


@pytest.mark.parametrize("positions, widest, gap", [
    (np.linspace(0.0, 0.6, 7),            0.35, 0.4),
    ([0.0, 0.1, 0.2, 0.6, 0.7, 0.8, 0.9], 0.35, 0.4),
    (np.linspace(0.0, 0.8, 9),            0.15, 0.2),
])
def test_fourier_fit_refuses_a_gap_wider_than_widest(positions, widest, gap):
    values = phase.fourier_value(KNOWN, positions)
    with pytest.raises(PhaseError, match=f"gap of {gap:.3f}"):
        phase.fourier_fit(positions, values, widest=widest)
    phase.fourier_fit(positions, values, widest=gap + 0.01)


def test_fourier_fit_judges_the_gap_over_one_ui():
    positions = [0.0, 0.2, 0.4, 1.1, 1.3, 1.5, 1.7, 1.9]
    values = phase.fourier_value(KNOWN, positions)
    coefficients, _ = phase.fourier_fit(positions, values, widest=0.25)
    assert coefficients == pytest.approx(KNOWN, abs=1e-12)


def test_fourier_fit_refuses_too_few_samples():
    positions = np.arange(4) / 4
    with pytest.raises(PhaseError, match="4 samples"):
        phase.fourier_fit(positions, phase.fourier_value(KNOWN, positions), widest=1.0)
    positions = np.arange(3) / 3
    phase.fourier_fit(positions, phase.fourier_value(KNOWN[:3], positions), harmonics=1)


@pytest.mark.parametrize("positions, values", [
    ([0.0, 0.2, 0.4, 0.6, 0.8], [0.0, 0.1, 0.2, 0.3]),
    (np.zeros((5, 2)), np.zeros((5, 2))),
    ([0.0, 0.2, 0.4, 0.6, 0.8], [0.0, 0.1, np.nan, 0.3, 0.4]),
    ([0.0, 0.2, np.inf, 0.6, 0.8], [0.0, 0.1, 0.2, 0.3, 0.4]),
])
def test_fourier_fit_refuses_garbled_samples(positions, values):
    with pytest.raises(PhaseError):
        phase.fourier_fit(positions, values)


def test_tables_hold_the_response_over_two_ui():
    models = {(7, True): (KNOWN, None), (1, True): (KNOWN, np.array([0.01, 0.02, -0.03]))}
    tables = phase.tables(models)
    grid = 2.0 * np.arange(phase.PHASES) / phase.PHASES
    assert set(tables) == set(models)
    assert tables[(7, True)] == pytest.approx(phase.fourier_value(KNOWN, grid), abs=1e-15)
    assert tables[(7, True)][:8] == pytest.approx(tables[(7, True)][8:], abs=1e-15)
    assert tables[(7, True)][2] == pytest.approx(0.03 + 0.05 - 0.01)
    # the correction adds 0.01 - 0.03 at a quarter UI
    assert tables[(1, True)][2] == pytest.approx(0.07 - 0.02)
    assert phase.model_value(models, (1, True), [0.0, 0.75]) == pytest.approx(
        [0.02 + 0.03, -0.03 + 0.04])
    assert phase.model_value(models, (7, True), [0.75]) == pytest.approx([-0.03])


# ----------------------------------------------------------------------------
# Crossings, windows and delays
# ----------------------------------------------------------------------------
GROUPS = [(7, [30e-9]), (2, [40e-9, 41.6e-9])]


def test_crossings_match_their_scheduled_edges():
    data = [30.02e-9, 40.01e-9, 41.59e-9]
    assert phase.match_crossings(GROUPS, data, 0.4e-9) == [[30.02e-9], [40.01e-9, 41.59e-9]]


@pytest.mark.parametrize("data, message", [
    ([30.02e-9, 41.59e-9], "0 data crossings"),
    ([30.02e-9, 30.1e-9, 40.01e-9, 41.59e-9], "2 data crossings"),
    ([30.02e-9, 35e-9, 40.01e-9, 41.59e-9], "4 data crossings against 3"),
])
def test_crossings_refuse_a_missing_or_extra_crossing(data, message):
    with pytest.raises(PhaseError, match=message):
        phase.match_crossings(GROUPS, data, 0.4e-9)


def test_quiet_windows_follow_each_group_after_the_settle():
    crossings = [[30e-9], [40e-9, 41.6e-9]]
    windows = phase.quiet_windows(crossings, 0.8e-9, 52e-9)
    settle = phase.SETTLE_PERIODS * 1.6e-9
    expected = [(phase.IDLE_START, 30e-9), (30e-9 + settle, 40e-9), (41.6e-9 + settle, 52e-9)]
    assert np.array(windows) == pytest.approx(np.array(expected), abs=1e-18)


def test_delays_and_widths_by_run():
    crossings = [[30e-9], [40e-9, 40.8e-9]]
    a_edges = [30.06e-9, 30.16e-9, 40.05e-9, 40.15e-9, 40.84e-9, 40.94e-9]
    b_edges = [30.27e-9, 30.37e-9, 40.26e-9, 40.36e-9, 40.99e-9, 41.09e-9]
    delays, widths = phase.run_delays([7, 1], crossings, a_edges, b_edges, 0.8e-9)
    assert delays[7] == pytest.approx([0.075, 0.0625])
    assert delays[1] == pytest.approx([0.05])
    assert widths[7] == pytest.approx([0.2625, 0.2625])
    assert widths[1] == pytest.approx([0.1875])
    assert delays[2] == delays[4] == []
    arrivals = phase.arrival_times(crossings, a_edges)
    assert [len(times) for times in arrivals] == [1, 2]
    assert sum(arrivals, []) == pytest.approx([30.06e-9, 40.05e-9, 40.84e-9], abs=1e-18)
    with pytest.raises(PhaseError, match="no edge after"):
        phase.run_delays([7, 1], crossings, a_edges[:4], b_edges, 0.8e-9)
    with pytest.raises(PhaseError, match="no edge after"):
        phase.arrival_times([[50e-9]], a_edges)


def test_arrival_lags_by_run():
    deck = {"kinds": [7, 1, 2, 4],
            "scheduled": [[10e-9], [20e-9, 20.8e-9], [30e-9, 31.6e-9], [40e-9, 43.2e-9]],
            "arrivals": [[10.06e-9], [20.08e-9, 20.84e-9], [30.04e-9, 31.65e-9],
                         [40.06e-9, 43.27e-9]]}
    lags = phase.arrival_lags(deck)
    assert lags[7] == pytest.approx(60e-12)
    assert [lags[1], lags[2], lags[4]] == pytest.approx([40e-12, 50e-12, 70e-12])


@pytest.mark.filterwarnings("ignore:Mean of empty slice", "ignore:invalid value encountered")
def test_arrival_lags_refuse_a_deck_without_a_run():
    deck = {"kinds": [7], "scheduled": [[10e-9]], "arrivals": [[10.06e-9]]}
    with pytest.raises(PhaseError):
        phase.arrival_lags(deck)


# ----------------------------------------------------------------------------
# One deck read back
# ----------------------------------------------------------------------------
def test_measure_reads_the_ring_half_period_and_parity(spread):
    _, deck, _, ring = spread
    assert deck["half"] == pytest.approx(HALF, rel=1e-12)
    assert deck["parity"] == first_counted(ring) % 2 == 1
    assert deck["residual"] < 1e-9
    assert deck["offsets"][0] == pytest.approx(ORIGIN + first_counted(ring) * HALF, abs=1e-18)


def test_measure_reads_each_group_shift(spread):
    _, deck, truth, _ = spread
    assert deck["kinds"] == phase.group_kinds()
    assert deck["shifts"] == pytest.approx([group["shift"] for group in truth], abs=1e-9)
    assert np.ptp(deck["shifts"]) > 0.1


def test_measure_reads_polarities_and_arrivals(spread):
    _, deck, truth, _ = spread
    assert deck["polarities"] == [[met["rising"] for met in group["met"]] for group in truth]
    assert deck["polarities"][:3] == [[True], [False, True], [False, True]]
    arrivals = [[met["arrival"] for met in group["met"]] for group in truth]
    for found, expected in zip(deck["arrivals"], arrivals):
        assert found == pytest.approx(expected, abs=1e-18)


def test_measure_reads_the_delay_and_width_of_each_run(spread):
    _, deck, _, _ = spread
    for run in RUNS:
        count = 4 * phase.ROUNDS if run == LONE else phase.ROUNDS
        assert deck["delays"][run] == pytest.approx([DELAY[run] / HALF] * count, abs=1e-9)
        assert deck["widths"][run] == pytest.approx([WIDTH[run] / HALF] * count, abs=1e-9)


def test_lone_points_are_the_phase_met_and_the_shift(spread):
    _, deck, truth, _ = spread
    expected = [(group["met"][0]["rising"], group["met"][0]["phase"], group["shift"])
                for group in truth if len(group["met"]) == 1]
    points = phase.lone_points(deck)
    assert [rising for rising, _, _ in points] == [rising for rising, _, _ in expected]
    assert [position for _, position, _ in points] == pytest.approx(
        [position for _, position, _ in expected], abs=1e-9)
    assert [shift for _, _, shift in points] == pytest.approx(
        [shift for _, _, shift in expected], abs=1e-9)


def test_pair_points_take_the_lone_response_off_the_pair_shift(spread):
    _, deck, truth, _ = spread
    points = phase.pair_points(deck, LONE_RESPONSE)
    pairs = [group["met"] for group in truth if len(group["met"]) == 2]
    assert [(run, rising) for run, rising, _, _ in points] == \
        [(second["run"], second["rising"]) for _, second in pairs]
    assert [position for _, _, position, _ in points] == pytest.approx(
        [second["phase"] for _, second in pairs], abs=1e-9)
    assert [pull for _, _, _, pull in points] == pytest.approx(
        [second["pull"] for _, second in pairs], abs=1e-9)


def test_inverted_data_swaps_the_polarities():
    groups = phase.schedule(PERIOD, rounds=2)
    table, stop, truth, _ = synthetic_deck(groups)
    table["data"] = -table["data"]
    deck = phase.measure(table, groups, stop, PERIOD)
    assert deck["polarities"] == [[not met["rising"] for met in group["met"]] for group in truth]


def test_measure_refuses_a_ring_that_strays_in_a_quiet_stretch(spread):
    groups, _, _, ring = spread
    windows = phase.quiet_windows([[time + SKEW for time in times] for _, times in groups],
                                  UI, np.inf)
    inside = np.nonzero((ring >= windows[5][0]) & (ring < windows[5][1]))[0]
    table, stop, _, _ = synthetic_deck(groups, drift=(inside[1], 0.03 * HALF))
    with pytest.raises(PhaseError, match="stray"):
        phase.measure(table, groups, stop, PERIOD)


def test_measure_refuses_a_missing_data_edge():
    groups = phase.schedule(PERIOD, rounds=2)
    table, stop, _, _ = synthetic_deck(groups, drop=5)
    with pytest.raises(PhaseError, match="0 data crossings"):
        phase.measure(table, groups, stop, PERIOD)


def test_measure_needs_every_column():
    groups = phase.schedule(PERIOD, rounds=2)
    table, stop, _, _ = synthetic_deck(groups)
    del table["bpair"]
    with pytest.raises(KeyError):
        phase.measure(table, groups, stop, PERIOD)


# ----------------------------------------------------------------------------
# Aimed deck and the fits of both
# ----------------------------------------------------------------------------
def test_aimed_lone_edges_meet_their_targets(aimed):
    per_key = phase.AIMED_DECKS * phase.AIMED_ROUNDS / 2
    for part, (_, deck, _) in enumerate(aimed):
        points = phase.lone_points(deck)
        assert sorted(rising for rising, _, _ in points) == [False] * (phase.AIMED_ROUNDS // 2) \
            + [True] * (phase.AIMED_ROUNDS // 2)
        for rising, position, _ in points:
            # even targets, every other one on the ring's second half
            target = (part + 0.5) / per_key % 1.0 + part % 2
            assert position == pytest.approx(target, abs=1e-9)
        assert phase.aim_error(deck, part * phase.AIMED_ROUNDS) < 1e-9
    assert phase.aim_error(aimed[1][1], 0) == pytest.approx(1 / per_key, abs=1e-9)


def test_aim_staggers_the_runs_of_a_round_by_a_quarter_ui():
    assert phase.aim(0, 5, 0) == pytest.approx(0.1)
    assert phase.aim(1, 5, 0) == pytest.approx(1.3)
    assert phase.aim(0, 5, 1) == pytest.approx(0.35)
    assert phase.aim(4, 5, 3) == pytest.approx(0.65)
    assert phase.aim(3, 5, 2) == pytest.approx(1.2)


def test_aimed_pairs_end_at_their_targets(aimed):
    # The first edge's phase comes from six fixed-point steps, so the
    # second edge lands within a thousandth of a UI.
    per_key = phase.AIMED_DECKS * phase.AIMED_ROUNDS / 2
    for part, (_, deck, _) in enumerate(aimed):
        points = phase.pair_points(deck, LONE_RESPONSE)
        assert sorted((run, rising) for run, rising, _, _ in points) == sorted(CORRECTION)
        for run, rising, position, _ in points:
            target = phase.aim(part, per_key, RUNS.index(run) + 1)
            assert (position - target + 0.5) % 1.0 - 0.5 == pytest.approx(0.0, abs=1e-3)


def test_aimed_pairs_reach_their_targets_on_a_steep_lone_response(spread):
    steep = {rising: np.array([0.0, 0.0, -0.2, 0.0, 0.0]) for rising in (True, False)}
    per_key = phase.AIMED_DECKS * phase.AIMED_ROUNDS / 2
    for part in range(phase.AIMED_DECKS):
        groups = phase.targeted_schedule(spread[1], true_models(steep), PERIOD,
                                         done=part * phase.AIMED_ROUNDS)
        table, stop, _, _ = synthetic_deck(groups, lone=steep)
        deck = phase.measure(table, groups, stop, PERIOD)
        assert phase.aim_error(deck, part * phase.AIMED_ROUNDS) < 1e-9
        for run, _, position, _ in phase.pair_points(deck, steep):
            target = phase.aim(part, per_key, RUNS.index(run) + 1)
            assert abs((position - target + 0.5) % 1.0 - 0.5) < 1e-3


def test_aimed_groups_keep_the_schedule_spacing(aimed):
    for groups, _, _ in aimed:
        assert [kind for kind, _ in groups] == phase.group_kinds(phase.AIMED_ROUNDS)
        assert groups[0][1][0] >= phase.FIRST_GROUP
        for (kind, times), (_, following) in zip(groups, groups[1:] + [(None, [np.inf])]):
            if kind != LONE:
                assert times[1] - times[0] == pytest.approx(kind * UI, abs=1e-18)
            gap = (following[0] - times[-1]) / PERIOD
            assert gap >= phase.SETTLE_PERIODS + phase.READ_PERIODS - 1e-9


def check_models(models):
    assert set(models) == set(KEYS)
    for rising in (True, False):
        lone, correction = models[(LONE, rising)]
        assert lone == pytest.approx(LONE_RESPONSE[rising], abs=1e-8)
        assert correction is None
    for key, expected in CORRECTION.items():
        lone, correction = models[key]
        assert lone == pytest.approx(LONE_RESPONSE[key[1]], abs=1e-8), key
        assert correction == pytest.approx(expected, abs=1e-8), key


def test_fits_of_all_decks_recover_the_response(spread, aimed):
    decks = [spread[1]] + [deck for _, deck, _ in aimed]
    models, rms, points = phase.fits(decks)
    check_models(models)
    assert max(rms.values()) < 1e-9
    aimed_groups = phase.AIMED_DECKS * phase.AIMED_ROUNDS
    assert len(points["lone"]) == phase.ROUNDS + aimed_groups
    assert len(points["pairs"]) == 3 * (phase.ROUNDS + aimed_groups)
    table = phase.tables(models)
    grid = 2.0 * np.arange(phase.PHASES) / phase.PHASES
    for key in KEYS:
        assert table[key] == pytest.approx(response_at(key, grid), abs=1e-8), key


def test_pairs_are_fitted_as_the_lone_response_plus_a_correction(spread, aimed):
    decks = [spread[1]] + [deck for _, deck, _ in aimed]
    _, _, points = phase.fits(decks)
    for run, rising, position, pull in points["pairs"]:
        assert pull == pytest.approx(response_at((run, rising), position), abs=1e-9)
        assert pull - series(LONE_RESPONSE[rising], position) == pytest.approx(
            series(CORRECTION[(run, rising)], position), abs=1e-9)


def test_rough_fits_aim_each_short_deck_afresh(spread):
    # Each aimed deck restarts the ring, so a rough fit's error runs on
    # for one short deck only.
    _, first, _, _ = spread
    decks, errors = [first], []
    for part in range(phase.AIMED_DECKS):
        rough, _, _ = phase.fits(decks, harmonics=1, widest=1.0, correction_gap=1.0)
        groups = phase.targeted_schedule(first, rough, PERIOD, done=part * phase.AIMED_ROUNDS)
        table, stop, _, _ = synthetic_deck(groups)
        decks.append(phase.measure(table, groups, stop, PERIOD))
        errors.append(phase.aim_error(decks[-1], part * phase.AIMED_ROUNDS))
    assert 1e-4 < max(errors) < 0.05
    models, _, _ = phase.fits(decks)
    check_models(models)


def test_fits_refuse_a_deck_without_falling_lone_edges(spread):
    deck = dict(spread[1])
    deck["polarities"] = [[True] * len(edges) for edges in deck["polarities"]]
    with pytest.raises(PhaseError, match="no lone falling"):
        phase.fits([deck])


def test_fits_refuse_a_single_spread_deck_with_a_gap(spread):
    _, deck, _, _ = spread
    lone = [position % 1.0 for rising, position, _ in phase.lone_points(deck) if rising]
    ordered = np.sort(lone)
    gap = np.max(np.diff(np.r_[ordered, ordered[0] + 1.0]))
    with pytest.raises(PhaseError, match="gap"):
        phase.fits([deck], widest=gap - 0.01)


def aim_deck(positions):
    """Two rounds whose lone edges meet the ring at the positions given."""
    kinds = phase.group_kinds(2)
    arrivals = [[10e-9 * (index + 1)] if kind == LONE else [10e-9 * (index + 1), 0.0]
                for index, kind in enumerate(kinds)]
    offsets = [arrival[0] for arrival in arrivals] + [0.0]
    lone = iter(positions)
    for index, kind in enumerate(kinds):
        if kind == LONE:
            offsets[index] += next(lone) * HALF
    polarities = [[True], [False, True], [False, True], [False, True],
                  [False], [True, False], [True, False], [True, False]]
    return {"kinds": kinds, "arrivals": arrivals, "offsets": np.array(offsets),
            "shifts": np.zeros(len(kinds)), "half": HALF, "parity": 0,
            "polarities": polarities}


@pytest.mark.parametrize("positions, error", [
    ((0.6, 1.47), 0.1), ((1.47, 0.6), 0.1),
    ((0.42, 0.5), 0.08), ((1.98, 0.5), 0.48),
])
def test_aim_error_keeps_the_worst_lone_edge(positions, error):
    # one group of each run and polarity in all, so every target is half a UI
    assert phase.aim_error(aim_deck(positions), total=2) == pytest.approx(error, abs=1e-9)


def test_aim_error_counts_on_from_the_earlier_decks():
    per_key = phase.AIMED_DECKS * phase.AIMED_ROUNDS / 2
    deck = aim_deck((1.5 / per_key + 1.0, 1.5 / per_key + 1.02))
    assert phase.aim_error(deck, done=2) == pytest.approx(0.02, abs=1e-9)
    assert phase.aim_error(deck, done=0) == pytest.approx(1 / per_key + 0.02, abs=1e-9)
