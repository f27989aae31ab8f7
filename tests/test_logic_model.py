# ============================================================================
# test_logic_model.py    word-clock lane model
# ============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import words  # noqa: E402


def run_words(model, count, code=0, trim=0, inject=True, wide=False):
    return [model.next_word(code, trim, inject, wide) for _ in range(count)]


def flat_table(frequency_hz):
    return [frequency_hz] * words.RING_CODES


# ----------------------------------------------------------------------------
# Adler phase
# ----------------------------------------------------------------------------

def test_adler_known_answer():
    assert words.adler_phase(0.01, 0.02) == pytest.approx(math.pi / 6)
    assert words.phase_to_ui(math.pi / 6) == pytest.approx(1 / 6)
    assert words.adler_phase(-0.01, 0.02) == pytest.approx(-math.pi / 6)
    assert words.adler_phase(0.021, 0.02) is None


@pytest.mark.parametrize("offset_pct", [1.0, -1.0])
def test_locked_ring_settles_at_adler_phase(offset_pct):
    # 1010 data, no jitter: a ring 1 % fast sits 1/6 UI early in a 6 % range
    free = 625e6 * (1 + offset_pct / 100)
    model = words.LaneModel(words.RingFrequency(flat_table(free)), words.DataSource("clock"),
                            words.LockRanges(narrow=(6.0, 6.0)), seed=1, jitter_ui=0.0)
    model.start(0.0, psi=0.0)
    last = run_words(model, 300)[-1]
    detuning = (free - 625e6) / free
    expected = words.phase_to_ui(words.adler_phase(detuning, 0.06))
    assert last.phase_ui == pytest.approx(expected, abs=0.005)
    assert np.sign(last.phase_ui) == np.sign(offset_pct)
    assert last.frequency_hz == pytest.approx(625e6, rel=1e-4)


def test_flags_follow_phase_sign():
    # 1 % fast in a 2 % range sits 1/6 UI early, past the 0.15 UI threshold
    free = 625e6 * 1.01
    model = words.LaneModel(words.RingFrequency(flat_table(free)), words.DataSource("clock"),
                            words.LockRanges(narrow=(2.02, 2.02)), seed=1, jitter_ui=0.0)
    model.start(0.0, psi=0.0)
    result = run_words(model, 400)[-64:]
    assert all(word.early for word in result)
    assert not any(word.late for word in result)


def test_detuning_outside_range_slips():
    free = 625e6 * 1.05
    model = words.LaneModel(words.RingFrequency(flat_table(free)), words.DataSource("prbs7"),
                            words.LockRanges(narrow=(4.0, 4.0)), seed=2)
    model.start(0.0, psi=0.0)
    result = run_words(model, 640)
    flagged = sum(word.early or word.late for word in result[-64:])
    assert flagged >= 32
    assert model.psi > 10


def test_silence_gives_no_pull_and_no_flags():
    free = 625e6 * 1.01
    model = words.LaneModel(words.RingFrequency(flat_table(free)), words.DataSource("silence"),
                            words.LockRanges(), seed=3)
    model.start(0.0, psi=0.0)
    result = run_words(model, 200)
    assert not any(word.early or word.late for word in result)
    assert result[-1].frequency_hz == pytest.approx(free)


@pytest.mark.parametrize("wide, expected", [(False, 0.99), (True, 1.02)])
def test_mode_shift_moves_idle_ring(wide, expected):
    model = words.LaneModel(words.RingFrequency(flat_table(600e6)), words.DataSource("silence"),
                            words.LockRanges(), seed=1, mode_shift_pct=(-1.0, 2.0))
    model.start(0.0, psi=0.0)
    assert run_words(model, 3, wide=wide)[-1].frequency_hz == pytest.approx(600e6 * expected)
    assert run_words(model, 3, inject=False)[-1].frequency_hz == pytest.approx(600e6)


# ----------------------------------------------------------------------------
# Divider and strobe
# ----------------------------------------------------------------------------

def test_johnson_sequence():
    assert words.DIV_STATES == (0b000, 0b001, 0b011, 0b111, 0b110)
    for a, b in zip(words.DIV_STATES, words.DIV_STATES[1:]):
        assert bin(a ^ b).count("1") == 1
    assert bin(words.DIV_STATES[-1] ^ words.DIV_STATES[0]).count("1") == 2


def test_word_is_five_ring_periods():
    model = words.LaneModel(words.RingFrequency(flat_table(600e6)), words.DataSource("silence"),
                            words.LockRanges(), seed=1)
    model.start(1e-6, psi=0.0)
    first, second = run_words(model, 2, inject=False)
    assert second.fall_s - first.fall_s == pytest.approx(5 / 600e6)
    assert first.rise_s - first.fall_s == pytest.approx(2 / 600e6)


@pytest.mark.parametrize("phase", [0.05, 0.2, 0.4, 0.6, 0.8, 0.95])
def test_strobe_count_is_exact(phase):
    # toggles placed at every ring phase; the count of the presented
    # words and div equals the ring edges between the two latch edges
    frequency = 631e6
    model = words.LaneModel(words.RingFrequency(flat_table(frequency)),
                            words.DataSource("silence"), words.LockRanges(), seed=1)
    model.start(0.0, psi=0.0)
    period = 1 / frequency
    start_time = (40 + phase) * period
    end_time = start_time + 2.048e-6
    model.strobe_toggled(start_time)
    model.strobe_toggled(end_time)

    marks, latches, sack = [], [], 0
    for index in range(400):
        word = model.next_word(0, 0, False, False)
        if word.sack != sack:
            sack = word.sack
            marks.append((index, word.div))
            latches.append(model.latched_cycle)
    assert len(marks) == 2
    count = words.count_from(marks[0][0], marks[0][1], marks[1][0], marks[1][1])
    assert count == latches[1] - latches[0]
    assert abs(count - 2.048e-6 * frequency) <= 1
    assert latches[0] == math.floor(start_time / period) + 2


def test_count_reads_wrong_with_the_old_mapping():
    # with 110 read as the first index the same edges miscount by five
    index = {state: i for i, state in enumerate((0b110, 0b000, 0b001, 0b011, 0b111))}
    right = words.count_from(10, 0b110, 266, 0b000)
    wrong = 5 * (266 - 10) + index[0b000] - index[0b110]
    assert right - wrong in (5, -5)


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def test_frequency_table_and_probe():
    frequency = words.RingFrequency(words.linear_table(), 0.25)
    assert frequency(0, 0) == pytest.approx(520e6)
    assert frequency(31, 2) == pytest.approx(710e6 * 1.005)
    asked = []
    probed = words.RingFrequency(probe=lambda code: asked.append(code) or 600e6 + code * 1e6)
    for code in (16, 24, 16, 20, 24):
        probed(code, 1)
    assert probed.probes == 3 and asked == [16, 24, 20]


@pytest.mark.parametrize("table", [[600e6] * 31, [600e6] * 31 + [float("nan")],
                                   [600e6] * 31 + [-1.0]])
def test_bad_table_raises(table):
    with pytest.raises(words.ModelError):
        words.RingFrequency(table)


def test_bad_probe_raises():
    frequency = words.RingFrequency(probe=lambda code: float("nan"))
    with pytest.raises(words.ModelError):
        frequency(3, 0)
    with pytest.raises(words.ModelError):
        words.RingFrequency()


@pytest.mark.parametrize("order, taps", [(7, (7, 6)), (31, (31, 28))])
def test_prbs_recurrence(order, taps):
    bits = words.prbs_bits(order, 300)
    assert all(bits[n] == bits[n - taps[0]] ^ bits[n - taps[1]] for n in range(order, 300))
    if order == 7:
        assert sum(bits[:127]) == 64


def test_planted_errors_and_stop():
    data = words.DataSource("prbs7", stop_us=1.0)
    clean = [data.bit(n, 0.0) for n in range(100)]
    data.plant(10, 3, spacing=20)
    dirty = [data.bit(n, 0.0) for n in range(100)]
    assert [n for n in range(100) if clean[n] != dirty[n]] == [10, 30, 50]
    held = data.bit(200, 2e-6)
    assert all(data.bit(n, 2e-6) == held for n in range(200, 260))


def test_unknown_pattern_raises():
    with pytest.raises(words.ModelError):
        words.DataSource("prbs15")
