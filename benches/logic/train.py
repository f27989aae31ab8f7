#!/usr/bin/env python3
# ============================================================================
# train.py    trains the logic on the word model of one corner
# ============================================================================
import argparse
import json
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import build  # noqa: E402

# Under signoff every run has its own folder, so parallel runs never share a build.
DEFAULT_DIR = Path(os.environ.get("SIGNOFF_DIR") or build.ROOT / "build") / "logic_train"
REQUIRED = ("trim_step_pct", "lock_narrow_pct", "lock_wide_pct")
PAIRS = ("lock_narrow_pct", "lock_wide_pct", "lock_narrow_prbs7_pct")


class ParamsError(ValueError):
    pass


def load_params(path, probing):
    """Corner parameters, checked before any simulation runs."""
    try:
        params = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ParamsError(f"cannot read {path}: {error}") from error
    if not isinstance(params, dict):
        raise ParamsError("parameters must be a JSON object")
    missing = [key for key in REQUIRED if key not in params]
    if not probing and "ring_frequencies_hz" not in params:
        missing.append("ring_frequencies_hz")
    if missing:
        raise ParamsError("missing keys: " + ", ".join(missing))
    table = params.get("ring_frequencies_hz")
    if table is not None and (len(table) != 32 or not all(
            isinstance(value, (int, float)) and math.isfinite(value) and value > 0
            for value in table)):
        raise ParamsError("ring_frequencies_hz must hold 32 positive numbers")
    for key in PAIRS:
        value = params.get(key)
        if value is None and key == "lock_narrow_prbs7_pct":
            continue
        if not (isinstance(value, list) and len(value) == 2 and all(
                isinstance(v, (int, float)) and v > 0 for v in value)):
            raise ParamsError(f"{key} must be [low, high] in %")
    shift = params.get("mode_shift_pct", [0.0, 0.0])
    if not (isinstance(shift, list) and len(shift) == 2 and all(
            isinstance(v, (int, float)) and abs(v) < 20 for v in shift)):
        raise ParamsError("mode_shift_pct must be [narrow, wide] in %")
    for key in ("flag_threshold_ui", "jitter_ui"):
        value = params.get(key, 0.1)
        if not (isinstance(value, (int, float)) and 0 <= value < 0.5):
            raise ParamsError(f"{key} must lie in [0, 0.5) UI")
    if params.get("pattern", "prbs7") not in ("prbs7", "prbs31", "clock", "silence"):
        raise ParamsError(f"unknown pattern {params['pattern']!r}")
    return params


def main(argv=None):
    parser = argparse.ArgumentParser(description="Train the logic on the word model.")
    parser.add_argument("--params", required=True, help="corner parameters (JSON)")
    parser.add_argument("--probe", help='command printing "frequency_hz = X" at {code}')
    parser.add_argument("--trace", help="CSV of every word")
    parser.add_argument("--build-dir", type=Path, default=DEFAULT_DIR)
    args = parser.parse_args(argv)

    if args.probe is not None and "{code}" not in args.probe:
        print("probe command has no {code}", file=sys.stderr)
        return 2
    try:
        params = load_params(args.params, args.probe is not None)
    except ParamsError as error:
        print(f"bad parameters: {error}", file=sys.stderr)
        return 2

    # cocotb writes its results relative to the build folder, so the path is made absolute
    args.build_dir = args.build_dir.resolve()
    args.build_dir.mkdir(parents=True, exist_ok=True)
    params_path = args.build_dir / "params.json"
    params_path.write_text(json.dumps(params))
    result_path = args.build_dir / "train_result.json"
    if result_path.exists():
        result_path.unlink()
    env = {"LOGIC_TRAIN_PARAMS": str(params_path), "LOGIC_TRAIN_RESULT": str(result_path),
           "LOGIC_TRAIN_PROBE": args.probe or "",
           "LOGIC_TRAIN_TRACE": str(Path(args.trace).resolve()) if args.trace else ""}
    try:
        runner = build.build(args.build_dir)
        build.run(runner, args.build_dir, "train_case", extra_env=env)
        result = json.loads(result_path.read_text())
    except (build.BuildError, OSError, json.JSONDecodeError) as error:
        print(f"training could not run: {error}", file=sys.stderr)
        return 2

    if args.probe is not None:
        print(f"probes = {result['probes']}")
    for failure in result.get("probe_failures", []):
        print(f"probe failed: {failure}", file=sys.stderr)
    if "final_state" not in result:
        return 1
    time_us = result["train_time_us"]
    print(f"train_time_us = {time_us:.3f}" if time_us is not None else "train_time_us = nan")
    print(f"code = {result['code']}")
    print(f"trim = {result['trim']}")
    print(f"final_state = {result['final_state']}")
    reached = result["final_state"] == 3 and time_us is not None
    return 0 if reached and not result.get("probe_failures") else 1


if __name__ == "__main__":
    sys.exit(main())
