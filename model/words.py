# ============================================================================
# words.py    data source and word clock of the logic bench
# ============================================================================
import math
from dataclasses import dataclass, field

import numpy as np

DATA_RATE_HZ = 1.25e9
RING_CODES = 32
DIV_STATES = (0b000, 0b001, 0b011, 0b111, 0b110)


class ModelError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Test tables
# ----------------------------------------------------------------------------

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
# Word at the word clock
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


def count_from(words_start, div_start, words_end, div_end):
    """Ring cycles between two strobe edges, as the logic forms them."""
    index = {state: i for i, state in enumerate(DIV_STATES)}
    return 5 * (words_end - words_start) + index[div_end] - index[div_start]
