# ============================================================================
# test_modelrun.py    model and training runs from the benches
# ============================================================================
import json
import re
import shlex
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from model import patterns, replay, signal  # noqa: E402
from model.params import Params  # noqa: E402
from rxbench import modelrun  # noqa: E402
from rxbench.spice import SimError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "params_tt.json"
CORNERS = ROOT / "tests" / "cases" / "corners"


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


def short_interpreter(tmp_path):
    """A stand-in interpreter that drops '-m model' and runs the model with short runs."""
    code = ("import sys; from model import estimate; "
            "estimate.DRIFT_BITS = 20000; estimate.BER_BITS = 16 * 127; "
            "from model.__main__ import main; sys.exit(main())")
    command = f"exec {shlex.quote(sys.executable)} -c {shlex.quote(code)} \"$@\""
    path = tmp_path / "python"
    path.write_text(f"#!/bin/sh\nshift 2\n{command}\n")
    path.chmod(0o755)
    return str(path)


def test_model_runs_on_the_example_parameters(tmp_path, monkeypatch):
    # Run the command through a stand-in interpreter, since the million-bit drift runs are
    # too slow for the test set.
    monkeypatch.setattr(sys, "executable", short_interpreter(tmp_path))
    data = json.loads(CASE.read_text())
    path = modelrun.write(tmp_path / "params.json", data)
    figures = modelrun.model_figures(path, tmp_path)
    assert figures["ber_log10"] < -12
    narrow = min(figures["lock_narrow_low_pct"], figures["lock_narrow_high_pct"])
    assert 0 < figures["lock_narrow_prbs7_pct"] < narrow
    assert figures["drift_slips_prbs7"] == 0
    assert (tmp_path / "model.log").read_text().startswith("ctle_fit_error_db = ")
    assert (tmp_path / "cpu_seconds.txt").read_text().startswith("model ")


def test_garbled_parameters_fail_the_model_run(tmp_path):
    path = modelrun.write(tmp_path / "params.json", {"corner": "tt"})
    with pytest.raises(SimError):
        modelrun.model_figures(path, tmp_path)


def stand_in_training(tmp_path, monkeypatch, printed, code=0):
    """train.py replaced by a script that keeps its arguments and prints the lines given."""
    script = tmp_path / "train.py"
    script.write_text("import json, sys\n"
                      "from pathlib import Path\n"
                      "Path(__file__).with_name('argv.json').write_text(json.dumps(sys.argv[1:]))\n"
                      f"print({printed!r})\n"
                      f"sys.exit({code})\n")
    monkeypatch.setattr(modelrun, "TRAIN", script)
    return tmp_path / "argv.json"


def options(arguments):
    return dict(zip(arguments[::2], arguments[1::2]))


def test_training_runs_on_the_corner_file_itself(tmp_path, monkeypatch):
    argv = stand_in_training(tmp_path, monkeypatch,
                             "train_time_us = 12.3\ncode = 16\ntrim = 1\nfinal_state = 3")
    workdir = tmp_path / "work"
    workdir.mkdir()
    trace = workdir / "training.csv"
    figures = modelrun.train(CORNERS / "tt.json", workdir, ppm=200.0, trace=trace)
    assert figures == {"train_time_us": 12.3, "code": 16.0, "trim": 1.0, "final_state": 3.0}

    given = options(json.loads(argv.read_text()))
    assert given["--params"] == str(CORNERS / "tt.json")
    assert float(given["--ppm"]) == 200.0
    assert given["--trace"] == str(trace)
    assert given["--build-dir"] == str(workdir / "logic_train")
    assert (workdir / "train.log").read_text().startswith("train_time_us = ")
    assert (workdir / "cpu_seconds.txt").read_text().startswith("train ")


def test_training_without_trace_leaves_it_out(tmp_path, monkeypatch):
    argv = stand_in_training(tmp_path, monkeypatch, "train_time_us = 9\ncode = 5\ntrim = 0")
    modelrun.train(CASE, tmp_path)
    given = options(json.loads(argv.read_text()))
    assert "--trace" not in given and float(given["--ppm"]) == 0.0


@pytest.mark.parametrize("printed, code", [
    ("train_time_us = 12.3\ntrim = 1", 0),
    ("train_time_us = 12.3\ncode = 16", 0),
    ("code = 16\ntrim = 1", 0),
    ("train_time_us = nan\ncode = 16\ntrim = 1\nfinal_state = 2", 1),
    ("bad parameters: missing parameters: corner", 2),
])
def test_training_that_fails_or_prints_too_little_raises(tmp_path, monkeypatch, printed, code):
    stand_in_training(tmp_path, monkeypatch, printed, code)
    with pytest.raises(SimError):
        modelrun.train(CASE, tmp_path)


def test_training_fails_without_its_script(tmp_path, monkeypatch):
    monkeypatch.setattr(modelrun, "TRAIN", tmp_path / "missing.py")
    with pytest.raises(SimError, match="missing"):
        modelrun.train(CASE, tmp_path)


def test_training_on_a_garbled_file_fails_before_any_build(tmp_path):
    path = modelrun.write(tmp_path / "params.json", {"corner": "tt"})
    with pytest.raises(SimError, match="exited 2"):
        modelrun.train(path, tmp_path)
    assert "bad parameters" in (tmp_path / "train.log").read_text()
    assert not (tmp_path / "logic_train").exists()


def test_replay_figures_read_both_files(tmp_path):
    bits = patterns.prbs7(400)
    record = {"bits": bits.tolist(), "ui_s": 800e-12, "free_running_hz": 625e6,
              "rail_mv": [0.0] * 400, "ring_phase0_ui": -0.25, "wide_until_ui": 0.0,
              "compared_bits": np.arange(100, 400).reshape(30, 10).tolist(), "flagged": [0] * 30}
    record_path = modelrun.write(tmp_path / "record.json", record)
    figures = modelrun.replay_figures(CASE, record_path)
    assert figures == replay.replay(Params.from_json(CASE), record)
    assert figures["centre_phase_ui"] == pytest.approx(0.44, abs=0.005)
    del record["rail_mv"]
    modelrun.write(record_path, record)
    with pytest.raises(replay.ReplayError):
        modelrun.replay_figures(CASE, record_path)


def test_lane_bench_calls_only_what_modelrun_holds():
    source = (ROOT / "benches" / "lane_bench.py").read_text()
    missing = sorted({name for name in re.findall(r"modelrun\.(\w+)", source)
                      if not hasattr(modelrun, name)})
    assert missing == []


def test_agreement_is_relative_to_the_lane():
    assert modelrun.agreement_pct(180.0, 200.0) == pytest.approx(10.0)
    assert modelrun.agreement_pct(220.0, 200.0) == pytest.approx(10.0)
    assert modelrun.agreement_pct(-90.0, -100.0, signed=True) == pytest.approx(10.0)
    assert modelrun.agreement_pct(90.0, -100.0, signed=True) == pytest.approx(190.0)
    with pytest.raises(ValueError):
        modelrun.agreement_pct(-90.0, -100.0)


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
