# ============================================================================
# lane.py    bit-by-bit injection-locked lane
# ============================================================================
import math
from dataclasses import dataclass

import numpy as np

from . import phase as core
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
    phase_ui: np.ndarray         # ring's rising edge after the grid point, unwrapped, per UI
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
             ramp_pct=0.0, drift_loop=False, wide_bits=0, phase0=0.0, rail_mv=None,
             crossing=None, offset_mv=None):
    """Run the lane over bits sent at data_rate_hz to a ring free-running at ring_hz (inj_en low).

    ramp_pct moves the ring linearly by that much over the record. With
    drift_loop the trim follows the early and late words word by word as in
    TRACK, and steps the code when it wraps. The first wide_bits run in wide
    mode, with the loop held.
    rail_mv, one value per UI, replaces the neighbours' ripple on the rail.
    crossing, one value per UI, replaces the crossings of the channel (a
    bench that drives the edge detector directly has them all at zero).
    offset_mv replaces the slicer offset of the parameters.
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
    idle = np.full(count, params.idle_factor(mode))
    idle[:max(min(wide_bits, count), 0)] = params.idle_factor("wide")
    base = ring_hz * push * ramp * idle

    transition = np.r_[False, bits[1:] != bits[:-1]]
    runs = core.run_lengths(bits)
    if crossing is None:
        crossing = np.nan_to_num(crossings(shape, bits))
    else:
        crossing = np.asarray(crossing, dtype=float)
        if crossing.shape != (count,) or not np.all(np.isfinite(crossing)):
            raise LaneError("crossing must hold one finite value per bit")
    narrow = params.response(mode)
    wide = params.response("wide")
    delay = params.latency_per_volt_ui * rail / 1000.0
    offset = params.slicer_offset_mv if offset_mv is None else float(offset_mv)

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
        phase, anchor, count_slips = _run_phase(phases, detuning, runs, crossing, bits,
                                                start, stop, wide_bits, wide, narrow, *state)

        # samples
        span = np.arange(start, stop)
        centre = latency(params) + phases[start:stop] + delay[start:stop]
        outer = np.asarray(params.sample_offsets_ui)[span % 2]
        for column in range(3):
            position = centre + (outer[:, column // 2] if column != 1 else 0.0)
            offsets[start:stop, column] = position
            slicer[start:stop, column] = 1e3 * record.sample(span, position)
        index = span + np.floor(centre).astype(int)
        sampled[start:stop] = np.where((index >= 0) & (index < count), index, -1)
        decisions[start:stop] = _decide(params, slicer[start:stop], generator, noise, offset)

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
                phase, anchor, count_slips = _run_phase(phases, detuning, runs, crossing, bits,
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


def _run_phase(phases, detuning, runs, crossing, bits, start, stop, wide_bits, wide, narrow,
               phase, anchor):
    """Advance the phase over start to stop, wide then narrow; returns phase, anchor, slips."""
    slips = 0
    split = min(max(wide_bits - start, 0), stop - start)
    for first, last, response in ((start, start + split, wide), (start + split, stop, narrow)):
        if last > first:
            phases[first:last], phase, anchor, count = core.advance(
                phase, detuning[first:last], runs[first:last], crossing[first:last],
                bits[first:last], response, anchor, first=first, hysteresis=SLIP_HYSTERESIS)
            slips += count
    return phase, anchor, slips


# ----------------------------------------------------------------------------
# Latency
# ----------------------------------------------------------------------------
FIT_BITS  = 600          # 1010 bits of the latency fit
FIT_TAIL  = 200          # last bits averaged
FIT_START = 0.1234       # UI, a start off every round phase, so never on an unstable point
FIT_SPREAD = 0.01        # UI, largest phase spread over the averaged bits


def settled_phase(params, mode="narrow", bits=FIT_BITS, tail=FIT_TAIL):
    """Mean ring phase (UI, modulo one) on 1010 at zero detuning, driven with clean edges.

    Zero detuning is 1010 at twice the inj_en-low ring, as the centre
    clock bench sends it.
    """
    pattern = (np.arange(bits) % 2 == 0).astype(np.int8)
    runs = core.run_lengths(pattern)
    detuning = np.full(bits, 1.0 / params.idle_factor(mode) - 1.0)

    # The ring may pull in by more than the slip hysteresis from its start,
    # so no slip is counted here; the settled tail is checked instead.
    phases, _, _, _ = core.advance(FIT_START, detuning, runs, np.zeros(bits), pattern,
                                   params.response(mode), FIT_START, hysteresis=float(bits))
    # rising and falling edges pull unequally, so the phase repeats every
    # ring period; its mean over each period must hold still
    settled = phases[-tail:]
    periods = settled.reshape(-1, 2).mean(axis=1)
    if np.ptp(periods) > FIT_SPREAD:
        raise LaneError(f"the model does not settle on 1010 at zero detuning: its phase moves "
                        f"{np.ptp(periods):.3f} UI over the last {tail} bits")
    return float(np.angle(np.mean(np.exp(2j * np.pi * settled))) / (2 * np.pi)) % 1.0


def latency(params):
    """L, the centre sample after the ring's rising edge: the clock path's delay.

    It is the delay from the ring to ck0 with the ring running free. Under
    1010 injection the same path reads a little shorter (clock_latency_ui
    less ring_latency_ui), because the pulses bend the ring's edges; in the
    lane, with its sparser PRBS pulses, it reads as free running (design
    note 48). The model's centre on 1010, settled_phase plus L, is printed
    against the measured clock_latency_ui as a check.
    """
    return params.ring_to_clock_ui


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


def _decide(params, slicer_mv, generator, noise, offset_mv):
    level = slicer_mv - offset_mv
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
