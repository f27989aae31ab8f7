# ============================================================================
# params.py    lane model parameters from the block benches
# ============================================================================
import json
import math
import numbers
from dataclasses import dataclass
from pathlib import Path

CODES = 32
RUNS = (1, 2, 4, 7)
PHASES = 16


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


def _pair(key, value):
    first, second = _numbers(key, value, 2)
    return first, second


def _fraction(key, value):
    value = _number(key, value)
    if not 0 <= value < 1:
        raise ParamsError(f"{key} must lie in [0, 1), not {value!r}")
    return value


def _offsets(value):
    """((early, late) of the even bits, (early, late) of the odd bits), in UI."""
    if isinstance(value, (str, bytes)) or not hasattr(value, "__iter__") or len(value) != 2:
        raise ParamsError("sample_offsets_ui needs an (early, late) pair for even and odd bits")
    pairs = tuple(tuple(_numbers(f"sample_offsets_ui[{index}]", pair, 2))
                  for index, pair in enumerate(value))
    if any(not -0.5 < early < 0 < late < 0.5 for early, late in pairs):
        raise ParamsError(f"sample_offsets_ui must put early before and late after the centre "
                          f"within half a UI, not {value!r}")
    return pairs


def _table(key, rows):
    if isinstance(rows, (str, bytes)) or not hasattr(rows, "__iter__") or len(rows) != len(RUNS):
        raise ParamsError(f"{key} needs one row for each of the runs {list(RUNS)}")
    table = tuple(tuple(_numbers(f"{key}[{index}]", row, PHASES)) for index, row in enumerate(rows))
    if any(abs(item) >= 1 for row in table for item in row):
        raise ParamsError(f"{key} holds a pull of a UI or more")
    return table


def _response(key, value):
    """One mode's phase response: run lengths, a table for each edge polarity, delays."""
    names = ("runs", "rising_ui", "falling_ui", "delay_ui")
    if not isinstance(value, dict):
        raise ParamsError(f"{key} must be a mapping, not {value!r}")
    missing = [name for name in names if name not in value]
    if missing:
        raise ParamsError(f"{key} lacks {', '.join(missing)}")
    unknown = sorted(set(value) - set(names))
    if unknown:
        raise ParamsError(f"{key} has unknown entries: {', '.join(unknown)}")
    runs = _numbers(f"{key}.runs", value["runs"], len(RUNS))
    if tuple(int(run) for run in runs) != RUNS or any(run != int(run) for run in runs):
        raise ParamsError(f"{key}.runs must be {list(RUNS)}, not {value['runs']!r}")
    delays = tuple(_numbers(f"{key}.delay_ui", value["delay_ui"], len(RUNS)))
    if any(not 0 <= item < 2 for item in delays):
        raise ParamsError(f"{key}.delay_ui must lie in [0, 2) UI")
    return {"runs": RUNS, "rising_ui": _table(f"{key}.rising_ui", value["rising_ui"]),
            "falling_ui": _table(f"{key}.falling_ui", value["falling_ui"]), "delay_ui": delays}


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Params:
    ring_frequencies_hz: tuple        # free-running ring at each DAC code, trim 0, inj_en low
    trim_step_pct: float              # ring step of one trim count
    pushing_pct_per_100mv: float      # ring frequency against vdd, signed
    phase_narrow: dict                # phase response per pulse, narrow injection
    phase_wide: dict                  # phase response per pulse, wide injection
    idle_shift_pct: tuple             # idle ring with inj_en high against inj_en low (narrow, wide)
    clock_latency_ui: float           # centre clock after the data crossing, 1010 at zero detuning
    ring_latency_ui: float            # the ring's rising edge after the crossing in the same run
    ring_to_clock_ui: float           # centre clock after the ring's rising edge, ring running free
    latency_per_volt_ui: float        # change of that delay per volt of supply
    sample_offsets_ui: tuple          # early and late clock from the centre, even and odd bits
    ctle_frequency_hz: tuple          # CTLE AC sweep
    ctle_gain_db: tuple
    slicer_offset_mv: float           # assumed, the mismatch limit, for the BER estimate
    slicer_noise_mv: float            # assumed, input-referred rms
    slicer_offset_nominal_mv: float   # measured on the nominal slicer
    vdd: float
    corner: str
    ripple_mvpp: float = 60.0
    supply_noise_mv: float = 2.0      # assumed, white rail noise rms per UI
    clock_jitter_ui: float = 0.01     # assumed, random clock-path jitter rms

    REQUIRED = ("ring_frequencies_hz", "trim_step_pct", "pushing_pct_per_100mv", "phase_narrow",
                "phase_wide", "idle_shift_pct", "clock_latency_ui", "ring_latency_ui",
                "ring_to_clock_ui", "latency_per_volt_ui", "sample_offsets_ui",
                "ctle_frequency_hz", "ctle_gain_db", "slicer_offset_mv", "slicer_noise_mv",
                "slicer_offset_nominal_mv", "vdd", "corner")
    OPTIONAL = ("ripple_mvpp", "supply_noise_mv", "clock_jitter_ui")

    def __hash__(self):
        return hash((self.corner, self.vdd, self.ring_frequencies_hz, self.clock_latency_ui,
                     self.phase_narrow["rising_ui"], self.phase_wide["rising_ui"]))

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
        ring_latency = _number("ring_latency_ui", data["ring_latency_ui"])
        if not 0 <= ring_latency < 1:
            raise ParamsError(f"ring_latency_ui must lie in [0, 1), not {ring_latency!r}")
        shift = _pair("idle_shift_pct", data["idle_shift_pct"])
        if any(abs(value) >= 20 for value in shift):
            raise ParamsError(f"idle_shift_pct must lie within 20 %, not {data['idle_shift_pct']!r}")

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
            phase_narrow=_response("phase_narrow", data["phase_narrow"]),
            phase_wide=_response("phase_wide", data["phase_wide"]),
            idle_shift_pct=shift,
            clock_latency_ui=latency,
            ring_latency_ui=ring_latency,
            ring_to_clock_ui=_fraction("ring_to_clock_ui", data["ring_to_clock_ui"]),
            latency_per_volt_ui=_number("latency_per_volt_ui", data["latency_per_volt_ui"]),
            sample_offsets_ui=_offsets(data["sample_offsets_ui"]),
            ctle_frequency_hz=tuple(frequency),
            ctle_gain_db=tuple(gain),
            slicer_offset_mv=_number("slicer_offset_mv", data["slicer_offset_mv"]),
            slicer_noise_mv=_not_negative("slicer_noise_mv", data["slicer_noise_mv"]),
            slicer_offset_nominal_mv=_number("slicer_offset_nominal_mv",
                                             data["slicer_offset_nominal_mv"]),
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

    def response(self, mode):
        """The phase response of a mode (narrow or wide), built once."""
        if mode not in ("narrow", "wide"):
            raise ParamsError(f"mode must be 'narrow' or 'wide', not {mode!r}")
        cache = self.__dict__.setdefault("_responses", {})
        if mode not in cache:
            from .phase import Response
            data = self.phase_narrow if mode == "narrow" else self.phase_wide
            cache[mode] = Response(data["runs"], data["rising_ui"], data["falling_ui"],
                                   data["delay_ui"])
        return cache[mode]

    def idle_factor(self, mode):
        """Idle ring in a mode over the inj_en-low ring."""
        if mode not in ("narrow", "wide"):
            raise ParamsError(f"mode must be 'narrow' or 'wide', not {mode!r}")
        return 1.0 + self.idle_shift_pct[0 if mode == "narrow" else 1] / 100.0

    def nearest_code(self, target_hz):
        rings = self.ring_frequencies_hz
        return min(range(CODES), key=lambda code: abs(rings[code] - target_hz))
