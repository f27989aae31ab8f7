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
