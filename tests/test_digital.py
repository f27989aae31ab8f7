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
