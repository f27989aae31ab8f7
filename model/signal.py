# ============================================================================
# signal.py    channel and CTLE pulse response at the slicer
# ============================================================================
import functools
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares
from scipy.signal import fftconvolve

from channel import gen_channel

SWING          = 0.4      # V, each polarity of the far end into a matched load
EDGE           = 100e-12  # s, far-end edge, 0 to 100 %
OVERSAMPLE     = 32       # time points per UI in the FFT
RECORD_UI      = 256      # FFT record, long enough for the channel tail
TABLE_STEPS    = 128      # interpolation steps per UI in the pulse tables
TABLE_FRACTION = 1e-2     # cursors below this share of the peak go to the tail
FIT_LIMIT_DB   = 0.2
FIT_REJECT_DB  = 1.0


class SignalError(ValueError):
    pass


# ----------------------------------------------------------------------------
# CTLE pole-zero fit
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class CtleFit:
    gain_db: float           # low-frequency gain
    zeros_hz: tuple          # real left-half-plane zeros
    poles_hz: tuple          # real left-half-plane poles
    error_db: float          # largest magnitude error over the sweep

    def response(self, frequency):
        s = 1j * np.asarray(frequency, dtype=float)
        h = np.full(s.shape, 10 ** (self.gain_db / 20), dtype=complex)
        for zero in self.zeros_hz:
            h *= 1 + s / zero
        for pole in self.poles_hz:
            h /= 1 + s / pole
        return h

    def gain(self, frequency):
        return 20 * np.log10(np.abs(self.response(frequency)))


def _terms(log_frequency, corners):
    ratio = 10 ** (2 * (log_frequency[:, None] - np.asarray(corners)[None, :]))
    return 10 * np.log10(1 + ratio), -20 * ratio / (1 + ratio)


def _solve(log_frequency, gain_db, start, zeros):
    """Least-squares gain, zeros and poles (log10 Hz) from a start vector."""
    low, high = log_frequency[0] - 1, log_frequency[-1] + 1
    count = len(start) - 1

    def residual(x):
        zero_terms, _ = _terms(log_frequency, x[1:1 + zeros])
        pole_terms, _ = _terms(log_frequency, x[1 + zeros:])
        return x[0] + zero_terms.sum(axis=1) - pole_terms.sum(axis=1) - gain_db

    def jacobian(x):
        _, zero_slopes = _terms(log_frequency, x[1:1 + zeros])
        _, pole_slopes = _terms(log_frequency, x[1 + zeros:])
        return np.column_stack([np.ones_like(log_frequency), zero_slopes, -pole_slopes])

    start = np.r_[start[0], np.clip(start[1:], low + 1e-6, high - 1e-6)]
    bounds = (np.r_[-np.inf, np.full(count, low)], np.r_[np.inf, np.full(count, high)])
    result = least_squares(residual, start, jac=jacobian, bounds=bounds)
    return float(np.max(np.abs(result.fun))), result.x, result.fun


def fit_ctle(frequency, gain_db, max_poles=4):
    """Real poles and zeros whose magnitude follows a measured CTLE sweep (dB).

    The fit starts from one zero and two poles, and while the largest error
    is above FIT_LIMIT_DB it adds a pole, or a zero and a pole, at the worst
    frequency of the last fit. A sweep that no order fits within
    FIT_REJECT_DB raises.
    """
    try:
        frequency = np.asarray(frequency, dtype=float)
        gain_db = np.asarray(gain_db, dtype=float)
    except (TypeError, ValueError):
        raise SignalError("CTLE frequency and gain must be numeric") from None
    if frequency.ndim != 1 or frequency.shape != gain_db.shape or frequency.size < 8:
        raise SignalError("CTLE frequency and gain must be 1-D, one length, 8 points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain_db))):
        raise SignalError("the CTLE sweep holds a NaN or infinity")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise SignalError("CTLE frequency must be positive and rise strictly")

    # one zero and two poles from a few spreads across the sweep
    log_frequency = np.log10(frequency)
    first, last = log_frequency[0], log_frequency[-1]
    best = None
    for fraction in (0.2, 0.35, 0.5):
        zero = first + fraction * (last - first)
        for spread in (0.5, 1.0, 1.5):
            start = np.r_[gain_db[0], zero, zero + spread, zero + 2 * spread]
            error, x, residual = _solve(log_frequency, gain_db, start, 1)
            if best is None or error < best[0]:
                best = (error, x, residual, 1)

    # grow the order at the worst frequency
    while best[0] > FIT_LIMIT_DB and len(best[1]) - 1 - best[3] < max_poles:
        error, x, residual, zeros = best
        worst = log_frequency[int(np.argmax(np.abs(residual)))]
        candidates = []
        for zero, pole in ((worst - 0.2, worst + 0.2), (worst + 0.2, worst - 0.2)):
            start = np.r_[x[0], x[1:1 + zeros], zero, x[1 + zeros:], pole]
            candidates.append((start, zeros + 1))
        candidates.append((np.r_[x, worst], zeros))
        grown = [(*_solve(log_frequency, gain_db, start, count), count)
                 for start, count in candidates]
        best = min(grown, key=lambda item: item[0])

    error, x, _, zeros = best
    if error > FIT_REJECT_DB:
        raise SignalError(f"no pole-zero fit within {FIT_REJECT_DB} dB (best {error:.2f} dB)")
    return CtleFit(float(x[0]), tuple(sorted(10 ** x[1:1 + zeros])),
                   tuple(sorted(10 ** x[1 + zeros:])), error)


# ----------------------------------------------------------------------------
# Channel
# ----------------------------------------------------------------------------
@functools.lru_cache(maxsize=1)
def _trace():
    trace, _ = gen_channel.calibrate_target()
    return trace


def channel_s21(frequency):
    """Differential S21 of the project's channel, pads to pads, in 100 ohm."""
    frequency = np.maximum(np.asarray(frequency, dtype=float), 1e3)
    return gen_channel.s21(gen_channel.target_abcd(frequency, _trace()))


# ----------------------------------------------------------------------------
# Pulse response and its tables
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Pulse:
    """Single-bit response at the slicer, cursors tabulated against position.

    table[j, i] is the response of a bit j - precursors UI before the sampled
    one, at position i / TABLE_STEPS UI after the sampled bit's own crossing.
    The long tail behind the table is kept as one mean value per cursor.
    """
    ui: float
    precursors: int
    table: np.ndarray
    slope: np.ndarray        # d table / d position, V per UI
    tail: np.ndarray         # mean of each later cursor, V

    @property
    def taps(self):
        return self.table.shape[0]

    def on(self, bits):
        return Record(self, bits)


class Record:
    """A pulse laid under one bit sequence, with the idle line around it."""

    def __init__(self, shape, bits):
        bits = np.asarray(bits)
        symbols = 2.0 * bits - 1.0
        self.shape = shape
        self.count = len(bits)
        self.margin = shape.taps + len(shape.tail) + 2
        self.symbols = np.concatenate([np.zeros(self.margin), symbols, np.zeros(self.margin)])
        first = shape.taps - shape.precursors
        tail = np.zeros(len(bits))
        if shape.tail.size:
            tail = fftconvolve(symbols, shape.tail)[:len(bits)]
        self.tail = np.concatenate([np.zeros(self.margin + first), tail,
                                    np.zeros(self.margin - first)])

    def _lookup(self, tables, index, position, with_tail):
        step = np.asarray(position, dtype=float) * TABLE_STEPS
        cell = np.clip(np.floor(step).astype(int), 0, TABLE_STEPS - 1)
        fraction = step - cell
        index = np.clip(np.asarray(index) + self.margin, 0, len(self.symbols) - 1)
        total = np.zeros(np.broadcast(index, step).shape)
        for tap in range(self.shape.taps):
            where = np.clip(index - tap + self.shape.precursors, 0, len(self.symbols) - 1)
            row = tables[tap]
            total += self.symbols[where] * (row[cell] + fraction * (row[cell + 1] - row[cell]))
        if with_tail:
            total += self.tail[index]
        return total

    def value(self, index, position):
        """Slicer input (V) at position (UI, 0 to 1) after the crossing that starts bit index."""
        return self._lookup(self.shape.table, index, position, True)

    def derivative(self, index, position):
        return self._lookup(self.shape.slope, index, position, False)

    def sample(self, index, offset):
        """Slicer input at offset UI after the crossing of bit index, any offset."""
        offset = np.asarray(offset, dtype=float)
        whole = np.floor(offset)
        return self.value(np.asarray(index) + whole.astype(int), offset - whole)

    def sample_derivative(self, index, offset):
        offset = np.asarray(offset, dtype=float)
        whole = np.floor(offset)
        return self.derivative(np.asarray(index) + whole.astype(int), offset - whole)


def source_spectrum(frequency, ui, edge=EDGE, swing=SWING):
    """One bit of the far end (V s), its crossings at 0 and ui."""
    return (swing * ui * np.sinc(frequency * ui) * np.sinc(frequency * edge)
            * np.exp(-1j * np.pi * frequency * ui))


def pulse_waveform(ctle, data_rate_hz):
    """(time, volts) of one bit through channel and CTLE, bit starting at t = 0."""
    ui = 1.0 / data_rate_hz
    step = ui / OVERSAMPLE
    count = OVERSAMPLE * RECORD_UI
    frequency = np.fft.rfftfreq(count, step)
    spectrum = source_spectrum(frequency, ui) * channel_s21(frequency) * ctle.response(frequency)
    return np.arange(count) * step, np.fft.irfft(spectrum, n=count) / step


def _crossing_1010(time, wave, ui):
    """Rising zero crossing of the 1010 pattern that starts with a one at t = 0."""
    step = time[1] - time[0]
    shift = int(round(ui / step))
    period = len(wave) // (2 * shift) * 2 * shift
    signs = np.where(np.arange(period // shift) % 2 == 0, 1.0, -1.0)
    pattern = np.zeros(len(wave))
    for index, sign in enumerate(signs):
        pattern += sign * np.roll(wave, index * shift)
    main = int(np.argmax(wave))
    window = slice(max(main - 2 * shift, 0), main + 1)
    segment = pattern[window]
    rises = np.nonzero((segment[:-1] < 0) & (segment[1:] >= 0))[0]
    if rises.size == 0:
        raise SignalError("the 1010 pattern never crosses zero before the main cursor")
    k = rises[-1]
    fraction = -segment[k] / (segment[k + 1] - segment[k])
    return time[window.start + k] + fraction * step


@functools.lru_cache(maxsize=16)
def _pulse(ctle, data_rate_hz):
    time, wave = pulse_waveform(ctle, data_rate_hz)
    ui = 1.0 / data_rate_hz
    crossing = _crossing_1010(time, wave, ui)

    # cells kept while any point of the cell is above the tail fraction
    peak = np.max(np.abs(wave))
    positions = np.arange(TABLE_STEPS + 1) / TABLE_STEPS
    derivative = np.gradient(wave, time) * ui
    cells = np.arange(-8, RECORD_UI - 16)
    rows = np.array([np.interp(crossing + (cell + positions) * ui, time, wave) for cell in cells])
    kept = np.nonzero(np.max(np.abs(rows), axis=1) >= TABLE_FRACTION * peak)[0]
    first, last = kept[0], kept[-1] + 1
    slopes = np.array([np.interp(crossing + (cell + positions) * ui, time, derivative)
                       for cell in cells[first:last]])
    tail = rows[last:].mean(axis=1)
    return Pulse(ui, int(-cells[first]), rows[first:last], slopes, tail)


def pulse(params_or_fit, data_rate_hz):
    """Tabulated pulse for a Params (its CTLE sweep is fitted) or a CtleFit."""
    ctle = params_or_fit if isinstance(params_or_fit, CtleFit) else ctle_of(params_or_fit)
    return _pulse(ctle, round(float(data_rate_hz), 3))


@functools.lru_cache(maxsize=16)
def _ctle_cached(frequency, gain):
    return fit_ctle(frequency, gain)


def ctle_of(params):
    return _ctle_cached(params.ctle_frequency_hz, params.ctle_gain_db)
