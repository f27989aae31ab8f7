# ============================================================================
# test_settle.py    count window and tail fit of the settling bench
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "settle"))

import settle  # noqa: E402
from rxbench.measure import MeasureError  # noqa: E402

OLD = 640e6
NEW = 600e6
LAG = 150e-9


# ----------------------------------------------------------------------------
# Rings with a known phase
# ----------------------------------------------------------------------------

def late_step_edges(step_time=settle.STEP_TIME, stop=2.5e-6):
    """Rising edges of a ring that keeps OLD until LAG after the step, then runs at NEW."""
    switch = step_time + LAG
    before = np.arange(1, int(switch * OLD) + 1) / OLD
    phase = switch * OLD
    after = switch + (np.arange(np.ceil(phase), phase + (stop - switch) * NEW) - phase) / NEW
    return np.concatenate([before, after[after > before[-1]]])


def decaying_deviation(tau=120e-9, size=0.01, block=50e-9, count=30):
    centres = block * (np.arange(count) + 0.5)
    return centres, size * np.exp(-centres / tau)


# ----------------------------------------------------------------------------
# Count error
# ----------------------------------------------------------------------------

def test_window_count_of_steady_ring():
    edges = np.arange(1, 2000) / NEW
    assert settle.window_count(edges, 0.1e-6) == pytest.approx(NEW * settle.WINDOW, abs=1e-6)


def test_count_error_of_late_step():
    # the window opens 64 ns after the step and sees 86 ns of the old rate
    edges = late_step_edges()
    wait = 64e-9
    expected = (OLD - NEW) * (LAG - wait)
    error = settle.count_error(edges, wait, NEW)
    assert expected == pytest.approx(3.44)
    assert error == pytest.approx(expected, abs=0.01)


def test_count_error_from_waveform():
    edges = late_step_edges()
    t = np.arange(0.0, 2.4e-6, 5e-12)
    vd = 0.5 * np.sin(2 * np.pi * np.interp(t, edges, np.arange(edges.size)))
    measured = settle.rising_edges(t, vd, settle.PRE_START)
    assert settle.count_error(measured, 64e-9, NEW) == pytest.approx(3.44, abs=0.02)
    assert settle.count_error(measured, 256e-9, NEW) == pytest.approx(0.0, abs=0.02)


def test_window_past_last_edge_fails():
    edges = late_step_edges(stop=1.0e-6)
    with pytest.raises(MeasureError):
        settle.count_error(edges, 64e-9, NEW)


def test_garbled_edges_fail():
    edges = late_step_edges()
    with pytest.raises(MeasureError):
        settle.window_count(edges[::-1], 0.1e-6)
    with pytest.raises(MeasureError):
        settle.window_count(np.where(np.arange(edges.size) == 50, np.nan, edges), 0.0)
    with pytest.raises(MeasureError):
        settle.count_error(edges, 64e-9, float("nan"))


# ----------------------------------------------------------------------------
# Tail fit
# ----------------------------------------------------------------------------

def test_tail_time_constant_of_exponential():
    centres, deviations = decaying_deviation()
    tau, peak = settle.tail_time_constant(centres, deviations, 1e-4)
    assert tau == pytest.approx(120e-9, rel=1e-3)
    assert peak == pytest.approx(25e-9)


def test_tail_fit_takes_last_lobe():
    # a wrong-way dip, then an overshoot that decays with 80 ns
    centres = 50e-9 * (np.arange(30) + 0.5)
    deviations = np.where(centres < 300e-9, -0.1, 0.012 * np.exp(-(centres - 300e-9) / 80e-9))
    tau, peak = settle.tail_time_constant(centres, deviations, 1e-4)
    assert tau == pytest.approx(80e-9, rel=1e-3)
    assert peak == pytest.approx(325e-9)


def test_tail_fit_needs_a_decay():
    centres, deviations = decaying_deviation()
    with pytest.raises(MeasureError):
        settle.tail_time_constant(centres, np.full_like(centres, 1e-5), 1e-4)
    with pytest.raises(MeasureError):
        settle.tail_time_constant(centres, deviations[:-1], 1e-4)
    with pytest.raises(MeasureError):
        settle.tail_time_constant(centres, np.where(centres > 1e-6, np.nan, deviations), 1e-4)


def test_block_deviations_of_steady_ring():
    edges = np.arange(1, 2000) / NEW
    centres, deviations = settle.block_deviations(edges, OLD, 0.1e-6, 1.0e-6, 50e-9)
    assert centres.size == 18
    assert deviations == pytest.approx(np.full(18, NEW / OLD - 1), abs=1e-9)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def test_step_deck_switches_only_changed_bits():
    text = settle.step_circuit(1.8, 16, 8)
    sources = {line.split()[0]: line for line in text.splitlines() if line.startswith("Vcode")}
    assert sorted(sources) == [f"Vcode{bit}" for bit in range(5)]
    assert "PWL" in sources["Vcode3"] and "PWL" in sources["Vcode4"]
    assert sources["Vcode3"].rstrip().endswith("1.8000)")
    assert sources["Vcode4"].rstrip().endswith("0.0000)")
    assert "PWL" not in sources["Vcode0"] + sources["Vcode1"] + sources["Vcode2"]


def test_step_deck_rejects_bad_code():
    with pytest.raises(ValueError):
        settle.step_circuit(1.8, 16, 32)
