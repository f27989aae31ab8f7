# ============================================================================
# ber.py    Gaussian tails on the sampled margins
# ============================================================================
import math

import numpy as np
from scipy.special import log_ndtr, ndtr

TIMING_SPAN   = 8.0       # sigmas of timing jitter covered
TIMING_POINTS = 65
FLOOR_LOG10   = -300.0    # below this a double no longer holds the rate


class BerError(ValueError):
    pass


def tail_log10(margin, sigma):
    """log10 of the Gaussian tail beyond margin for an rms sigma."""
    if not sigma > 0:
        raise BerError(f"sigma must be positive, not {sigma!r}")
    return float(log_ndtr(-np.asarray(margin, dtype=float) / sigma) / math.log(10))


def rate_log10(rate):
    if not rate >= 0:
        raise BerError(f"a rate must not be negative, got {rate!r}")
    return FLOOR_LOG10 if rate <= 10 ** FLOOR_LOG10 else math.log10(rate)


def timing_grid(sigma_ui):
    """Timing offsets (UI) and their Gaussian weights, summing to one."""
    if sigma_ui < 0:
        raise BerError(f"timing sigma must not be negative, not {sigma_ui!r}")
    if sigma_ui == 0:
        return np.zeros(1), np.ones(1)
    offsets = np.linspace(-TIMING_SPAN, TIMING_SPAN, TIMING_POINTS)
    weights = np.exp(-0.5 * offsets ** 2)
    return offsets * sigma_ui, weights / weights.sum()


def wrong(level_mv, expected, offset_mv, sigma_mv):
    """Chance that a slicer with this offset and noise decides against expected (0/1)."""
    margin = (2 * np.asarray(expected) - 1) * (level_mv - offset_mv)
    if sigma_mv == 0:
        return (margin <= 0).astype(float)
    return ndtr(-margin / sigma_mv)


def vote_wrong(early, centre, late):
    """Chance that two of three independent decisions are wrong."""
    return early * centre + early * late + centre * late - 2 * early * centre * late


def vote_ber(shape, result, start, offset_mv, noise_mv, jitter_ui):
    """Mean error per bit from start on, (vote, centre slicer alone).

    The slicers' noise is independent and the clock jitter common to all three.
    """
    span = np.arange(start, len(result.bits))
    span = span[result.sampled[span] >= 0]
    if span.size == 0:
        raise BerError("no sampled bit after the start")
    expected = result.bits[result.sampled[span]]
    record = shape.on(result.bits)
    vote = centre = 0.0
    for shift, weight in zip(*timing_grid(jitter_ui)):
        chances = [wrong(1e3 * record.sample(span, result.offsets_ui[span, column] + shift),
                         expected, offset_mv, noise_mv)
                   for column in range(3)]
        vote += weight * float(np.mean(vote_wrong(*chances)))
        centre += weight * float(np.mean(chances[1]))
    return vote, centre


def bathtub(shape, result, start, positions, offset_mv, noise_mv, jitter_ui, step=1 / 256):
    """Centre-slicer error rate with its clock moved to each position (UI after the crossing).

    The recovered clock's own wander about its mean rides on every position.
    The timing jitter is common to every bit, so it is applied last as a
    Gaussian blur of the rate along the position axis.
    """
    positions = np.asarray(positions, dtype=float)
    span = np.arange(start, len(result.bits))
    if span.size == 0:
        raise BerError("no bit after the start")
    wander = result.phase_ui[span] - np.mean(result.phase_ui[span])
    expected = result.bits[span]
    record = shape.on(result.bits)

    reach = TIMING_SPAN * jitter_ui + step
    grid = np.arange(positions.min() - reach, positions.max() + reach + step, step)
    clean = np.array([np.mean(wrong(1e3 * record.sample(span, where + wander),
                                    expected, offset_mv, noise_mv)) for where in grid])
    if jitter_ui > 0:
        half = int(np.ceil(TIMING_SPAN * jitter_ui / step))
        kernel = np.exp(-0.5 * (np.arange(-half, half + 1) * step / jitter_ui) ** 2)
        clean = np.convolve(clean, kernel / kernel.sum(), mode="same")
    return np.interp(positions, grid, clean)
