# ============================================================================
# test_modelrun.py    model and training runs from the benches
# ============================================================================
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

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
