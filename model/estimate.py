# ============================================================================
# estimate.py    model figures of one corner
# ============================================================================
import math

import numpy as np
from scipy.special import ndtri

from . import ber, judge, lane
from . import phase as core
from .params import Params
from .patterns import PRBS7_PERIOD, clock_pattern, longest_run, prbs7, prbs31
from .signal import ctle_of, pulse

RATE           = 1.25e9
RING           = 625e6
PPM_OFFSET     = 200e-6
RESIDUAL       = 0.01        # free-running error left by calibration

BER_BITS          = 64 * PRBS7_PERIOD
SETTLE_BITS       = 8 * PRBS7_PERIOD
DRIFT_BITS        = 1_000_000
DRIFT_RAMP_PCT    = 1.0
DRIFT_LEAD_BITS   = 64          # judged PRBS31 bits ahead of the all-ones state
DRIFT_SETTLE_BITS = lane.DRIFT_WORDS * lane.WORD_BITS

BER_TARGET        = 1e-12
EYE_WINDOW_UI     = 0.05        # the clock_centre row's tolerance about the eye centre
EYE_POSITIONS     = 11

LANE_DETUNING     = 0.0102      # the lane's stress detuning, for the PRBS7 mean phase
DUTY_PULSE_UI     = 0.5         # the pulse-density bench's 400 ps pulses
DUTIES            = (0.0, 0.25, 0.5)


class EstimateError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------
def residual_condition(sign):
    """(data rate, ring) with 1 % residual ring error and 200 ppm, both one way."""
    return RATE * (1 + sign * PPM_OFFSET), RING * (1 - sign * RESIDUAL)


def wrapped(difference):
    """Magnitude of a phase difference modulo one UI."""
    return abs((difference + 0.5) % 1.0 - 0.5)


def smaller_side(low_pct, high_pct):
    """+1 when the high side of a range is the smaller one, else -1."""
    return 1 if abs(high_pct) <= abs(low_pct) else -1


# ----------------------------------------------------------------------------
# Trials as the transistor benches run them
# ----------------------------------------------------------------------------
# The lock benches drive the edge detector directly with clean edges, so the
# model's crossings are all at zero there. Rates are twice the inj_en-low
# ring times one plus the offset; times are in UI of the data.
def trial_phases(params, bits, offset, mode, phase0=0.0):
    """Ring phases of a fixed-detuning trial from its first data bit."""
    bits = np.asarray(bits, dtype=np.int8)
    count = len(bits)
    detuning = np.full(count, (1.0 + offset) / params.idle_factor(mode) - 1.0)
    phases, _, _, _ = core.advance(phase0, detuning, core.run_lengths(bits), np.zeros(count),
                                   bits, params.response(mode), math.floor(phase0 + 0.5))
    return phases


def data_edges(bits):
    bits = np.asarray(bits)
    return np.nonzero(bits[1:] != bits[:-1])[0] + 1.0


def clock_trial(params, offset, mode):
    """The 1010 lock bench's judgement of the model at one offset: locked or not."""
    rate = 2.0 * RING * (1.0 + offset)
    settle = (judge.SETTLE - judge.DATA_START) * rate
    stop = (judge.SETTLE + judge.OBSERVE - judge.DATA_START) * rate
    count = int(math.ceil(stop)) + 2
    bits = clock_pattern(count)
    phases = trial_phases(params, bits, offset, mode)
    ring = core.ring_edges(phases)
    ring = ring[(ring >= settle) & (ring <= stop)]
    data = data_edges(bits)
    data = data[(data >= settle) & (data <= stop)]
    return judge.slip_check(ring, data)[0]


def lock_range_1010(params, mode, log=None):
    """(low, high) 1010 lock range in %, searched as the transistor bench searches it."""
    wide = int(mode == "wide")
    sides = []
    for sign in (-1.0, 1.0):
        def test(offset, sign=sign):
            locked = clock_trial(params, sign * offset, mode)
            if log is not None:
                log(f"model 1010 {mode} {sign * offset * 100:+.2f} % {'locked' if locked else 'unlocked'}")
            return locked
        inside, _ = judge.search_edge(test, judge.LIMIT[wide], judge.BRACKET[wide])
        sides.append(100.0 * inside)
    return sides[0], sides[1]


def prbs7_trial(params, offset, start_phase, mode="narrow"):
    """pattern_check of the model's ring edges at a fixed detuning from a start phase."""
    bits = np.array(judge.prbs_bits(start_phase, judge.PRBS_SETTLE + judge.PRBS_OBSERVE),
                    dtype=np.int8)
    phases = trial_phases(params, bits, offset, mode)
    ring = core.ring_edges(phases)
    ring = ring[ring >= judge.PRBS_SETTLE]
    edges = data_edges(bits)
    edges = edges[edges >= judge.PRBS_SETTLE]
    return ring, edges


def lock_range_prbs7(params, mode="narrow"):
    """(low, high) PRBS7 lock range in %, searched and judged as the transistor bench does.

    Each offset holds only if it holds from every start phase of that bench.
    """
    def holds(offset):
        return judge.worst_phase(
            lambda start: judge.pattern_check(*prbs7_trial(params, offset, start, mode), 1.0))[0]

    sides = []
    for sign in (-1.0, 1.0):
        inside, _ = judge.search_edge(lambda offset, sign=sign: holds(sign * offset),
                                      judge.PRBS_LIMIT, judge.PRBS_BRACKET, steps=judge.PRBS_STEPS)
        sides.append(100.0 * inside)
    return sides[0], sides[1]


def prbs7_mean_phase(params, offset, start_phase=0, mode="narrow"):
    """(locked, mean position in UI of the ring's rising edges after the data crossings)."""
    ring, edges = prbs7_trial(params, offset, start_phase, mode)
    return judge.pattern_check(ring, edges, 1.0)[0], judge.eye_position(ring, edges, 1.0)


def duty_shifts(params, duties=DUTIES, mode="narrow"):
    """Ring frequency change (%) at each pulse duty, pulses of half a UI meeting the ring anywhere.

    Each pulse moves the ring's edges later by the mean of P over its phase,
    so a duty of D with pulses of half a UI slows the ring by 2 D times that
    mean per UI.
    """
    mean = params.response(mode).mean_pull()
    return [100.0 * (1.0 / (1.0 + duty / DUTY_PULSE_UI * mean) - 1.0) for duty in duties]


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
    """Narrow PRBS7 run at the residual condition of one sign, and its figures.

    The error rates are log10 per bit, at the assumed clock jitter and at
    the run's own rms phase wander taken as random jitter.
    """
    rate, ring = residual_condition(sign)
    result = lane.simulate(params, bits, rate, ring, "narrow", seed=seed)
    shape = pulse(params, rate)
    # wander about the mean phase, taken modulo a UI so that a slip adds no whole UI
    phase = result.phase_ui[SETTLE_BITS:]
    middle = np.angle(np.mean(np.exp(2j * np.pi * phase))) / (2 * np.pi)
    own = float(np.std((phase - middle + 0.5) % 1.0 - 0.5))
    rates = {}
    for name, jitter in (("", params.clock_jitter_ui), ("_own", own)):
        try:
            vote, centre = ber.vote_log10(shape, result, SETTLE_BITS, params.slicer_offset_mv,
                                          params.slicer_noise_mv, jitter)
        except ber.BerError:
            # A run that slips samples on the crossings, where the integral
            # runs past its grid; such a lane is taken as deciding at random.
            if not result.slips:
                raise
            vote = centre = math.log10(0.5)
        rates[f"vote{name}"], rates[f"centre{name}"] = vote, centre

    # A slip drops or repeats a bit, which the tails do not see because every
    # decision is checked against the bit under its own sample.
    if result.slips:
        floor = np.log10(result.slips / (len(bits) - SETTLE_BITS))
        rates = {key: max(value, floor) for key, value in rates.items()}
    return {**rates, "slips": result.slips, "jitter": 100.0 * own,
            "margin": float(np.min(np.abs(result.slicer_mv[SETTLE_BITS:, 1]))),
            "errors": result.errors}


def drift_pattern_prbs31():
    """(bits, first judged bit) of the PRBS31 drift run.

    The judged DRIFT_BITS open DRIFT_LEAD_BITS before the all-ones state, so
    they hold the 31-bit run of ones and the zero ahead of it, and the
    30-bit run of zeros 262112 bits after that state. The settle ahead of
    them is the same sequence, generated backwards.
    """
    settle = DRIFT_SETTLE_BITS
    return prbs31(settle + DRIFT_BITS, lead=settle + DRIFT_LEAD_BITS), settle


def slips_from(result, first, phase0=0.0):
    """Slips of a lane run at bit first or later.

    The lane counts slips over the whole run only, so its anchor is replayed
    here over the recorded phases, from the same start phase. The replay
    must give the lane's own total over the run.
    """
    phases = result.phase_ui
    if isinstance(first, bool) or not isinstance(first, (int, np.integer)) \
            or not 0 <= first < len(phases):
        raise EstimateError(f"first must be a bit of the run, not {first!r}")
    anchor = float(math.floor(phase0 + 0.5))
    before = after = 0
    for index, phase in enumerate(phases.tolist()):
        if abs(phase - anchor) > lane.SLIP_HYSTERESIS:
            shift = math.floor(phase - anchor + 0.5)
            anchor += shift
            if index < first:
                before += abs(shift)
            else:
                after += abs(shift)
    if before + after != result.slips:
        raise EstimateError(f"the replayed anchor slips {before + after} times where the lane "
                            f"counted {result.slips}")
    return after


def drift_prbs31(params, sign, seed=1):
    """Drift figures of the PRBS31 run in TRACK, the detuning ramping towards the side of sign."""
    rate, ring = residual_condition(sign)

    # The run settles for one drift-loop block before the judged bits, so the phase
    # has pulled in and the loop has summed a whole block when judging starts.
    # Slips and trim steps of the settle are not counted. The ramp keeps its slope
    # over the settle, so the judged bits still see exactly DRIFT_RAMP_PCT.
    pattern, first = drift_pattern_prbs31()
    ramp_pct = DRIFT_RAMP_PCT * len(pattern) / DRIFT_BITS
    result = lane.simulate(params, pattern, rate, ring, "narrow", seed=seed,
                           ramp_pct=-sign * ramp_pct, drift_loop=True)
    return {"drift_slips_prbs31": slips_from(result, first),
            "drift_trim_steps_prbs31": sum(1 for bit, _, _ in result.trims if bit >= first),
            "drift_longest_run_prbs31": longest_run(pattern[first:])}


def figures(params, seed=1):
    if not isinstance(params, Params):
        raise EstimateError("figures needs a Params")
    figures = {}
    ctle = ctle_of(params)
    figures["ctle_fit_error_db"] = ctle.error_db
    figures["sample_after_ring_ui"] = lane.latency(params)
    settled = lane.settled_phase(params)
    figures["ring_1010_phase_ui"] = settled
    figures["ring_1010_phase_error_ui"] = wrapped(settled - params.ring_latency_ui)
    figures["centre_1010_ui"] = (settled + lane.latency(params)) % 1.0
    figures["centre_1010_error_ui"] = wrapped(settled + lane.latency(params)
                                              - params.clock_latency_ui)

    # lock ranges of the table, searched as on transistors
    ranges = {}
    for mode in ("narrow", "wide"):
        low, high = lock_range_1010(params, mode)
        ranges[mode] = (low, high)
        figures[f"lock_{mode}_low_pct"] = low
        figures[f"lock_{mode}_high_pct"] = high
    low, high = lock_range_prbs7(params, "narrow")
    figures["lock_narrow_prbs7_low_pct"] = low
    figures["lock_narrow_prbs7_high_pct"] = high
    figures["lock_narrow_prbs7_pct"] = min(low, high)
    for sign, name in ((1, "fast"), (-1, "slow")):
        locked, position = prbs7_mean_phase(params, sign * LANE_DETUNING)
        figures[f"prbs7_phase_{name}_ui"] = position
        figures[f"prbs7_locked_{name}"] = int(locked)
    for duty, shift in zip(DUTIES, duty_shifts(params)):
        figures[f"ring_duty{round(duty * 100):02d}_shift_pct"] = shift
    shifts = duty_shifts(params)
    figures["ring_duty_shift_pct"] = max(shifts) - min(shifts)

    # BER at 1 % residual and 200 ppm, the worse sign
    bits = prbs7(BER_BITS)
    runs = [residual_run(params, bits, sign, seed) for sign in (1, -1)]
    for name in ("", "_own"):
        figures[f"ber{name}_log10"] = max(run[f"vote{name}"] for run in runs)
        figures[f"ber{name}_centre_log10"] = max(run[f"centre{name}"] for run in runs)
    figures["own_jitter_ui"] = max(run["jitter"] for run in runs) / 100.0
    figures["assumed_noise_mv"] = params.slicer_noise_mv
    figures["assumed_jitter_ui"] = params.clock_jitter_ui
    figures["assumed_supply_noise_mv"] = params.supply_noise_mv
    figures["slicer_offset_mv"] = params.slicer_offset_mv
    figures["ber_margin_mv"] = min(run["margin"] for run in runs)
    figures["ber_run_errors"] = sum(run["errors"] for run in runs)
    figures["ber_run_slips"] = sum(run["slips"] for run in runs)
    figures["jitter_narrow_residual_pct_ui"] = max(run["jitter"] for run in runs)

    # jitter at the calibrated frequency
    for mode in ("narrow", "wide"):
        result = lane.simulate(params, bits, RATE * (1 + PPM_OFFSET), RING, mode, seed=seed)
        figures[f"jitter_{mode}_pct_ui"] = jitter_pct_ui(result)

    # drift in TRACK, towards the smaller side of the PRBS7 range
    sign = smaller_side(figures["lock_narrow_prbs7_low_pct"], figures["lock_narrow_prbs7_high_pct"])
    rate, ring = residual_condition(sign)
    result = lane.simulate(params, prbs7(DRIFT_BITS), rate, ring, "narrow", seed=seed,
                           ramp_pct=-sign * DRIFT_RAMP_PCT, drift_loop=True)
    figures["drift_slips_prbs7"] = result.slips
    figures["drift_trim_steps_prbs7"] = len(result.trims)
    figures.update(drift_prbs31(params, sign, seed))
    return figures
