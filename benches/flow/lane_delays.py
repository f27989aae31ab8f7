#!/usr/bin/env python3
# ============================================================================
# lane_delays.py    lane output delays after wclk falls
# ============================================================================
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from rxbench import digital, measure  # noqa: E402
from rxbench.spice import Sim  # noqa: E402

LANE_PINS = digital.WORD_PINS + digital.FLAG_PINS + digital.DIV_PINS + ["sack"]


class DelayError(ValueError):
    pass


def output_delays(table, pins=LANE_PINS, period=digital.PERIOD):
    """Earliest and latest change of the pins around each wclk fall, in s after the fall.

    A change counts for the fall from half a ring cycle before it up to the next wclk
    rise. Falls before the second rise are skipped, because reset ends there.
    """
    missing = [key for key in ["time", "v(wclk)", "v(vdig)"] + [f"v({pin})" for pin in pins]
               if key not in table]
    if missing:
        raise DelayError(f"the table lacks {', '.join(missing)}")
    t, keep = np.unique(table["time"], return_index=True)
    vdd = float(np.median(table["v(vdig)"][keep]))
    rises = measure.crossings(t, table["v(wclk)"][keep], vdd / 2, "rise")
    falls = measure.crossings(t, table["v(wclk)"][keep], vdd / 2, "fall")
    if rises.size < 2:
        raise DelayError("wclk rises fewer than twice")
    falls = falls[falls > rises[1]]
    changes = {pin: measure.crossings(t, table[f"v({pin})"][keep], vdd / 2, "both")
               for pin in pins}

    delays = []
    for fall in falls:
        later = rises[rises > fall]
        if later.size == 0:
            break
        for times in changes.values():
            inside = times[(times >= fall - period / 2) & (times <= later[0])]
            delays.extend(inside - fall)
    if not delays:
        raise DelayError("no lane output changed after a wclk fall")
    return min(delays), max(delays)


def main():
    sim = Sim.from_environment()
    result = digital.check_backend(sim)
    if not digital.backend_passes(result):
        print(f"back end failed: {result}", file=sys.stderr)
        return 1
    earliest, latest = output_delays(sim.table("digital.txt"))
    print(f"lane_delay_min_ps = {earliest * 1e12:.1f}")
    print(f"lane_delay_max_ps = {latest * 1e12:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
