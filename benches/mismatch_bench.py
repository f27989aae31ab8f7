#!/usr/bin/env python3
# ============================================================================
# mismatch_bench.py    ring DAC step and slicer offset, one sample
# ============================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from rxbench import mismatch  # noqa: E402
from rxbench.spice import Sim, SimError, corner_vdd  # noqa: E402


def emit(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def main():
    try:
        sim = Sim.from_environment()
        vdd = corner_vdd()

        dac = mismatch.dac_step(sim, vdd)
        emit("ring_slope", dac["slope"])
        emit("dac_step_min_pct", dac["step_min"])
        emit("dac_step_max_pct", dac["step_max"])

        offsets = mismatch.slicer_offsets(sim)
        for unit, offset in enumerate(offsets):
            emit(f"slicer{unit}_offset_mv", offset * 1e3)
        emit("slicer_offset_mv", mismatch.largest_magnitude(offsets) * 1e3)
    except (SimError, ValueError) as error:
        print(f"bench mismatch failed: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
