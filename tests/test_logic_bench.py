# ============================================================================
# test_logic_bench.py    synthesis, bench runner and training entry
# ============================================================================
import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "logic"
CORNERS = ROOT / "tests" / "cases" / "corners"
sys.path.insert(0, str(BENCH))
sys.path.insert(0, str(ROOT))

import build  # noqa: E402
import run  # noqa: E402
import train  # noqa: E402
from model.params import Params  # noqa: E402

# the four DAC range cases that dac_miss_timeout needs, all passed
MISSES = {
    "miss_low_timeout":       1,
    "miss_high_timeout":      1,
    "miss_near_low_timeout":  1,
    "miss_near_high_timeout": 1,
}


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
    failed, lines = run.summary(cases, dict(MISSES, unknown_outputs=2), full=True)
    assert failed == ["b", "d"]
    assert lines == ["failures = 2", "cases = 3", "dac_miss_timeout = 1", "unknown_outputs = 2"]


@pytest.mark.parametrize("name", sorted(MISSES))
@pytest.mark.parametrize("value", [None, 0])
def test_dac_miss_needs_every_timeout_case(name, value):
    figures = dict(MISSES, unknown_outputs=0)
    if value is None:
        del figures[name]
    else:
        figures[name] = value
    _, lines = run.summary([("a", True)], figures, full=True)
    assert "dac_miss_timeout = 0" in lines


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

FAULTS = sorted((ROOT / "tests" / "cases" / "faults").glob("*.patch"))


def test_every_planted_fault_is_listed():
    assert {patch.name for patch in FAULTS} >= {"logic_timeouts.patch", "logic_reset.patch"}


@pytest.mark.parametrize("patch", FAULTS, ids=[patch.stem for patch in FAULTS])
def test_fault_patch_applies_and_says_so(patch):
    assert patch.read_text().startswith("Deliberate test bug")
    done = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


# ----------------------------------------------------------------------------
# Training entry
# ----------------------------------------------------------------------------

def test_train_on_the_tt_corner(tmp_path):
    params = Params.from_json(CORNERS / "tt.json")
    trace = tmp_path / "trace.csv"
    done = subprocess.run([sys.executable, str(BENCH / "train.py"), "--params",
                           str(CORNERS / "tt.json"), "--ppm", "200", "--trace", str(trace),
                           "--build-dir", str(tmp_path / "build")],
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr[-2000:]
    values = figures(done.stdout)
    assert values["final_state"] == 3
    assert 0 < values["train_time_us"] < 15

    # CAL keeps a code within 1 % of 625 MHz
    code, trim = int(values["code"]), int(values["trim"])
    counted = params.ring_frequencies_hz[code] * (1 + trim * params.trim_step_pct / 100)
    assert abs(counted / 625e6 - 1) < 0.01

    # one row a word, from CAL on
    rows = trace.read_text().splitlines()
    assert rows[0] == "time_us,state,code,trim,count,phase_ui"
    states = [int(row.split(",")[1]) for row in rows[1:]]
    assert len(states) > 1000
    assert states[0] == 1 and 2 in states and states == sorted(states)


@pytest.fixture
def no_simulation(monkeypatch):
    """train.main with the build and run replaced by checks that they are never reached."""
    def refuse(*args, **options):
        raise AssertionError("a simulation was started")

    monkeypatch.setattr(train.build, "build", refuse)
    monkeypatch.setattr(train.build, "run", refuse)


def garbled(path, change):
    data = json.loads((CORNERS / "tt.json").read_text())
    change(data)
    path.write_text(json.dumps(data))


@pytest.mark.parametrize("write", [
    lambda path: None,
    lambda path: path.write_text("{\"corner\": "),
    lambda path: path.write_text("[1, 2, 3]"),
    lambda path: garbled(path, lambda data: data.pop("ring_frequencies_hz")),
    lambda path: garbled(path, lambda data: data["ring_frequencies_hz"].reverse()),
    lambda path: garbled(path, lambda data: data.update(trim_step_pct=-0.25)),
    lambda path: garbled(path, lambda data: data.update(lock_narrow_pct=[4.0, 4.0])),
], ids=["missing", "not_json", "list", "no_table", "falling_table", "negative_trim",
        "unknown_key"])
def test_train_refuses_a_bad_parameter_file(tmp_path, capsys, no_simulation, write):
    path = tmp_path / "params.json"
    write(path)
    build_dir = tmp_path / "build"
    assert train.main(["--params", str(path), "--build-dir", str(build_dir)]) == 2
    assert "bad parameters" in capsys.readouterr().err
    assert not build_dir.exists()


@pytest.mark.parametrize("ppm", ["10001", "-10001", "nan", "inf", "-inf"])
def test_train_refuses_a_rate_offset_out_of_range(tmp_path, capsys, no_simulation, ppm):
    build_dir = tmp_path / "build"
    assert train.main(["--params", str(CORNERS / "tt.json"), f"--ppm={ppm}",
                       "--build-dir", str(build_dir)]) == 2
    assert "out of range" in capsys.readouterr().err
    assert not build_dir.exists()


@pytest.mark.parametrize("arguments", [["--ppm", "100"], ["--params", "tt.json", "--ppm", "fast"]])
def test_train_refuses_a_bad_command_line(tmp_path, no_simulation, arguments):
    with pytest.raises(SystemExit) as stopped:
        train.main(arguments + ["--build-dir", str(tmp_path / "build")])
    assert stopped.value.code == 2


@pytest.fixture
def fake_training(monkeypatch):
    """The build and run replaced by a result file; returns what the run was given."""
    given = {"result": {"train_time_us": 11.25, "code": 16, "trim": 2, "final_state": 3}}

    def run_case(runner, build_dir, module, extra_env=None, **options):
        given.update(module=module, build_dir=build_dir, env=extra_env)
        Path(extra_env["LOGIC_TRAIN_RESULT"]).write_text(json.dumps(given["result"]))
        return Path(build_dir) / "results.xml"

    monkeypatch.setattr(train.build, "build", lambda build_dir: "runner")
    monkeypatch.setattr(train.build, "run", run_case)
    return given


def test_train_hands_the_file_and_offset_to_the_case(tmp_path, monkeypatch, capsys,
                                                     fake_training):
    path = tmp_path / "params.json"
    path.write_text((CORNERS / "ss.json").read_text())
    monkeypatch.chdir(tmp_path)
    assert train.main(["--params", "params.json", "--ppm", "-150", "--trace", "trace.csv",
                       "--build-dir", "build"]) == 0

    env = fake_training["env"]
    assert fake_training["module"] == "train_case"
    assert fake_training["build_dir"] == tmp_path / "build"
    assert env["LOGIC_TRAIN_PARAMS"] == str(path)
    assert float(env["LOGIC_TRAIN_PPM"]) == -150.0
    assert env["LOGIC_TRAIN_TRACE"] == str(tmp_path / "trace.csv")
    assert Path(env["LOGIC_TRAIN_RESULT"]).parent == tmp_path / "build"
    assert figures(capsys.readouterr().out) == {"train_time_us": 11.25, "code": 16, "trim": 2,
                                                "final_state": 3}


@pytest.mark.parametrize("ppm", ["10000", "-10000"])
def test_train_takes_the_offset_limits(tmp_path, fake_training, ppm):
    assert train.main(["--params", str(CORNERS / "tt.json"), f"--ppm={ppm}",
                       "--build-dir", str(tmp_path / "build")]) == 0
    assert float(fake_training["env"]["LOGIC_TRAIN_PPM"]) == float(ppm)


@pytest.mark.parametrize("result", [
    {"train_time_us": None, "code": 16, "trim": 1, "final_state": 2},
    {"train_time_us": 14.0, "code": 16, "trim": 1, "final_state": 4},
])
def test_train_without_lock_exits_1(tmp_path, capsys, fake_training, result):
    fake_training["result"] = result
    assert train.main(["--params", str(CORNERS / "tt.json"),
                       "--build-dir", str(tmp_path / "build")]) == 1
    assert fake_training["env"]["LOGIC_TRAIN_TRACE"] == ""
    printed = capsys.readouterr().out
    assert f"final_state = {result['final_state']}" in printed
