# ============================================================================
# test_mutants.py    verdicts and patching of the mutant runner
# ============================================================================
import filecmp
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "logic"))

import mutants  # noqa: E402

PATCHES = sorted(mutants.MUTANTS.glob("*.patch"))
CASE_NAMES = set(re.findall(r"^async def (\w+)\(dut\)",
                            (ROOT / "benches" / "logic" / "cases.py").read_text(), re.MULTILINE))


def bench_output(failed, total=29):
    lines = [f"FAIL  {name}" for name in failed] + ["pass  other"] * (total - len(failed))
    if failed:
        lines.append("failed cases: " + ", ".join(failed))
    lines += ["run_time_s = 150.0", f"failures = {len(failed)}", f"cases = {total}"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Verdicts
# ----------------------------------------------------------------------------

def test_run_with_failures_is_caught():
    result = mutants.read_output("a", 0, bench_output(["register_overrides", "track_100us"]))
    assert result.failed == ["register_overrides", "track_100us"] and result.failures == 2
    assert mutants.verdict(result) == "caught"


def test_run_with_no_failure_is_missed():
    result = mutants.read_output("a", 0, bench_output([]))
    assert result.failures == 0
    assert mutants.verdict(result) == "MISSED"


@pytest.mark.parametrize("status, stdout, stderr", [
    (2, "", "logic bench could not run: missing tool: iverilog"),
    (3, bench_output(["outputs_known"]), "logic bench crashed: KeyError('x')"),
    (None, "", "stopped after 1800 s"),
    (0, "pass  outputs_known\n", ""),
    (0, "FAIL  outputs_known\nfailures = 0\n", ""),
])
def test_crashed_or_garbled_run_is_an_error(status, stdout, stderr):
    result = mutants.read_output("a", status, stdout, stderr)
    assert mutants.verdict(result) == "ERROR"
    assert result.note


def test_summary_counts_only_caught():
    results = [mutants.read_output("a", 0, bench_output(["flag_counts_in_acq"])),
               mutants.read_output("b", 0, bench_output([])),
               mutants.read_output("c", 3, "", "logic bench crashed: boom")]
    lines, status = mutants.summary(results)
    assert lines[0].split() == ["a", "caught", "flag_counts_in_acq"]
    assert lines[1].split() == ["b", "MISSED", "-"]
    assert lines[2].split()[:3] == ["c", "ERROR", "exit"]
    assert lines[-1] == "mutants_caught = 1 of 3" and status == 1

    lines, status = mutants.summary(results[:1])
    assert lines[-1] == "mutants_caught = 1 of 1" and status == 0


# ----------------------------------------------------------------------------
# Patching
# ----------------------------------------------------------------------------

DIFF = "--- a/rtl/x.sv\n+++ b/rtl/x.sv\n@@ -1,3 +1,3 @@\n one\n-two\n+TWO\n three\n"


def test_patch_applies(tmp_path):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "x.sv").write_text("one\ntwo\nthree\n")
    patch = tmp_path / "good.patch"
    patch.write_text("Deliberate test bug: two in capitals.\n\n" + DIFF)
    mutants.apply_patch(patch, tmp_path)
    assert (tmp_path / "rtl" / "x.sv").read_text() == "one\nTWO\nthree\n"


@pytest.mark.parametrize("source, text", [
    ("one\nto\nthree\n", DIFF),
    ("one\nTWO\nthree\n", DIFF),
    ("one\ntwo\nthree\n", "Deliberate test bug, with no diff below.\n"),
    ("one\ntwo\nthree\n", DIFF.replace("rtl/x.sv", "rtl/y.sv")),
])
def test_patch_that_does_not_apply_fails(tmp_path, source, text):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "x.sv").write_text(source)
    patch = tmp_path / "bad.patch"
    patch.write_text(text)
    with pytest.raises(mutants.PatchError):
        mutants.apply_patch(patch, tmp_path)
    assert (tmp_path / "rtl" / "x.sv").read_text() == source


def test_patch_failure_is_an_error_of_the_mutant(tmp_path, monkeypatch):
    monkeypatch.setattr(mutants, "COPIED", ["rtl"])
    monkeypatch.setattr(mutants, "ROOT", tmp_path / "source")
    (tmp_path / "source" / "rtl").mkdir(parents=True)
    (tmp_path / "source" / "rtl" / "x.sv").write_text("one\nto\nthree\n")
    patch = tmp_path / "bad.patch"
    patch.write_text(DIFF)
    result = mutants.run_mutant(patch, tmp_path / "out")
    assert mutants.verdict(result) == "ERROR" and "does not apply" in result.note


# ----------------------------------------------------------------------------
# Planted mutants
# ----------------------------------------------------------------------------

def test_five_mutants_are_planted():
    assert [patch.stem for patch in PATCHES] == [
        "count_tolerance_32", "lock_rule_at_16", "mode_override_swapped",
        "trim_wrap_wrong_way", "window_255"]


@pytest.mark.parametrize("patch", PATCHES, ids=[patch.stem for patch in PATCHES])
def test_mutant_applies_to_a_copy_and_names_its_case(tmp_path, patch):
    text = patch.read_text()
    assert text.startswith("Deliberate test bug")
    header = text.split("\n--- ", 1)[0]
    assert set(re.findall(r"\w+", header)) & CASE_NAMES, "no bench case named"
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    mutants.apply_patch(patch, tmp_path)
    changed = filecmp.dircmp(ROOT / "rtl", tmp_path / "rtl").diff_files
    assert len(changed) == 1, changed
