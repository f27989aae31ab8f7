# ============================================================================
# ring.py    ring oscillator and ring DAC benches
# ============================================================================
import math

import numpy as np

from . import measure
from .measure import MeasureError
from .spice import corner_vdd

CODES = 32
TRIM_STEPS = 4
RELEASE = 1e-9

# A 10 ps step counted from 9 ns stays within 0.03 % of a 2 ps run counted
# from 25 to 40 ns. The 15 ns window still holds four cycles at 300 MHz, below
# code 0 at ss -40 C.
STOP = 24e-9
SETTLE = 9e-9
MAX_STEP = 20e-12
REFERENCE_CURRENT = 50e-6
CTLE_BIAS_LOAD = ("XMctle ib_ctle ib_ctle 0 0 sky130_fd_pr__nfet_01v8 w=12 l=0.5 "
                  "ad=3.48 as=3.48 pd=24.58 ps=24.58")
EDGE_RES = 1000.0
PUSH_DELTA = 0.05


# ----------------------------------------------------------------------------
# Deck text
# ----------------------------------------------------------------------------

def _bits(value, count):
    return [(value >> bit) & 1 for bit in range(count)]


def _check_code(code, trim=0):
    if not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
        raise ValueError(f"code {code!r} is not an integer from 0 to {CODES - 1}")
    if not isinstance(trim, (int, np.integer)) or not 0 <= trim < TRIM_STEPS:
        raise ValueError(f"trim {trim!r} is not an integer from 0 to {TRIM_STEPS - 1}")


def _check_vdd(vdd):
    if not isinstance(vdd, (int, float)) or not math.isfinite(vdd) or not 1.0 < vdd < 2.2:
        raise ValueError(f"vdd {vdd!r} is not a supply voltage in volts")
    return float(vdd)


def _controls(code, trim, high):
    levels = [high * bit for bit in _bits(code, 5)] + [high * bit for bit in _bits(trim, 2)]
    names = ["code0", "code1", "code2", "code3", "code4", "trim0", "trim1"]
    return list(zip(names, levels))


def bench_circuit(vdd, code=0, trim=0, alone=False, steer=None):
    """Bias, ring, ring_dac and an idle pulse_gen, each phase pair loaded by a replica stage.

    The bias block feeds ring_dac as in the lane, from a 50 uA reference into
    iref, and its CTLE output drives a copy of the CTLE's bias diode. pulse_gen
    runs from the DAC copy bias, and its phase pairs are held agreeing through
    resistors, as edge_det holds them in the lane's calibration condition.
    With alone, the drawn block stands by itself: the 50 uA that the bias
    block copies goes straight into the DAC's input, and there is no CTLE
    bias load. steer, a pair of behavioural source expressions for
    pulse_gen's b and bb inputs, replaces their agreeing level, so that a
    and b disagree while b is low and bb high.
    """
    _check_code(code, trim)
    vdd = _check_vdd(vdd)
    lines = [
        f"Vsupply    vdd      0        {vdd:.4f}",
        "Vmeter_dd  vdd      vdd_ring 0",
        "Vmeter_ss  vss_ring 0        0",
        "Vdac_dd    vdd      vdd_dac  0",
        "Vbias_dd   vdd      vdd_bias 0",
        "Vpulse_ss  vss_pulse 0       0",
        "Vedge      edge_s   0        0",
        f"Redge      edge_s   edge     {EDGE_RES:g}",
        f"Vagree     agree_s  0        {vdd:.4f}",
        f"Ragree     agree_s  agree    {EDGE_RES:g}",
        f"Iref       vdd      iref     {REFERENCE_CURRENT:g}",
        f"Vrstb      rstb     0        PULSE(0 {vdd:.4f} {RELEASE:g} 20p 20p 1 2)",
    ]
    lines += [f"V{name:<9} {name:<8} 0        {level:.4f}" for name, level in _controls(code, trim, vdd)]
    if alone:
        lines += ["Vref   iref     ib_dac   0", f"Iring  vdd      ib_ring  {REFERENCE_CURRENT:g}"]
    else:
        lines += ["Xbias  iref ib_ctle ib_ring ib_dac vdd_bias 0 bias", CTLE_BIAS_LOAD]
    lines += [
        "Xdac   ib_dac code0 code1 code2 code3 code4 trim0 trim1 ictl ictlr vdd_dac 0 ring_dac",
        "Xswing ib_ring ictlr 0 vbl vdd_bias 0 swing_bias",
        "Xring  p0 p1 p2 p3 p4 p5 p6 p7 injp injn ictl vbl rstb vdd_ring vss_ring ring",
    ]
    if steer is None:
        lines.append("Xpulse agree edge agree edge 0 injp injn ictlr vdd vss_pulse pulse_gen")
    else:
        lines += [
            f"Bsteer     steer_s  0        V={steer[0]}",
            f"Rsteer     steer_s  steer    {EDGE_RES:g}",
            f"Bsteerb    steerb_s 0        V={steer[1]}",
            f"Rsteerb    steerb_s steerb   {EDGE_RES:g}",
            "Xpulse agree edge steer steerb 0 injp injn ictlr vdd vss_pulse pulse_gen",
        ]

    lines += phase_loads()
    return "\n".join(lines)


# The run from the drawn ring's phase ports to clkbuf, about 30 um at 0.1 fF/um
# with a margin of 1.5, lies outside the drawn block; clkbuf carries the same
# estimate on its inputs.
PHASE_RUN = 4.5e-15


# clkbuf's replica outputs: wire estimate, trim capacitor and converter input.
# A bare load stage with open outputs puts more Miller charge on the ring and
# ran it 8 to 10 % slower than clkbuf does in the lane (design note 43).
REPLICA_LOAD = 46e-15


def phase_loads():
    """clkbuf's first stages as phase loads, with the run to them."""
    lines = []
    for k in range(4):
        lines.append(f"Xload{k} p{k} p{k + 4} load{k}p load{k}n load{k}t ictlr vbl vdd 0 stage_buffer")
        lines += [f"Cload{k}{side} load{k}{side} 0 {REPLICA_LOAD:g}" for side in "pn"]
    lines += [f"Crun{k} p{k} 0 {PHASE_RUN:g}" for k in range(8)]
    return lines


def _alter_lines(code, trim, high):
    return [f"alter v{name} dc={level:.4f}" for name, level in _controls(code, trim, high)]


def _transient(label):
    return [
        f"tran 1p {STOP:g} 0 {MAX_STEP:g}",
        "let vd = v(p0) - v(p4)",
        f"wrdata {label}.txt vd",
        f"meas tran idd_{label} avg i(vmeter_dd) from={SETTLE:g} to={STOP:g}",
        f"meas tran iss_{label} avg i(vmeter_ss) from={SETTLE:g} to={STOP:g}",
        f"meas tran idac_{label} avg i(vdac_dd) from={SETTLE:g} to={STOP:g}",
        f"meas tran ibias_{label} avg i(vbias_dd) from={SETTLE:g} to={STOP:g}",
        f"meas tran ipulse_{label} avg i(vpulse_ss) from={SETTLE:g} to={STOP:g}",
        f"meas tran vtop_{label} max v(p0) from={SETTLE:g} to={STOP:g}",
        f"meas tran vbot_{label} min v(p0) from={SETTLE:g} to={STOP:g}",
        "destroy all",
    ]


def _control(lines):
    head = [
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save p0 p4 vmeter_dd#branch vmeter_ss#branch vdac_dd#branch vbias_dd#branch vpulse_ss#branch",
    ]
    return "\n".join([".control"] + head + lines + ["quit", ".endc"])


# ----------------------------------------------------------------------------
# Waveform summaries
# ----------------------------------------------------------------------------

def free_running_frequency(t, vd, start=SETTLE):
    """Mean frequency of a differential ring phase from rising zero crossings after start."""
    return measure.frequency(t, vd, level=0.0, start=start, min_cycles=4)


def half_cycle_peaks(t, vd, start):
    """Times of zero crossings after start and the largest |vd| between each pair."""
    t = np.asarray(t, dtype=float)
    vd = np.asarray(vd, dtype=float)
    edges = measure.crossings(t, vd, 0.0, "both")
    edges = edges[edges > start]
    peaks = []
    for left, right in zip(edges[:-1], edges[1:]):
        mask = (t > left) & (t < right)
        peaks.append(float(np.max(np.abs(vd[mask]))) if np.any(mask) else 0.0)
    return edges, np.array(peaks)


def start_time_from_wave(t, vd, release=RELEASE, fraction=0.8, settled_halves=4):
    """Time from release until |vd| reaches fraction of its settled amplitude for good.

    The held state already shows a large differential level, so the count
    starts at the first zero crossing after release, and every half cycle from
    the one returned onwards must reach the level.
    """
    if not 0.0 < fraction < 1.0:
        raise ValueError(f"fraction {fraction!r} is not between 0 and 1")
    t = np.asarray(t, dtype=float)
    vd = np.asarray(vd, dtype=float)
    edges, peaks = half_cycle_peaks(t, vd, release)
    if peaks.size < settled_halves + 2:
        raise MeasureError(f"only {peaks.size} half cycles after release; the ring did not start")
    amplitude = float(np.median(peaks[-settled_halves:]))
    if amplitude <= 0.0:
        raise MeasureError("the settled amplitude is zero")
    level = fraction * amplitude
    below = np.nonzero(peaks < level)[0]
    first = 0 if below.size == 0 else int(below[-1]) + 1
    if first >= peaks.size - settled_halves:
        raise MeasureError("the swing never stays above the start level")
    mask = (t > edges[first]) & (t < edges[first + 1]) & (np.abs(vd) >= level)
    return float(t[mask][0] - release)


# ----------------------------------------------------------------------------
# DAC summaries
# ----------------------------------------------------------------------------

def _checked_frequencies(freqs, count=None):
    try:
        values = np.asarray(freqs, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("frequencies must be a sequence of numbers") from None
    if values.ndim != 1 or values.size < 2:
        raise ValueError("frequencies must be a 1-D sequence of at least two values")
    if count is not None and values.size != count:
        raise ValueError(f"expected {count} frequencies, got {values.size}")
    if not np.all(np.isfinite(values)) or np.any(values <= 0.0):
        raise ValueError("every frequency must be a finite positive number")
    return values


def step_percent(freqs):
    values = _checked_frequencies(freqs)
    return 100.0 * np.diff(values) / values[:-1]


def dac_steps(freqs):
    """Largest and smallest signed code step in percent of the lower code's frequency."""
    steps = step_percent(freqs)
    return float(steps.max()), float(steps.min())


def nearest_code(freqs, target=625e6):
    values = _checked_frequencies(freqs)
    if not math.isfinite(target) or target <= 0.0:
        raise ValueError(f"target {target!r} is not a positive frequency")
    return int(np.argmin(np.abs(values - target)))


def pushing_percent(f_low, f_high, delta=2 * PUSH_DELTA):
    """Frequency change in percent per 100 mV between two supplies delta volts apart."""
    values = _checked_frequencies([f_low, f_high])
    if not delta > 0.0:
        raise ValueError(f"delta {delta!r} must be positive")
    return float(100.0 * (values[1] - values[0]) / values.mean() * (0.1 / delta))


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def _run_codes(sim, name, vdd, settings, alone=False):
    """One deck, one transient per (label, code, trim, supply) setting."""
    vdd = _check_vdd(vdd)
    first = settings[0]
    lines = []
    for label, code, trim, supply in settings:
        _check_code(code, trim)
        supply = _check_vdd(supply)
        # Logic levels follow the supply, as the training logic and edge_det
        # drive them in the lane. pulse_gen's switch gates held at the nominal
        # level pushed the drawn block by 1.8 %/100 mV more (design note 46).
        lines += _alter_lines(code, trim, supply)
        lines += [f"alter vsupply dc={supply:.4f}", f"alter vagree dc={supply:.4f}"]
        lines += _transient(label)
    body = bench_circuit(vdd, first[1], first[2], alone) + "\n" + _control(lines)
    expect = []
    for label, *_ in settings:
        expect += [f"idd_{label}", f"iss_{label}", f"idac_{label}", f"ibias_{label}",
                   f"ipulse_{label}", f"vtop_{label}", f"vbot_{label}"]
    values = sim.run(name, body, expect=expect)
    results = {}
    for label, *_ in settings:
        table = sim.table(f"{label}.txt")
        if "time" not in table or "vd" not in table:
            raise MeasureError(f"{label}.txt lacks time or vd")
        results[label] = {
            "time": table["time"],
            "vd": table["vd"],
            "ring_supply": values[f"idd_{label}"],
            "tail_total": values[f"iss_{label}"],
            "dac_supply": values[f"idac_{label}"],
            "bias_supply": values[f"ibias_{label}"],
            "pulse_supply": values[f"ipulse_{label}"],
            "high": values[f"vtop_{label}"],
            "low": values[f"vbot_{label}"],
        }
    return results


def dac_sweep(sim, vdd, trim=0):
    """Free-running frequency (Hz) at each of the 32 codes with pulse_gen idle."""
    settings = [(f"sweep_c{code:02d}", code, trim, vdd) for code in range(CODES)]
    results = _run_codes(sim, "ring_dac_sweep", vdd, settings)
    freqs = [float(free_running_frequency(results[label]["time"], results[label]["vd"]))
             for label, *_ in settings]
    _checked_frequencies(freqs, CODES)
    return freqs


def code_search(sim, vdd, target=625e6):
    """The code nearest target on the drawn block alone, found by the lock
    bench's bisection (lock.nearest_code). Both end codes are always probed,
    so the range is known whichever way the search ends.
    Returns (code, {code: frequency in Hz})."""
    from .lock import nearest_code   # lock imports this module

    probed = {}

    def frequency(code):
        if code not in probed:
            label = f"search_c{code:02d}"
            result = _run_codes(sim, f"ilo_{label}", vdd, [(label, code, 0, vdd)], alone=True)[label]
            probed[code] = float(free_running_frequency(result["time"], result["vd"]))
        return probed[code]

    frequency(0)
    frequency(CODES - 1)
    code, _ = nearest_code(frequency, target, 0, CODES - 1)
    return code, probed


def trim_sweep(sim, vdd, code):
    """Free-running frequency (Hz) at the four trim settings of one code."""
    settings = [(f"trim_c{code:02d}_t{trim}", code, trim, vdd) for trim in range(TRIM_STEPS)]
    results = _run_codes(sim, f"ring_trim_c{code:02d}", vdd, settings)
    return [float(free_running_frequency(results[label]["time"], results[label]["vd"]))
            for label, *_ in settings]


def pushing(sim, code, vdd):
    """Signed pushing in %/100 mV from vdd - 50 mV to vdd + 50 mV."""
    vdd = _check_vdd(vdd)
    settings = [("push_low", code, 0, vdd - PUSH_DELTA), ("push_high", code, 0, vdd + PUSH_DELTA)]
    results = _run_codes(sim, f"ring_push_c{code:02d}", vdd, settings)
    low, high = (free_running_frequency(results[label]["time"], results[label]["vd"])
                 for label, *_ in settings)
    return pushing_percent(low, high)


def operating_point(sim, code, vdd):
    """Start time, frequency, currents and swing of the ring at one code."""
    settings = [("point", code, 0, vdd)]
    result = _run_codes(sim, f"ring_point_c{code:02d}", vdd, settings)["point"]
    t, vd = result["time"], result["vd"]
    return {
        "frequency": float(free_running_frequency(t, vd)),
        "start_time": start_time_from_wave(t, vd),
        "ring_supply": result["ring_supply"],
        "dac_supply": result["dac_supply"],
        "bias_supply": result["bias_supply"] + REFERENCE_CURRENT,
        "pulse_supply": result["pulse_supply"],
        "stage_tail": (result["tail_total"] + result["pulse_supply"]) / 4,
        "high": result["high"],
        "low": result["low"],
        "common_mode": (result["high"] + result["low"]) / 2,
        "swing": result["high"] - result["low"],
    }


def start_time(sim, code, vdd=None):
    """Time from rstb rise until the differential swing holds 80 % of its settled amplitude."""
    if vdd is None:
        vdd = corner_vdd()
    return operating_point(sim, code, vdd)["start_time"]
