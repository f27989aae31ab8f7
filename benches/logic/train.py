#!/usr/bin/env python3
# ============================================================================
# train.py    trains the logic on the bit model of one corner
# ============================================================================
import argparse
import json
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import build  # noqa: E402
from model.params import Params, ParamsError  # noqa: E402

# Under signoff every run has its own folder, so parallel runs never share a build.
DEFAULT_DIR = Path(os.environ.get("SIGNOFF_DIR") or build.ROOT / "build") / "logic_train"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Train the logic on the bit-by-bit lane model.")
    parser.add_argument("--params", required=True, help="the corner's parameter file (JSON)")
    parser.add_argument("--ppm", type=float, default=0.0, help="data rate offset from 1.25 Gb/s")
    parser.add_argument("--trace", help="CSV of every word")
    parser.add_argument("--build-dir", type=Path, default=DEFAULT_DIR)
    args = parser.parse_args(argv)

    try:
        Params.from_json(args.params)
    except ParamsError as error:
        print(f"bad parameters: {error}", file=sys.stderr)
        return 2
    if not math.isfinite(args.ppm) or abs(args.ppm) > 10000:
        print(f"data rate offset {args.ppm} ppm is out of range", file=sys.stderr)
        return 2

    # cocotb writes its results relative to the build folder, so the path is made absolute
    args.build_dir = args.build_dir.resolve()
    args.build_dir.mkdir(parents=True, exist_ok=True)
    result_path = args.build_dir / "train_result.json"
    if result_path.exists():
        result_path.unlink()
    env = {"LOGIC_TRAIN_PARAMS": str(Path(args.params).resolve()),
           "LOGIC_TRAIN_RESULT": str(result_path), "LOGIC_TRAIN_PPM": repr(args.ppm),
           "LOGIC_TRAIN_TRACE": str(Path(args.trace).resolve()) if args.trace else ""}
    try:
        runner = build.build(args.build_dir)
        build.run(runner, args.build_dir, "train_case", extra_env=env)
        result = json.loads(result_path.read_text())
    except (build.BuildError, OSError, json.JSONDecodeError) as error:
        print(f"training could not run: {error}", file=sys.stderr)
        return 2

    time_us = result["train_time_us"]
    print(f"train_time_us = {time_us:.3f}" if time_us is not None else "train_time_us = nan")
    print(f"code = {result['code']}")
    print(f"trim = {result['trim']}")
    print(f"final_state = {result['final_state']}")
    return 0 if result["final_state"] == 3 and time_us is not None else 1


if __name__ == "__main__":
    sys.exit(main())
