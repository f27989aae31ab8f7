# ============================================================================
# gen_channel.py    FR4 backplane channel fit and netlist writer
# ============================================================================
"""Write channel/channel.spice and doc/channel_loss.png, or the paths given.

Each side of the pair is an uncoupled 50 ohm single-ended half, so the
differential S21 in 100 ohm equals the single-ended S21 of one half in 50 ohm.
"""
import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

# The fit runs on one BLAS thread with the AVX2 kernels, and numpy's AVX-512
# loops are turned off, to keep its sums in a fixed order on any x86-64
# machine. The fit is sensitive to the last bit, so the netlist then comes out
# the same byte for byte.
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[variable] = "1"
os.environ["OPENBLAS_CORETYPE"] = "Haswell"
os.environ["NPY_DISABLE_CPU_FEATURES"] = "X86_V4 AVX512_ICL AVX512_SPR"

import numpy as np
from scipy.optimize import brentq, least_squares, nnls
from skrf.network import a2s

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "channel" / "channel.spice"
FIGURE = ROOT / "doc" / "channel_loss.png"

# ----------------------------------------------------------------------------
# Channel description (one single-ended half)
# ----------------------------------------------------------------------------
LIGHT = 299792458.0
MU0 = 4e-7 * np.pi
COPPER_RHO = 1.72e-8

LENGTH = 0.75            # m of trace
Z_REF = 50.0             # ohm, half of the 100 ohm differential reference
EPS_R = 4.0              # FR4 at 1 GHz
TAN_DELTA = 0.02         # FR4 at every frequency
ROUGHNESS = 2.0e-6       # m rms, Hammerstad
R_DC = 6.0               # ohm/m

PAD_C = 200e-15          # F, pad and ESD at each die
PACKAGE_L = 1.2e-9       # H, bond wire and package trace
PACKAGE_C = 0.25e-12     # F, ball and package via
CONNECTOR_C = 0.3e-12    # F, each launch via
CONNECTOR_L = 1.8e-9     # H, connector body

LOSS_TARGET_DB = 14.0    # |S21| loss at the target frequency
TARGET_FREQUENCY = 625e6

# ----------------------------------------------------------------------------
# Realisation
# ----------------------------------------------------------------------------
SECTIONS = 16            # lossy ladder sections
LADDER_START = 0.3       # fit start, share of the trace L and C in the ladder
SKIN_CORNERS = np.logspace(6, np.log10(5e10), 7)        # Hz, R-L branches
DIELECTRIC_CORNERS = np.logspace(6, np.log10(6e10), 7)  # Hz, R-C branches
FIT_BAND = (10e6, 3e9)
FIT_LIMIT_DB = 0.2       # largest |S21| error of the netlist in FIT_BAND
PLOT_LIMIT = 3e9


@dataclass
class Trace:
    """Per-metre RLGC of the trace as branch networks."""
    inductance: float        # H/m outside the conductor
    capacitance: float       # F/m at infinite frequency
    resistance: float        # ohm/m at DC
    skin: np.ndarray         # ohm/m of each R-L branch, corner in SKIN_CORNERS
    dielectric: np.ndarray   # S/m of each R-C branch, corner in DIELECTRIC_CORNERS


@dataclass
class Fit:
    """Realised trace: ladder totals over all sections, then the T line."""
    inductance: float        # H, ladder outside the skin branches
    capacitance: float       # F, ladder outside the dielectric branches
    skin: np.ndarray         # ohm, each R-L branch summed over the ladder
    dielectric: np.ndarray   # S, each R-C branch summed over the ladder
    line_delay: float        # s, lossless T line behind the ladder
    line_impedance: float    # ohm


# ----------------------------------------------------------------------------
# Per-unit-length model
# ----------------------------------------------------------------------------
def fit_grid():
    return np.logspace(6, np.log10(3e10), 400)


def high_pass_real(frequency, corners):
    """Real part of s/(s + w_k) for each branch corner."""
    ratio = (frequency[:, None] / corners[None, :]) ** 2
    return ratio / (1 + ratio)


def branch_response(frequency, corners):
    """s/(s + w_k) for each branch corner."""
    s = 2j * np.pi * frequency[:, None]
    return s / (s + 2 * np.pi * corners[None, :])


def fit_branches(frequency, target, corners):
    """Non-negative branch values whose real part follows target."""
    basis = high_pass_real(frequency, corners)
    weight = 1 / target
    values, _ = nnls(basis * weight[:, None], target * weight)
    return values


def hammerstad(frequency):
    skin_depth = np.sqrt(COPPER_RHO / (np.pi * frequency * MU0))
    return 1 + 2 / np.pi * np.arctan(1.4 * (ROUGHNESS / skin_depth) ** 2)


def build_trace(skin_resistance_1ghz):
    """Trace with the given smooth-copper skin resistance at 1 GHz (ohm/m).

    Both loss terms are fitted through their real parts with branches that
    are causal by construction, so the matching reactance follows from the fit.
    The internal inductance and the dispersive capacitance of the branches are
    taken off the nominal L and C, so the trace is 50 ohm at 1 GHz.
    """
    frequency = fit_grid()
    nominal_c = np.sqrt(EPS_R) / (LIGHT * Z_REF)
    nominal_l = Z_REF * np.sqrt(EPS_R) / LIGHT

    # conductor
    ac = skin_resistance_1ghz * np.sqrt(frequency / 1e9) * hammerstad(frequency)
    excess = np.sqrt(R_DC ** 2 + ac ** 2) - R_DC
    skin = fit_branches(frequency, excess, SKIN_CORNERS)

    # dielectric
    conductance = 2 * np.pi * frequency * nominal_c * TAN_DELTA
    dielectric = fit_branches(frequency, conductance, DIELECTRIC_CORNERS)

    # reactance of the branches at 1 GHz
    point = np.array([1e9])
    w = 2 * np.pi * point[0]
    internal_l = np.imag(branch_response(point, SKIN_CORNERS) @ skin)[0] / w
    branch_c = np.imag(branch_response(point, DIELECTRIC_CORNERS) @ dielectric)[0] / w
    inductance = nominal_l - internal_l
    capacitance = nominal_c - branch_c
    if inductance <= 0 or capacitance <= 0:
        raise ValueError("loss branches exceed the nominal L or C")
    return Trace(inductance, capacitance, R_DC, skin, dielectric)


def series_impedance(trace, frequency):
    s = 2j * np.pi * frequency
    branches = branch_response(frequency, SKIN_CORNERS) @ trace.skin
    return trace.resistance + branches + s * trace.inductance


def shunt_admittance(trace, frequency):
    s = 2j * np.pi * frequency
    branches = branch_response(frequency, DIELECTRIC_CORNERS) @ trace.dielectric
    return s * trace.capacitance + branches


# ----------------------------------------------------------------------------
# ABCD building blocks
# ----------------------------------------------------------------------------
def series(z):
    abcd = np.zeros((z.size, 2, 2), dtype=complex)
    abcd[:, 0, 0] = abcd[:, 1, 1] = 1
    abcd[:, 0, 1] = z
    return abcd


def shunt(y):
    abcd = np.zeros((y.size, 2, 2), dtype=complex)
    abcd[:, 0, 0] = abcd[:, 1, 1] = 1
    abcd[:, 1, 0] = y
    return abcd


def line(z_series, y_shunt, length):
    gamma = np.sqrt(z_series * y_shunt)
    zc = np.sqrt(z_series / y_shunt)
    gl = gamma * length
    abcd = np.empty((z_series.size, 2, 2), dtype=complex)
    abcd[:, 0, 0] = abcd[:, 1, 1] = np.cosh(gl)
    abcd[:, 0, 1] = zc * np.sinh(gl)
    abcd[:, 1, 0] = np.sinh(gl) / zc
    return abcd


def chain(*blocks):
    result = blocks[0]
    for block in blocks[1:]:
        result = result @ block
    return result


def end_pieces(frequency):
    """Pad, package and connector from a die to the trace."""
    s = 2j * np.pi * frequency
    return chain(shunt(s * PAD_C), series(s * PACKAGE_L), shunt(s * PACKAGE_C),
                 shunt(s * CONNECTOR_C), series(s * CONNECTOR_L), shunt(s * CONNECTOR_C))


def with_ends(frequency, trace_abcd):
    near = end_pieces(frequency)
    far = near.copy()
    far[:, 0, 0], far[:, 1, 1] = near[:, 1, 1], near[:, 0, 0]
    return chain(near, trace_abcd, far)


def s21(abcd):
    return a2s(abcd, Z_REF)[:, 1, 0]


# ----------------------------------------------------------------------------
# Target and realised channel
# ----------------------------------------------------------------------------
def target_abcd(frequency, trace):
    z = series_impedance(trace, frequency)
    y = shunt_admittance(trace, frequency)
    return with_ends(frequency, line(z, y, LENGTH))


def trace_delay(trace):
    return LENGTH * np.sqrt(trace.inductance * trace.capacitance)


def ladder_abcd(frequency, trace, fit):
    """Lossy ladder of T sections, then the lossless line."""
    s = 2j * np.pi * frequency
    skin = branch_response(frequency, SKIN_CORNERS) @ fit.skin
    z = (LENGTH * trace.resistance + skin + s * fit.inductance) / SECTIONS
    dielectric = branch_response(frequency, DIELECTRIC_CORNERS) @ fit.dielectric
    y = (dielectric + s * fit.capacitance) / SECTIONS
    section = chain(series(z / 2), shunt(y), series(z / 2))
    ladder = np.linalg.matrix_power(section, SECTIONS)
    zc = fit.line_impedance
    lossless = line(s * zc * fit.line_delay, s / zc * fit.line_delay, 1.0)
    return chain(ladder, lossless)


def model_abcd(frequency, trace, fit):
    return with_ends(frequency, ladder_abcd(frequency, trace, fit))


def loss_db(response):
    return -20 * np.log10(np.abs(response))


def calibrate_target():
    """Skin resistance that puts the target channel at LOSS_TARGET_DB."""
    point = np.array([TARGET_FREQUENCY])

    def error(skin_1ghz):
        trace = build_trace(skin_1ghz)
        return loss_db(s21(target_abcd(point, trace)))[0] - LOSS_TARGET_DB

    skin_1ghz = brentq(error, 1.0, 600.0, xtol=1e-6)
    return build_trace(skin_1ghz), skin_1ghz


def fit_model(trace):
    """Fit the ladder and line to the target with the bulk delay removed.

    The ladder holds every loss branch but only part of the delay. Each branch
    and the ladder's own L and C are free in the fit, because the reactance
    that comes with the branches is not scaled down with the delay.
    """
    frequency = np.linspace(*FIT_BAND, 300)
    bulk = trace_delay(trace)
    unwind = np.exp(2j * np.pi * frequency * bulk)
    target = s21(target_abcd(frequency, trace)) * unwind
    weight = np.ones_like(frequency)
    weight[np.argmin(np.abs(frequency - TARGET_FREQUENCY))] = 10.0
    skin_count = len(SKIN_CORNERS)

    def unpack(x):
        return Fit(x[0] * LADDER_START * trace.inductance * LENGTH,
                   x[1] * LADDER_START * trace.capacitance * LENGTH,
                   x[4:4 + skin_count] * trace.skin * LENGTH,
                   x[4 + skin_count:] * trace.dielectric * LENGTH,
                   x[2] * bulk, x[3] * Z_REF)

    def residual(x):
        ratio = s21(model_abcd(frequency, trace, unpack(x))) * unwind / target
        return np.concatenate([weight * 20 * np.log10(np.abs(ratio)),
                               weight * np.angle(ratio) * 20 / np.log(10)])

    branches = skin_count + len(DIELECTRIC_CORNERS)
    start = np.r_[1.0, 1.0, 1 - LADDER_START, 1.0, np.ones(branches)]
    lower = np.r_[0.01, 0.01, 0.2, 0.8, np.zeros(branches)]
    upper = np.r_[3.0, 3.0, 1.0, 1.2, np.full(branches, 8.0)]
    result = least_squares(residual, start, bounds=(lower, upper))
    return unpack(result.x)


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def netlist_text(trace, fit):
    point = np.array([TARGET_FREQUENCY])
    loss_at_target = loss_db(s21(model_abcd(point, trace, fit)))[0]
    share = LENGTH / SECTIONS
    half_l = fit.inductance / SECTIONS / 2
    half_r = share * trace.resistance / 2
    shunt_c = fit.capacitance / SECTIONS
    zc = fit.line_impedance

    lines = [
        "* ============================================================================",
        "* channel.spice    75 cm FR4 backplane channel, bench model",
        "* ============================================================================",
        "* Generated by channel/gen_channel.py. Do not edit by hand; rerun the generator.",
        f"* |Sdd21| (100 ohm) {loss_at_target:.2f} dB at {TARGET_FREQUENCY / 1e6:.0f} MHz",
        "",
        "* ----------------------------------------------------------------------------",
        f"* Lossy ladder section, 1/{SECTIONS} of the trace loss",
        "* ----------------------------------------------------------------------------",
        ".subckt channel_section a b",
    ]

    skin = [(value / SECTIONS / 2, corner) for value, corner in zip(fit.skin, SKIN_CORNERS)
            if value / SECTIONS / 2 > 1e-6]
    dielectric = [(value / SECTIONS, corner)
                  for value, corner in zip(fit.dielectric, DIELECTRIC_CORNERS)
                  if value / SECTIONS > 1e-6]

    if not skin:
        raise ValueError("the fit left no skin branch")

    def series_half(tag, start, end):
        out = [f"R{tag}dc  {start} {tag}1 {half_r:.6g}",
               f"L{tag}    {tag}1 {tag}2 {half_l:.6g}"]
        node = f"{tag}2"
        for k, (r, corner) in enumerate(skin):
            nxt = end if k == len(skin) - 1 else f"{tag}{k + 3}"
            out.append(f"R{tag}s{k}  {node} {nxt} {r:.6g}")
            out.append(f"L{tag}s{k}  {node} {nxt} {r / (2 * np.pi * corner):.6g}")
            node = nxt
        return out

    lines += ["* skin, input half"] + series_half("a", "a", "m")
    lines += ["* dielectric", f"Cm    m 0 {shunt_c:.6g}"]
    for k, (g, corner) in enumerate(dielectric):
        lines.append(f"Rd{k}   m d{k} {1 / g:.6g}")
        lines.append(f"Cd{k}   d{k} 0 {g / (2 * np.pi * corner):.6g}")
    lines += ["* skin, output half"] + series_half("b", "m", "b")
    lines += [".ends channel_section", ""]

    lines += [
        "* ----------------------------------------------------------------------------",
        "* One single-ended half: pad, package, connector, trace and back",
        "* ----------------------------------------------------------------------------",
        ".subckt channel_half in out",
        f"Cpad1   in 0    {PAD_C:.6g}",
        f"Lpkg1   in p1   {PACKAGE_L:.6g}",
        f"Cpkg1   p1 0    {PACKAGE_C:.6g}",
        f"Cvia1   p1 0    {CONNECTOR_C:.6g}",
        f"Lcon1   p1 c1   {CONNECTOR_L:.6g}",
        f"Cvia2   c1 0    {CONNECTOR_C:.6g}",
    ]
    for k in range(SECTIONS):
        start = "c1" if k == 0 else f"t{k}"
        end = f"t{k + 1}"
        lines.append(f"X{k + 1:<6d} {start} {end} channel_section")
    lines += [
        "* delay behind the fit; rel=10 thins the line's breakpoints",
        f"Tline   t{SECTIONS} 0 c2 0 z0={zc:.6g} td={fit.line_delay:.6g} rel=10",
        f"Cvia3   c2 0    {CONNECTOR_C:.6g}",
        f"Lcon2   c2 p2   {CONNECTOR_L:.6g}",
        f"Cvia4   p2 0    {CONNECTOR_C:.6g}",
        f"Cpkg2   p2 0    {PACKAGE_C:.6g}",
        f"Lpkg2   p2 out  {PACKAGE_L:.6g}",
        f"Cpad2   out 0   {PAD_C:.6g}",
        ".ends channel_half",
        "",
        "* ----------------------------------------------------------------------------",
        "* Differential channel, uncoupled halves",
        "* ----------------------------------------------------------------------------",
        ".subckt channel inp inn outp outn",
        "Xp  inp outp channel_half",
        "Xn  inn outn channel_half",
        ".ends channel",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Figure
# ----------------------------------------------------------------------------
def write_figure(trace, fit, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency = np.linspace(1e6, PLOT_LIMIT, 600)
    target = loss_db(s21(target_abcd(frequency, trace)))
    model = loss_db(s21(model_abcd(frequency, trace, fit)))
    at_target = loss_db(s21(model_abcd(np.array([TARGET_FREQUENCY]), trace, fit)))[0]

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.plot(frequency / 1e9, -target, label="distributed line")
    axes.plot(frequency / 1e9, -model, "--", label="ladder and T line (netlist)")
    axes.axvline(TARGET_FREQUENCY / 1e9, color="grey", lw=0.8)
    axes.plot([TARGET_FREQUENCY / 1e9], [-at_target], "o", color="black")
    axes.annotate(f"{-at_target:.1f} dB at 625 MHz", (TARGET_FREQUENCY / 1e9, -at_target),
                  xytext=(8, 8), textcoords="offset points")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("|Sdd21| (dB)")
    axes.set_xlim(0, PLOT_LIMIT / 1e9)
    axes.grid(True, alpha=0.4)
    axes.legend(loc="upper right")
    axes.set_title("Channel model: target line and the generated netlist's ladder", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Entry points
# ----------------------------------------------------------------------------
def design():
    """Calibrated target trace and the fitted realisation."""
    trace, _ = calibrate_target()
    return trace, fit_model(trace)


def check_fit(trace, fit):
    frequency = np.linspace(*FIT_BAND, 300)
    error = loss_db(s21(model_abcd(frequency, trace, fit))) - loss_db(
        s21(target_abcd(frequency, trace)))
    worst = np.max(np.abs(error))
    if worst > FIT_LIMIT_DB:
        raise RuntimeError(f"netlist misses the line by {worst:.3f} dB in the fit band")
    return worst


def main(arguments=None):
    parser = argparse.ArgumentParser(description="fit the channel and write its netlist")
    parser.add_argument("--netlist", type=Path, default=NETLIST, help="netlist to write")
    parser.add_argument("--figure", type=Path, default=FIGURE, help="loss plot to write")
    options = parser.parse_args(arguments)

    trace, fit = design()
    worst = check_fit(trace, fit)
    options.netlist.parent.mkdir(parents=True, exist_ok=True)
    options.netlist.write_text(netlist_text(trace, fit))
    options.figure.parent.mkdir(parents=True, exist_ok=True)
    write_figure(trace, fit, options.figure)

    points = np.array([312.5e6, 625e6, 1.25e9])
    target = loss_db(s21(target_abcd(points, trace)))
    model = loss_db(s21(model_abcd(points, trace, fit)))
    print(f"{'MHz':>8} {'target dB':>10} {'netlist dB':>11}")
    for f, t, m in zip(points, target, model):
        print(f"{f / 1e6:8.1f} {t:10.2f} {m:11.2f}")
    print(f"largest error {worst:.3f} dB from {FIT_BAND[0] / 1e6:.0f} MHz "
          f"to {FIT_BAND[1] / 1e9:.0f} GHz")
    print(f"ladder L {fit.inductance * 1e9:.2f} nH  C {fit.capacitance * 1e12:.2f} pF")
    print(f"T line {fit.line_impedance:.2f} ohm  {fit.line_delay * 1e9:.4f} ns "
          f"of {trace_delay(trace) * 1e9:.4f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
