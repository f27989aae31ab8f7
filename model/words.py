# ============================================================================
# words.py    word-clock model of the lane for the logic bench
# ============================================================================
import math
from dataclasses import dataclass, field

import numpy as np

DATA_RATE_HZ = 1.25e9
RING_CODES = 32
DIV_STATES = (0b000, 0b001, 0b011, 0b111, 0b110)
FLAG_THRESHOLD_UI = 0.15
JITTER_UI = 0.02
PRBS7_DENSITY = 64 / 127


class ModelError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Ring frequency against code and trim
# ----------------------------------------------------------------------------

class RingFrequency:
    """Free-running ring frequency f(code, trim) = f(code) x (1 + trim x step).

    f(code) comes from a table of 32 frequencies or from a callable, which is
    asked once for each code and whose different codes are counted.
    """

    def __init__(self, table=None, trim_step_pct=0.4, probe=None):
        if table is None and probe is None:
            raise ModelError("ring frequency needs a table or a probe")
        if table is not None:
            table = [float(value) for value in table]
            if len(table) != RING_CODES:
                raise ModelError(f"frequency table holds {len(table)} values, not {RING_CODES}")
            if not all(math.isfinite(value) and value > 0 for value in table):
                raise ModelError("frequency table holds a value that is not a positive number")
        if not 0 < trim_step_pct < 5:
            raise ModelError(f"trim step {trim_step_pct} % is out of range")
        self.table = table
        self.trim_step = trim_step_pct / 100
        self.probe = probe
        self.probed = {}

    def free_running(self, code):
        if not 0 <= code < RING_CODES:
            raise ModelError(f"code {code} is out of range")
        if self.probe is None:
            return self.table[code]
        if code not in self.probed:
            value = float(self.probe(code))
            if not (math.isfinite(value) and value > 0):
                raise ModelError(f"probe at code {code} gave {value}")
            self.probed[code] = value
        return self.probed[code]

    def __call__(self, code, trim):
        return self.free_running(code) * (1 + trim * self.trim_step)

    @property
    def probes(self):
        return len(self.probed)


def linear_table(low_hz=520e6, high_hz=710e6):
    return list(np.linspace(low_hz, high_hz, RING_CODES))


def geometric_table(centre_hz, centre_code, step_pct):
    """Table with a constant percentage step, code centre_code at centre_hz."""
    ratio = 1 + step_pct / 100
    return [centre_hz * ratio ** (code - centre_code) for code in range(RING_CODES)]


# ----------------------------------------------------------------------------
# Data source
# ----------------------------------------------------------------------------

def prbs_bits(order, count, seed=None):
    """PRBS7 (x^7 + x^6 + 1) or PRBS31 (x^31 + x^28 + 1), first bit first."""
    taps = {7: (7, 6), 31: (31, 28)}
    if order not in taps:
        raise ModelError(f"no PRBS of order {order}")
    first, second = taps[order]
    history = list(seed) if seed is not None else [1] * order
    if len(history) != order or not any(history):
        raise ModelError("PRBS seed must hold a nonzero bit for every stage")
    bits = np.empty(count, dtype=np.uint8)
    for n in range(count):
        bit = history[-first] ^ history[-second]
        bits[n] = bit
        history.append(bit)
        del history[0]
    return bits


@dataclass
class DataSource:
    """Bit stream at the lane input.

    pattern is prbs7, prbs31, clock (1010) or silence. The rate may ramp
    (ramp_ppm_per_us), the data may stop at stop_us (line held at its last
    bit), and errors_at lists bit numbers that are sent inverted. Times are
    taken from origin_s.
    """
    pattern: str = "prbs7"
    rate_hz: float = DATA_RATE_HZ
    ramp_ppm_per_us: float = 0.0
    stop_us: float = math.inf
    errors_at: tuple = ()
    origin_s: float = 0.0
    _cache: np.ndarray = field(default=None, repr=False)

    def __post_init__(self):
        if self.pattern not in ("prbs7", "prbs31", "clock", "silence"):
            raise ModelError(f"unknown pattern {self.pattern!r}")
        if not self.rate_hz > 0:
            raise ModelError("data rate must be positive")
        self._errors = set(int(n) for n in self.errors_at)
        self._cache = np.zeros(0, dtype=np.uint8)
        self._stopped_at = None

    def rate(self, time_s):
        elapsed_us = (time_s - self.origin_s) * 1e6
        return self.rate_hz * (1 + self.ramp_ppm_per_us * 1e-6 * elapsed_us)

    def _pattern_bit(self, n):
        if self.pattern == "silence":
            return 0
        if self.pattern == "clock":
            return n & 1
        if self.pattern == "prbs7":
            if self._cache.size == 0:
                self._cache = prbs_bits(7, 127)
            return int(self._cache[n % 127])
        while n >= self._cache.size:
            self._cache = np.concatenate([self._cache, self._extend_prbs31(65536)])
        return int(self._cache[n])

    def _extend_prbs31(self, count):
        # start from a fixed mixed state, not all ones, whose first bits are sparse
        if self._cache.size < 31:
            seed = [int(b) for b in np.random.default_rng(31).integers(0, 2, 31)]
            return prbs_bits(31, count, seed=seed)
        return prbs_bits(31, count, seed=[int(b) for b in self._cache[-31:]])

    def bit(self, n, time_s):
        """Bit number n, seen at time_s (the line holds still after a stop)."""
        if time_s - self.origin_s >= self.stop_us * 1e-6:
            if self._stopped_at is None:
                self._stopped_at = n
            n = self._stopped_at
        value = self._pattern_bit(max(n, 0))
        return value ^ (1 if n in self._errors else 0)

    def plant(self, first, count, spacing):
        """Send count bits inverted, spacing bits apart from bit number first."""
        self._errors.update(first + i * spacing for i in range(count))


# ----------------------------------------------------------------------------
# Injection lock
# ----------------------------------------------------------------------------

@dataclass
class LockRanges:
    """Lock ranges in % of the ring frequency, (low side, high side).

    The 1010 ranges give the pull of one transition a UI. narrow_prbs7, when
    given, sets the narrow pull on random data, otherwise the 1010 range is
    scaled by the PRBS7 transition density.
    """
    narrow: tuple = (4.0, 4.0)
    wide: tuple = (8.0, 8.0)
    narrow_prbs7: tuple = None

    def __post_init__(self):
        for name in ("narrow", "wide", "narrow_prbs7"):
            value = getattr(self, name)
            if value is None:
                continue
            if len(value) != 2 or not all(v > 0 for v in value):
                raise ModelError(f"lock range {name} must hold two positive values")

    def per_transition(self, wide, detuning):
        """Pull of one transition a UI, as a fraction of the ring frequency.

        detuning is (f_ring - f_inject) / f_ring. A ring running fast is held
        by the low side of the range (the data lies below it).
        """
        side = 0 if detuning > 0 else 1
        if wide:
            return self.wide[side] / 100
        if self.narrow_prbs7 is not None:
            return self.narrow_prbs7[side] / 100 / PRBS7_DENSITY
        return self.narrow[side] / 100


def adler_phase(detuning, lock_range):
    """Steady phase (rad of the ring) from sin(phi) = detuning / range.

    Returns None outside the range, where the ring slips.
    """
    ratio = detuning / lock_range
    if abs(ratio) > 1:
        return None
    return math.asin(ratio)


def phase_to_ui(phi):
    """Ring phase in rad to UI: one ring cycle is two UI."""
    return phi / math.pi


# ----------------------------------------------------------------------------
# Lane at the word clock
# ----------------------------------------------------------------------------

@dataclass
class Word:
    fall_s: float
    rise_s: float
    bits: tuple
    early: int
    late: int
    div: int
    sack: int
    phase_ui: float
    frequency_hz: float


class LaneModel:
    """Ring, sampler and deserialiser of the lane, advanced a word at a time.

    v counts the ring in UI (two a cycle) and psi is the ring's phase ahead
    of the data in UI, so the data position at a ring edge is u = v - psi
    (bit n occupies [n, n + 1)) and psi > 0 means an early clock. Over one
    cycle

        f_ring = f_free (1 - k sin(pi psi)),   k = range x transitions / 2
        v     += 2
        psi   += 2 - f_data / f_ring

    Locked, psi settles at sin(pi psi) = (f_free - f_data / 2) / (k f_free),
    Adler's steady phase. Outside the range psi runs through whole UI and
    the ring slips. Only transitions pull, so silence leaves the ring free.
    With injection on, f_free carries the idle shift of the mode against the
    inj_en-low frequency (mode_shift_pct, narrow then wide).

    The two centre samples of a cycle lie at u + 0.5 and u + 1.5 plus jitter.
    A sample ahead of its bit centre by more than the threshold, with the bit
    before it different, sets early, and one behind by more than the
    threshold, with the bit after it different, sets late.

    div counts ring edges modulo 5 in Johnson code, 000 entered on the edge
    at which wclk falls (wclk = div[1]). A strobe toggle is taken by the
    first ring edge after it and passed by the second (two flops). That edge
    latches the Johnson state it enters, and div and sack are presented on
    the next edge at which wclk falls.
    """

    def __init__(self, frequency, data, ranges, seed=1,
                 threshold_ui=FLAG_THRESHOLD_UI, jitter_ui=JITTER_UI, mode_shift_pct=(0.0, 0.0)):
        self.frequency = frequency
        self.mode_shift = (mode_shift_pct[0] / 100, mode_shift_pct[1] / 100)
        self.data = data
        self.ranges = ranges
        self.threshold = threshold_ui
        self.jitter = jitter_ui
        self.rng = np.random.default_rng(seed)
        self.running = False
        self.edges = []
        self.strobes = []
        self.sack = 0
        self.sync = 0
        self.div = 0
        self.psi = 0.0
        self.latched_cycle = None

    # ------------------------------------------------------------------------
    # Start and stop
    # ------------------------------------------------------------------------
    def start(self, time_s, psi=None):
        """Ring released at time_s, its first edge entering div 000."""
        self.running = True
        self.cycle = 0
        self.time = time_s
        self.edges = [(0, time_s)]
        self.psi = float(self.rng.uniform(-1, 1)) if psi is None else psi
        self.ring = 1000
        self.pending_bits = []
        self.pending_early = 0
        self.pending_late = 0
        self.strobes = []
        self.sync = 0
        self.sack = 0
        self.div = 0

    def stop(self):
        self.running = False
        self.strobes = []
        self.sync = 0
        self.sack = 0
        self.div = 0

    def strobe_toggled(self, time_s):
        self.strobes.append(time_s)

    @property
    def phase_ui(self):
        return (self.psi + 1) % 2 - 1

    # ------------------------------------------------------------------------
    # One ring cycle
    # ------------------------------------------------------------------------
    def _sample(self, position):
        sample = position + self.jitter * float(self.rng.standard_normal())
        n = math.floor(sample)
        lead = n + 0.5 - sample
        bit = self.data.bit(n, self.time)
        self.pending_bits.append(bit)
        if lead > self.threshold and self.data.bit(n - 1, self.time) != bit:
            self.pending_early = 1
        if lead < -self.threshold and self.data.bit(n + 1, self.time) != bit:
            self.pending_late = 1

    def _ring_cycle(self, free_hz, inject, wide):
        rate = self.data.rate(self.time)
        if inject:
            free_hz *= 1 + self.mode_shift[1 if wide else 0]
        position = self.ring - self.psi
        self._sample(position + 0.5)
        self._sample(position + 1.5)

        # pull of the data edges inside this cycle
        first = math.floor(position) + 1
        transitions = sum(self.data.bit(m - 1, self.time) != self.data.bit(m, self.time)
                          for m in (first, first + 1))
        detuning = (free_hz - rate / 2) / free_hz
        pull = self.ranges.per_transition(wide, detuning) * transitions / 2 if inject else 0.0
        f_ring = free_hz * (1 - pull * math.sin(math.pi * self.psi))

        # advance
        advance = rate / f_ring
        self.ring += 2
        self.psi += 2 - advance
        self.time += 1 / f_ring
        self.cycle += 1
        self.edges.append((self.cycle, self.time))
        return f_ring

    # ------------------------------------------------------------------------
    # Strobe synchroniser
    # ------------------------------------------------------------------------
    def _present_strobe(self, fall_cycle):
        if not self.strobes:
            return
        toggle = self.strobes[0]
        taken = next((cycle for cycle, time in self.edges if time > toggle), None)
        if taken is None or taken + 1 >= fall_cycle:
            return
        self.strobes.pop(0)
        self.latched_cycle = taken + 1
        self.sync ^= 1
        self.sack = self.sync
        self.div = DIV_STATES[(taken + 1) % 5]

    # ------------------------------------------------------------------------
    # One word
    # ------------------------------------------------------------------------
    def next_word(self, code, trim, inject, wide):
        """Present the word at this wclk fall and run five ring cycles.

        The word holds the bits of the five cycles before the fall. Returns
        the fall time, the following rise time and what is presented.
        """
        if not self.running:
            raise ModelError("ring is held in reset")
        fall = self.time
        self._present_strobe(self.cycle)
        bits = tuple(self.pending_bits) if len(self.pending_bits) == 10 else (0,) * 10
        early, late = self.pending_early, self.pending_late
        phase = self.phase_ui
        self.pending_bits, self.pending_early, self.pending_late = [], 0, 0

        free_hz = self.frequency(code, trim)
        rise = None
        for step in range(5):
            f_ring = self._ring_cycle(free_hz, inject, wide)
            if step == 1:
                rise = self.time
        self.edges = self.edges[-12:]
        return Word(fall, rise, bits, early, late, self.div, self.sack, phase, f_ring)


def count_from(words_start, div_start, words_end, div_end):
    """Ring cycles between two strobe edges, as the logic forms them."""
    index = {state: i for i, state in enumerate(DIV_STATES)}
    return 5 * (words_end - words_start) + index[div_end] - index[div_start]
