# ============================================================================
# mismatch.py    ring DAC step and slicer offset under mismatch
# ============================================================================
import math
import re

import numpy as np

from . import ring, slicer
from .measure import MeasureError
from .slicer import SlicerError
from .spice import SimError

CODES = ring.CODES
# Three codes, because the ring's d ln f / d ln I bends: a slope taken from
# codes 8 and 24 overstated the code-0 step by 0.11 points at tt.
SLOPE_CODES = (0, 16, 31)
REFERENCE_CURRENT = 50e-6
CTLE_BIAS_VOLTS = 0.7
SLICERS = 6

# Eight halvings leave 0.6 mV of the 160 mV bracket, and a 4 ps step keeps a
# six-slicer bisection near half a minute.
BISECTION_STEPS = 8
SLICER_STEP = 4e-12

UNIT_LINE = re.compile(r"^\s*unit(\d+)\s+(bisect\s.*)$")


class MismatchError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def _positive_array(values, name, count=None):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MismatchError(f"{name} must be numbers") from None
    if array.ndim != 1 or array.size < 2:
        raise MismatchError(f"{name} must be a 1-D sequence of two values or more")
    if count is not None and array.size != count:
        raise MismatchError(f"expected {count} {name}, got {array.size}")
    if not np.all(np.isfinite(array)) or np.any(array <= 0):
        raise MismatchError(f"every one of the {name} must be finite and positive")
    return array


def ring_fit(frequencies, currents):
    """Quadratic of ln f in ln I through three operating points, highest power first."""
    f = _positive_array(frequencies, "frequencies", 3)
    i = _positive_array(currents, "currents", 3)
    x = np.log(i)
    if np.min(np.abs(np.diff(np.sort(x)))) < 1e-6:
        raise MismatchError("two of the currents are equal, so the fit is undefined")
    fit = np.polyfit(x, np.log(f), 2)
    slopes = np.polyval(np.polyder(fit), [x.min(), x.max()])
    if not np.all((slopes > 0.0) & (slopes < 2.0)):
        raise MismatchError(f"ring slope {slopes} is not a current-starved ring's")
    return fit


def ring_slope(fit, current):
    """d ln f / d ln I of a fit at one current."""
    if not (math.isfinite(current) and current > 0):
        raise MismatchError(f"current {current!r} must be positive")
    return float(np.polyval(np.polyder(fit), math.log(current)))


def frequency_steps(currents, fit):
    """Frequency step of every code in percent, from the tail currents through the fit."""
    i = _positive_array(currents, "currents")
    log_f = np.polyval(fit, np.log(i))
    return 100.0 * np.expm1(np.diff(log_f))


def largest_magnitude(values):
    """Largest |value| of a sequence, which must hold numbers only."""
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise MismatchError("no values to compare")
    if not np.all(np.isfinite(array)):
        raise MismatchError("a value is missing or not finite")
    return float(np.max(np.abs(array)))


def unit_lines(text, unit):
    """Bisection lines of one slicer, with their unit prefix taken off."""
    lines = []
    for line in text.splitlines():
        match = UNIT_LINE.match(line)
        if match and int(match.group(1)) == unit:
            lines.append(match.group(2))
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# DAC and ring deck
# ----------------------------------------------------------------------------

def _code_lines(code, vdd):
    return [f"alter v{name} dc={level:.4f}" for name, level in ring._controls(code, 0, vdd)]


def dac_circuit(vdd, code):
    """Bias, ring DAC, ring, idle pulse_gen and phase loads as in the lane.

    An extra ring_stage on ictl with its inputs low and its tail held by
    vtail reads the tail current through the DAC's ports alone.
    """
    vdd = ring._check_vdd(vdd)
    lines = [
        f"Vsupply    vdd      0        {vdd:.4f}",
        f"Iref       vdd      iref     {REFERENCE_CURRENT:g}",
        f"Vctle      ib_ctle  0        {CTLE_BIAS_VOLTS:g}",
        "Vedge      edge_s   0        0",
        f"Redge      edge_s   edge     {ring.EDGE_RES:g}",
        f"Vagree     agree_s  0        {vdd:.4f}",
        f"Ragree     agree_s  agree    {ring.EDGE_RES:g}",
        f"Vrstb      rstb     0        PULSE(0 {vdd:.4f} {ring.RELEASE:g} 20p 20p 1 2)",
        "Vlow       low      0        0",
        "Vtail      mtail    0        0.5",
    ]
    lines += [f"V{name:<9} {name:<8} 0        {level:.4f}" for name, level in ring._controls(code, 0, vdd)]
    lines += [
        "Xbias  iref ib_ctle ib_ring ib_dac vdd 0 bias",
        "Xswing ib_ring ictlr 0 vbl vdd 0 swing_bias",
        "Xdac   ib_dac code0 code1 code2 code3 code4 trim0 trim1 ictl ictlr vdd 0 ring_dac",
        "Xring  p0 p1 p2 p3 p4 p5 p6 p7 injp injn ictl vbl rstb vdd 0 ring",
        "Xpulse agree edge agree edge 0 injp injn ictlr vdd 0 pulse_gen",
        "Xmeas  low low mp mn mtail ictl vbl vdd 0 ring_stage",
    ]

    lines += ring.phase_loads()
    return "\n".join(lines)


def held_line(code, codes):
    """Tail voltage for one code, straight between the transient codes around it.

    Shell variables carry the measured voltages, because they outlive the
    destroyed transient plots.
    """
    codes = sorted(codes)
    if len(codes) < 2 or len(set(codes)) != len(codes):
        raise MismatchError(f"transient codes {codes!r} must be two or more distinct codes")
    segment = min(max(np.searchsorted(codes, code, side="right") - 1, 0), len(codes) - 2)
    low, high = codes[segment], codes[segment + 1]
    return (f"let held = $vt_c{low:02d} + ($vt_c{high:02d} - $vt_c{low:02d}) * "
            f"({code} - {low}) / {high - low}")


def dac_body(vdd, codes=SLOPE_CODES):
    """Ring transients at a few codes, then an operating point a code at the tail voltage seen."""
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for code in codes:
        control += _code_lines(code, vdd)
        control += [
            f"tran 1p {ring.STOP:g} 0 {ring.MAX_STEP:g}",
            "let vd = v(p0) - v(p4)",
            f"wrdata slope_c{code:02d}.txt vd",
            f"meas tran vtail_c{code:02d} avg v(xring.tail0) from={ring.SETTLE:g} to={ring.STOP:g}",
            f"set vt_c{code:02d} = $&vtail_c{code:02d}",
            "destroy all",
        ]
    for code in range(CODES):
        control += _code_lines(code, vdd)
        control += [
            held_line(code, codes),
            "alter vtail dc = held",
            "op",
            f"let itail_c{code:02d} = -i(vtail)",
            f"print itail_c{code:02d}",
            "destroy all",
        ]
    return dac_circuit(vdd, codes[0]) + "\n" + "\n".join([".control"] + control + ["quit", ".endc"])


def dac_step(sim, vdd, codes=SLOPE_CODES):
    """Tail current at every code, the ring slope and the frequency steps in percent."""
    expect = [f"itail_c{code:02d}" for code in range(CODES)]
    expect += [f"vtail_c{code:02d}" for code in codes]
    values = sim.run("mismatch_dac", dac_body(vdd, codes), expect=expect)
    currents = _positive_array([values[f"itail_c{code:02d}"] for code in range(CODES)],
                               "tail currents", CODES)
    frequencies = []
    for code in codes:
        table = sim.table(f"slope_c{code:02d}.txt")
        if "time" not in table or "vd" not in table:
            raise SimError(f"slope_c{code:02d}.txt lacks time or vd")
        try:
            frequencies.append(float(ring.free_running_frequency(table["time"], table["vd"])))
        except MeasureError as error:
            raise MismatchError(f"ring at code {code}: {error}") from None
    fit = ring_fit(frequencies, [currents[code] for code in codes])
    steps = frequency_steps(currents, fit)
    slope = ring_slope(fit, float(np.exp(np.mean(np.log(currents)))))
    return {
        "currents": currents,
        "frequencies": frequencies,
        "slope": slope,
        "steps": steps,
        "step_max": float(steps.max()),
        "step_min": float(steps.min()),
    }


# ----------------------------------------------------------------------------
# Slicer bank deck
# ----------------------------------------------------------------------------

def slicer_bank_body(count=SLICERS, span=0.08, steps=BISECTION_STEPS, vcm=1.25):
    """count slicers, each bisected on its own input inside one run.

    Every probe is one transient for all slicers, so each keeps its own
    mismatch draw and the run costs one slicer's number of transients. The
    probes and decisions follow slicer.thresholds, with a unit prefix on
    every echoed line.
    """
    if not 1 <= count <= 20:
        raise MismatchError(f"{count!r} slicers is out of range")
    if not span > 0 or not 1 <= steps <= 30:
        raise MismatchError(f"span {span!r} or steps {steps!r} out of range")
    edges = 2
    stop = slicer.FIRST_EDGE + (edges - 0.5) * slicer.PERIOD
    change = slicer.FIRST_EDGE + slicer.PERIOD / 2
    clock = (f"Vclk clk_src 0 PULSE(0 {{vdd}} {slicer.FIRST_EDGE - slicer.CLOCK_EDGE / 2:.4g} "
             f"{slicer.CLOCK_EDGE:.4g} {slicer.CLOCK_EDGE:.4g} "
             f"{slicer.PERIOD / 2 - slicer.CLOCK_EDGE:.4g} {slicer.PERIOD:.4g} {edges})")
    lines = [
        "Vsupply vdd 0 {vdd}",
        clock,
        "Vpreset preset 0 DC 0",
        f"Vshape shape 0 PWL(0 1 {change:.4g} 1 {change + slicer.DATA_EDGE:.4g} 0)",
    ]
    for unit in range(count):
        lines += [
            f"Rclk{unit} clk_src clk{unit} {slicer.CLOCK_RESISTANCE:g}",
            f"Vprobe_p{unit} inp_probe{unit} 0 DC {vcm:.6g}",
            f"Vprobe_n{unit} inn_probe{unit} 0 DC {vcm:.6g}",
            f"Bpreset_p{unit} inp_src{unit} inp_probe{unit} V = v(shape) * v(preset) / 2",
            f"Bpreset_n{unit} inn_src{unit} inn_probe{unit} V = -v(shape) * v(preset) / 2",
            f"Rinp{unit} inp_src{unit} inp{unit} {slicer.DATA_RESISTANCE:g}",
            f"Rinn{unit} inn_src{unit} inn{unit} {slicer.DATA_RESISTANCE:g}",
            f"Xdut{unit} inp{unit} inn{unit} clk{unit} q{unit} qb{unit} vdd 0 slicer",
            f"Cvote_q{unit}  q{unit}  0 {slicer.VOTE_LOAD:g}",
            f"Cvote_qb{unit} qb{unit} 0 {slicer.VOTE_LOAD:g}",
        ]

    control = [
        "set num_threads=1",
        "let sides = 0",
        "while sides < 2",
        "  let sign = 2 * sides - 1",
        f"  let preset_value = {4 * span:.6g} * sign",
        "  alter vpreset dc = preset_value",
    ]
    for unit in range(count):
        control += [f"  let low{unit} = {-span:.6g}", f"  let high{unit} = {span:.6g}"]
    control += ["  let step = 0", f"  while step < {steps + 2}"]
    for unit in range(count):
        control += [
            "    if step = 0",
            f"      let probe{unit} = low{unit}",
            "    else",
            "      if step = 1",
            f"        let probe{unit} = high{unit}",
            "      else",
            f"        let probe{unit} = (low{unit} + high{unit}) / 2",
            "      end",
            "    end",
            f"    let pside = {vcm:.6g} + probe{unit} / 2",
            f"    let nside = {vcm:.6g} - probe{unit} / 2",
            f"    alter vprobe_p{unit} dc = pside",
            f"    alter vprobe_n{unit} dc = nside",
        ]
    control += [f"    tran {SLICER_STEP:g} {stop:.4g}", "    let last = length(time) - 1"]
    for unit in range(count):
        control += [
            f"    let difference{unit} = v(q{unit})[last] - v(qb{unit})[last]",
            f"    echo unit{unit} bisect $&sign $&step $&probe{unit} $&difference{unit}",
            "    if step > 1",
            f"      if difference{unit} > 0",
            f"        let high{unit} = probe{unit}",
            "      else",
            f"        let low{unit} = probe{unit}",
            "      end",
            "    end",
        ]
    control += [
        "    destroy",
        "    let step = step + 1",
        "  end",
        "  let sides = sides + 1",
        "end",
        "quit",
    ]
    return "\n".join(lines + [".control"] + control + [".endc"])


def bank_offsets(text, count=SLICERS, span=0.08):
    """Offset of each slicer in volts from the echoed bisections of a bank run."""
    offsets = []
    for unit in range(count):
        own = unit_lines(text, unit)
        found = {}
        try:
            for sign in (-1, 1):
                found[sign] = slicer.replay_bisection(slicer.parse_bisection(own, sign), -span, span)
        except SlicerError as error:
            raise MismatchError(f"slicer {unit}: {error}") from None
        offsets.append((found[-1] + found[1]) / 2)
    return offsets


def slicer_offsets(sim, count=SLICERS, span=0.08, steps=BISECTION_STEPS):
    """Input offset in volts of each of count slicers."""
    name = "mismatch_slicers"
    sim.run(name, slicer_bank_body(count, span, steps))
    text = (sim.workdir / f"{name}.log").read_text()
    return bank_offsets(text, count, span)
