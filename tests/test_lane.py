# ============================================================================
# test_lane.py    lane bench analysis on known waveforms
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from rxbench import lane, sources  # noqa: E402
from rxbench.measure import MeasureError  # noqa: E402

UI = lane.UI


# ----------------------------------------------------------------------------
# Word sampling
# ----------------------------------------------------------------------------
def digital(time, edges, levels, vdd=1.8):
    """A 0/vdd waveform that takes levels[k] from edges[k] on."""
    index = np.searchsorted(edges, time, side="right") - 1
    value = np.where(index >= 0, np.asarray(levels)[np.clip(index, 0, None)], 0)
    return value * vdd


def test_words_are_read_at_rising_wclk_with_word0_first():
    time = np.linspace(0, 40e-9, 40001)
    wclk = digital(time, [0, 4e-9, 8e-9, 12e-9, 16e-9, 20e-9], [0, 1, 0, 1, 0, 1])
    first = [1, 0, 0, 0, 0, 0, 0, 0, 0, 1]
    second = [0, 1, 1, 0, 0, 0, 0, 0, 1, 0]
    words = [digital(time, [0, 2e-9, 10e-9], [0, first[bit], second[bit]]) for bit in range(10)]
    edges, bits = lane.sample_words(time, wclk, words, 0.9)
    assert np.allclose(edges, [4e-9, 12e-9, 20e-9], atol=2e-12)
    assert bits[0].tolist() == first
    assert bits[1].tolist() == second
    assert bits[2].tolist() == second


def test_words_without_wclk_fail():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        lane.sample_words(time, np.zeros(11), [np.zeros(11)] * 10, 0.9)


# ----------------------------------------------------------------------------
# PRBS alignment
# ----------------------------------------------------------------------------
def test_alignment_finds_shift_and_counts_errors():
    pattern = np.array(sources.prbs7(127))
    received = pattern[(np.arange(300) + 40) % 127].copy()
    assert lane.align_prbs(received, pattern) == (40, 0)
    received[[5, 77, 200]] ^= 1
    assert lane.align_prbs(received, pattern) == (40, 3)


def test_inverted_data_is_not_taken_as_a_match():
    pattern = np.array(sources.prbs7(127))
    received = 1 - pattern[np.arange(254) % 127]
    _, errors = lane.align_prbs(received, pattern)
    assert errors > 100


def test_alignment_refuses_empty_input():
    with pytest.raises(MeasureError):
        lane.align_prbs([], sources.prbs7(127))
    with pytest.raises(MeasureError):
        lane.align_prbs([1, 0], [])


# ----------------------------------------------------------------------------
# Lock and start
# ----------------------------------------------------------------------------
def clock_edges(phases, period=2 * UI):
    return np.arange(len(phases)) * period + np.asarray(phases) * period


def test_lock_time_is_the_first_edge_that_stays_settled():
    phases = [0.40, 0.30, 0.20, 0.12, 0.10, 0.11, 0.09, 0.10] + [0.10] * 40
    edges = clock_edges(phases)
    assert lane.lock_time(edges, 2 * UI, 0.05, edges[-20]) == pytest.approx(edges[3])


def test_lock_time_handles_the_phase_wrap():
    phases = [0.5, 0.3, 0.1] + [0.98, 0.01, 0.99, 0.02] * 10
    edges = clock_edges(phases)
    assert lane.lock_time(edges, 2 * UI, 0.05, edges[-10]) == pytest.approx(edges[3])


def test_lock_time_fails_on_a_clock_that_drifts():
    edges = clock_edges(np.linspace(0, 0.9, 60))
    with pytest.raises(MeasureError):
        lane.lock_time(edges, 2 * UI, 0.05, edges[-10])


def test_lock_time_needs_edges():
    with pytest.raises(MeasureError):
        lane.lock_time([1e-9, 2e-9], 2 * UI, 0.05, 0.0)


def test_start_time_from_a_growing_swing():
    time = np.linspace(0, 20e-9, 20001)
    release = 2e-9
    envelope = np.clip((time - release) / 4e-9, 0, 1)
    wave = 0.6 * envelope * np.sin(2 * np.pi * 625e6 * time)
    started = lane.start_time(time, wave, release)
    assert 3.1e-9 < started < 3.3e-9


def test_start_time_fails_without_swing():
    time = np.linspace(0, 20e-9, 2001)
    with pytest.raises(MeasureError):
        lane.start_time(time, np.zeros_like(time), 2e-9)


# ----------------------------------------------------------------------------
# Energy
# ----------------------------------------------------------------------------
def test_energy_per_bit_from_current_and_supply():
    current = np.full(100, -10e-3)
    voltage = np.full(100, 1.8)
    assert lane.energy_pj_per_bit(current, voltage) == pytest.approx(14.4)
    assert lane.energy_pj_per_bit(current, voltage, 50e-6) == pytest.approx(14.472)


def test_energy_refuses_unequal_arrays():
    with pytest.raises(MeasureError):
        lane.energy_pj_per_bit(np.ones(3), np.ones(4))
    with pytest.raises(MeasureError):
        lane.energy_pj_per_bit([], [])


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def test_deck_sets_code_bits_and_switches_to_narrow():
    plan = lane.LanePlan(code=0b10110, trim=2, bits=20, wide_bits=5)
    body, stop = lane.deck_body(plan, 1.8, sources.prbs7(20), "lane.dat")
    assert "Vcode0 code0_s 0 0" in body
    assert "Vcode1 code1_s 0 1.8" in body
    assert "Vcode4 code4_s 0 1.8" in body
    assert "Vtrim1 trim1_s 0 1.8" in body
    narrow = plan.data_start_ns * 1e-9 + 5 * UI
    assert f"{narrow:.6g} 1.8" in body
    assert stop == pytest.approx(plan.data_start_ns * 1e-9 + 22 * UI)


def test_deck_refuses_a_code_out_of_range():
    with pytest.raises(ValueError):
        lane.deck_body(lane.LanePlan(code=32), 1.8, [1, 0], "lane.dat")
