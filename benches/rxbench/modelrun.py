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


def response_entry(result, runs):
    """One mode's phase response as the parameter file holds it."""
    return {
        "runs": list(runs),
        "rising_ui": [[float(value) for value in result["table"][(run, True)]] for run in runs],
        "falling_ui": [[float(value) for value in result["table"][(run, False)]] for run in runs],
        "delay_ui": [float(result["delay"][run]) for run in runs],
    }


def params(corner, vdd, block, runs):
    """The model's parameters of one corner, every one from that corner's block runs.

    block holds the runs' results: the DAC sweep, trim step, signed
    pushing, phase response of each mode, the idle ring against inj_en low,
    the centre latency and the clock path's delay per volt, the CTLE sweep
    and the nominal slicer's offset. The idle rings come from the phase
    response's own decks, before their first pulse, against the free ring
    of the clock deck (idle pulse generator, phase pairs agreeing).
    """
    free = block["spacing"]["frequency"]
    return {
        "corner": corner,
        "vdd": float(vdd),
        "ring_frequencies_hz": [float(value) for value in block["frequencies"]],
        "trim_step_pct": float(block["trim_step_pct"]),
        "pushing_pct_per_100mv": float(block["pushing"]),
        "phase_narrow": response_entry(block["phase"]["narrow"], runs),
        "phase_wide": response_entry(block["phase"]["wide"], runs),
        "idle_shift_pct": [100.0 * (block["phase"][mode]["idle_hz"] / free - 1)
                           for mode in ("narrow", "wide")],
        "clock_latency_ui": float(block["latency"]["latency_ui"]),
        "ring_latency_ui": float(block["latency"]["ring_latency_ui"]),
        "ring_to_clock_ui": float(block["spacing"]["path_delay"] * 2 * block["spacing"]["frequency"])
        % 1.0,
        "latency_per_volt_ui": float(block["latency_per_volt_ui"]),
        "sample_offsets_ui": [[float(value) for value in pair]
                              for pair in block["spacing"]["outer_offsets_ui"]],
        "ctle_frequency_hz": [float(value) for value in block["ctle"]["fhz"]],
        "ctle_gain_db": [float(value) for value in block["ctle"]["gain"]],
        "slicer_offset_mv": SLICER_OFFSET_MV,
        "slicer_noise_mv": SLICER_NOISE_MV,
        "slicer_offset_nominal_mv": float(block["slicer_offset_mv"]),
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
    environment.update(OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1")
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


def model_figures(params_path, workdir, bathtub=None, phase_plot=None, timeout=1800):
    command = [sys.executable, "-m", "model", "figures", "--params", str(params_path)]
    if bathtub:
        command += ["--bathtub", str(bathtub)]
    if phase_plot:
        command += ["--phase-plot", str(phase_plot)]
    return _run(command, "model", workdir, timeout)


def train(params_path, workdir, ppm=0.0, trace=None, timeout=3600):
    """Run the training logic on the bit model of the corner's parameter file.

    Returns code, trim and training time; the data runs ppm off 1.25 Gb/s.
    """
    if not TRAIN.is_file():
        raise SimError(f"{TRAIN} is missing")
    command = [sys.executable, str(TRAIN), "--params", str(params_path), "--ppm", repr(ppm),
               "--build-dir", str(Path(workdir) / "logic_train")]
    if trace:
        command += ["--trace", str(trace)]
    figures = _run(command, "train", workdir, timeout)
    for key in ("train_time_us", "code", "trim"):
        if key not in figures:
            raise SimError(f"training printed no {key}")
    return figures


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


def corner_name():
    name = os.environ.get("SIGNOFF_CORNER", "")
    if not name:
        raise SimError("$SIGNOFF_CORNER is not set; run the bench through signoff")
    return name


# ----------------------------------------------------------------------------
# Lane bench: the model on the lane's own record
# ----------------------------------------------------------------------------
def replay_figures(params_path, record_path):
    """The model's figures on a lane run's record, from the corner's parameter file."""
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    from model.params import Params
    from model.replay import replay

    record = json.loads(Path(record_path).read_text())
    return replay(Params.from_json(params_path), record)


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


def agreement_pct(model_mv, lane_mv, signed=False):
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    from model.margin import agreement_pct as agreement, signed_agreement_pct
    return (signed_agreement_pct if signed else agreement)(model_mv, lane_mv)
