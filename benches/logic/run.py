#!/usr/bin/env python3
# ============================================================================
# run.py    builds the logic and runs every bench case
# ============================================================================
import argparse
import json
import os
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import build  # noqa: E402

# Under signoff every run has its own folder, so parallel runs never share a build.
DEFAULT_DIR = Path(os.environ.get("SIGNOFF_DIR") or build.ROOT / "build") / "logic"


class RunError(RuntimeError):
    pass


def read_results(xml_path):
    """(name, passed) of every case that ran, skipped ones left out."""
    try:
        root = ElementTree.parse(xml_path).getroot()
    except ElementTree.ParseError as error:
        raise RunError(f"results file {xml_path} is garbled: {error}") from error
    cases = []
    for case in root.iter("testcase"):
        if case.find("skipped") is not None:
            continue
        failed = case.find("failure") is not None or case.find("error") is not None
        cases.append((case.get("name"), not failed))
    return cases


def summary(cases, figures, full):
    """The name = number lines, checked for a run that must have measured them."""
    failed = [name for name, passed in cases if not passed]
    lines = [f"failures = {len(failed)}", f"cases = {len(cases)}"]
    dac_miss = int(all(figures.get(name, 0) == 1 for name in (
        "miss_low_timeout", "miss_high_timeout", "miss_near_low_timeout", "miss_near_high_timeout")))
    lines.append(f"dac_miss_timeout = {dac_miss}")
    if "unknown_outputs" in figures:
        lines.append(f"unknown_outputs = {figures['unknown_outputs']}")
    elif full:
        raise RunError("the outputs case measured no unknown outputs")
    return failed, lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the logic bench cases on Icarus.")
    parser.add_argument("--case", action="append", help="run only this case (repeatable)")
    parser.add_argument("--build-dir", type=Path, default=DEFAULT_DIR)
    args = parser.parse_args(argv)

    # cocotb writes its results relative to the build folder, so the path is made absolute
    args.build_dir = args.build_dir.resolve()
    started = time.monotonic()
    args.build_dir.mkdir(parents=True, exist_ok=True)
    figures_path = args.build_dir / "figures.json"
    if figures_path.exists():
        figures_path.unlink()

    try:
        runner = build.build(args.build_dir)
        xml = build.run(runner, args.build_dir, "cases", testcase=args.case,
                        extra_env={"LOGIC_FIGURES": str(figures_path)})
        cases = read_results(xml)
        if not cases:
            raise RunError("no case ran")
        if args.case and len(cases) != len(args.case):
            raise RunError(f"{len(args.case)} cases asked for, {len(cases)} ran")
        figures = json.loads(figures_path.read_text()) if figures_path.exists() else {}
        failed, lines = summary(cases, figures, full=not args.case)
    except (build.BuildError, RunError, OSError) as error:
        print(f"logic bench could not run: {error}", file=sys.stderr)
        return 2
    except Exception as error:  # a crash of the runner itself
        print(f"logic bench crashed: {error!r}", file=sys.stderr)
        return 3

    for name, passed in cases:
        print(f"{'pass' if passed else 'FAIL'}  {name}")
    if failed:
        print("failed cases: " + ", ".join(failed))
    if "train_time_us" in figures:
        print(f"train_time_us = {figures['train_time_us']:.3f}")
    print(f"run_time_s = {time.monotonic() - started:.1f}")
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
