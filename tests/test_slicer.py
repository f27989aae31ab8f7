# ============================================================================
# test_slicer.py    slicer bench helpers without ngspice
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from rxbench import digital  # noqa: E402
from rxbench.slicer import (  # noqa: E402
    SlicerError,
    backend_check,
    backend_figures,
    bisect_narrow,
    centre,
    decision_delays,
    edge_start,
    hysteresis,
    parse_bisection,
    replay_bisection,
    worst,
)

VDD = 1.8
PERIOD = 1.6e-9


# ----------------------------------------------------------------------------
# Synthetic slicer waveforms
# ----------------------------------------------------------------------------
def ramp(t, start, level_from, level_to, edge=20e-12):
    """Linear move from level_from to level_to starting at start."""
    fraction = np.clip((t - start) / edge, 0.0, 1.0)
    return level_from + (level_to - level_from) * fraction


def waveforms(polarities, q_delay, qb_delay):
    """Clock rises at 0.8 ns + k*T; q and qb move q_delay, qb_delay later.

    Delays are given to the 50 % point, so each ramp starts half an edge
    earlier.
    """
    edge = 20e-12
    t = np.arange(0.0, 0.8e-9 + len(polarities) * PERIOD, 1e-12)
    clk = np.zeros_like(t)
    q = np.full_like(t, VDD if polarities[0] > 0 else 0.0)
    qb = VDD - q
    for k in range(len(polarities)):
        rise = 0.8e-9 + k * PERIOD
        high = (t >= rise - edge / 2) & (t < rise + PERIOD / 2)
        clk = np.where(high, ramp(t, rise - edge / 2, 0.0, VDD), clk)
        clk = np.where(t >= rise + PERIOD / 2, ramp(t, rise + PERIOD / 2, VDD, 0.0), clk)
        if k == 0 or polarities[k] == polarities[k - 1]:
            continue
        q_target = VDD if polarities[k] > 0 else 0.0
        q = np.where(t >= rise, ramp(t, rise + q_delay - edge / 2, VDD - q_target, q_target), q)
        qb = np.where(t >= rise, ramp(t, rise + qb_delay - edge / 2, q_target, VDD - q_target), qb)
    return t, clk, q, qb


# ----------------------------------------------------------------------------
# Decision delay
# ----------------------------------------------------------------------------
def test_decision_delay_takes_later_output():
    polarities = (-1, 1, -1, 1)
    t, clk, q, qb = waveforms(polarities, 150e-12, 230e-12)
    delays = decision_delays(t, clk, q, qb, polarities, VDD)
    assert delays[0] is None
    for delay in delays[1:]:
        assert delay == pytest.approx(230e-12, abs=2e-12)


def test_decision_delay_when_q_is_later():
    polarities = (1, -1, 1)
    t, clk, q, qb = waveforms(polarities, 260e-12, 120e-12)
    delays = decision_delays(t, clk, q, qb, polarities, VDD)
    assert delays[1] == pytest.approx(260e-12, abs=2e-12)
    assert delays[2] == pytest.approx(260e-12, abs=2e-12)


def test_wrong_decision_raises():
    polarities = (-1, 1, -1, 1)
    t, clk, q, qb = waveforms(polarities, 150e-12, 200e-12)
    swapped = (1, -1, 1, -1)
    with pytest.raises(SlicerError, match="did not switch"):
        decision_delays(t, clk, q, qb, swapped, VDD)


def test_missing_clock_edge_raises():
    polarities = (-1, 1, -1, 1)
    t, clk, q, qb = waveforms(polarities, 150e-12, 200e-12)
    with pytest.raises(SlicerError, match="rising clock edges"):
        decision_delays(t, clk, q, qb, polarities + (1,), VDD)


def test_garbled_waveform_raises():
    polarities = (-1, 1)
    t, clk, q, qb = waveforms(polarities, 150e-12, 200e-12)
    q = q.copy()
    q[100] = np.nan
    with pytest.raises(SlicerError, match="unusable"):
        decision_delays(t, clk, q, qb, polarities, VDD)
    with pytest.raises(SlicerError, match="CMOS level"):
        decision_delays(t, clk * 0, q, qb, polarities)


# ----------------------------------------------------------------------------
# Worst of
# ----------------------------------------------------------------------------
def test_worst_in_both_orders():
    assert worst({"rise": 210e-12, "fall": 290e-12}) == ("fall", 290e-12)
    assert worst({"fall": 290e-12, "rise": 210e-12}) == ("fall", 290e-12)
    assert worst({"rise": 310e-12, "fall": 150e-12}) == ("rise", 310e-12)
    assert worst({"fall": 150e-12, "rise": 310e-12}) == ("rise", 310e-12)


def test_worst_rejects_bad_values():
    with pytest.raises(SlicerError):
        worst({})
    with pytest.raises(SlicerError):
        worst({"rise": 200e-12, "fall": None})
    with pytest.raises(SlicerError):
        worst({"rise": float("nan")})
    with pytest.raises(SlicerError):
        worst({"rise": -1e-12})


# ----------------------------------------------------------------------------
# Bisection
# ----------------------------------------------------------------------------
def simulated_log(threshold, low=-0.08, high=0.08, steps=10, sign=-1):
    """Log lines as the ngspice loop prints them for a given threshold."""
    lines = ["Circuit: slicer_offset", "Doing analysis at TEMP = 27.000000"]
    probes = [low, high]
    bracket = [low, high]
    for index in range(steps + 2):
        if index >= 2:
            probes.append(sum(bracket) / 2)
        probe = probes[index]
        difference = 1.8 if probe > threshold else -1.8
        lines.append(f"bisect {sign} {index} {probe:.6g} {difference}")
        if index >= 2:
            if difference > 0:
                bracket[1] = probe
            else:
                bracket[0] = probe
    return "\n".join(lines)


def test_narrow_moves_the_right_bound():
    assert bisect_narrow(-0.08, 0.08, 0.0, 1) == (-0.08, 0.0)
    assert bisect_narrow(-0.08, 0.08, 0.0, -1) == (0.0, 0.08)
    with pytest.raises(SlicerError, match="metastable"):
        bisect_narrow(-0.08, 0.08, 0.0, 0)
    with pytest.raises(SlicerError, match="outside"):
        bisect_narrow(-0.08, 0.08, 0.1, 1)
    with pytest.raises(SlicerError, match="empty"):
        bisect_narrow(0.08, -0.08, 0.0, 1)


@pytest.mark.parametrize("threshold", [0.0123, -0.0071, 0.0004])
def test_replay_finds_known_threshold(threshold):
    steps = parse_bisection(simulated_log(threshold), -1)
    assert len(steps) == 12
    found = replay_bisection(steps, -0.08, 0.08)
    assert found == pytest.approx(threshold, abs=0.16 / 2**10)


def test_sides_are_kept_apart():
    text = simulated_log(0.006, sign=-1) + "\n" + simulated_log(-0.002, sign=1)
    low_side = replay_bisection(parse_bisection(text, -1), -0.08, 0.08)
    high_side = replay_bisection(parse_bisection(text, 1), -0.08, 0.08)
    assert low_side == pytest.approx(0.006, abs=2e-4)
    assert high_side == pytest.approx(-0.002, abs=2e-4)
    assert hysteresis({-1: low_side, 1: high_side}) == pytest.approx(0.008, abs=4e-4)


def test_hysteresis_needs_both_sides():
    with pytest.raises(SlicerError, match="preset side"):
        hysteresis({-1: 0.003})
    with pytest.raises(SlicerError, match="preset side"):
        centre({1: 0.003})
    with pytest.raises(SlicerError, match="not a voltage"):
        hysteresis({-1: float("nan"), 1: 0.001})


def test_centre_and_hysteresis_known_answers():
    found = {-1: 0.0042, 1: 0.0018}
    assert centre(found) == pytest.approx(0.0030)
    assert hysteresis(found) == pytest.approx(0.0024)
    swapped = {-1: 0.0018, 1: 0.0042}
    assert centre(swapped) == pytest.approx(0.0030)
    assert hysteresis(swapped) == pytest.approx(-0.0024)


def test_threshold_outside_range_raises():
    with pytest.raises(SlicerError, match="above"):
        replay_bisection(parse_bisection(simulated_log(0.09), -1), -0.08, 0.08)
    with pytest.raises(SlicerError, match="below"):
        replay_bisection(parse_bisection(simulated_log(-0.09), -1), -0.08, 0.08)


def test_missing_or_garbled_log_raises():
    with pytest.raises(SlicerError, match="steps"):
        replay_bisection(parse_bisection("ngspice stopped early", -1), -0.08, 0.08)
    lines = simulated_log(0.01).splitlines()
    del lines[5]
    with pytest.raises(SlicerError, match="numbered"):
        replay_bisection(parse_bisection("\n".join(lines), -1), -0.08, 0.08)
    with pytest.raises(SlicerError, match="garbled"):
        parse_bisection("bisect -1 2 0.0x 1.8", -1)
    lines = simulated_log(0.01).splitlines()
    lines[6] = lines[6].replace("bisect -1 4 ", "bisect -1 4 0.05 ").rsplit(" ", 1)[0]
    with pytest.raises(SlicerError, match="middle"):
        replay_bisection(parse_bisection("\n".join(lines), -1), -0.08, 0.08)


# ----------------------------------------------------------------------------
# Back end at the slicer delay
# ----------------------------------------------------------------------------
RESULT = {"words": 11, "word_errors": 1, "flag_errors": 2, "idd": 4.9e-4,
          "word_delay": -119e-12, "word_setup": 3.33e-9, "strobe_latency_min": 2.35,
          "strobe_latency_max": 2.7, "strobe_div_errors": 1, "strobe_div_stray": 2}


def test_edge_start_is_half_an_edge_early():
    assert edge_start(222e-12, 50e-12) == pytest.approx(197e-12)
    assert edge_start(300e-12) == pytest.approx(300e-12 - digital.EDGE / 2)


@pytest.mark.parametrize("decision", [None, float("nan"), 0.0, -10e-12, 20e-12])
def test_edge_start_rejects_impossible_delays(decision):
    with pytest.raises(SlicerError):
        edge_start(decision, 50e-12)


def test_backend_figures_known_answer():
    figures = backend_figures(RESULT)
    assert figures["backend_words"] == 11
    assert figures["backend_errors"] == 3
    assert figures["backend_word_errors"] == 1
    assert figures["backend_flag_errors"] == 2
    assert figures["backend_setup_margin_ps"] == pytest.approx(3330.0)
    assert figures["backend_word_delay_ps"] == pytest.approx(-119.0)
    assert figures["backend_idd_ma"] == pytest.approx(0.49)
    assert figures["strobe_latency_cycles_min"] == pytest.approx(2.35)
    assert figures["strobe_latency_cycles_max"] == pytest.approx(2.7)
    assert figures["strobe_div_errors"] == 3


@pytest.mark.parametrize("change", [{"words": 0}, {"word_setup": float("nan")}, {"idd": None}])
def test_backend_figures_reject_garbled_results(change):
    with pytest.raises(SlicerError):
        backend_figures({**RESULT, **change})


def test_backend_figures_reject_a_missing_key():
    partial = dict(RESULT)
    del partial["word_setup"]
    with pytest.raises(SlicerError, match="word_setup"):
        backend_figures(partial)


def test_backend_check_passes_the_edge_start():
    seen = []

    def check(sim, decision_delay):
        seen.append((sim, decision_delay))
        return RESULT

    figures = backend_check("sim", 260e-12, check=check)
    assert seen == [("sim", pytest.approx(260e-12 - digital.EDGE / 2))]
    assert figures["backend_errors"] == 3
