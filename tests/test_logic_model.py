# ============================================================================
# test_logic_model.py    word stream of the logic bench and its data
# ============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import lane, words  # noqa: E402
from model.params import Params  # noqa: E402
from model.stream import HISTORY, LaneStream  # noqa: E402

CORNERS      = ROOT / "tests" / "cases" / "corners"
CODE         = 16            # tt code nearest 625 MHz
WORD_COUNT   = 200
SETTLE_WORDS = 16            # words left out of the sample comparison with the bit model


def corner(name="tt"):
    return Params.from_json(CORNERS / f"{name}.json")


def quiet_stream(params, data, start_s=0.0):
    """A started stream with the rail ripple and noise off."""
    stream = LaneStream(params, data, seed=1, ripple=False, noise=False)
    stream.start(start_s)
    return stream


def counted_hz(result, first, last):
    """Ring frequency from the falls of two words, five ring cycles a word apart."""
    return 5 * (last - first) / (result[last].fall_s - result[first].fall_s)


def run_words(stream, count, code=CODE, trim=0, inject=0, wide=0):
    return [stream.next_word(code, trim, inject, wide) for _ in range(count)]


# ----------------------------------------------------------------------------
# Free-running ring
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("code", [0, CODE, 31])
def test_ring_with_injection_off_counts_the_table(code):
    params = corner()
    step = params.trim_step_pct / 100
    counted = []
    for trim in range(4):
        stream = quiet_stream(params, words.DataSource("prbs7"))
        result = run_words(stream, WORD_COUNT, code=code, trim=trim)
        expected = params.ring_frequencies_hz[code] * (1 + trim * step)
        counted.append(counted_hz(result, 2, WORD_COUNT - 1))
        assert counted[-1] == pytest.approx(expected, rel=1e-7)
        assert result[-1].frequency_hz == pytest.approx(expected, rel=1e-12)

    # each trim count adds one step of the code's frequency
    for trim, frequency in enumerate(counted):
        assert frequency / counted[0] - 1 == pytest.approx(trim * step, abs=1e-8)


@pytest.mark.parametrize("wide", [0, 1])
def test_silence_leaves_the_ring_free_with_injection_on(wide):
    params = corner()
    stream = quiet_stream(params, words.DataSource("silence"))
    result = run_words(stream, WORD_COUNT, trim=2, inject=1, wide=wide)
    idle = params.idle_factor("wide" if wide else "narrow")
    expected = params.ring_frequencies_hz[CODE] * (1 + 2 * params.trim_step_pct / 100) * idle
    assert counted_hz(result, 2, WORD_COUNT - 1) == pytest.approx(expected, rel=1e-7)
    assert not any(word.early or word.late or any(word.bits) for word in result)


def test_ring_runs_free_once_the_data_stops():
    params = corner()
    stop_us = 0.5
    data = words.DataSource("prbs7", rate_hz=2 * params.ring_frequencies_hz[CODE] * 1.01,
                            stop_us=stop_us)
    stream = quiet_stream(params, data)
    result = run_words(stream, WORD_COUNT, inject=1)
    first = next(index for index, word in enumerate(result) if word.fall_s > stop_us * 1e-6 + 50e-9)
    expected = params.ring_frequencies_hz[CODE] * params.idle_factor("narrow")
    assert first < WORD_COUNT - 50
    assert counted_hz(result, first, WORD_COUNT - 1) == pytest.approx(expected, rel=1e-7)
    assert not any(word.early or word.late for word in result[first + 1:])


# ----------------------------------------------------------------------------
# Against the bit model
# ----------------------------------------------------------------------------

def against_bit_model(scale, start_s, crossing=False):
    """The stream's words in narrow injection, and the bit model on the same bits."""
    params = corner()
    rate = words.DATA_RATE_HZ * scale
    data = words.DataSource("prbs7", rate_hz=rate)
    stream = quiet_stream(params, data, start_s)
    assert stream.ring == 0
    start_phase = stream.phase_ui

    result = run_words(stream, WORD_COUNT, inject=1)
    bits = np.array([data.bit(n, 0.0) for n in range(10 * WORD_COUNT)])
    options = {}
    if crossing:
        laid = np.r_[np.zeros(HISTORY, dtype=int), bits]
        options["crossing"] = np.nan_to_num(lane.crossings(stream.shape, laid))[HISTORY:]
    # both with the nominal slicer's offset, as the lane and its replay have it
    reference = lane.simulate(params, bits, rate, params.ring_frequencies_hz[CODE], "narrow",
                              ripple=False, noise=False, phase0=start_phase,
                              offset_mv=params.slicer_offset_nominal_mv, **options)

    # a word carries the phase at its fall, which ends the word before
    phases = np.array([word.phase_ui for word in result[1:]])
    difference = (phases - reference.phase_ui[9::10][:WORD_COUNT - 1] + 1) % 2 - 1
    return result[1:], reference, np.abs(difference)


@pytest.mark.parametrize("scale", [1.0, 1.01, 0.99, 1.015])
@pytest.mark.parametrize("start_s", [0.0, 0.3e-9])
def test_stream_follows_the_bit_model(scale, start_s):
    result, reference, difference = against_bit_model(scale, start_s)

    # The stream holds the line low before its first bit, where the bit model
    # starts from an idle line at 0 V, so the first crossings differ. The
    # phase is compared from the fifth word and the samples from SETTLE_WORDS.
    assert np.max(difference[5:]) < 0.01
    assert reference.slips == 0

    kept = slice(SETTLE_WORDS, len(result))
    decisions = np.array([word.bits for word in result])
    assert np.array_equal(decisions[kept],
                          reference.decisions[:10 * len(result), 1].reshape(-1, 10)[kept])

    early, late = reference.word_flags()
    assert np.array_equal([word.early for word in result][kept], early[kept])
    assert np.array_equal([word.late for word in result][kept], late[kept])
    if scale > 1.005:
        assert late[kept].sum() > 10


@pytest.mark.parametrize("scale", [1.0, 1.015])
def test_stream_phase_is_the_bit_model_phase_on_the_same_crossings(scale):
    # the bit model given the crossings of a line held low before the first bit
    _, _, difference = against_bit_model(scale, 0.3e-9, crossing=True)
    assert np.max(difference) < 1e-9


# ----------------------------------------------------------------------------
# Locked lane
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("start_s", [0.0, 0.7e-9, 1.1e-9])
def test_locked_lane_is_clean_and_decides_the_sent_bits(start_s):
    params = corner()
    data = words.DataSource("prbs7", rate_hz=2 * params.ring_frequencies_hz[CODE])
    stream = LaneStream(params, data, seed=3)
    stream.start(start_s)
    result = run_words(stream, 20, inject=1)
    first_bit = stream.ring
    result += run_words(stream, 280, inject=1)

    assert not any(word.early or word.late for word in result[21:])
    assert np.ptp([word.phase_ui for word in result[21:]]) < 0.1

    # the centre sample of bit n lies L + phase after its grid point
    offset = math.floor(params.ring_to_clock_ui + result[21].phase_ui)
    decided = np.concatenate([word.bits for word in result[21:]])
    sent = words.prbs_bits(7, 127 * 40)
    start = (first_bit + offset) % 127
    assert np.array_equal(decided, sent[start:start + decided.size])


# ----------------------------------------------------------------------------
# Strobe and div
# ----------------------------------------------------------------------------

def latched_windows(stream, toggles, count, inject):
    """(word, div, latched cycle) at every sack change, and every ring edge seen."""
    for time_s in toggles:
        stream.strobe_toggled(time_s)
    marks, edges, sack = [], {}, stream.sack
    for index in range(count):
        word = stream.next_word(CODE, 0, inject, 0)
        edges.update(stream.edges)
        if word.sack != sack:
            sack = word.sack
            marks.append((index, word.div, stream.latched_cycle))
    return marks, edges


def second_edge_after(edges, time_s):
    return min(cycle for cycle, edge_s in edges.items() if edge_s > time_s) + 1


@pytest.mark.parametrize("phase", [0.05, 0.2, 0.4, 0.6, 0.8, 0.95])
def test_free_ring_count_is_exact(phase):
    params = corner()
    frequency = params.ring_frequencies_hz[CODE]
    stream = quiet_stream(params, words.DataSource("prbs7"))
    first_s = (40 + phase) / frequency
    last_s = first_s + 2.048e-6
    marks, edges = latched_windows(stream, (first_s, last_s), 300, inject=0)

    assert len(marks) == 2
    (first_word, first_div, first_cycle), (last_word, last_div, last_cycle) = marks
    assert first_cycle == math.floor(first_s * frequency) + 2
    assert first_cycle == second_edge_after(edges, first_s)
    assert last_cycle == second_edge_after(edges, last_s)
    count = words.count_from(first_word, first_div, last_word, last_div)
    assert count == last_cycle - first_cycle
    assert abs(count - 2.048e-6 * frequency) <= 1


@pytest.mark.parametrize("delay_ns", [0.0, 0.37, 0.81, 1.23, 1.66])
def test_locked_ring_count_is_exact(delay_ns):
    params = corner()
    rate = 2 * params.ring_frequencies_hz[CODE] * 1.004
    stream = LaneStream(params, words.DataSource("prbs7", rate_hz=rate), seed=2)
    stream.start(0.0)
    first_s = 100e-9 + delay_ns * 1e-9
    toggles = (first_s, first_s + 1e-6, first_s + 2e-6)
    marks, edges = latched_windows(stream, toggles, 400, inject=1)

    assert len(marks) == 3
    for (first_word, first_div, first_cycle), (last_word, last_div, last_cycle) in zip(marks,
                                                                                      marks[1:]):
        count = words.count_from(first_word, first_div, last_word, last_div)
        assert count == last_cycle - first_cycle
        assert abs(count - 1e-6 * rate / 2) <= 1
    assert [cycle for _, _, cycle in marks] == [second_edge_after(edges, time_s)
                                                for time_s in toggles]


def test_johnson_sequence():
    assert words.DIV_STATES == (0b000, 0b001, 0b011, 0b111, 0b110)
    for a, b in zip(words.DIV_STATES, words.DIV_STATES[1:]):
        assert bin(a ^ b).count("1") == 1
    assert bin(words.DIV_STATES[-1] ^ words.DIV_STATES[0]).count("1") == 2


def test_count_reads_wrong_with_the_old_mapping():
    # with 110 read as the first index the same edges miscount by five
    index = {state: i for i, state in enumerate((0b110, 0b000, 0b001, 0b011, 0b111))}
    right = words.count_from(10, 0b110, 266, 0b000)
    wrong = 5 * (266 - 10) + index[0b000] - index[0b110]
    assert right == 5 * 256 - 4
    assert right - wrong in (5, -5)


# ----------------------------------------------------------------------------
# Garbled inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("code, trim", [(32, 0), (-1, 0), (CODE, 4), (CODE, -1)])
def test_out_of_range_code_or_trim_raises(code, trim):
    stream = quiet_stream(corner(), words.DataSource("prbs7"))
    with pytest.raises(words.ModelError):
        stream.next_word(code, trim, 1, 0)


def test_word_before_start_or_after_stop_raises():
    stream = LaneStream(corner(), words.DataSource("prbs7"), ripple=False, noise=False)
    with pytest.raises(words.ModelError):
        stream.next_word(CODE, 0, 1, 0)
    stream.start(0.0)
    stream.next_word(CODE, 0, 1, 0)
    stream.stop()
    with pytest.raises(words.ModelError):
        stream.next_word(CODE, 0, 1, 0)


# ----------------------------------------------------------------------------
# Data source and tables
# ----------------------------------------------------------------------------

def test_geometric_table_steps_by_a_constant_ratio():
    table = words.geometric_table(625e6, 15, 1.6)
    assert len(table) == words.RING_CODES
    assert table[15] == pytest.approx(625e6)
    assert np.allclose(np.array(table[1:]) / np.array(table[:-1]), 1.016)


@pytest.mark.parametrize("order, taps", [(7, (7, 6)), (31, (31, 28))])
def test_prbs_recurrence(order, taps):
    bits = words.prbs_bits(order, 300)
    assert all(bits[n] == bits[n - taps[0]] ^ bits[n - taps[1]] for n in range(order, 300))
    if order == 7:
        assert sum(bits[:127]) == 64
        assert np.array_equal(bits[127:254], bits[:127])


@pytest.mark.parametrize("order, seed", [(15, None), (7, [0] * 7), (7, [1] * 6)])
def test_bad_prbs_raises(order, seed):
    with pytest.raises(words.ModelError):
        words.prbs_bits(order, 10, seed=seed)


def test_planted_errors_and_stop():
    data = words.DataSource("prbs7", stop_us=1.0)
    clean = [data.bit(n, 0.0) for n in range(100)]
    data.plant(10, 3, spacing=20)
    dirty = [data.bit(n, 0.0) for n in range(100)]
    assert [n for n in range(100) if clean[n] != dirty[n]] == [10, 30, 50]
    held = data.bit(200, 2e-6)
    assert all(data.bit(n, 2e-6) == held for n in range(200, 260))


def test_rate_ramps_from_the_origin():
    data = words.DataSource("clock", ramp_ppm_per_us=50.0, origin_s=1e-6)
    assert data.rate(1e-6) == words.DATA_RATE_HZ
    assert data.rate(3e-6) == pytest.approx(words.DATA_RATE_HZ * (1 + 100e-6))
    assert [data.bit(n, 0.0) for n in range(4)] == [0, 1, 0, 1]


@pytest.mark.parametrize("options", [{"pattern": "prbs15"}, {"rate_hz": 0.0},
                                     {"rate_hz": -1.25e9}])
def test_bad_source_raises(options):
    with pytest.raises(words.ModelError):
        words.DataSource(**options)
