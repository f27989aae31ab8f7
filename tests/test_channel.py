# ============================================================================
# test_channel.py    channel netlist against its frequency-domain model
# ============================================================================
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.rxbench.spice import check_log, parse_measures, read_table  # noqa: E402
from channel import gen_channel  # noqa: E402

NETLIST = ROOT / "channel" / "channel.spice"

UI = 800e-12
EDGE = 100e-12
START = 1e-9
STOP = 20e-9
STEP = 2.5e-12

# Agreement limits, as a fraction of the pulse peak
PEAK_TOLERANCE = 0.02
CURSOR_TOLERANCE = 0.01
PEAK_TIME_TOLERANCE = 20e-12
LOSS_TOLERANCE_DB = 0.5


def pulse_pwl(sign):
    points = [(0, 0), (START, 0), (START + EDGE, 1), (START + UI, 1), (START + UI + EDGE, 0)]
    return " ".join(f"{t:.6g} {sign * 0.5 * v:.6g}" for t, v in points)


DECK = f"""* channel pulse response and loss
.include {NETLIST}

* 1 V differential EMF behind 50 ohm on each side
Vp   sp 0 dc 0 ac 0.5  pwl({pulse_pwl(1)})
Vn   sn 0 dc 0 ac -0.5 pwl({pulse_pwl(-1)})
Rsp  sp inp 50
Rsn  sn inn 50
Xch  inp inn outp outn channel
Rlp  outp 0 50
Rln  outn 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1 625e6 625e6
let gain = 2 * mag(v(outp) - v(outn))
let loss_625 = -20 * log10(gain)
print loss_625
tran {STEP:g} {STOP:g} 0 {STEP:g}
let vdiff = v(outp) - v(outn)
wrdata pulse.txt vdiff
quit
.endc
.end
"""


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run channel/gen_channel.py")
    workdir = tmp_path_factory.mktemp("channel")
    (workdir / "check.sp").write_text(DECK)
    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=workdir, capture_output=True,
                            text=True, timeout=300)
    text = result.stdout + result.stderr
    assert result.returncode == 0, text
    check_log(text, "channel check")
    measures = parse_measures(text)
    assert "loss_625" in measures, text
    table = read_table(workdir / "pulse.txt")
    return measures, table["time"], table["vdiff"]


def reference_pulse(time):
    """Pulse through the model's S21 by inverse FFT, on the given times."""
    count = 16384
    step = 2.5e-12
    frequency = np.fft.rfftfreq(count, step)
    trace, _ = gen_channel.calibrate_target()
    response = np.zeros(frequency.size, dtype=complex)
    band = (frequency > 0) & (frequency <= 25e9)
    response[band] = gen_channel.s21(gen_channel.target_abcd(frequency[band], trace))
    response[0] = gen_channel.s21(gen_channel.target_abcd(np.array([1.0]), trace))[0].real

    # trapezoid: an 800 ps rectangle convolved with a 100 ps ramp, centred
    centre = START + (UI + EDGE) / 2
    spectrum = UI * np.sinc(frequency * UI) * np.sinc(frequency * EDGE)
    spectrum = spectrum * np.exp(-2j * np.pi * frequency * centre)

    # matched ends: the far end sees S21 times half the EMF
    wave = np.fft.irfft(0.5 * response * spectrum / step, count)
    grid = np.arange(count) * step
    return np.interp(time, grid, wave)


def test_loss_at_625mhz(simulated):
    measures, _, _ = simulated
    assert abs(measures["loss_625"] - gen_channel.LOSS_TARGET_DB) <= LOSS_TOLERANCE_DB


def test_pulse_response_matches_model(simulated):
    _, time, spice = simulated
    model = reference_pulse(time)

    peak = model.max()
    peak_index = int(np.argmax(model))
    assert peak > 0.05
    assert abs(spice.max() - peak) <= PEAK_TOLERANCE * peak
    assert abs(time[np.argmax(spice)] - time[peak_index]) <= PEAK_TIME_TOLERANCE

    # cursors a whole number of UI from the model's peak
    peak_time = time[peak_index]
    for cursor in range(-2, 8):
        at = peak_time + cursor * UI
        error = np.interp(at, time, spice) - np.interp(at, time, model)
        assert abs(error) <= CURSOR_TOLERANCE * peak, f"cursor {cursor:+d}"

    assert np.max(np.abs(spice - model)) <= 2 * CURSOR_TOLERANCE * peak


def test_reference_pulse_is_not_trivial():
    time = np.arange(0, STOP, STEP)
    model = reference_pulse(time)
    delay = time[np.argmax(model)] - START
    assert 4e-9 < delay < 6e-9
    assert 0.05 < model.max() < 0.5
    assert abs(model[time < START]).max() < 0.01 * model.max()


# ----------------------------------------------------------------------------
# Reproducible netlist
# ----------------------------------------------------------------------------
def test_generator_rewrites_the_committed_netlist(tmp_path):
    netlist = tmp_path / "channel.spice"
    figure = tmp_path / "channel_loss.png"
    result = subprocess.run([sys.executable, str(ROOT / "channel" / "gen_channel.py"),
                             "--netlist", str(netlist), "--figure", str(figure)],
                            cwd=tmp_path, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figure.is_file()
    assert netlist.read_bytes() == NETLIST.read_bytes()

