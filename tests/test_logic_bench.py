# ============================================================================
# test_logic_bench.py    synthesis, bench runner and training entry
# ============================================================================
import json
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "logic"
sys.path.insert(0, str(BENCH))

import build  # noqa: E402
import run  # noqa: E402
import train  # noqa: E402


def figures(text):
    return {name: float(value)
            for name, value in re.findall(r"^(\w+) = ([-0-9.e+]+)$", text, re.MULTILINE)}


# ----------------------------------------------------------------------------
# Synthesis
# ----------------------------------------------------------------------------

def test_synthesis_has_no_latch_and_no_error(tmp_path):
    sources = " ".join(str(ROOT / "rtl" / name) for name in build.SOURCES)
    script = (f"read_slang {sources}; synth -top {build.TOP}; check -assert; "
              "select -assert-none t:$dlatch t:$adlatch t:$_DLATCH_*; stat")
    done = subprocess.run(["yosys", "-q", "-l", str(tmp_path / "yosys.log"), "-p", script],
                          capture_output=True, text=True)
    log = (tmp_path / "yosys.log").read_text()
    assert done.returncode == 0, done.stderr[-2000:]
    assert "$_DFF" in log
    assert not re.search(r"^ERROR", log, re.MULTILINE)


# ----------------------------------------------------------------------------
# Runner
# ----------------------------------------------------------------------------

def test_runner_short_cases(tmp_path):
    done = subprocess.run([sys.executable, str(BENCH / "run.py"), "--build-dir", str(tmp_path),
                           "--case", "outputs_known", "--case", "range_misses_high"],
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr[-2000:]
    values = figures(done.stdout)
    assert values["failures"] == 0 and values["cases"] == 2
    assert values["unknown_outputs"] == 0
    lines = done.stdout.strip().splitlines()
    assert lines[-4].startswith("failures = ") and lines[-1].startswith("unknown_outputs = ")


def test_results_parse_counts_failures(tmp_path):
    xml = tmp_path / "results.xml"
    xml.write_text('<testsuites><testsuite>'
                   '<testcase name="a"/><testcase name="b"><failure/></testcase>'
                   '<testcase name="c"><skipped/></testcase>'
                   '<testcase name="d"><error/></testcase></testsuite></testsuites>')
    cases = run.read_results(xml)
    assert cases == [("a", True), ("b", False), ("d", False)]
    failed, lines = run.summary(cases, {"unknown_outputs": 2, "miss_low_timeout": 1,
                                        "miss_high_timeout": 0}, full=True)
    assert failed == ["b", "d"]
    assert lines == ["failures = 2", "cases = 3", "dac_miss_timeout = 0", "unknown_outputs = 2"]


def test_results_garbled_or_incomplete_raise(tmp_path):
    xml = tmp_path / "results.xml"
    xml.write_text("<testsuites><testcase name=")
    with pytest.raises(run.RunError):
        run.read_results(xml)
    with pytest.raises(run.RunError):
        run.summary([("a", True)], {}, full=True)


# ----------------------------------------------------------------------------
# Planted faults
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["logic_timeouts", "logic_reset"])
def test_fault_patch_applies_and_says_so(name):
    patch = ROOT / "tests" / "faults" / f"{name}.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    done = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


# ----------------------------------------------------------------------------
# Training entry
# ----------------------------------------------------------------------------

def nominal_params():
    return {"ring_frequencies_hz": list(np.linspace(520e6, 710e6, 32)), "trim_step_pct": 0.25,
            "lock_narrow_pct": [4.0, 4.0], "lock_wide_pct": [8.0, 8.0], "seed": 3}


def test_train_nominal_with_probe(tmp_path):
    params = nominal_params()
    del params["ring_frequencies_hz"]
    path = tmp_path / "params.json"
    path.write_text(json.dumps(params))
    probe = (f"{sys.executable} -c \"print('frequency_hz =', 520e6 + {{code}} * 190e6 / 31)\"")
    trace = tmp_path / "trace.csv"
    done = subprocess.run([sys.executable, str(BENCH / "train.py"), "--params", str(path),
                           "--probe", probe, "--trace", str(trace),
                           "--build-dir", str(tmp_path / "build")],
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr[-2000:]
    values = figures(done.stdout)
    assert values["final_state"] == 3
    assert 11 < values["train_time_us"] < 15
    assert values["probes"] == 5
    assert values["code"] == 17
    header = trace.read_text().splitlines()[0]
    assert header == "time_us,state,code,trim,count,phase_ui"


@pytest.mark.parametrize("change", [
    {"ring_frequencies_hz": [600e6] * 31},
    {"lock_wide_pct": [8.0]},
    {"lock_narrow_pct": None},
    {"pattern": "prbs15"},
    {"mode_shift_pct": [1.0]},
    {"flag_threshold_ui": 0.7},
])
def test_train_rejects_bad_params(tmp_path, change):
    params = nominal_params()
    params.update(change)
    params = {key: value for key, value in params.items() if value is not None}
    path = tmp_path / "params.json"
    path.write_text(json.dumps(params))
    with pytest.raises(train.ParamsError):
        train.load_params(path, probing=False)


def test_train_needs_table_without_probe(tmp_path):
    params = nominal_params()
    del params["ring_frequencies_hz"]
    path = tmp_path / "params.json"
    path.write_text(json.dumps(params))
    with pytest.raises(train.ParamsError):
        train.load_params(path, probing=False)
    assert train.load_params(path, probing=True)["trim_step_pct"] == 0.25
