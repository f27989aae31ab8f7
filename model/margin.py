# ============================================================================
# margin.py    sampling margin and its agreement with the lane
# ============================================================================
import math

import numpy as np

from .lane import simulate


class MarginError(ValueError):
    pass


def sampling_margin(params, bits, data_rate_hz, ring_hz, mode, seed=1, skip=40, **options):
    """Smallest |slicer input| (mV) at the centre-clock instants of the compared bits.

    The first skip bits are left out, as the lane bench leaves out the bits
    before lock. Further options go to lane.simulate.
    """
    if isinstance(skip, bool) or not isinstance(skip, int) or skip < 0:
        raise MarginError(f"skip must be a non-negative integer, not {skip!r}")
    result = simulate(params, bits, data_rate_hz, ring_hz, mode, seed=seed, **options)
    compared = np.arange(skip, len(result.bits))
    compared = compared[result.sampled[compared] >= 0]
    if compared.size == 0:
        raise MarginError(f"no bit left to compare after skipping {skip}")
    return float(np.min(np.abs(result.slicer_mv[compared, 1])))


def agreement_pct(model_mv, lane_mv):
    """Model margin against the lane's, in % of the lane's."""
    for name, value in (("model_mv", model_mv), ("lane_mv", lane_mv)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise MarginError(f"{name} must be a finite number, not {value!r}")
    if lane_mv <= 0:
        raise MarginError(f"the lane margin is {lane_mv!r} mV; a closed eye has no agreement")
    return 100.0 * abs(model_mv - lane_mv) / lane_mv


def signed_agreement_pct(model_mv, lane_mv):
    """Model against the lane on a signed margin, in % of the lane's magnitude."""
    for name, value in (("model_mv", model_mv), ("lane_mv", lane_mv)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise MarginError(f"{name} must be a finite number, not {value!r}")
    if lane_mv == 0:
        raise MarginError("the lane's margin is zero; no agreement can be taken on it")
    return 100.0 * abs(model_mv - lane_mv) / abs(lane_mv)
