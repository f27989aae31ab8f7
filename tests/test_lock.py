# ============================================================================
# test_lock.py    lock-range bookkeeping and phase checks
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from model import judge  # noqa: E402
from rxbench import lock  # noqa: E402
from rxbench.lock import LockError  # noqa: E402
from rxbench.spice import SimError  # noqa: E402

UI = 800e-12


def data_edges(count=120, start=1e-9, ui=UI):
    return start + ui * np.arange(count)


def ring_edges(count=50, start=1e-9, position=0.5, ui=UI, period_ui=2.0):
    return start + ui * (position + period_ui * np.arange(count))


# ----------------------------------------------------------------------------
# Data grid and phase
# ----------------------------------------------------------------------------
def test_grid_recovers_start_and_ui():
    start, ui = lock.data_grid(data_edges(start=3e-9, ui=790e-12))
    assert start == pytest.approx(3e-9, abs=1e-15)
    assert ui == pytest.approx(790e-12, rel=1e-9)


def test_grid_skips_missing_edges():
    edges = np.delete(data_edges(), [5, 6, 40])
    start, ui = lock.data_grid(edges)
    assert ui == pytest.approx(UI, rel=1e-9)


def test_eye_position_known_answer():
    assert lock.eye_position(ring_edges(position=0.5), data_edges()) == pytest.approx(0.5, abs=1e-9)
    assert lock.eye_position(ring_edges(position=0.3), data_edges()) == pytest.approx(0.3, abs=1e-9)


def test_eye_position_across_the_wrap():
    ring = ring_edges(position=0.98)
    ring[::2] += 0.04 * UI
    position = lock.eye_position(ring, data_edges())
    assert min(position, 1.0 - position) < 1e-6


# ----------------------------------------------------------------------------
# Slip detection
# ----------------------------------------------------------------------------
def test_locked_train_passes():
    rng = np.random.default_rng(7)
    ring = ring_edges(position=0.45) + rng.normal(0, 2e-12, 50)
    locked, wander, slips = lock.slip_check(ring, data_edges())
    assert locked
    assert wander < 0.03
    assert slips == 0


def test_slipping_train_fails():
    # ring 2 % slow: drifts 0.04 UI a ring cycle, about two UI in 50 cycles
    ring = ring_edges(position=0.45, period_ui=2.04)
    locked, wander, slips = lock.slip_check(ring, data_edges(count=130))
    assert not locked
    assert slips == 2


def test_slow_drift_without_slip_fails():
    ring = ring_edges(position=0.45, period_ui=2.002)
    locked, wander, slips = lock.slip_check(ring, data_edges())
    assert not locked
    assert slips == 0
    assert wander == pytest.approx(0.098, abs=0.002)


def test_drift_sign_does_not_matter():
    for period in (1.96, 2.04):
        locked, _, slips = lock.slip_check(ring_edges(period_ui=period), data_edges(count=130))
        assert not locked and slips == 2


@pytest.mark.parametrize("bad", [None, [], [1e-9, 2e-9], "edges", [1e-9, np.nan, 3e-9, 4e-9],
                                 [3e-9, 2e-9, 1e-9, 0.5e-9], np.zeros((3, 3))])
def test_garbled_ring_edges_raise(bad):
    with pytest.raises(LockError):
        lock.slip_check(bad, data_edges())


def test_garbled_data_edges_raise():
    with pytest.raises(LockError):
        lock.slip_check(ring_edges(), [1e-9])
    with pytest.raises(LockError):
        lock.eye_position(ring_edges(), None)


# ----------------------------------------------------------------------------
# Bisection and side pick
# ----------------------------------------------------------------------------
def test_bisection_converges_below_the_edge():
    calls = []

    def threshold(offset):
        calls.append(offset)
        return offset < 0.043

    inside, outside = lock.bisect_edge(threshold, 0.0, 0.16, steps=5)
    assert len(calls) == 5
    assert inside < 0.043 <= outside
    assert outside - inside == pytest.approx(0.16 / 32)
    assert inside == pytest.approx(0.04)


def test_bisection_all_unlocked_returns_zero():
    inside, outside = lock.bisect_edge(lambda offset: False, 0.0, 0.12, steps=5)
    assert inside == 0.0
    assert outside == pytest.approx(0.12 / 32)


def test_bisection_rejects_bad_bracket():
    with pytest.raises(LockError):
        lock.bisect_edge(lambda offset: True, 0.1, 0.1)
    with pytest.raises(LockError):
        lock.bisect_edge(lambda offset: True, 0.0, 0.1, steps=0)


class FakeSearchSim:
    def __init__(self, tmp_path):
        self.workdir = tmp_path


def fake_trials(monkeypatch, edge, free=625e6):
    """Stand-ins for the 1010 and PRBS7 trials, locked below edge; returns the offsets asked."""
    asked = []

    def offset(rate):
        return round(rate / (2 * free) - 1, 9)

    def locked_at(sim, code, wide, rate, name):
        asked.append(offset(rate))
        return abs(asked[-1]) < edge, 0.01, 0, None, None

    def prbs_locked_at(sim, code, rate, name, wide=0, phase=0):
        asked.append(offset(rate))
        return abs(asked[-1]) < edge, 0.1, 0, 0.0

    monkeypatch.setattr(lock, "locked_at", locked_at)
    monkeypatch.setattr(lock, "prbs_locked_at", prbs_locked_at)
    return asked


@pytest.mark.parametrize("search, limit", [("narrow", 0.04), ("wide", 0.08), ("prbs7", 0.025)])
def test_each_search_tries_its_limit_first(tmp_path, monkeypatch, search, limit):
    asked = fake_trials(monkeypatch, edge=0.5 * limit)
    sim = FakeSearchSim(tmp_path)
    if search == "prbs7":
        lock.prbs_lock_edges(sim, 16, free=625e6)
        per_offset = len(lock.PRBS_PHASES)
    else:
        lock.lock_edges(sim, 16, search == "wide", free=625e6)
        per_offset = 1
    low = [offset for offset in asked if offset < 0]
    high = [offset for offset in asked if offset > 0]
    assert low[0] == pytest.approx(-limit) and high[0] == pytest.approx(limit)
    assert len(low) == len(high) >= 1 + per_offset


@pytest.mark.parametrize("wide, limit", [(False, 0.04), (True, 0.08)])
def test_a_failed_limit_gives_a_figure_below_it(tmp_path, monkeypatch, wide, limit):
    asked = fake_trials(monkeypatch, edge=0.7 * limit)
    low, high = lock.lock_edges(FakeSearchSim(tmp_path), 16, wide, free=625e6)
    assert low == high == pytest.approx(100 * 0.625 * limit)
    assert all(abs(offset) <= limit for offset in asked)


def test_a_met_limit_gives_a_tested_figure_above_it(tmp_path, monkeypatch):
    asked = fake_trials(monkeypatch, edge=0.13)
    low, high = lock.lock_edges(FakeSearchSim(tmp_path), 16, False, free=625e6)
    assert low == high == pytest.approx(12.0)
    assert min(abs(offset) for offset in asked) == pytest.approx(0.04)


def test_prbs_search_below_its_limit(tmp_path, monkeypatch):
    fake_trials(monkeypatch, edge=0.02)
    low, high = lock.prbs_lock_edges(FakeSearchSim(tmp_path), 16, free=625e6)
    assert low == high == pytest.approx(1.875)


def test_search_log_holds_every_offset_and_verdict(tmp_path, monkeypatch):
    asked = fake_trials(monkeypatch, edge=0.05)
    lock.lock_edges(FakeSearchSim(tmp_path), 16, False, free=625e6)
    text = (tmp_path / "lock.txt").read_text()
    assert text.count(" locked") + text.count(" unlocked") == len(asked)
    for offset in asked:
        assert f"{abs(offset) * 100:6.2f} %" in text


def test_search_rejects_a_limit_outside_the_bracket():
    with pytest.raises(LockError):
        lock.search_edge(lambda offset: True, 0.3, 0.2)
    with pytest.raises(LockError):
        lock.search_edge(lambda offset: True, 0.0, 0.2)


@pytest.mark.parametrize("found, wide, step", [
    (12.0, 0, 2.0), (4.0, 0, 2.0), (3.5, 0, 0.5), (0.0, 0, 0.5),
    (14.0, 1, 2.0), (8.0, 1, 2.0), (7.0, 1, 1.0), (2.0, 1, 1.0),
])
def test_search_step_is_the_last_bracket_of_the_search(found, wide, step):
    assert lock.search_step(found, wide) == pytest.approx(step)


@pytest.mark.parametrize("wide, edge", [(0, 0.13), (0, 0.028), (1, 0.19), (1, 0.05), (0, 0.04)])
def test_search_step_brackets_the_edge_the_search_found(tmp_path, monkeypatch, wide, edge):
    fake_trials(monkeypatch, edge=edge)
    low, high = lock.lock_edges(FakeSearchSim(tmp_path), 16, wide, free=625e6)
    assert low == high
    assert low <= 100 * edge <= low + lock.search_step(low, wide)


@pytest.mark.parametrize("found", [float("nan"), -1.0, 30.0])
def test_search_step_refuses_a_figure_no_search_gives(found):
    with pytest.raises(LockError):
        lock.search_step(found, 0)


def test_search_step_refuses_a_missing_figure_or_mode():
    with pytest.raises(TypeError):
        lock.search_step(None, 0)
    with pytest.raises(KeyError):
        lock.search_step(4.0, 2)


def test_lock_judges_with_the_model_judge():
    for name in ("data_grid", "ring_phase", "slip_check", "pattern_check", "prbs_bits",
                 "worst_phase", "eye_position", "search_edge", "bisect_edge", "LockError"):
        assert getattr(lock, name) is getattr(judge, name), name
    for name in ("LIMIT", "BRACKET", "BISECT_STEPS", "PHASE_LIMIT", "PRBS_PHASES", "PRBS_LIMIT",
                 "PRBS_BRACKET", "PRBS_STEPS", "SETTLE", "OBSERVE", "DATA_START"):
        assert getattr(lock, name) == getattr(judge, name), name


def test_smaller_side_in_both_orders():
    assert lock.smaller_side(3.5, 5.0) == ("low", 3.5)
    assert lock.smaller_side(5.0, 3.5) == ("high", 3.5)


@pytest.mark.parametrize("pair", [(None, 4.0), (4.0, float("nan")), (-1.0, 4.0)])
def test_smaller_side_rejects_missing(pair):
    with pytest.raises(LockError):
        lock.smaller_side(*pair)


def test_deck_rejects_bad_code():
    with pytest.raises(LockError):
        lock.deck(32, 0, 1, 1.25e9, 100e-9)


def test_deck_sets_rate_and_code():
    body = lock.deck(21, 1, 1, 1.3e9, 100e-9)
    period = 2 / 1.3e9
    assert f"{period:.6e})" in body
    for bit, value in enumerate((1, 0, 1, 0, 1)):
        assert f"Vcode{bit} code{bit} 0 {{vdd*{value}}}" in body
    assert "Vwide   wide  0 {vdd*1}" in body
    assert body.index("set num_threads=1") < body.index("tran ")


def test_deck_loads_every_phase_pair_once():
    body = lock.deck(13, 0, 1, 1.25e9, 100e-9)
    loads = [line.split() for line in body.splitlines() if line.startswith("Xload")]
    assert [line[1:3] for line in loads] == [["p0", "p4"], ["p1", "p5"], ["p2", "p6"], ["p3", "p7"]]
    assert all(line[6:8] == ["ictlr", "vbl"] and line[-1] == "stage_buffer" for line in loads)


def test_deck_wires_bias_and_copy_bias_as_the_lane():
    body = lock.deck(13, 0, 1, 1.25e9, 100e-9)
    lines = {line.split()[0]: line.split() for line in body.splitlines() if line.startswith("X")}
    assert lines["Xbias"][1:5] == ["iref", "ib_ctle", "ib_ring", "ib_dac"]
    assert lines["Xdac"][1] == "ib_dac"
    assert lines["Xpulse"][1:9] == ["a", "ab", "b", "bb", "wide", "injp", "injn", "ictlr"]
    assert lines["Xedge"][3:10] == ["inj_en", "ictlr", "vbl", "a", "ab", "b", "bb"]
    assert lines["Xswing"][1:5] == ["ib_ring", "ictlr", "wide", "vbl"]
    assert "Iref    vdd iref 5e-05" in body


def test_held_edge_deck_drops_edge_det():
    high = lock.deck(13, 1, 0, 1.25e9, 25e-9, edge=1)
    low = lock.deck(13, 1, 0, 1.25e9, 25e-9, edge=0)
    assert "edge_det" not in high and "Xpulse" in high
    assert "Vb      b_s  0 {vdd*0}" in high and "Vbb     bb_s 0 {vdd*1}" in high
    assert "Vb      b_s  0 {vdd*1}" in low and "Vbb     bb_s 0 {vdd*0}" in low
    assert "Va      a_s  0 {vdd}" in high and "Va      a_s  0 {vdd}" in low
    with pytest.raises(LockError):
        lock.deck(13, 1, 0, 1.25e9, 25e-9, edge=2)


def test_prbs_deck_carries_the_pattern():
    bits = [0, 1, 1, 0, 0, 0, 1, 0]
    body = lock.deck(13, 0, 1, 1.25e9, 20e-9, bits=bits)
    source = next(line for line in body.splitlines() if line.startswith("Vdatap"))
    assert "pwl(" in source
    # four transitions, two points each, after the start point and the first level
    points = body[body.index("Vdatap"):body.index("Vdatan")].replace("+", " ")
    assert points.count("n ") >= 2 + 2 * 4


# ----------------------------------------------------------------------------
# Ring shift and mode shift arithmetic
# ----------------------------------------------------------------------------
def test_ring_shift_known_answer_both_orders():
    assert lock.ring_shift_pct(625e6, 626.25e6) == pytest.approx(0.2)
    assert lock.ring_shift_pct(626.25e6, 625e6) == pytest.approx(100 * 1.25 / 626.25)


def test_ring_shift_catches_a_factor_of_two():
    assert lock.ring_shift_pct(600e6, 612e6) == pytest.approx(2.0)
    assert lock.ring_shift_pct(600e6, 606e6) == pytest.approx(1.0)


def test_mode_shift_takes_the_worse_mode():
    assert lock.mode_shift_pct(625e6, 625e6, 621.25e6) == pytest.approx(0.6)
    assert lock.mode_shift_pct(625e6, 621.25e6, 625e6) == pytest.approx(0.6)
    assert lock.mode_shift_pct(625e6, 626.25e6, 621.25e6) == pytest.approx(0.6)
    assert lock.mode_shift_pct(625e6, 621.25e6, 626.25e6) == pytest.approx(0.6)


@pytest.mark.parametrize("bad", [None, 0.0, -625e6, float("nan"), "fast"])
def test_shift_rejects_missing_frequency(bad):
    with pytest.raises(LockError):
        lock.ring_shift_pct(625e6, bad)
    with pytest.raises(LockError):
        lock.mode_shift_pct(bad, 625e6, 625e6)


# ----------------------------------------------------------------------------
# Calibration search
# ----------------------------------------------------------------------------
def test_nearest_code_finds_the_code_and_counts_runs():
    calls = []

    def ring(code):
        calls.append(code)
        return 560e6 * 1.008 ** code

    code, tried = lock.nearest_code(ring, 625e6)
    assert code == 14
    assert len(calls) == len(set(calls)) <= 8


def test_nearest_code_picks_the_closer_neighbour():
    assert lock.nearest_code(lambda code: 600e6 + 2e6 * code, 625e6)[0] == 12
    assert lock.nearest_code(lambda code: 600e6 + 2e6 * code, 627.5e6)[0] == 14
    assert lock.nearest_code(lambda code: 600e6 + 2e6 * code, 700e6)[0] == 31
    assert lock.nearest_code(lambda code: 600e6 + 2e6 * code, 500e6)[0] == 0


def test_nearest_code_rejects_a_failed_run():
    with pytest.raises(LockError):
        lock.nearest_code(lambda code: None)


# ----------------------------------------------------------------------------
# PRBS7 phase check
# ----------------------------------------------------------------------------
def prbs_edges(count, ui=UI, start=1e-9):
    from rxbench import sources
    bits = sources.prbs7(count + 1)
    index = [k for k in range(1, len(bits)) if bits[k] != bits[k - 1]]
    return start + ui * np.array(index, dtype=float)


def test_prbs_grid_needs_the_bit_time():
    data = prbs_edges(300, ui=790e-12)
    start, ui = lock.data_grid(data, ui=790e-12)
    assert ui == pytest.approx(790e-12, rel=1e-9)
    with pytest.raises(LockError):
        lock.data_grid(data, ui=0.0)
    with pytest.raises(LockError):
        lock.data_grid(data, ui=395e-12)


def test_prbs_locked_train_passes():
    data = prbs_edges(300)
    rng = np.random.default_rng(3)
    ring = ring_edges(count=140, position=0.45) + rng.normal(0, 5e-12, 140)
    locked, wander, slips, drift = lock.pattern_check(ring, data, UI)
    assert locked and slips == 0
    assert abs(drift) < 0.01


def test_prbs_pattern_wander_is_not_drift():
    # phase follows the pattern with a period of 127 bits: large wander, no drift
    data = prbs_edges(300)
    ring = ring_edges(count=140, position=0.45)
    ring += 0.08 * UI * np.sin(2 * np.pi * (ring - ring[0]) / (127 * UI))
    locked, wander, slips, drift = lock.pattern_check(ring, data, UI)
    assert locked
    assert wander == pytest.approx(0.16, abs=0.01)
    assert abs(drift) < 0.005


def test_prbs_slow_drift_fails_both_signs():
    data = prbs_edges(300)
    for period in (2.001, 1.999):
        ring = ring_edges(count=140, position=0.45, period_ui=period)
        locked, wander, slips, drift = lock.pattern_check(ring, data, UI)
        assert not locked
        assert slips == 0
        # the window means are 76 ring cycles apart
        assert drift == pytest.approx((period - 2.0) * 76, abs=0.005)


def test_prbs_slip_fails():
    data = prbs_edges(300)
    ring = ring_edges(count=140, position=0.45, period_ui=2.03)
    locked, wander, slips, drift = lock.pattern_check(ring, data, UI)
    assert not locked and slips >= 3


def test_prbs_window_shorter_than_a_period_raises():
    with pytest.raises(LockError):
        lock.pattern_check(ring_edges(count=50), prbs_edges(300), UI)


@pytest.mark.parametrize("bad", [[], None, "edges", [1e-9, np.nan, 3e-9, 4e-9], np.zeros((3, 3))])
def test_prbs_garbled_or_empty_input_raises(bad):
    with pytest.raises(LockError):
        lock.pattern_check(bad, prbs_edges(300), UI)
    with pytest.raises(LockError):
        lock.pattern_check(ring_edges(count=140), bad, UI)


def test_start_phase_shifts_into_the_sequence():
    from rxbench import sources
    sequence = sources.prbs7(300)
    assert lock.prbs_bits(32, 200) == sequence[32:232]
    assert lock.prbs_bits(0, 10) == sequence[:10]
    with pytest.raises(LockError):
        lock.prbs_bits(-1, 10)


def test_worst_phase_keeps_the_unlocked_one_and_stops():
    verdicts = {0: (True, 0.1, 0, 0.0), 32: (False, 0.4, 0, 0.0), 64: (True, 0.1, 0, 0.0)}
    asked = []

    def trial(phase):
        asked.append(phase)
        return verdicts[phase]

    locked, results = lock.worst_phase(trial, (0, 32, 64))
    assert not locked and asked == [0, 32]
    locked, results = lock.worst_phase(trial, (0, 64))
    assert locked and set(results) == {0, 64}
    with pytest.raises(LockError):
        lock.worst_phase(trial, ())


# ----------------------------------------------------------------------------
# Pulse density
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("duty", [0.25, 0.5])
def test_pulses_fill_their_duty_at_random_gaps(duty):
    starts = lock.pulse_starts(duty, 10e-9, 10e-9 + 20e-6)
    drawn = len(starts) * lock.DUTY_PULSE / 20e-6
    assert drawn == pytest.approx(duty, rel=0.03)
    gaps = np.diff(starts) - lock.DUTY_PULSE
    assert gaps.min() >= lock.DUTY_GAP - 1e-15
    # starts spread over the ring's cycle, not locked to it
    cycle = np.mod(starts, 1.6e-9) / 1.6e-9
    assert np.histogram(cycle, bins=4, range=(0, 1))[0].min() > 0.2 * len(starts)
    assert np.array_equal(starts, lock.pulse_starts(duty, 10e-9, 10e-9 + 20e-6))


@pytest.mark.parametrize("duty", [0.0, 0.9, -0.25])
def test_pulses_reject_a_duty_out_of_reach(duty):
    with pytest.raises(LockError):
        lock.pulse_starts(duty, 0.0, 1e-6)


def test_steer_pulls_b_low_and_bb_high_during_a_pulse():
    b, bb = lock.steer_levels([1e-9], 1.8)
    assert b.startswith("pwl(time, 0.0000000e+00, 1.8, 9.7500000e-10, 1.8, 1.0250000e-09, 0,")
    assert "1.3750000e-09, 0, 1.4250000e-09, 1.8, 1.0000000e+00, 1.8)" in b
    assert bb.startswith("pwl(time, 0.0000000e+00, 0, 9.7500000e-10, 0, 1.0250000e-09, 1.8,")
    assert "1.3750000e-09, 1.8, 1.4250000e-09, 0, 1.0000000e+00, 0)" in bb
    assert lock.steer_levels([], 1.8) == ("1.8000", "0")
    with pytest.raises(LockError):
        lock.steer_levels([1e-9, 1.3e-9], 1.8)


def test_steer_levels_end_flat_past_any_run():
    # ngspice's behavioural pwl() extends the last segment's slope, so the
    # last pair must repeat the idle level at a time past every run.
    for expression, idle in zip(lock.steer_levels([1e-9, 2e-9], 1.8), ("1.8", "0")):
        numbers = [item.strip() for item in expression[len("pwl(time,"):-1].replace("\n+", "").split(",")]
        times, levels = numbers[0::2], numbers[1::2]
        assert float(times[-1]) >= 1e-3
        assert levels[-1] == levels[-2] == idle


def test_steer_keeps_sub_picosecond_times_on_long_runs():
    b, _ = lock.steer_levels([399.1234e-9], 1.8)
    assert "3.9914840e-07, 0, 3.9949840e-07, 0" in b


def test_steered_bench_circuit_wires_b_and_bb_apart():
    from rxbench import ring
    text = ring.bench_circuit(1.8, code=5, steer=("pwl(time, 0, 1.8)", "0"))
    line = next(line for line in text.splitlines() if line.startswith("Xpulse")).split()
    assert line[1:5] == ["agree", "edge", "steer", "steerb"]
    assert "Bsteer     steer_s  0        V=pwl(time, 0, 1.8)" in text
    assert "Bsteerb    steerb_s 0        V=0" in text
    assert ring.bench_circuit(1.8, code=5) == ring.bench_circuit(1.8, code=5, steer=None)


def test_mean_and_error_known_answer():
    mean, error = lock.mean_and_error([620e6, 622e6, 624e6, 626e6])
    assert mean == pytest.approx(623e6)
    assert error == pytest.approx(np.std([620e6, 622e6, 624e6, 626e6], ddof=1) / 2)
    assert lock.mean_and_error([620e6]) == (620e6, 0.0)
    doubled = lock.mean_and_error([620e6, 624e6, 628e6, 632e6])[1]
    assert doubled == pytest.approx(2 * lock.mean_and_error([620e6, 622e6, 624e6, 626e6])[1])


@pytest.mark.parametrize("bad", [[], [620e6, None], [620e6, float("nan")], [620e6, -1.0]])
def test_mean_and_error_rejects_a_failed_run(bad):
    with pytest.raises(LockError):
        lock.mean_and_error(bad)


def test_duty_shift_takes_the_largest_difference():
    assert lock.duty_shift_pct([625e6, 623.75e6, 626.25e6]) == pytest.approx(0.4)
    assert lock.duty_shift_pct([625e6, 626.25e6, 623.75e6]) == pytest.approx(0.4)
    assert lock.duty_shift_pct([625e6, 625e6, 612.5e6]) == pytest.approx(2.0)
    assert lock.duty_shift_pct([625e6, 625e6, 618.75e6]) == pytest.approx(1.0)
    with pytest.raises(LockError):
        lock.duty_shift_pct([625e6, None, 625e6])
    with pytest.raises(LockError):
        lock.duty_shift_pct([625e6])


# ----------------------------------------------------------------------------
# Supply current of the injection path
# ----------------------------------------------------------------------------
class FakeLockSim:
    def __init__(self, tmp_path, values):
        self.workdir = tmp_path
        self.values = values
        self.bodies = []

    def run(self, name, body, expect=()):
        self.bodies.append(body)
        missing = [key for key in expect if key not in self.values]
        if missing:
            raise SimError(f"{name}: no value printed for {missing}")
        return self.values

    def table(self, filename):
        time = np.linspace(0, lock.SETTLE + lock.OBSERVE, 20001)
        return {"time": time, "ring": np.sin(2 * np.pi * 625e6 * time),
                "data": np.sin(2 * np.pi * 625e6 * time)}


def test_injection_current_reads_both_meters(tmp_path):
    sim = FakeLockSim(tmp_path, {"supply": -3e-3, "edge_supply": -7.3e-4, "pulse_supply": 1.1e-4})
    edge, pulse = lock.injection_current(sim, 16)
    assert edge == pytest.approx(7.3e-4)
    assert pulse == pytest.approx(1.1e-4)
    body = sim.bodies[-1]
    assert "Xedge   dp dn inj_en ictlr vbl a ab b bb vdd_edge 0 edge_det" in body
    assert "Xpulse  a ab b bb wide injp injn ictlr vdd vss_pulse pulse_gen" in body


def test_injection_current_without_meter_fails(tmp_path):
    sim = FakeLockSim(tmp_path, {"supply": -3e-3, "edge_supply": -7.3e-4})
    with pytest.raises(SimError):
        lock.injection_current(sim, 16)
