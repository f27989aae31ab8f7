# ============================================================================
# test_modelrun.py    model and training runs from the benches
# ============================================================================
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from model import signal  # noqa: E402
from rxbench import modelrun  # noqa: E402
from rxbench.spice import SimError  # noqa: E402


def test_figures_are_read_by_name():
    text = "noise\nber_log10 = -14.5\nassumed_noise_mv = 2\nnot = a number\n"
    assert modelrun.parse_figures(text, "model") == {"ber_log10": -14.5, "assumed_noise_mv": 2.0}


def test_output_without_figures_fails():
    with pytest.raises(SimError):
        modelrun.parse_figures("model: ValueError: bad\n", "model")


def test_calibration_error_is_signed_against_625_mhz():
    frequencies = [600e6, 631.25e6]
    assert modelrun.calibration_error_pct(frequencies, 1) == pytest.approx(1.0)
    assert modelrun.calibration_error_pct(frequencies, 0) == pytest.approx(-4.0)
    with pytest.raises(ValueError):
        modelrun.calibration_error_pct(frequencies, 2)


def test_model_runs_on_the_example_parameters(tmp_path):
    data = json.loads((ROOT / "tests" / "cases" / "params_tt.json").read_text())
    path = modelrun.write(tmp_path / "params.json", data)
    figures = modelrun.model_figures(path, tmp_path)
    assert figures["ber_log10"] < -12
    assert 0 < figures["lock_narrow_prbs7_pct"] < min(abs(v) for v in data["lock_narrow_pct"])


def test_garbled_parameters_fail_the_model_run(tmp_path):
    path = modelrun.write(tmp_path / "params.json", {"corner": "tt"})
    with pytest.raises(SimError):
        modelrun.model_figures(path, tmp_path)


def test_lane_lock_bound_tries_both_sides_at_the_row_limit():
    tried = []

    def locked(offset):
        tried.append(offset)
        return True

    assert modelrun.lane_lock_bound(locked) == (-4.0, 4.0)
    assert tried == [-0.04, 0.04]


@pytest.mark.parametrize("side", [-0.04, 0.04])
def test_lane_lock_bound_fails_when_a_side_slips(side):
    with pytest.raises(SimError):
        modelrun.lane_lock_bound(lambda offset: offset != side)


def test_lane_params_hold_the_lane_ring_and_the_narrow_bound():
    data = modelrun.lane_params("tt", 1.8, 620e6, 0.6, (-4.0, 4.0), 0.45, [1e6, 1e8, 1e9],
                                [0.0, 1.0, 10.0])
    assert data["ring_frequencies_hz"][0] == pytest.approx(620e6)
    assert len(data["ring_frequencies_hz"]) == 32
    assert data["lock_wide_pct"] == data["lock_narrow_pct"] == [-4.0, 4.0]
    assert data["clock_latency_ui"] == 0.45


def test_agreement_is_relative_to_the_lane():
    assert modelrun.agreement_pct(180.0, 200.0) == pytest.approx(10.0)
    assert modelrun.agreement_pct(220.0, 200.0) == pytest.approx(10.0)


def ctle_sweep(zero_hz):
    frequency = np.logspace(6, np.log10(20e9), 400)
    fit = signal.CtleFit(0.0, (zero_hz,), (5.5 * zero_hz, 5e9), 0.0)
    return frequency, fit.gain(frequency)


def test_eye_opens_with_the_ctle_zero_in_place():
    boosted = modelrun.eye_figures(*ctle_sweep(95e6))
    flat = modelrun.eye_figures(*ctle_sweep(9.5e9))
    assert boosted["eye_centre_mv"] > 200
    assert flat["eye_centre_mv"] < 20
    assert boosted["eye_needed_mv"] == pytest.approx(39.9, abs=0.05)
    assert boosted["ctle_fit_error_db"] < 0.2


def test_eye_fails_on_a_garbled_sweep():
    frequency, gain = ctle_sweep(95e6)
    gain[10] = np.nan
    with pytest.raises(ValueError):
        modelrun.eye_figures(frequency, gain)
