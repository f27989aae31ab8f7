#!/usr/bin/env python3
# ============================================================================
# mutants.py    planted logic bugs run against the bench
# ============================================================================
import argparse
import contextlib
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
MUTANTS = ROOT / "tests" / "cases" / "mutants"
DEFAULT_OUT = ROOT / "build" / "mutants"
MAX_JOBS = 3
RUN_LIMIT_S = 1800

# The model imports the channel generator, so channel/ is copied with the rest.
COPIED = ["rtl", "benches/logic", "model", "channel", "tests/cases"]


class PatchError(RuntimeError):
    pass


@dataclass
class Result:
    name: str
    status: int | None
    failed: list = field(default_factory=list)
    failures: int | None = None
    note: str = ""


# ----------------------------------------------------------------------------
# Verdicts
# ----------------------------------------------------------------------------

def read_output(name, status, stdout, stderr=""):
    """A run's exit status and printout as a Result."""
    failed = re.findall(r"^FAIL  (\S+)$", stdout, re.MULTILINE)
    found = re.search(r"^failures = (\d+)$", stdout, re.MULTILINE)
    failures = int(found.group(1)) if found else None
    lines = stderr.strip().splitlines()
    last = lines[-1] if lines else ""
    note = ""
    if status is None:
        note = last or "did not run"
    elif status != 0:
        note = f"exit {status}" + (f": {last}" if last else "")
    elif failures is None:
        note = "no failures line"
    elif failures != len(failed):
        note = f"failures = {failures} but {len(failed)} cases marked FAIL"
    return Result(name, status, failed, failures, note)


def verdict(result):
    if result.note or result.status != 0 or result.failures is None:
        return "ERROR"
    return "caught" if result.failures > 0 else "MISSED"


def summary(results):
    """Printed lines and exit status for a listing of results."""
    lines = []
    for result in results:
        word = verdict(result)
        detail = result.note if word == "ERROR" else ", ".join(result.failed) or "-"
        lines.append(f"{result.name:<24}{word:<8}{detail}")
    caught = sum(verdict(result) == "caught" for result in results)
    lines.append(f"mutants_caught = {caught} of {len(results)}")
    return lines, int(caught != len(results))


# ----------------------------------------------------------------------------
# Copy, patch and run
# ----------------------------------------------------------------------------

def copy_tree(source, folder):
    if folder.exists():
        shutil.rmtree(folder)
    for part in COPIED:
        shutil.copytree(source / part, folder / part,
                        ignore=shutil.ignore_patterns("__pycache__"))


def apply_patch(patch, folder):
    # --forward keeps --batch from quietly reversing a patch that is already in.
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0", "-i", str(patch)],
                          cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        lines = (done.stdout + done.stderr).strip().splitlines()
        raise PatchError(f"{patch.name} does not apply: {lines[-1] if lines else done.returncode}")


def run_bench(folder, limit_s=RUN_LIMIT_S):
    """(exit status, stdout, stderr) of the copy's own run.py."""
    command = [sys.executable, str(folder / "benches" / "logic" / "run.py"),
               "--build-dir", str(folder / "build")]
    # Its own session, so a run past the limit is killed with the vvp under it.
    process = subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE,
                               stderr=subprocess.PIPE, text=True, start_new_session=True)
    try:
        stdout, stderr = process.communicate(timeout=limit_s)
        status = process.returncode
    except subprocess.TimeoutExpired:
        with contextlib.suppress(ProcessLookupError):
            os.killpg(process.pid, signal.SIGKILL)
        stdout, stderr = process.communicate()
        status, stderr = None, stderr + f"\nstopped after {limit_s} s"
    (folder / "bench.txt").write_text(stdout + stderr)
    return status, stdout, stderr


def run_mutant(patch, out):
    folder = out / patch.stem
    try:
        copy_tree(ROOT, folder)
        apply_patch(patch, folder)
    except (PatchError, OSError) as error:
        return Result(patch.stem, None, note=str(error))
    status, stdout, stderr = run_bench(folder)
    return read_output(patch.stem, status, stdout, stderr)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the logic bench on every planted mutant.")
    parser.add_argument("--out", type=Path, default=DEFAULT_OUT)
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, choices=range(1, MAX_JOBS + 1))
    args = parser.parse_args(argv)

    patches = sorted(MUTANTS.glob("*.patch"))
    if not patches:
        print(f"no mutant patches in {MUTANTS}", file=sys.stderr)
        return 1
    out = args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)

    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda patch: run_mutant(patch, out), patches))
    children = resource.getrusage(resource.RUSAGE_CHILDREN)

    lines, status = summary(results)
    for line in lines[:-1]:
        print(line)
    print(f"run_time_s = {time.monotonic() - started:.1f}")
    print(f"cpu_time_s = {children.ru_utime + children.ru_stime:.1f}")
    print(lines[-1])
    return status


if __name__ == "__main__":
    sys.exit(main())
