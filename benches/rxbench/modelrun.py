# ============================================================================
# modelrun.py    lane model and training logic runs for the benches
# ============================================================================
import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from .spice import SimError

ROOT = Path(__file__).resolve().parents[2]
TRAIN = ROOT / "benches" / "logic" / "train.py"
TARGET = 625e6

# The slicer offset is taken at its mismatch limit, which the mismatch row
# holds; a nominal deck has no offset to measure.
SLICER_OFFSET_MV = 20.0
SLICER_NOISE_MV = 2.0

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")


def parse_figures(text, source):
    """The 'name = number' lines of a run's output, every one of them a number."""
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    if not values:
        raise SimError(f"{source} printed no figure")
    return values


def params(corner, vdd, frequencies, trim_step_pct, pushing, narrow, wide, latency_ui,
           ctle_frequency, ctle_gain):
    """The model's parameters of one corner, every one from this bench's own runs."""
    return {
        "corner": corner,
        "vdd": float(vdd),
        "ring_frequencies_hz": [float(value) for value in frequencies],
        "trim_step_pct": float(trim_step_pct),
        "pushing_pct_per_100mv": float(pushing),
        "lock_narrow_pct": [float(narrow[0]), float(narrow[1])],
        "lock_wide_pct": [float(wide[0]), float(wide[1])],
        "clock_latency_ui": float(latency_ui),
        "ctle_frequency_hz": [float(value) for value in ctle_frequency],
        "ctle_gain_db": [float(value) for value in ctle_gain],
        "slicer_offset_mv": SLICER_OFFSET_MV,
        "slicer_noise_mv": SLICER_NOISE_MV,
    }


def write(path, data):
    path = Path(path)
    path.write_text(json.dumps(data, indent=1) + "\n")
    return path


def _children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def _run(command, source, workdir, timeout):
    environment = dict(os.environ)
    environment["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), environment.get("PYTHONPATH")]))
    before = _children_cpu()
    try:
        result = subprocess.run(command, cwd=workdir, capture_output=True, text=True,
                                timeout=timeout, env=environment)
    except subprocess.TimeoutExpired:
        raise SimError(f"{source} ran past {timeout} s") from None
    Path(workdir, f"{Path(source).stem}.log").write_text(result.stdout + result.stderr)
    with Path(workdir, "cpu_seconds.txt").open("a") as handle:
        handle.write(f"{Path(source).stem} {_children_cpu() - before:.1f}\n")
    if result.returncode != 0:
        tail = (result.stderr or result.stdout).strip().splitlines()[-3:]
        raise SimError(f"{source} exited {result.returncode}: {' / '.join(tail)}")
    return parse_figures(result.stdout, source)


def model_figures(params_path, workdir, bathtub=None, timeout=1800):
    command = [sys.executable, "-m", "model", "figures", "--params", str(params_path)]
    if bathtub:
        command += ["--bathtub", str(bathtub)]
    return _run(command, "model", workdir, timeout)


def train(params_path, workdir, probe=None, trace=None, timeout=3600):
    """Run the training logic on the model; returns code, trim and training time."""
    if not TRAIN.is_file():
        raise SimError(f"{TRAIN} is missing")
    command = [sys.executable, str(TRAIN), "--params", str(params_path),
               "--build-dir", str(Path(workdir) / "logic_train")]
    if probe:
        command += ["--probe", probe]
    if trace:
        command += ["--trace", str(trace)]
    figures = _run(command, "train", workdir, timeout)
    for key in ("train_time_us", "code", "trim"):
        if key not in figures:
            raise SimError(f"training printed no {key}")
    return figures


def probe_command(code_field="{code}"):
    """The command that the training runs at each code it visits: a short ring run."""
    return f"{sys.executable} {ROOT / 'benches' / 'lane_bench.py'} probe --code {code_field}"


def lane_training_params():
    """Training parameters of the lane bench, which measures no lock range.

    The code search reads only the ring frequencies, which the probes give. The
    lock ranges and the trim step take the specification's limits, which bear
    only on ACQ and TRACK of the word model.
    """
    return {"trim_step_pct": 0.4, "lock_narrow_pct": [4.0, 4.0], "lock_wide_pct": [8.0, 8.0],
            "pattern": "prbs7", "seed": 1}


def calibration_error_pct(frequencies, code, target=TARGET):
    if not 0 <= code < len(frequencies) or code != int(code):
        raise ValueError(f"code {code!r} is not one of the {len(frequencies)} measured codes")
    return (frequencies[int(code)] / target - 1) * 100


# ----------------------------------------------------------------------------
# Model bench: model figures and training on this corner's block figures
# ----------------------------------------------------------------------------
def trim_step_pct(trim_frequencies):
    """Mean ring step of one trim count, in %."""
    steps = [(later / earlier - 1) * 100 for earlier, later in zip(trim_frequencies, trim_frequencies[1:])]
    if not steps or any(step <= 0 for step in steps):
        raise SimError(f"the ring does not rise with trim: {trim_frequencies}")
    return sum(steps) / len(steps)


def training_params(model_params, prbs7_range=None, mode_shift=None):
    """The word model's parameters, from the model's own (magnitudes of each side)."""
    data = {
        "ring_frequencies_hz": model_params["ring_frequencies_hz"],
        "trim_step_pct": model_params["trim_step_pct"],
        "lock_narrow_pct": [abs(value) for value in model_params["lock_narrow_pct"]],
        "lock_wide_pct": [abs(value) for value in model_params["lock_wide_pct"]],
        "pattern": "prbs7",
        "seed": 1,
    }
    if prbs7_range is not None:
        data["lock_narrow_prbs7_pct"] = [abs(value) for value in prbs7_range]
    if mode_shift is not None:
        data["mode_shift_pct"] = [float(value) for value in mode_shift]
    return data


def corner_name():
    name = os.environ.get("SIGNOFF_CORNER", "")
    if not name:
        raise SimError("$SIGNOFF_CORNER is not set; run the bench through signoff")
    return name


# ----------------------------------------------------------------------------
# Lane bench: the model's margin on the lane's own bits
# ----------------------------------------------------------------------------
LANE_LOCK_BOUND = 0.04   # the narrow row's own limit, tried on each side


def lane_lock_bound(locked_at_offset, bound=LANE_LOCK_BOUND):
    """(low, high) narrow 1010 range in %, as a bound shown locked on each side.

    The model's margin run needs only the pull near a 1 % detuning, so one
    transient a side at the row's limit stands in for the bisection. A side that
    does not hold at the bound fails the bench, because the lock row misses too.
    """
    sides = []
    for sign in (-1.0, 1.0):
        if not locked_at_offset(sign * bound):
            raise SimError(f"narrow injection does not hold {sign * bound * 100:+.1f} % on 1010")
        sides.append(sign * bound * 100)
    return tuple(sides)


def lane_params(corner, vdd, ring_hz, pushing, narrow, latency_ui, ctle_frequency, ctle_gain):
    """Model parameters for the margin run of the lane bench.

    The compared bits all run in narrow injection, and the run starts in
    narrow (no wide bits), so the wide range takes the narrow bound. The ring
    table holds the lane's own free-running frequency at every code (rising by
    1 ppm a code only because the parameters must rise), since the margin run
    has no drift loop and never leaves the code. The trim step
    (0.25 %) is likewise never used there. Neither is a measured figure, and
    neither is printed.
    """
    return params(corner, vdd, [ring_hz * (1 + 1e-6 * code) for code in range(32)], 0.25,
                  pushing, narrow, narrow, latency_ui, ctle_frequency, ctle_gain)


def lane_margin(params_path, record_path, first_compared_s):
    """The model's sampling margin (mV) on the bits, rate and ring of a lane run."""
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    from model.margin import sampling_margin
    from model.params import Params

    record = json.loads(Path(record_path).read_text())
    bits = record["bits"]
    ui = float(record["ui_s"])
    skip = int(round((first_compared_s - record["first_bit_s"]) / ui))
    if not 0 <= skip < len(bits):
        raise SimError(f"first compared bit {skip} lies outside the {len(bits)} bits sent")
    params = Params.from_json(params_path)
    return sampling_margin(params, bits, 1.0 / ui, float(record["free_running_hz"]), "narrow",
                           skip=skip)


# ----------------------------------------------------------------------------
# Front-end bench: the model's eye through the channel and this corner's CTLE
# ----------------------------------------------------------------------------
def eye_figures(ctle_frequency, ctle_gain):
    """The model's vertical eye at the centre sample on PRBS7, and the eye that
    the assumed slicer offset and noise need at a BER of 1e-12 (mV)."""
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    from model.estimate import RATE, centre_eye_mv, needed_eye_mv
    from model.params import Params
    from model.signal import fit_ctle, pulse

    fit = fit_ctle(ctle_frequency, ctle_gain)
    return {
        "eye_centre_mv": centre_eye_mv(pulse(fit, RATE)),
        "eye_needed_mv": needed_eye_mv(SLICER_OFFSET_MV, SLICER_NOISE_MV,
                                       Params.supply_noise_mv),
        "ctle_fit_error_db": fit.error_db,
    }


def agreement_pct(model_mv, lane_mv):
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    from model.margin import agreement_pct as agreement
    return agreement(model_mv, lane_mv)
