# ============================================================================
# test_model_phase.py    phase core, replay and table-driven model figures
# ============================================================================
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from model import estimate, judge, lane, margin, patterns, replay  # noqa: E402
from model import phase as core  # noqa: E402
from model.lane import LaneError  # noqa: E402
from model.margin import MarginError  # noqa: E402
from model.params import Params  # noqa: E402
from model.phase import PhaseError, Response  # noqa: E402
from model.replay import ReplayError  # noqa: E402
from rxbench import modelrun  # noqa: E402

CASE   = ROOT / "tests" / "cases" / "params_tt.json"
RUNS   = (1, 2, 4, 7)
GRID   = 2.0 * np.arange(16) / 16      # table phases over the ring period, UI
RING   = 625e6
LOOKUP = 1e-5                          # UI, error of the lookup's straight lines


def cosine(amplitude, mean=0.0, shift=0.0):
    """P(u) = mean + amplitude cos(2 pi (u - shift)): a pull with a one-UI period."""
    return lambda u: mean + amplitude * np.cos(2 * np.pi * (np.asarray(u, dtype=float) - shift))


def table(pull):
    return [[float(value) for value in pull(GRID)] for _ in RUNS]


def mode(rising, falling=None, delays=(0.5, 0.5, 0.5, 0.5)):
    falling = rising if falling is None else falling
    return {"rising_ui": table(rising), "falling_ui": table(falling), "delay_ui": list(delays)}


def params(narrow=None, wide=None, **changes):
    """The case file with some of its entries replaced."""
    data = json.loads(CASE.read_text())
    data["phase_narrow"].update(narrow or {})
    data["phase_wide"].update(wide or {})
    data.update(changes)
    return Params.from_dict(data)


def centred(latency, **changes):
    """The example with its centre sample latency UI after the crossings on 1010."""
    return params(clock_latency_ui=latency, ring_to_clock_ui=(latency - 0.75) % 1.0, **changes)


def adler(detuning, strength):
    """Settled phase on 1010 of a one-UI cosine table, delays 0.5 UI, clean edges."""
    return 0.75 + math.asin(detuning / strength) / (2 * math.pi)


# ----------------------------------------------------------------------------
# Trigonometric interpolation
# ----------------------------------------------------------------------------
def harmonics(u):
    """A mean, harmonics 1 to 7 of the two-UI period and a cosine at its Nyquist rate."""
    u = np.asarray(u, dtype=float)
    value = 0.02 + 0.03 * np.cos(8 * np.pi * u)
    for k in range(1, 8):
        value = value + 0.01 * (k % 3 - 1) * np.cos(np.pi * k * u)
        value = value + 0.004 * k * np.sin(np.pi * k * u)
    return value


@pytest.mark.parametrize("points", [512, 40, 17])
def test_interpolation_reproduces_low_harmonics_off_the_grid(points):
    fine = core.trig_interpolate(harmonics(GRID), points)
    assert fine.shape == (points,)
    assert fine == pytest.approx(harmonics(2.0 * np.arange(points) / points), abs=1e-12)


def test_interpolation_of_a_constant_is_flat():
    assert core.trig_interpolate(np.full(16, -0.03), 64) == pytest.approx(np.full(64, -0.03))


@pytest.mark.parametrize("values", [
    np.zeros(15),
    np.zeros(2),
    np.zeros((4, 16)),
    np.r_[np.zeros(15), np.nan],
    np.r_[np.zeros(15), np.inf],
])
def test_interpolation_rejects_garbled_tables(values):
    with pytest.raises(PhaseError):
        core.trig_interpolate(values)


def test_interpolation_at_the_table_points_returns_the_table():
    values = harmonics(GRID)
    assert core.trig_interpolate(values, values.size) == pytest.approx(values, abs=1e-12)


# ----------------------------------------------------------------------------
# Phase response
# ----------------------------------------------------------------------------
# rows by run: rising a cosine of one UI, falling a sine of two UI
RISING_AMPLITUDE  = (0.01, 0.02, 0.04, 0.07)
RISING_MEAN       = (0.000, 0.010, -0.020, 0.030)
FALLING_AMPLITUDE = (-0.03, -0.05, 0.02, 0.06)
DELAYS            = (0.1, 0.3, 0.35, 0.9)


def rising_row(amplitude, mean):
    return lambda u: mean + amplitude * np.cos(2 * np.pi * np.asarray(u, dtype=float))


def falling_row(amplitude):
    return lambda u: amplitude * np.sin(np.pi * np.asarray(u, dtype=float))


def known_response(delay_shift=0.0):
    rising = [rising_row(a, m)(GRID) for a, m in zip(RISING_AMPLITUDE, RISING_MEAN)]
    falling = [falling_row(a)(GRID) for a in FALLING_AMPLITUDE]
    return Response(RUNS, rising, falling, np.asarray(DELAYS) + delay_shift)


def between(values, run):
    """A row's value at run, linear between the tabulated runs."""
    return float(np.interp(min(run, RUNS[-1]), RUNS, values))


@pytest.mark.parametrize("run", [1, 2, 4, 7, 3, 5, 6, 12])
@pytest.mark.parametrize("phase", [0.3, 1.17, -0.41, 2.63])
def test_pull_takes_each_polarity_from_its_own_table(run, phase):
    response = known_response()
    rising = rising_row(between(RISING_AMPLITUDE, run), between(RISING_MEAN, run))(phase)
    falling = falling_row(between(FALLING_AMPLITUDE, run))(phase)
    assert response.pull(phase, run, True) == pytest.approx(rising, abs=LOOKUP)
    assert response.pull(phase, run, False) == pytest.approx(falling, abs=LOOKUP)


def test_runs_between_the_rows_are_interpolated():
    # run 5 lies a third of the way from row 4 to row 7
    response = known_response()
    assert response.pull(0.0, 3, True) == pytest.approx(0.5 * (0.02 + 0.01) + 0.5 * (0.04 - 0.02),
                                                        abs=LOOKUP)
    assert response.pull(0.0, 5, True) == pytest.approx(2 / 3 * 0.02 + 1 / 3 * 0.10, abs=LOOKUP)
    assert response.pull(0.0, 6, True) == pytest.approx(1 / 3 * 0.02 + 2 / 3 * 0.10, abs=LOOKUP)
    assert response.pull(0.5, 6, False) == pytest.approx(1 / 3 * 0.02 + 2 / 3 * 0.06, abs=LOOKUP)


@pytest.mark.parametrize("run, delay", [
    (1,  0.1),
    (2,  0.3),
    (3,  0.325),
    (4,  0.35),
    (5,  0.35 + 0.55 / 3),
    (6,  0.35 + 1.10 / 3),
    (7,  0.9),
    (30, 0.9),
])
def test_delay_of_each_run(run, delay):
    assert known_response().delay(run) == pytest.approx(delay, abs=1e-12)


def test_mean_pull_covers_both_polarities_of_a_run():
    # the falling rows are pure sines, so each mean is half the rising row's mean
    response = known_response()
    assert response.mean_pull() == pytest.approx(0.015, abs=1e-12)
    assert response.mean_pull(7) == pytest.approx(0.015, abs=1e-12)
    assert response.mean_pull(2) == pytest.approx(0.005, abs=1e-12)
    assert response.mean_pull(4) == pytest.approx(-0.010, abs=1e-12)


def rows(count=4, length=16, value=0.0):
    return np.full((count, length), value)


@pytest.mark.parametrize("runs, rising, falling, delays", [
    ((1, 2, 4, 8), rows(),      rows(),              DELAYS),
    ((1, 2, 4),    rows(3),     rows(3),             DELAYS[:3]),
    (RUNS,         rows(3),     rows(),              DELAYS),
    (RUNS,         rows(),      rows(5),             DELAYS),
    (RUNS,         rows(16, 4), rows(),              DELAYS),
    (RUNS,         rows(4, 15), rows(),              DELAYS),
    (RUNS,         rows(),      rows(4, 16, np.nan), DELAYS),
    (RUNS,         rows(),      rows(),              DELAYS[:3]),
    (RUNS,         rows(),      rows(),              (0.1, 0.3, np.nan, 0.9)),
])
def test_response_rejects_garbled_tables(runs, rising, falling, delays):
    with pytest.raises(PhaseError):
        Response(runs, rising, falling, delays)


# ----------------------------------------------------------------------------
# Run lengths and ring edges
# ----------------------------------------------------------------------------
def test_run_lengths_count_bits_since_the_last_transition():
    bits = [0, 0, 0, 1, 1, 0, 1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1]
    expected = [0, 0, 0, 7, 0, 2, 1, 1, 0, 0, 0, 0, 0, 0, 0, 0, 9]
    assert core.run_lengths(bits).tolist() == expected
    assert core.run_lengths([1, 1, 1]).tolist() == [0, 0, 0]
    assert core.run_lengths([1, 0]).tolist() == [0, 7]


def test_ring_edges_lie_at_even_units_plus_the_phase():
    assert core.ring_edges([0.1, 0.2, 0.3, 0.4]) == pytest.approx([0.1, 2.3])
    assert core.ring_edges([0.1, 0.2, 0.3, 0.4], first=1) == pytest.approx([2.2, 4.4])
    assert core.ring_edges([-0.3, 0.0, 0.2], first=6) == pytest.approx([5.7, 8.2])


# ----------------------------------------------------------------------------
# Phase advance
# ----------------------------------------------------------------------------
def advance(bits, response, phase=0.0, detuning=0.0, crossing=0.0, first=0, anchor=None, **options):
    bits = np.asarray(bits, dtype=np.int8)
    count = bits.size
    anchor = math.floor(phase + 0.5) if anchor is None else anchor
    return core.advance(phase, np.full(count, detuning), core.run_lengths(bits),
                        np.full(count, crossing), bits, response, anchor, first=first, **options)


@pytest.mark.parametrize("bits, rising", [([0, 1], True), ([1, 0], False)])
def test_one_pulse_moves_the_phase_by_its_polarity_table(bits, rising):
    # the first transition counts as a run of seven and meets the ring 0.9 UI late
    response = known_response()
    phases, phase, _, slips = advance(bits, response, phase=0.3, detuning=0.01)
    meets = 0.31 - 1 - 0.9
    pull = (rising_row(0.07, 0.03) if rising else falling_row(0.06))(meets)
    assert phases[0] == pytest.approx(0.31, abs=1e-12)
    assert phase == pytest.approx(0.32 + pull, abs=LOOKUP)
    assert slips == 0


def test_second_pulse_takes_its_run_and_delay():
    # bits 0001110: rising after a long run, falling after three ones
    response = known_response()
    phases, _, _, _ = advance([0, 0, 0, 1, 1, 1, 0], response, phase=0.2)
    after_first = 0.2 + rising_row(0.07, 0.03)(0.2 - 3 - 0.9)
    assert phases[3] == pytest.approx(after_first, abs=LOOKUP)
    meets = after_first - 6 - 0.325
    falling = falling_row(0.5 * (-0.05 + 0.02))(meets)
    assert phases[6] == pytest.approx(after_first + falling, abs=2 * LOOKUP)


@pytest.mark.parametrize("cause, shift", [("delay", 0.2), ("crossing", 0.2), ("crossing", -0.13)])
def test_delay_and_crossing_shift_the_phase_by_exactly_their_value(cause, shift):
    bits = patterns.prbs7(300)
    reference, _, _, _ = advance(bits, known_response(), phase=0.1, detuning=0.004)
    if cause == "delay":
        shifted, _, _, _ = advance(bits, known_response(shift), phase=0.1 + shift, detuning=0.004)
    else:
        shifted, _, _, _ = advance(bits, known_response(), phase=0.1 + shift, detuning=0.004,
                                   crossing=shift)
    assert shifted - reference == pytest.approx(np.full(300, shift), abs=1e-9)


def test_advance_in_pieces_matches_one_run():
    bits = patterns.prbs7(400)
    response = known_response()
    whole, phase, anchor, slips = advance(bits, response, phase=0.4, detuning=0.02)
    runs = core.run_lengths(bits)
    detuning, crossing = np.full(400, 0.02), np.zeros(400)
    head, middle, mark, count = core.advance(0.4, detuning[:150], runs[:150], crossing[:150],
                                             bits[:150], response, 0.0)
    tail, last, final, more = core.advance(middle, detuning[150:], runs[150:], crossing[150:],
                                           bits[150:], response, mark, first=150)
    assert np.r_[head, tail] == pytest.approx(whole, abs=1e-12)
    assert (last, final, count + more) == (pytest.approx(phase, abs=1e-12), anchor, slips)


@pytest.mark.parametrize("sign", [1, -1])
def test_free_drift_slips_once_a_unit_past_the_hysteresis(sign):
    # a quarter UI a UI leaves the anchor by more than 0.75 UI at 1, 2 and 3 UI
    response = known_response()
    phases, phase, anchor, slips = advance(np.zeros(12), response, detuning=sign * 0.25)
    assert phases == pytest.approx(sign * 0.25 * np.arange(1, 13))
    assert (anchor, slips) == (sign * 3, 3)
    _, _, anchor, slips = advance(np.zeros(12), response, detuning=sign * 0.25, hysteresis=1.0)
    assert (anchor, slips) == (sign * 2, 2)


# ----------------------------------------------------------------------------
# Settled phase and latency
# ----------------------------------------------------------------------------
def test_case_settles_at_three_quarters_and_fits_its_latency():
    p = params()
    assert lane.settled_phase(p) == pytest.approx(0.75, abs=1e-6)
    assert lane.settled_phase(p, "wide") == pytest.approx(0.75, abs=1e-6)
    assert lane.latency(p) == pytest.approx(0.69, abs=1e-6)
    assert lane.latency(centred(0.1)) == pytest.approx(0.35, abs=1e-6)
    # the measured 1010 figures are checks, the free ring's delay is L
    assert lane.latency(params(ring_latency_ui=0.25)) == pytest.approx(0.69, abs=1e-6)
    assert lane.latency(params(ring_to_clock_ui=0.52)) == pytest.approx(0.52, abs=1e-6)


def test_idle_shift_of_each_mode_moves_its_settled_phase():
    # a ring 1 % fast at idle sees 1010 at 1/1.01 - 1 of detuning
    for shift in ((1.0, -2.0), (-2.0, 1.0)):
        p = params(idle_shift_pct=list(shift))
        narrow = adler(1 / (1 + shift[0] / 100) - 1, 0.05)
        wide = adler(1 / (1 + shift[1] / 100) - 1, 0.10)
        assert lane.settled_phase(p, "narrow") == pytest.approx(narrow, abs=1e-4)
        assert lane.settled_phase(p, "wide") == pytest.approx(wide, abs=1e-4)
        # L is the free ring's measured delay to the clock, whatever the table gives
        assert lane.latency(p) == pytest.approx(0.69, abs=1e-9)


@pytest.mark.parametrize("delays, settled", [
    ((0.3, 0.3, 0.3, 0.3), 0.55),
    ((0.15, 0.5, 0.5, 0.5), 0.40),
    ((0.5, 0.5, 0.5, 0.2), 0.75),
    ((0.5, 0.9, 0.9, 0.9), 0.75),
])
def test_settled_phase_follows_the_delay_of_single_bit_runs(delays, settled):
    p = params(narrow={"delay_ui": list(delays)})
    assert lane.settled_phase(p) == pytest.approx(settled, abs=1e-6)


def test_settled_phase_leaves_an_unstable_start():
    # the first pulse puts the ring at -0.05 UI, where a 0.2 UI delay meets the table's zero
    # crossing on its rising side
    p = params(narrow={"delay_ui": [0.2, 0.5, 0.5, 0.5]})
    assert lane.settled_phase(p) == pytest.approx(0.45, abs=1e-4)


def test_mean_pull_offsets_the_settled_phase():
    for offset in (0.01, -0.01):
        p = params(narrow=mode(cosine(0.06, offset)))
        assert lane.settled_phase(p) == pytest.approx(adler(offset, 0.06), abs=1e-4)


def test_settled_phase_refuses_a_ring_that_slips_on_1010():
    with pytest.raises(LaneError):
        lane.settled_phase(params(idle_shift_pct=[6.0, 0.0]))


def test_settled_phase_of_a_lock_point_far_from_the_start():
    # 4.5 % idle shift and a table 0.6 UI along: 1010 locks, 0.82 UI below phase 0
    p = params(idle_shift_pct=[4.5, 0.0], narrow=mode(cosine(0.05, shift=0.6)))
    assert estimate.clock_trial(p, 0.0, "narrow")
    expected = (adler(1 / 1.045 - 1, 0.05) + 0.6) % 1
    assert lane.settled_phase(p) == pytest.approx(expected, abs=1e-4)


# ----------------------------------------------------------------------------
# 1010 trials and ranges
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("low, high", [(6.4, 5.3), (5.3, 6.4), (5.0, 5.0), (-6.4, 5.3)])
def test_smaller_side(low, high):
    expected = 1 if abs(high) <= abs(low) else -1
    assert estimate.smaller_side(low, high) == expected
    if abs(low) != abs(high):
        assert estimate.smaller_side(high, low) == -expected


def test_trial_phases_drift_at_each_mode_idle_shift():
    p = params(idle_shift_pct=[1.0, -2.0])
    bits = np.zeros(50, dtype=np.int8)
    steps = np.arange(1, 51)
    narrow = estimate.trial_phases(p, bits, 0.02, "narrow", phase0=0.2)
    wide = estimate.trial_phases(p, bits, 0.02, "wide", phase0=0.2)
    assert narrow == pytest.approx(0.2 + (1.02 / 1.01 - 1) * steps, abs=1e-12)
    assert wide == pytest.approx(0.2 + (1.02 / 0.98 - 1) * steps, abs=1e-12)


def test_data_edges_are_the_transitions():
    assert estimate.data_edges([1, 0, 1, 1, 0, 0, 0]).tolist() == [1.0, 2.0, 4.0]
    assert estimate.data_edges([1, 1]).size == 0


@pytest.mark.parametrize("name, strength", [("narrow", 0.05), ("wide", 0.10)])
def test_clock_trial_holds_below_the_pull_and_slips_above(name, strength):
    p = params()
    for sign in (1, -1):
        assert estimate.clock_trial(p, sign * 0.8 * strength, name)
        assert not estimate.clock_trial(p, sign * 1.2 * strength, name)


def test_case_1010_ranges():
    p = params()
    assert estimate.lock_range_1010(p, "narrow") == pytest.approx((4.0, 4.0))
    assert estimate.lock_range_1010(p, "wide") == pytest.approx((10.0, 10.0))


@pytest.mark.parametrize("offset, narrow, wide", [(0.01, (6.0, 4.0), (12.0, 10.0)),
                                                  (-0.01, (4.0, 6.0), (10.0, 12.0))])
def test_mean_pull_makes_the_1010_range_lopsided(offset, narrow, wide):
    # pulls of 0.06 and 0.12 UI held off by 0.01: the sides lie at 5 and 7 %, 11 and 13 %
    p = params(narrow=mode(cosine(0.06, offset)), wide=mode(cosine(0.12, offset)))
    assert estimate.lock_range_1010(p, "narrow") == pytest.approx(narrow)
    assert estimate.lock_range_1010(p, "wide") == pytest.approx(wide)


@pytest.mark.parametrize("shift, narrow, wide", [((1.0, -2.0), (4.0, 6.0), (10.0, 7.0)),
                                                 ((-1.0, 2.0), (6.0, 4.0), (8.0, 12.0))])
def test_idle_shift_moves_the_1010_range(shift, narrow, wide):
    # a ring 2 % slow at idle holds 1010 from -11.8 to +7.8 % with a pull of 0.1 UI
    p = params(idle_shift_pct=list(shift))
    assert estimate.lock_range_1010(p, "narrow") == pytest.approx(narrow)
    assert estimate.lock_range_1010(p, "wide") == pytest.approx(wide)


def test_1010_range_takes_both_polarity_tables():
    # rising 0.13 and falling 0.05 UI hold 9 %, one table alone 13 or 5 %
    p = params(narrow=mode(cosine(0.13), cosine(0.05)))
    assert estimate.lock_range_1010(p, "narrow") == pytest.approx((8.0, 8.0))
    assert lane.settled_phase(p) == pytest.approx(0.75, abs=1e-6)


def test_1010_search_starts_at_the_row_limit_on_each_side():
    lines = []
    estimate.lock_range_1010(params(), "narrow", log=lines.append)
    assert lines[0] == "model 1010 narrow -4.00 % locked"
    assert lines[4] == "model 1010 narrow +4.00 % locked"
    assert len(lines) == 2 * (1 + judge.BISECT_STEPS)


# ----------------------------------------------------------------------------
# PRBS7 trials, ranges and phase
# ----------------------------------------------------------------------------
def test_prbs7_trial_returns_edges_after_the_settle():
    ring, edges = estimate.prbs7_trial(params(), 0.0, 32)
    assert ring.min() >= judge.PRBS_SETTLE and edges.min() >= judge.PRBS_SETTLE
    bits = judge.prbs_bits(32, judge.PRBS_SETTLE + judge.PRBS_OBSERVE)
    assert edges.size == np.count_nonzero(np.diff(bits)[judge.PRBS_SETTLE - 1:])
    assert np.diff(ring) == pytest.approx(np.full(ring.size - 1, 2.0), abs=1e-6)


def test_case_prbs7_ranges():
    # 64 pulses in 127 UI hold at most 64 / 127 of the pull: 2.52 % narrow, 5.04 % wide
    p = params()
    assert estimate.lock_range_prbs7(p) == pytest.approx((1.875, 1.875))
    assert estimate.lock_range_prbs7(p, "wide") == pytest.approx((2.5, 2.5))


@pytest.mark.parametrize("offset, expected", [(0.02, (1.875, 1.25)), (-0.02, (1.25, 1.875))])
def test_mean_pull_makes_the_prbs7_range_lopsided(offset, expected):
    p = params(narrow=mode(cosine(0.05, offset)))
    assert estimate.lock_range_prbs7(p) == pytest.approx(expected)


def test_prbs7_mean_phase():
    # 64 pulses in 127 UI cancel 127 UI of detuning about asin(127 d / 64 K) / 2 pi from 0.75
    p = params()
    assert estimate.prbs7_mean_phase(p, 0.0) == (True, pytest.approx(0.75, abs=1e-6))
    swing = math.asin(0.0102 * 127 / 64 / 0.05) / (2 * math.pi)
    fast_locked, fast = estimate.prbs7_mean_phase(p, 0.0102)
    slow_locked, slow = estimate.prbs7_mean_phase(p, -0.0102)
    assert fast_locked and slow_locked
    assert fast - 0.75 == pytest.approx(swing, abs=0.01)
    assert slow - 0.75 == pytest.approx(-(fast - 0.75), abs=1e-6)


# ----------------------------------------------------------------------------
# Pulse density
# ----------------------------------------------------------------------------
def test_duty_shifts_of_a_known_mean():
    # long-run rows hold 0.02 rising and 0.04 falling on average, shorter rows far more
    rising = [cosine(0.03, mean)(GRID).tolist() for mean in (0.3, 0.3, 0.3, 0.02)]
    falling = [cosine(0.03, mean)(GRID).tolist() for mean in (-0.3, 0.3, 0.3, 0.04)]
    p = params(narrow={"rising_ui": rising, "falling_ui": falling},
               wide=mode(cosine(0.05, -0.01)))
    shifts = estimate.duty_shifts(p)
    assert shifts == pytest.approx([0.0, 100 * (1 / 1.015 - 1), 100 * (1 / 1.03 - 1)], abs=1e-9)
    wide = estimate.duty_shifts(p, duties=(0.5, 0.1), mode="wide")
    assert wide == pytest.approx([100 * (1 / 0.99 - 1), 100 * (1 / 0.998 - 1)], abs=1e-9)


# ----------------------------------------------------------------------------
# Replay
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("model, measured, difference", [
    (0.30, 0.10, 0.20),
    (0.10, 0.30, -0.20),
    (0.95, 0.05, -0.10),
    (0.05, 0.95, 0.10),
    (0.50, 0.00, 0.50),
    (0.00, 0.50, 0.50),
    (1.30, 0.20, 0.10),
])
def test_phase_difference_is_model_minus_lane_on_the_circle(model, measured, difference):
    assert replay.phase_difference(model, measured) == pytest.approx(difference, abs=1e-12)


def test_mean_crossing_skips_units_without_a_transition():
    assert replay.mean_crossing([np.nan, 0.08, np.nan, 0.12, -0.05]) == pytest.approx(0.05)
    with pytest.raises(ReplayError):
        replay.mean_crossing([np.nan, np.nan])


UNITS = 32


def hand_made(bits, **changes):
    """A lane result whose unit u samples bit u - 1 and unit 31 bit 29 again.

    Centre samples sit 100 mV towards their bit, the early ones 80 mV and
    the late ones 60 mV; the compared bits are 10 to 29, units 11 to 30.
    """
    sampled = np.arange(UNITS) - 1
    sampled[31] = 29
    level = np.where(bits[np.maximum(sampled, 0)] == 1, 1.0, -1.0)
    slicer = level[:, None] * np.array([80.0, 100.0, 60.0])
    offsets = np.tile([0.15, 0.40, 0.65], (UNITS, 1))
    offsets[1::2, 1] = 0.45
    offsets[0::2, 1] = 0.35
    crossing = np.full(UNITS, np.nan)
    crossing[[4, 9, 17]] = [0.08, 0.12, 0.10]
    fields = dict(bits=bits, phase_ui=np.zeros(UNITS), detuning=np.zeros(UNITS),
                  crossing_ui=crossing, offsets_ui=offsets, slicer_mv=slicer, sampled=sampled,
                  decisions=np.zeros((UNITS, 3), bool), vote=np.zeros(UNITS, np.int8),
                  early=np.zeros(UNITS, bool), late=np.zeros(UNITS, bool), slips=3, trims=[])
    fields.update(changes)
    return lane.Result(**fields)


WORDS = np.arange(10, 30).reshape(2, 10)


def test_replay_figures_of_a_hand_made_result():
    bits = patterns.prbs7(UNITS)
    result = hand_made(bits)
    sign = np.where(bits[np.maximum(result.sampled, 0)] == 1, 1.0, -1.0)

    # margins, with decoys off the compared units
    result.slicer_mv[30, 0] = -5.0 * sign[30]
    result.slicer_mv[26, 2] = 20.0 * sign[26]
    result.slicer_mv[17, 1] = 30.0 * sign[17]
    result.slicer_mv[10, 0] = -900.0 * sign[10]
    result.slicer_mv[31, 1:] = [1.0 * sign[31], -500.0 * sign[31]]

    # flags in word 1, around the words and on the repeated bit
    result.early[25] = result.late[27] = True
    result.early[10] = result.late[31] = result.early[5] = True

    figures = replay.figures(result, bits, WORDS)
    assert figures == {
        "centre_phase_ui": pytest.approx(0.30, abs=1e-12),
        "early_margin_mv": pytest.approx(-5.0),
        "late_margin_mv": pytest.approx(20.0),
        "sampling_margin_mv": pytest.approx(30.0),
        "flagged_words": 1,
        "slips": 3,
    }


def test_replay_centre_phase_is_a_circular_mean():
    bits = patterns.prbs7(UNITS)
    offsets = np.tile([0.0, 0.0, 0.0], (UNITS, 1))
    offsets[0::2, 1], offsets[1::2, 1] = 0.07, 0.11
    figures = replay.figures(hand_made(bits, offsets_ui=offsets), bits, WORDS)
    assert figures["centre_phase_ui"] == pytest.approx(0.99, abs=1e-9)


def test_replay_figures_refuse_an_unsampled_bit_and_a_zero_centre():
    bits = patterns.prbs7(UNITS)
    with pytest.raises(ReplayError, match="never"):
        replay.figures(hand_made(bits), bits, np.arange(21, 31).reshape(1, 10))
    result = hand_made(bits)
    result.slicer_mv[15, 1] = 0.0
    with pytest.raises(ReplayError, match="zero"):
        replay.figures(result, bits, WORDS)


def lane_record(**changes):
    bits = patterns.prbs7(600)
    record = {"bits": bits.tolist(), "ui_s": 800e-12, "free_running_hz": RING,
              "rail_mv": [0.0] * 600, "ring_phase0_ui": -0.25, "wide_until_ui": 0.0,
              "compared_bits": np.arange(200, 600).reshape(40, 10).tolist(), "flagged": [0] * 40}
    record.update(changes)
    return record


@pytest.mark.parametrize("latency", [0.44, 0.30])
def test_replay_centres_at_the_measured_latency(latency):
    # zero detuning from the settled phase: the centre sample stays at clock_latency_ui
    figures = replay.replay(centred(latency), lane_record())
    assert figures["centre_phase_ui"] == pytest.approx(latency, abs=0.005)
    assert figures["flagged_words"] == 0 and figures["slips"] == 0
    assert figures["sampling_margin_mv"] > 100


def test_replay_flags_every_word_of_an_early_clock():
    figures = replay.replay(centred(0.05), lane_record())
    assert figures["flagged_words"] == 40
    assert figures["early_margin_mv"] < -100 < figures["late_margin_mv"]


def test_replay_slicers_take_the_nominal_offset():
    # an offset above every input makes all three decisions alike, so nothing is flagged
    figures = replay.replay(centred(0.05, slicer_offset_nominal_mv=1e4),
                            lane_record())
    assert figures["flagged_words"] == 0


@pytest.mark.parametrize("change", [
    {"rail_mv": [0.0] * 599},
    {"rail_mv": [0.0] * 599 + [np.nan]},
    {"compared_bits": np.arange(200, 590).reshape(39, 10).tolist()},
    {"compared_bits": np.arange(200, 600).reshape(50, 8).tolist()},
    {"compared_bits": np.arange(201, 601).reshape(40, 10).tolist()},
    {"compared_bits": np.arange(-1, 399).reshape(40, 10).tolist()},
    {"compared_bits": []},
    {"flagged": [0] * 39},
    {"ui_s": float("nan")},
    {"ui_s": "800p"},
    {"ring_phase0_ui": True},
    {"wide_until_ui": None},
])
def test_replay_rejects_garbled_records(change):
    with pytest.raises(ReplayError):
        replay.replay(params(), lane_record(**change))


@pytest.mark.parametrize("key", replay.REQUIRED)
def test_replay_rejects_a_record_lacking_a_key(key):
    record = lane_record()
    del record[key]
    with pytest.raises(ReplayError, match=key):
        replay.replay(params(), record)


# ----------------------------------------------------------------------------
# Signed agreement
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("model_mv, lane_mv, expected", [
    (-90.0,  -100.0, 10.0),
    (-110.0, -100.0, 10.0),
    (90.0,   -100.0, 190.0),
    (-100.0, 90.0,   1900 / 9),
    (90.0,   100.0,  10.0),
    (100.0,  90.0,   100 / 9),
])
def test_signed_agreement(model_mv, lane_mv, expected):
    assert margin.signed_agreement_pct(model_mv, lane_mv) == pytest.approx(expected)


@pytest.mark.parametrize("model_mv, lane_mv", [
    (10.0,         0.0),
    (10.0,         float("nan")),
    (float("inf"), 5.0),
    (None,         5.0),
    (True,         5.0),
    (10.0,         "5"),
])
def test_signed_agreement_rejects_bad_margins(model_mv, lane_mv):
    with pytest.raises(MarginError):
        margin.signed_agreement_pct(model_mv, lane_mv)


# ----------------------------------------------------------------------------
# Parameter file from the block runs
# ----------------------------------------------------------------------------
def bench_result(scale, idle_hz=625e6):
    """A phase bench result: rising rows scale r cos, falling rows -scale r sin, delays 0.1 r."""
    grid = np.pi * GRID
    return {
        "table":   {**{(run, True): scale * run * np.cos(2 * grid) for run in RUNS},
                    **{(run, False): -scale * run * np.sin(grid) for run in RUNS}},
        "delay":   {run: 0.1 * run for run in RUNS},
        "idle_hz": idle_hz,
    }


def test_response_entry_keeps_polarity_and_run_order():
    entry = modelrun.response_entry(bench_result(0.01), RUNS)
    assert entry["runs"] == [1, 2, 4, 7]
    assert entry["rising_ui"][3] == pytest.approx(0.07 * np.cos(2 * np.pi * GRID))
    assert entry["falling_ui"][1] == pytest.approx(-0.02 * np.sin(np.pi * GRID))
    assert entry["delay_ui"] == pytest.approx([0.1, 0.2, 0.4, 0.7])
    json.dumps(entry)


def test_response_entry_needs_every_run_and_polarity():
    result = bench_result(0.01)
    del result["table"][(4, False)]
    with pytest.raises(KeyError):
        modelrun.response_entry(result, RUNS)


def block():
    return {
        "frequencies":         list(np.linspace(520e6, 760e6, 32)),
        "trim_step_pct":       0.25,
        "pushing":             -0.6,
        "phase":               {"narrow": bench_result(0.005, 630e6),
                                "wide":   bench_result(0.01, 612.5e6)},
        "spacing":             {"frequency": 625e6, "path_delay": 0.4e-9,
                                "outer_offsets_ui": [(-0.26, 0.24), (-0.23, 0.255)]},
        "latency":             {"latency_ui": 0.47, "ring_latency_ui": 0.2},
        "latency_per_volt_ui": 0.12,
        "ctle":                {"fhz": [1e6, 1e8, 1e9], "gain": [0.0, 1.0, 10.0]},
        "slicer_offset_mv":    1.5,
    }


def test_block_runs_make_a_parameter_file(tmp_path):
    data = modelrun.params("ss", 1.62, block(), RUNS)
    path = modelrun.write(tmp_path / "params.json", data)
    p = Params.from_json(path)
    assert (p.corner, p.vdd) == ("ss", 1.62)
    assert p.idle_shift_pct == pytest.approx((0.8, -2.0))
    assert p.clock_latency_ui == 0.47 and p.latency_per_volt_ui == 0.12
    assert p.ring_latency_ui == 0.2
    assert p.ring_to_clock_ui == pytest.approx(0.5)
    assert p.sample_offsets_ui == ((-0.26, 0.24), (-0.23, 0.255))
    assert p.slicer_offset_nominal_mv == 1.5
    assert p.slicer_offset_mv == modelrun.SLICER_OFFSET_MV
    assert p.pushing_pct_per_100mv == -0.6

    # each mode and polarity from its own result
    narrow, wide = p.response("narrow"), p.response("wide")
    assert narrow.pull(0.0, 7, True) == pytest.approx(0.035, abs=LOOKUP)
    assert wide.pull(0.0, 7, True) == pytest.approx(0.07, abs=LOOKUP)
    assert narrow.pull(0.5, 2, False) == pytest.approx(-0.01, abs=LOOKUP)
    assert wide.delay(4) == pytest.approx(0.4)


def test_block_without_a_mode_fails():
    data = block()
    del data["phase"]["wide"]
    with pytest.raises(KeyError):
        modelrun.params("tt", 1.8, data, RUNS)
