# ============================================================================
# params.py    lane model parameters from the block benches
# ============================================================================
import json
import math
import numbers
from dataclasses import dataclass
from pathlib import Path

CODES = 32


class ParamsError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
def _number(key, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ParamsError(f"{key} must be a number, not {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ParamsError(f"{key} must be finite, not {value!r}")
    return value


def _positive(key, value):
    value = _number(key, value)
    if value <= 0:
        raise ParamsError(f"{key} must be positive, not {value!r}")
    return value


def _not_negative(key, value):
    value = _number(key, value)
    if value < 0:
        raise ParamsError(f"{key} must not be negative, not {value!r}")
    return value


def _numbers(key, value, length=None):
    if isinstance(value, (str, bytes)) or not hasattr(value, "__iter__"):
        raise ParamsError(f"{key} must be a list of numbers, not {value!r}")
    values = [_number(f"{key}[{index}]", item) for index, item in enumerate(value)]
    if length is not None and len(values) != length:
        raise ParamsError(f"{key} holds {len(values)} values, not {length}")
    return values


def _lock_range(key, value):
    low, high = _numbers(key, value, 2)
    if not low < 0 < high:
        raise ParamsError(f"{key} must be [low, high] with low < 0 < high (%), not {value!r}")
    return low, high


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Params:
    ring_frequencies_hz: tuple        # free-running ring at each DAC code, trim 0
    trim_step_pct: float              # ring step of one trim count
    pushing_pct_per_100mv: float      # ring frequency against vdd
    lock_narrow_pct: tuple            # 1010 lock range (low, high), narrow injection
    lock_wide_pct: tuple              # 1010 lock range (low, high), wide injection
    clock_latency_ui: float           # centre clock after the data crossing, zero detuning
    ctle_frequency_hz: tuple          # CTLE AC sweep
    ctle_gain_db: tuple
    slicer_offset_mv: float
    slicer_noise_mv: float            # assumed, input-referred rms
    vdd: float
    corner: str
    ripple_mvpp: float = 60.0
    supply_noise_mv: float = 2.0      # assumed, white rail noise rms per UI
    clock_jitter_ui: float = 0.01     # assumed, random clock-path jitter rms

    REQUIRED = ("ring_frequencies_hz", "trim_step_pct", "pushing_pct_per_100mv",
                "lock_narrow_pct", "lock_wide_pct", "clock_latency_ui", "ctle_frequency_hz",
                "ctle_gain_db", "slicer_offset_mv", "slicer_noise_mv", "vdd", "corner")
    OPTIONAL = ("ripple_mvpp", "supply_noise_mv", "clock_jitter_ui")

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict):
            raise ParamsError(f"parameters must be a mapping, not {type(data).__name__}")
        missing = [key for key in cls.REQUIRED if key not in data]
        if missing:
            raise ParamsError(f"missing parameters: {', '.join(missing)}")
        unknown = sorted(set(data) - set(cls.REQUIRED) - set(cls.OPTIONAL))
        if unknown:
            raise ParamsError(f"unknown parameters: {', '.join(unknown)}")

        rings = _numbers("ring_frequencies_hz", data["ring_frequencies_hz"], CODES)
        if any(value <= 0 for value in rings):
            raise ParamsError("ring_frequencies_hz must all be positive")
        if any(later <= earlier for earlier, later in zip(rings, rings[1:])):
            raise ParamsError("ring_frequencies_hz must rise with the code")

        frequency = _numbers("ctle_frequency_hz", data["ctle_frequency_hz"])
        gain = _numbers("ctle_gain_db", data["ctle_gain_db"])
        if len(frequency) != len(gain) or len(frequency) < 3:
            raise ParamsError("ctle_frequency_hz and ctle_gain_db need one length of 3 or more")
        if frequency[0] <= 0 or any(b <= a for a, b in zip(frequency, frequency[1:])):
            raise ParamsError("ctle_frequency_hz must be positive and rise strictly")

        latency = _number("clock_latency_ui", data["clock_latency_ui"])
        if not 0 <= latency < 1:
            raise ParamsError(f"clock_latency_ui must lie in [0, 1), not {latency!r}")

        corner = data["corner"]
        if not isinstance(corner, str) or not corner:
            raise ParamsError(f"corner must be a name, not {corner!r}")

        optional = {}
        for key in cls.OPTIONAL:
            if key in data:
                optional[key] = _not_negative(key, data[key])

        return cls(
            ring_frequencies_hz=tuple(rings),
            trim_step_pct=_positive("trim_step_pct", data["trim_step_pct"]),
            pushing_pct_per_100mv=_number("pushing_pct_per_100mv", data["pushing_pct_per_100mv"]),
            lock_narrow_pct=_lock_range("lock_narrow_pct", data["lock_narrow_pct"]),
            lock_wide_pct=_lock_range("lock_wide_pct", data["lock_wide_pct"]),
            clock_latency_ui=latency,
            ctle_frequency_hz=tuple(frequency),
            ctle_gain_db=tuple(gain),
            slicer_offset_mv=_number("slicer_offset_mv", data["slicer_offset_mv"]),
            slicer_noise_mv=_not_negative("slicer_noise_mv", data["slicer_noise_mv"]),
            vdd=_positive("vdd", data["vdd"]),
            corner=corner,
            **optional,
        )

    @classmethod
    def from_json(cls, path):
        path = Path(path)
        try:
            text = path.read_text()
        except OSError as error:
            raise ParamsError(f"cannot read {path}: {error}") from None
        try:
            data = json.loads(text)
        except json.JSONDecodeError as error:
            raise ParamsError(f"{path} is not JSON: {error}") from None
        return cls.from_dict(data)

    def lock_range(self, mode):
        """(low, high) 1010 lock range of a mode as fractions, low negative."""
        if mode == "narrow":
            low, high = self.lock_narrow_pct
        elif mode == "wide":
            low, high = self.lock_wide_pct
        else:
            raise ParamsError(f"mode must be 'narrow' or 'wide', not {mode!r}")
        return low / 100.0, high / 100.0

    def nearest_code(self, target_hz):
        rings = self.ring_frequencies_hz
        return min(range(CODES), key=lambda code: abs(rings[code] - target_hz))
