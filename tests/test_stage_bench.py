# ============================================================================
# test_stage_bench.py    pure parts of the one-stage bench
# ============================================================================
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "stage" / "run.py"
spec = importlib.util.spec_from_file_location("stage_run", SCRIPT)
stage = importlib.util.module_from_spec(spec)
spec.loader.exec_module(stage)

from rxbench.spice import SimError, read_table  # noqa: E402


# ----------------------------------------------------------------------------
# Margin and span
# ----------------------------------------------------------------------------
def test_margin_is_vds_less_vdsat():
    assert stage.margin(0.6, 0.2) == pytest.approx(0.4)
    assert stage.margin(0.2, 0.26) == pytest.approx(-0.06)


@pytest.mark.parametrize("vds, vdsat", [(0.6, 0.0), (0.6, -0.2), (math.nan, 0.2), (0.6, math.inf)])
def test_margin_refuses_an_unusable_point(vds, vdsat):
    with pytest.raises(SimError):
        stage.margin(vds, vdsat)


def test_span_is_largest_over_smallest_in_any_order():
    assert stage.span([100.0, 150.0, 120.0]) == pytest.approx(1.5)
    assert stage.span([150.0, 120.0, 100.0]) == pytest.approx(1.5)


def test_span_of_a_missed_corner_is_none():
    assert stage.span([100.0, None, 120.0]) is None


@pytest.mark.parametrize("currents", [[], [100.0, 0.0], [100.0, -50.0], [100.0, math.nan]])
def test_span_refuses_bad_currents(currents):
    with pytest.raises(ValueError):
        stage.span(currents)


# ----------------------------------------------------------------------------
# Phase shift
# ----------------------------------------------------------------------------
def test_phase_shift_sign_and_size():
    period = 1.6e-9
    reference = np.arange(40) * period
    early = reference - 0.1 * period
    late = reference + 0.05 * period
    assert stage.phase_shift(reference, early, period, 10e-9) == pytest.approx(36.0)
    assert stage.phase_shift(reference, late, period, 10e-9) == pytest.approx(-18.0)


def test_phase_shift_skips_the_extra_crossing_of_an_advanced_run():
    period = 1.6e-9
    reference = np.arange(20) * period
    early = np.arange(21) * period - 0.1 * period
    assert stage.phase_shift(reference, early, period, 10e-9) == pytest.approx(36.0)


def test_phase_shift_needs_crossings_after_the_pulse():
    period = 1.6e-9
    reference = np.arange(10) * period
    with pytest.raises(ValueError):
        stage.phase_shift(reference, reference, period, 20e-9)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def test_tail_source_adds_pair_current_for_either_polarity():
    assert stage.tail_source("x", "t1", "5u", "n") == "Ix t1 0 5u"
    assert stage.tail_source("x", "t1", "5u", "p") == "Ix vdd t1 5u"


def test_steering_swaps_the_step_during_the_pulse():
    lines = stage.steering(60e-6, "n", start=20e-9)
    idle = [line for line in lines if line.startswith("Iidle")][0]
    pulse = [line for line in lines if line.startswith("Ipulse")][0]
    assert "PWL(0 4e-05 2e-08 4e-05 2.002e-08 0" in idle
    assert "PWL(0 0 2e-08 0 2.002e-08 4e-05" in pulse
    shares = [line for line in lines if line.startswith("Ishare")]
    assert all(line.endswith("-2e-05") for line in shares)


# ----------------------------------------------------------------------------
# Garbled outputs
# ----------------------------------------------------------------------------
class WaveSim:
    """Stands in for Sim: each run writes the given text as the wave file."""

    def __init__(self, workdir, text):
        self.workdir = Path(workdir)
        self.text = text

    def run(self, name, body, expect=()):
        assert "set num_threads=1" in body
        (self.workdir / f"{name}.txt").write_text(self.text)
        return {}

    def table(self, filename):
        return read_table(self.workdir / filename)


@pytest.mark.parametrize("text", ["", "time vd\n1e-9 0.1 0.2\n2e-9 0.3\n", "time vd\n1e-9 0.1 0.2 0.3\n",
                                  "time vd\n1e-9 nan\n2e-9 0.1\n3e-9 0.2\n"])
def test_garbled_wave_file_raises(tmp_path, text):
    ring = stage.Stage(WaveSim(tmp_path, text), "d", 1.8)
    with pytest.raises((SimError, ValueError)):
        ring.frequency(60e-6)


def test_read_figures():
    text = "stage ss: a_reaches_625=1, a_current_ua=219.3, d_s1=-0.05\nNot a sign-off.\n"
    assert stage.read_figures(text) == {"a_reaches_625": 1.0, "a_current_ua": 219.3, "d_s1": -0.05}


@pytest.mark.parametrize("text", ["stage ss: a_current_ua=21x9\n", "stage ss: a_current_ua=nan\n",
                                  "stage ss: a_current_ua=\n", "Not a sign-off.\n",
                                  "stage ss: a_s1=1\nstage ss: a_s1=1\n",
                                  "stage ss: the command of bench stage exited with 1\n"])
def test_read_figures_refuses_garbled_output(text):
    with pytest.raises(SimError):
        stage.read_figures(text)


def test_missed_stage_reports_its_fastest_and_stopping_points(monkeypatch):
    ring = stage.Stage(None, "b", 1.71)
    monkeypatch.setattr(ring, "margin", lambda current, extra: 1e-3 * current * 1e6)
    scan = [(5e-6, 150e6), (50e-6, 400e6), (100e-6, 350e6), (200e-6, None), (400e-6, None)]
    figures = ring.missed(scan)
    assert figures["fmax_mhz"] == pytest.approx(400.0)
    assert figures["fmax_current_ua"] == pytest.approx(50.0)
    assert figures["stop_current_ua"] == pytest.approx(200.0)
    assert figures["stop_margin_mv"] == pytest.approx(200.0)
    assert ring.missed([(5e-6, None), (50e-6, None)]) == {"reaches_625": 0, "scan_oscillates": 0}
