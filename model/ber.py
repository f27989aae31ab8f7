# ============================================================================
# ber.py    Gaussian tails on the sampled margins
# ============================================================================
import math

import numpy as np
from scipy.special import log_ndtr, logsumexp, ndtr

TIMING_SPAN   = 8.0       # sigmas of timing jitter covered
TIMING_POINTS = 65
FLOOR_LOG10   = -300.0    # below this a double no longer holds the rate
GRID_STEP_UI  = 0.004     # timing step of the log-domain integral
GRID_REACH_UI = 0.75      # timing shift covered either side
EDGE_SHARE    = 1e-6      # largest share of the integral allowed on an edge point
LN10          = math.log(10)


class BerError(ValueError):
    pass


def tail_log10(margin, sigma):
    """log10 of the Gaussian tail beyond margin for an rms sigma."""
    if not sigma > 0:
        raise BerError(f"sigma must be positive, not {sigma!r}")
    return float(log_ndtr(-np.asarray(margin, dtype=float) / sigma) / math.log(10))


def gaussian_tail_log10(margin, sigma):
    """log10 of Q(margin / sigma) at any depth; a float for a scalar margin."""
    sigma = _number("sigma", sigma)
    if not sigma > 0:
        raise BerError(f"sigma must be positive, not {sigma!r}")
    margin = np.asarray(margin, dtype=float)
    if np.any(np.isnan(margin)):
        raise BerError("a margin is NaN")
    value = log_ndtr(-margin / sigma) / LN10
    return float(value) if value.ndim == 0 else value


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


def log_vote_wrong(early, centre, late):
    """Natural log of vote_wrong from the natural logs of the three chances."""
    early, centre, late = np.broadcast_arrays(*(np.asarray(x, dtype=float)
                                                for x in (early, centre, late)))
    with np.errstate(divide="ignore", invalid="ignore"):
        pairs = logsumexp(np.stack([early + centre, early + late, centre + late]), axis=0)

        # The triple product is at most a third of the pair sum, so log1p
        # stays clear of -1 and nothing cancels.
        ratio = np.exp(early + centre + late - pairs)
        return np.where(np.isneginf(pairs), -np.inf,
                        np.minimum(pairs + np.log1p(-2 * ratio), 0.0))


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


def vote_log10(shape, result, start, offset_mv, noise_mv, jitter_ui,
               step_ui=GRID_STEP_UI, reach_ui=GRID_REACH_UI):
    """log10 of the mean error per bit from start on, (vote, centre slicer alone).

    The slicers' noise is independent and the clock jitter common to all three.
    The jitter is integrated in log form over shifts of up to reach_ui, since
    the integrand peaks where a shift reaches the eye's edge, far out in sigmas.
    """
    offset_mv = _number("offset_mv", offset_mv)
    noise_mv  = _number("noise_mv", noise_mv, low=0.0)
    jitter_ui = _number("jitter_ui", jitter_ui, low=0.0)
    step_ui   = _number("step_ui", step_ui)
    reach_ui  = _number("reach_ui", reach_ui)
    if not 0 < step_ui <= reach_ui:
        raise BerError(f"the grid needs 0 < step_ui <= reach_ui, not {step_ui!r} and {reach_ui!r}")

    span = np.arange(start, len(result.bits))
    span = span[result.sampled[span] >= 0]
    if span.size == 0:
        raise BerError("no sampled bit after the start")
    expected = result.bits[result.sampled[span]]
    record = shape.on(result.bits)

    # timing grid
    if jitter_ui == 0:
        shifts, weights = np.zeros(1), np.zeros(1)
    else:
        count = int(math.floor(reach_ui / step_ui + 1e-9))
        shifts = step_ui * np.arange(-count, count + 1)

        # Normalise the weights on the grid instead of taking density times
        # step: the two agree for any jitter above the step, and below it the
        # density would weigh more than one.
        weights = -0.5 * (shifts / jitter_ui) ** 2
        weights -= logsumexp(weights)

    # mean log error per shift
    vote = np.empty(shifts.size)
    centre = np.empty(shifts.size)
    for k, shift in enumerate(shifts):
        chances = []
        for column in range(3):
            level = 1e3 * np.asarray(record.sample(span, result.offsets_ui[span, column] + shift),
                                     dtype=float)
            if not np.all(np.isfinite(level)):
                raise BerError(f"the slicer input is not finite at a shift of {shift:+.3f} UI")
            chances.append(_log_wrong(level, expected, offset_mv, noise_mv))
        vote[k] = _log_mean(log_vote_wrong(*chances))
        centre[k] = _log_mean(chances[1])

    return (_grid_log10(vote + weights, shifts, "vote"),
            _grid_log10(centre + weights, shifts, "centre"))


def _number(name, value, low=None):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise BerError(f"{name} must be a number, not {value!r}") from None
    if not math.isfinite(value):
        raise BerError(f"{name} must be finite, not {value!r}")
    if low is not None and value < low:
        raise BerError(f"{name} must not be below {low}, not {value!r}")
    return value


def _log_wrong(level_mv, expected, offset_mv, sigma_mv):
    """Natural log of wrong, at any depth."""
    margin = (2 * np.asarray(expected) - 1) * (level_mv - offset_mv)
    if sigma_mv == 0:
        return np.where(margin <= 0, 0.0, -np.inf)
    return log_ndtr(-margin / sigma_mv)


def _log_mean(values):
    with np.errstate(divide="ignore"):
        return float(logsumexp(values) - math.log(values.size))


def _grid_log10(terms, shifts, name):
    """log10 of the sum over the timing grid, refused where the reach cuts it short."""
    with np.errstate(divide="ignore"):
        total = float(logsumexp(terms))
    if terms.size == 1:
        return total / LN10
    if total == -math.inf:
        raise BerError(f"the {name} integrand is zero across the grid: the reach is too short")

    largest = int(np.argmax(terms))
    if largest in (0, terms.size - 1):
        raise BerError(f"the {name} integrand's largest term sits at the grid's edge, "
                       f"{shifts[largest]:+.3f} UI: the reach is too short")
    edge = max(terms[0], terms[-1]) - total
    if edge > math.log(EDGE_SHARE):
        raise BerError(f"the {name} integrand keeps {math.exp(edge):.1e} of its sum on the "
                       f"grid's edge: the reach is too short")
    return total / LN10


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
