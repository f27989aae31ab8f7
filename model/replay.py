# ============================================================================
# replay.py    the model on a transistor lane's own record
# ============================================================================
import math

import numpy as np

from . import lane


class ReplayError(ValueError):
    pass


REQUIRED = ("bits", "ui_s", "free_running_hz", "rail_mv", "ring_phase0_ui", "wide_until_ui",
            "compared_bits", "flagged")


def _record(record):
    if not isinstance(record, dict):
        raise ReplayError("a lane record must be a mapping")
    missing = [key for key in REQUIRED if key not in record]
    if missing:
        raise ReplayError(f"the lane record lacks {', '.join(missing)}")
    bits = np.asarray(record["bits"], dtype=np.int8)
    rail = np.asarray(record["rail_mv"], dtype=float)
    if rail.shape != bits.shape or not np.all(np.isfinite(rail)):
        raise ReplayError("the lane record needs one finite rail value per bit")
    words = np.asarray(record["compared_bits"], dtype=int)
    if words.ndim != 2 or words.shape[0] == 0 or words.shape[1] != lane.WORD_BITS:
        raise ReplayError(f"compared_bits must be rows of {lane.WORD_BITS} bit numbers")
    if words.min() < 0 or words.max() >= bits.size:
        raise ReplayError("a compared bit lies outside the bits sent")
    flagged = np.asarray(record["flagged"], dtype=int)
    if flagged.shape != (words.shape[0],):
        raise ReplayError("flagged needs one entry per compared word")
    for key in ("ui_s", "free_running_hz", "ring_phase0_ui", "wide_until_ui"):
        value = record[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ReplayError(f"{key} must be a finite number, not {value!r}")
    return bits, rail, words, flagged.astype(bool)


def replay(params, record, seed=1):
    """The model's figures on the bits, rate, ring, rail, start and schedule of a lane run.

    The run starts where the lane's ring stands at its first bit, runs wide
    until the lane leaves wide injection, and is judged on the lane's own
    compared bits, word by word. It has no random noise, as the transistor
    run has none, and its slicers take the nominal slicer's offset.
    """
    bits, rail, words, _ = _record(record)
    rate = 1.0 / record["ui_s"]
    start = record["ring_phase0_ui"] + mean_crossing(lane.crossings(lane.pulse(params, rate), bits))
    result = lane.simulate(params, bits, rate, record["free_running_hz"], "narrow", seed=seed,
                           ripple=False, noise=False, rail_mv=rail,
                           wide_bits=max(int(round(record["wide_until_ui"])), 0), phase0=start,
                           offset_mv=params.slicer_offset_nominal_mv)
    return figures(result, bits, words)


def mean_crossing(crossing):
    """Mean crossing of the transitions after their grid points (UI): where the lane's grid runs."""
    crossing = np.asarray(crossing, dtype=float)
    values = crossing[np.isfinite(crossing)]
    if values.size == 0:
        raise ReplayError("the bits hold no transition")
    return float(np.mean(values))


def figures(result, bits, words):
    """Centre phase, signed outer margins, flagged words and centre margin on the compared bits."""
    sampled = result.sampled
    unit_of_bit = np.full(bits.size, -1)
    for unit in range(sampled.size - 1, -1, -1):
        if sampled[unit] >= 0:
            unit_of_bit[sampled[unit]] = unit
    units = unit_of_bit[words]
    if np.any(units < 0):
        raise ReplayError(f"the model sampled {int(np.sum(units < 0))} of the compared bits never")
    flat = units.ravel()
    centre = result.slicer_mv[flat, 1]
    if np.any(centre == 0):
        raise ReplayError("a centre sample of the model sits exactly at zero")
    sign = np.sign(centre)
    phase = result.offsets_ui[flat, 1] - mean_crossing(result.crossing_ui)
    flags = (result.early[units] | result.late[units]).any(axis=1)
    return {
        "centre_phase_ui": float(np.mod(np.angle(np.mean(np.exp(2j * np.pi * phase)))
                                        / (2 * np.pi), 1.0)),
        "early_margin_mv": float(np.min(sign * result.slicer_mv[flat, 0])),
        "late_margin_mv": float(np.min(sign * result.slicer_mv[flat, 2])),
        "sampling_margin_mv": float(np.min(np.abs(centre))),
        "flagged_words": int(flags.sum()),
        "slips": int(result.slips),
    }


def phase_difference(model_ui, lane_ui):
    """Signed difference of two positions modulo one UI, in (-0.5, 0.5]."""
    return float(-((lane_ui - model_ui + 0.5) % 1.0 - 0.5))
