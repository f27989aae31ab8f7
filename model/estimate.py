# ============================================================================
# estimate.py    model figures of one corner
# ============================================================================
import numpy as np
from scipy.special import ndtri

from benches.rxbench.lock import PRBS_OBSERVE, PRBS_PHASES, PRBS_SETTLE, pattern_check, prbs_bits, \
    worst_phase

from . import ber, lane
from .params import Params
from .patterns import PRBS7_PERIOD, prbs7, prbs31
from .signal import ctle_of, pulse

RATE           = 1.25e9
RING           = 625e6
PPM_OFFSET     = 200e-6
RESIDUAL       = 0.01        # free-running error left by calibration

BER_BITS       = 64 * PRBS7_PERIOD
SETTLE_BITS    = 8 * PRBS7_PERIOD
BISECT_STEPS   = 12
DRIFT_BITS     = 1_000_000
DRIFT_RAMP_PCT = 1.0
PRBS31_SEED    = 0x6A09E667  # a seed away from the long zero runs of the all-ones start

BER_TARGET     = 1e-12
EYE_WINDOW_UI  = 0.05        # the clock_centre row's tolerance about the eye centre
EYE_POSITIONS  = 11


class EstimateError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------
def residual_condition(sign):
    """(data rate, ring) with 1 % residual ring error and 200 ppm, both one way."""
    return RATE * (1 + sign * PPM_OFFSET), RING * (1 - sign * RESIDUAL)


def smaller_side(params, mode="narrow"):
    """+1 when the high side of the 1010 range is the smaller one, else -1."""
    low, high = params.lock_range(mode)
    return 1 if high <= -low else -1


# ----------------------------------------------------------------------------
# Lock range on PRBS7
# ----------------------------------------------------------------------------
def prbs7_pattern(params, phase):
    """(transitions, crossings) of the PRBS7 bits that a transistor trial sends from phase."""
    bits = np.array(prbs_bits(phase, PRBS_SETTLE + PRBS_OBSERVE), dtype=np.int8)
    transition = np.r_[False, bits[1:] != bits[:-1]]
    return transition, np.nan_to_num(lane.crossings(pulse(params, RATE), bits))


def prbs7_trial(pattern, offset, k_low, k_high):
    """The lock bench's pattern_check on the model's ring edges at a fixed detuning.

    Times are in UI. The ring's rising edges fall on every second UI, at the
    UI plus the model's phase, and the data edges at their crossings.
    """
    transition, crossing = pattern
    count = len(transition)
    phases, _, _, _ = lane.advance(0.0, np.full(count, float(offset)), transition, crossing,
                                   k_low, k_high, 0.0)
    ring = (np.arange(count) + phases)[PRBS_SETTLE::2]
    edges = np.nonzero(transition)[0]
    edges = edges[edges >= PRBS_SETTLE]
    return pattern_check(ring, edges + crossing[edges], 1.0)


def lock_range_prbs7(params, mode="narrow"):
    """(low, high) PRBS7 lock range in %, by bisection over fixed detunings.

    Each detuning holds only if it holds from every start phase of the
    transistor bench, judged as that bench judges it.
    """
    patterns = {phase: prbs7_pattern(params, phase) for phase in PRBS_PHASES}
    k_low, k_high = lane.pull_strengths(params, mode)

    def holds(offset):
        return worst_phase(lambda phase: prbs7_trial(patterns[phase], offset, k_low, k_high))[0]

    if not holds(0.0):
        raise EstimateError("the model does not hold zero detuning on PRBS7")
    sides = []
    for sign, strength in ((-1, k_low), (1, k_high)):
        inside, outside = 0.0, strength
        if holds(sign * outside):
            raise EstimateError("PRBS7 holds at the 1010 range edge, which a pull per "
                                "transition cannot do")
        for _ in range(BISECT_STEPS):
            middle = 0.5 * (inside + outside)
            if holds(sign * middle):
                inside = middle
            else:
                outside = middle
        sides.append(100.0 * inside)
    return -sides[0], sides[1]


# ----------------------------------------------------------------------------
# Vertical eye at the centre sample
# ----------------------------------------------------------------------------
def centre_eye_mv(shape, window=EYE_WINDOW_UI, positions=EYE_POSITIONS):
    """Smallest slicer input (mV) towards the bit sent, over one PRBS7 period
    and the sample positions within window UI of the eye centre.

    Negative when the eye is closed. The period is taken after three others,
    so that the channel's tail has filled in.
    """
    if not 0 <= window < 0.5 or isinstance(positions, bool) or not isinstance(positions, int) \
            or positions < 1:
        raise EstimateError(f"window {window!r} UI or positions {positions!r} out of range")
    bits = prbs7(5 * PRBS7_PERIOD)
    span = np.arange(3 * PRBS7_PERIOD, 4 * PRBS7_PERIOD)
    sign = 2.0 * bits[span] - 1.0
    record = shape.on(bits)
    return min(1e3 * float(np.min(sign * record.value(span, position)))
               for position in np.linspace(0.5 - window, 0.5 + window, positions))


def needed_eye_mv(offset_mv, slicer_noise_mv, supply_noise_mv, ber_target=BER_TARGET):
    """Slicer input that the offset and the Gaussian tail of both noises need at ber_target."""
    for name, value in (("offset_mv", offset_mv), ("slicer_noise_mv", slicer_noise_mv),
                        ("supply_noise_mv", supply_noise_mv)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value >= 0:
            raise EstimateError(f"{name} must be a number of zero or more, not {value!r}")
    if not 0 < ber_target < 0.5:
        raise EstimateError(f"ber_target {ber_target!r} must lie between 0 and 0.5")
    return offset_mv - float(ndtri(ber_target)) * float(np.hypot(slicer_noise_mv, supply_noise_mv))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def jitter_pct_ui(result, start=SETTLE_BITS):
    return 100.0 * float(np.std(result.phase_ui[start:]))


def residual_run(params, bits, sign, seed):
    """Narrow PRBS7 run at the residual condition of one sign, and its figures."""
    rate, ring = residual_condition(sign)
    result = lane.simulate(params, bits, rate, ring, "narrow", seed=seed)
    vote, centre = ber.vote_ber(pulse(params, rate), result, SETTLE_BITS,
                                params.slicer_offset_mv, params.slicer_noise_mv,
                                params.clock_jitter_ui)

    # A slip drops or repeats a bit, which the tails do not see because every
    # decision is checked against the bit under its own sample.
    floor = result.slips / (len(bits) - SETTLE_BITS)
    return {"vote": max(vote, floor), "centre": max(centre, floor), "slips": result.slips,
            "jitter": jitter_pct_ui(result),
            "margin": float(np.min(np.abs(result.slicer_mv[SETTLE_BITS:, 1]))),
            "errors": result.errors}


def figures(params, seed=1):
    if not isinstance(params, Params):
        raise EstimateError("figures needs a Params")
    figures = {}
    ctle = ctle_of(params)
    figures["ctle_fit_error_db"] = ctle.error_db

    # BER at 1 % residual and 200 ppm, the worse sign
    bits = prbs7(BER_BITS)
    runs = [residual_run(params, bits, sign, seed) for sign in (1, -1)]
    figures["ber_log10"] = ber.rate_log10(max(run["vote"] for run in runs))
    figures["ber_centre_log10"] = ber.rate_log10(max(run["centre"] for run in runs))
    figures["assumed_noise_mv"] = params.slicer_noise_mv
    figures["assumed_jitter_ui"] = params.clock_jitter_ui
    figures["assumed_supply_noise_mv"] = params.supply_noise_mv
    figures["slicer_offset_mv"] = params.slicer_offset_mv
    figures["ber_margin_mv"] = min(run["margin"] for run in runs)
    figures["ber_run_errors"] = sum(run["errors"] for run in runs)
    figures["ber_run_slips"] = sum(run["slips"] for run in runs)
    figures["jitter_narrow_residual_pct_ui"] = max(run["jitter"] for run in runs)

    # lock range on PRBS7
    low, high = lock_range_prbs7(params, "narrow")
    figures["lock_narrow_prbs7_low_pct"] = low
    figures["lock_narrow_prbs7_high_pct"] = high
    figures["lock_narrow_prbs7_pct"] = min(-low, high)

    # jitter at the calibrated frequency
    for mode in ("narrow", "wide"):
        result = lane.simulate(params, bits, RATE * (1 + PPM_OFFSET), RING, mode, seed=seed)
        figures[f"jitter_{mode}_pct_ui"] = jitter_pct_ui(result)

    # drift in TRACK, towards the smaller side of the range
    sign = smaller_side(params)
    rate, ring = residual_condition(sign)
    for name, pattern in (("prbs7", prbs7(DRIFT_BITS)), ("prbs31", prbs31(DRIFT_BITS, PRBS31_SEED))):
        result = lane.simulate(params, pattern, rate, ring, "narrow", seed=seed,
                               ramp_pct=-sign * DRIFT_RAMP_PCT, drift_loop=True)
        figures[f"drift_slips_{name}"] = result.slips
        figures[f"drift_trim_steps_{name}"] = len(result.trims)
    return figures
