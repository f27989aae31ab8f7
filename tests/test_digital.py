# ============================================================================
# test_digital.py    reference model and sampling of the digital bench
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from rxbench import digital  # noqa: E402
from rxbench.digital import DigitalError, expected_words, sample_levels, vote_model  # noqa: E402


# ----------------------------------------------------------------------------
# Vote model
# ----------------------------------------------------------------------------

def test_vote_known_answer():
    early = [0, 1, 0, 1, 1, 0]
    centre = [0, 0, 1, 1, 0, 1]
    late = [0, 0, 0, 0, 1, 1]
    decision, flag_early, flag_late = vote_model(early, centre, late)
    assert list(decision) == [0, 0, 0, 1, 1, 1]
    assert list(flag_early) == [0, 1, 1, 0, 1, 1]
    assert list(flag_late) == [0, 0, 1, 1, 1, 0]


def test_vote_rejects_garbled_input():
    with pytest.raises(DigitalError):
        vote_model([0, 1], [0, 2], [0, 1])
    with pytest.raises(DigitalError):
        vote_model([0, 1], [0, 1], [0])


# ----------------------------------------------------------------------------
# Expected words
# ----------------------------------------------------------------------------

def test_words_known_answer_and_order():
    bits = [1, 0, 0, 0, 0, 0, 0, 0, 0, 1,   1, 1, 0, 0, 1, 0, 0, 0, 0, 0]
    none = [0] * len(bits)
    words = expected_words(bits, none, none, 0)
    assert [word for word, _, _ in words] == [
        (1, 0, 0, 0, 0, 0, 0, 0, 0, 1),
        (1, 1, 0, 0, 1, 0, 0, 0, 0, 0),
    ]


def test_words_phase_counts_ring_cycles():
    bits = [int(b) for b in np.arange(24) % 3 == 0]
    none = [0] * 24
    words = expected_words(bits, none, none, 1)
    assert len(words) == 2
    assert words[0][0] == tuple(bits[2:12])
    assert words[1][0] == tuple(bits[12:22])


def test_flags_are_sticky_for_one_word_only():
    bits = [0] * 30
    early = [0] * 30
    late = [0] * 30
    early[3] = 1
    late[10] = 1
    early[29] = 1
    words = expected_words(bits, early, late, 0)
    assert [(e, l) for _, e, l in words] == [(1, 0), (0, 1), (1, 0)]


def test_flags_at_word_boundary():
    bits = [0] * 20
    early = [0] * 20
    late = [0] * 20
    early[9] = 1
    words = expected_words(bits, early, late, 0)
    assert [(e, l) for _, e, l in words] == [(1, 0), (0, 0)]


@pytest.mark.parametrize("bits, early, phase", [
    ([0, 1, 2, 0], [0, 0, 0, 0], 0),
    ([0, 1, 0], [0, 0, 0], 0),
    ([0, 1, 0, 1], [0, 0, 0], 0),
    ([0, 1, 0, 1], [0, 0, 0, 0], -1),
    ([0, 1, 0, 1], [0, 0, 0, 0], 0.5),
])
def test_words_reject_garbled_input(bits, early, phase):
    with pytest.raises(DigitalError):
        expected_words(bits, early, [0] * len(bits), phase)


# ----------------------------------------------------------------------------
# Sampling
# ----------------------------------------------------------------------------

def test_sample_levels_known_answer():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 0.0, 1.8, 1.8, 0.0])
    levels = sample_levels(t, v, [0.5, 1.5, 2.5, 3.9, 3.1], 1.8)
    assert list(levels) == [0, -1, 1, 0, 1]


def test_sample_levels_rejects_garbled_input():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 1.8, 0.0])
    with pytest.raises(DigitalError):
        sample_levels(t, v, [2.5], 1.8)
    with pytest.raises(DigitalError):
        sample_levels(t, np.array([0.0, np.nan, 0.0]), [0.5], 1.8)
    with pytest.raises(DigitalError):
        sample_levels(np.array([0.0, 2.0, 1.0]), v, [0.5], 1.8)
    with pytest.raises(DigitalError):
        sample_levels(t, v, [0.5], 0.0)


def test_last_change_finds_latest_crossing():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    v = np.array([0.0, 1.8, 1.8, 0.0, 0.0, 1.8])
    assert digital.last_change(t, v, 0.0, 4.0, 1.8) == pytest.approx(2.5)
    assert digital.last_change(t, v, 0.0, 5.0, 1.8) == pytest.approx(4.5)
    assert digital.last_change(t, v, 3.1, 4.0, 1.8) is None


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

def test_stimulus_is_seeded_and_disagrees_sometimes():
    first = digital.slicer_samples(200, 7)
    second = digital.slicer_samples(200, 7)
    for a, b in zip(first, second):
        assert np.array_equal(a, b)
    decision, flag_early, flag_late = vote_model(*first)
    assert 0 < flag_early.sum() < 40
    assert 0 < flag_late.sum() < 40


def test_pwl_points_has_edges_only_at_changes():
    text = digital.pwl_points([0, 1, 1, 0], [1e-9, 2e-9, 3e-9, 4e-9])
    assert text.split() == ["0.0000e+00", "{0*vdd}", "2.0000e-09", "{0*vdd}", "2.0500e-09", "{1*vdd}",
                            "4.0000e-09", "{1*vdd}", "4.0500e-09", "{0*vdd}"]


def test_check_refuses_a_run_too_short():
    with pytest.raises(DigitalError):
        digital.check_backend(sim=None, n_cycles=5, seed=1)


# ----------------------------------------------------------------------------
# Count strobe
# ----------------------------------------------------------------------------

def test_div_index_follows_the_count_order():
    assert [digital.div_index(state) for state in digital.JOHNSON] == [0, 1, 2, 3, 4]
    assert digital.div_index((1, 1, 0)) == 4
    assert digital.div_index((0, 0, 1)) == 1


@pytest.mark.parametrize("state", [(1, 0, 1), (0, 1, 0), (1, 0, 0), (0, 1), None, (0, "x", 1)])
def test_div_index_rejects_other_states(state):
    with pytest.raises(DigitalError):
        digital.div_index(state)


def test_index_before_counts_from_the_load():
    assert digital.index_before(10, 10) == 4
    assert digital.index_before(11, 10) == 0
    assert digital.index_before(13, 10) == 2
    assert digital.index_before(25, 10) == 4
    assert digital.index_before(8, 10) == 2


def test_strobe_expectation_known_answers():
    # capture three edges after the strobe's edge, shown at the next load
    assert digital.strobe_expectation(20, 10) == (23, 25, 2)
    # state 110 at capture, so the capture edge is the load edge itself
    assert digital.strobe_expectation(17, 10) == (20, 20, 4)
    assert digital.strobe_expectation(18, 10) == (21, 25, 0)


def _consistent(strobe_times, load_edge=10):
    strobes = [(time, int(np.floor(time))) for time in strobe_times]
    sack_edges, presented = [], []
    for _, edge in strobes:
        _, present, index = digital.strobe_expectation(edge, load_edge)
        sack_edges.append(present)
        presented.append(index)
    return strobes, sack_edges, presented


def test_check_strobes_passes_a_correct_run():
    strobes, sack_edges, presented = _consistent([20.3, 31.6, 42.45])
    result = digital.check_strobes(strobes, 10, sack_edges, presented, sack_edges)
    assert result["div_errors"] == 0
    assert result["div_stray"] == 0
    assert result["latency_min"] == pytest.approx(2.4)
    assert result["latency_max"] == pytest.approx(2.7)


def test_check_strobes_catches_a_late_sack_and_a_wrong_state():
    strobes, sack_edges, presented = _consistent([20.3, 31.6, 42.45])
    late = [sack_edges[0] + 5] + sack_edges[1:]
    assert digital.check_strobes(strobes, 10, late, presented, late)["div_errors"] == 1
    wrong = presented[:2] + [(presented[2] + 1) % 5]
    assert digital.check_strobes(strobes, 10, sack_edges, wrong, sack_edges)["div_errors"] == 1
    missing = sack_edges[:2] + [None]
    result = digital.check_strobes(strobes, 10, missing, presented, sack_edges[:2])
    assert result["div_errors"] == 1
    assert np.isnan(result["latency_max"])


def test_check_strobes_counts_div_changes_between_strobes():
    strobes, sack_edges, presented = _consistent([20.3, 31.6])
    result = digital.check_strobes(strobes, 10, sack_edges, presented, sack_edges + [27, 33])
    assert result["div_stray"] == 2


def test_check_strobes_rejects_garbled_input():
    strobes, sack_edges, presented = _consistent([20.3, 31.6])
    with pytest.raises(DigitalError):
        digital.check_strobes([], 10, [], [], [])
    with pytest.raises(DigitalError):
        digital.check_strobes(strobes, 10, sack_edges[:1], presented, [])
    with pytest.raises(DigitalError):
        digital.check_strobes([(20.3, 19)], 10, [25], [2], [])


def test_strobe_schedule_visits_every_word_phase():
    times = digital.strobe_schedule(80)
    phases = {int(np.floor(time)) % digital.WORD_CYCLES for time in times}
    assert phases == set(range(digital.WORD_CYCLES))
    assert all(0.25 <= time % 1 <= 0.75 for time in times)
    with pytest.raises(DigitalError):
        digital.strobe_schedule(40)


def test_backend_passes_needs_every_figure():
    good = {"word_errors": 0, "flag_errors": 0, "strobe_div_errors": 0, "strobe_div_stray": 0,
            "strobe_latency_min": 2.35, "strobe_latency_max": 2.7}
    assert digital.backend_passes(good)
    for key, value in [("strobe_div_errors", 1), ("strobe_div_stray", 1), ("word_errors", 1),
                       ("strobe_latency_min", 1.9), ("strobe_latency_max", 3.4),
                       ("strobe_latency_max", float("nan"))]:
        assert not digital.backend_passes({**good, key: value})


def test_clock_line_rises_at_every_period():
    origin = 2 * digital.PERIOD
    fields = digital.clock_line(origin, origin + 4 * digital.PERIOD).split("(")[1].rstrip(")").split()
    times = [float(value) for value in fields[0::2]]
    rises = [times[k] for k in range(1, len(times)) if fields[2 * k + 1] == "{1*vdd}"
             and fields[2 * k - 1] == "{0*vdd}"]
    first = origin + digital.CK2_RISE + digital.EDGE / 2
    assert rises[:3] == pytest.approx([first, first + digital.PERIOD, first + 2 * digital.PERIOD])
