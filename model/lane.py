# ============================================================================
# lane.py    bit-by-bit injection-locked lane
# ============================================================================
import math
from dataclasses import dataclass

import numpy as np

from .params import CODES, Params
from .ripple import rail_ripple
from .signal import pulse

SAMPLE_OFFSETS  = (-0.25, 0.0, 0.25)   # UI, early, centre and late around the centre clock
WORD_BITS       = 10
DRIFT_WORDS     = 4096
DRIFT_THRESHOLD = 2
DRIFT_LATENCY   = 6                    # words from the flagged word to the new trim
CHUNK_WORDS     = 64
SLIP_HYSTERESIS = 0.75                 # UI from the lock point that counts as a slip


class LaneError(ValueError):
    pass


@dataclass
class Result:
    bits: np.ndarray             # sent bits
    phase_ui: np.ndarray         # ring edge after its zero-detuning position, unwrapped, per UI
    detuning: np.ndarray         # data rate over twice the ring frequency, minus one, per UI
    crossing_ui: np.ndarray      # data crossing after its grid point, NaN without a transition
    offsets_ui: np.ndarray       # early, centre and late sampling instants after the crossing
    slicer_mv: np.ndarray        # slicer input at those instants
    sampled: np.ndarray          # index of the bit under the centre sample, -1 off the record
    decisions: np.ndarray        # early, centre and late slicer decisions
    vote: np.ndarray
    early: np.ndarray            # early sample disagreed with the centre
    late: np.ndarray
    slips: int
    trims: list                  # (bit, code, trim) after each drift-loop step

    @property
    def errors(self):
        valid = self.sampled >= 0
        return int(np.sum(self.vote[valid] != self.bits[self.sampled[valid]]))

    def word_flags(self):
        words = len(self.bits) // WORD_BITS
        shape = (words, WORD_BITS)
        early = self.early[:words * WORD_BITS].reshape(shape).any(axis=1)
        late = self.late[:words * WORD_BITS].reshape(shape).any(axis=1)
        return early, late


# ----------------------------------------------------------------------------
# Phase
# ----------------------------------------------------------------------------
def pull_strengths(params, mode):
    """Adler pull per transition (UI) on each side, from the 1010 lock range.

    On 1010 every UI carries a transition, so the largest per-transition
    pull K sin(2 pi x) must equal the detuning at the range edge.
    """
    low, high = params.lock_range(mode)
    return -low, high


def advance(phase, detuning, transition, crossing, k_low, k_high, anchor):
    """Run the phase over the UIs given; returns phases, phase, anchor, slips.

    Each UI adds the detuning, and a UI with a transition adds Adler's pull
    towards the crossing. The sine takes the strength of the side it is on,
    so the range edges are those measured on 1010.
    """
    phases = np.empty(len(detuning))
    slips = 0
    two_pi = 2.0 * math.pi
    for n, (step, edge, position) in enumerate(zip(detuning.tolist(), transition.tolist(),
                                                   crossing.tolist())):
        if edge:
            x = phase - position
            x -= math.floor(x + 0.5)
            s = math.sin(two_pi * x)
            step -= (k_high if s > 0 else k_low) * s
        phase += step
        if abs(phase - anchor) > SLIP_HYSTERESIS:
            shift = math.floor(phase - anchor + 0.5)
            anchor += shift
            slips += abs(shift)
        phases[n] = phase
    return phases, phase, anchor, slips


def crossings(shape, bits):
    """Crossing of each transition after its grid point (UI), NaN elsewhere."""
    bits = np.asarray(bits)
    result = np.full(len(bits), np.nan)
    index = np.nonzero(bits[1:] != bits[:-1])[0] + 1
    if index.size == 0:
        return result

    # Newton from the grid point
    record = shape.on(bits)
    position = np.zeros(index.size)
    for _ in range(3):
        value = record.sample(index, position)
        slope = record.sample_derivative(index, position)
        with np.errstate(divide="ignore", invalid="ignore"):
            position = np.clip(np.nan_to_num(position - value / slope), -0.45, 0.45)
    result[index] = position
    return result


# ----------------------------------------------------------------------------
# Lane
# ----------------------------------------------------------------------------
def _check(params, bits, data_rate_hz, ring_hz, mode):
    if not isinstance(params, Params):
        raise LaneError("params must be a Params")
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size < 2 or not np.all((bits == 0) | (bits == 1)):
        raise LaneError("bits must be a 1-D list of two or more 0s and 1s")
    for name, value in (("data_rate_hz", data_rate_hz), ("ring_hz", ring_hz)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise LaneError(f"{name} must be a positive number, not {value!r}")
    if mode not in ("narrow", "wide"):
        raise LaneError(f"mode must be 'narrow' or 'wide', not {mode!r}")
    return bits.astype(np.int8)


def simulate(params, bits, data_rate_hz, ring_hz, mode, seed=1, ripple=True, noise=True,
             ramp_pct=0.0, drift_loop=False, wide_bits=0, phase0=0.0, rail_mv=None):
    """Run the lane over bits sent at data_rate_hz to a ring free-running at ring_hz.

    ramp_pct moves the ring linearly by that much over the record. With
    drift_loop the trim follows the early and late words word by word as in
    TRACK, and steps the code when it wraps. The first wide_bits run in wide
    mode, with the loop held.
    rail_mv, one value per UI, replaces the neighbours' ripple on the rail.
    """
    bits = _check(params, bits, data_rate_hz, ring_hz, mode)
    count = len(bits)
    generator = np.random.default_rng(seed)
    shape = pulse(params, data_rate_hz)
    record = shape.on(bits)

    # rail and ring frequency per UI
    if rail_mv is not None:
        rail = np.asarray(rail_mv, dtype=float)
        if rail.shape != (count,) or not np.all(np.isfinite(rail)):
            raise LaneError("rail_mv must hold one finite value per bit")
    elif ripple:
        rail = rail_ripple(count, 1.0 / data_rate_hz, params.ripple_mvpp, seed)
    else:
        rail = np.zeros(count)
    if noise:
        rail = rail + generator.normal(0.0, params.supply_noise_mv, count)
    push = 1.0 + params.pushing_pct_per_100mv / 100.0 * rail / 100.0
    ramp = 1.0 + ramp_pct / 100.0 * np.arange(count) / count
    base = ring_hz * push * ramp

    transition = np.r_[False, bits[1:] != bits[:-1]]
    crossing = np.nan_to_num(crossings(shape, bits))
    narrow = pull_strengths(params, mode)
    wide = pull_strengths(params, "wide")

    code = params.nearest_code(ring_hz)
    first_code, trim, trims = code, 0, []
    step = params.trim_step_pct / 100.0
    rings = params.ring_frequencies_hz

    chunk = CHUNK_WORDS * WORD_BITS if drift_loop else count
    loop = DriftLoop() if drift_loop else None
    pending = None
    phase = phase0 if phase0 is not None else generator.uniform(-0.5, 0.5)
    anchor = float(math.floor(phase + 0.5))
    phases = np.empty(count)
    detuning = np.empty(count)
    slips = 0
    offsets = np.empty((count, 3))
    slicer = np.empty((count, 3))
    sampled = np.empty(count, dtype=int)
    decisions = np.empty((count, 3), dtype=bool)
    start = 0
    while start < count:
        stop = min(start + chunk, count)
        if pending is not None:
            stop = min(stop, pending[0] * WORD_BITS)
        factor = rings[code] / rings[first_code] * (1 + trim * step)
        detuning[start:stop] = data_rate_hz / (2.0 * base[start:stop] * factor) - 1.0
        state = (phase, anchor)
        phase, anchor, count_slips = _run_phase(phases, detuning, transition, crossing,
                                                start, stop, wide_bits, wide, narrow, *state)

        # samples
        span = np.arange(start, stop)
        centre = params.clock_latency_ui + phases[start:stop]
        for column, offset in enumerate(SAMPLE_OFFSETS):
            offsets[start:stop, column] = centre + offset
            slicer[start:stop, column] = 1e3 * record.sample(span, centre + offset)
        index = span + np.floor(centre).astype(int)
        sampled[start:stop] = np.where((index >= 0) & (index < count), index, -1)
        decisions[start:stop] = _decide(params, slicer[start:stop], generator, noise)

        # drift loop, word by word as in the logic
        if loop is not None:
            cut = stop
            for word in range(start // WORD_BITS, stop // WORD_BITS):
                samples = decisions[word * WORD_BITS:(word + 1) * WORD_BITS]
                early = bool((samples[:, 0] != samples[:, 1]).any())
                late = bool((samples[:, 2] != samples[:, 1]).any())
                direction = loop.word(early, late) if word * WORD_BITS >= wide_bits else 0
                if direction:
                    pending = (word + 1 + DRIFT_LATENCY, direction)
                    cut = min(cut, pending[0] * WORD_BITS)
                if (word + 1) * WORD_BITS >= cut:
                    break

            # rerun the phase up to the step, the samples already taken stand
            if cut < stop:
                phase, anchor, count_slips = _run_phase(phases, detuning, transition, crossing,
                                                        start, cut, wide_bits, wide, narrow,
                                                        *state)
                stop = cut
            if pending is not None and stop == pending[0] * WORD_BITS:
                code, trim = _trim_step(code, trim, pending[1])
                trims.append((stop, code, trim))
                pending = None
        slips += count_slips
        start = stop

    vote = decisions.sum(axis=1) >= 2
    return Result(bits=bits, phase_ui=phases, detuning=detuning,
                  crossing_ui=np.where(transition, crossing, np.nan), offsets_ui=offsets,
                  slicer_mv=slicer, sampled=sampled, decisions=decisions,
                  vote=vote.astype(np.int8), early=decisions[:, 0] != decisions[:, 1],
                  late=decisions[:, 2] != decisions[:, 1], slips=int(slips), trims=trims)


def _run_phase(phases, detuning, transition, crossing, start, stop, wide_bits, wide, narrow,
               phase, anchor):
    """Advance the phase over start to stop, wide then narrow; returns phase, anchor, slips."""
    slips = 0
    split = min(max(wide_bits - start, 0), stop - start)
    for first, last, (k_low, k_high) in ((start, start + split, wide),
                                         (start + split, stop, narrow)):
        if last > first:
            phases[first:last], phase, anchor, count = advance(
                phase, detuning[first:last], transition[first:last], crossing[first:last],
                k_low, k_high, anchor)
            slips += count
    return phase, anchor, slips


class DriftLoop:
    """Early minus late over blocks of words, a step as soon as the sum reaches the limit.

    While a step is on its way to the sequencer (DRIFT_LATENCY words) the
    sum runs on but no new step is sent, as with the busy handshake.
    """

    def __init__(self, words=None, limit=None):
        self.words = DRIFT_WORDS if words is None else words
        self.limit = DRIFT_THRESHOLD if limit is None else limit
        if self.words < 1 or self.limit < 1:
            raise LaneError("drift block and limit must be positive")
        self.count = 0
        self.sum = 0
        self.busy = 0

    def word(self, early, late):
        """Take one word's flags; returns +1 (trim up), -1 (trim down) or 0."""
        following = self.sum + int(early) - int(late)
        busy = self.busy > 0
        self.busy = max(self.busy - 1, 0)
        if abs(following) >= self.limit and not busy:
            self.count, self.sum, self.busy = 0, 0, DRIFT_LATENCY
            return 1 if following < 0 else -1
        if self.count == self.words - 1:
            self.count, self.sum = 0, 0
        else:
            self.count += 1
            self.sum = following
        return 0


def _decide(params, slicer_mv, generator, noise):
    level = slicer_mv - params.slicer_offset_mv
    if noise and params.slicer_noise_mv > 0:
        level = level + generator.normal(0.0, params.slicer_noise_mv, slicer_mv.shape)
    return level > 0


def _trim_step(code, trim, direction):
    """One trim count up or down; trim wraps into the code at either end."""
    trim += direction
    if trim > 3:
        if code == CODES - 1:
            return code, 3
        return code + 1, 0
    if trim < 0:
        if code == 0:
            return code, 0
        return code - 1, 3
    return code, trim
