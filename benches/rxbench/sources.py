# ============================================================================
# sources.py    PRBS, NRZ and shared-rail sources of the lane bench
# ============================================================================
import numbers

from model.sources import PACKAGE_L, PACKAGE_R, _integer, _positive, neighbour_currents, \
    prbs7  # noqa: F401

UI = 800e-12
EDGE = 100e-12


# ----------------------------------------------------------------------------
# NRZ waveform
# ----------------------------------------------------------------------------
def nrz_pwl(bits, ui=UI, edge=EDGE, high=0.4, low=-0.4, t0=0.0):
    """PWL points of an NRZ waveform, bit k on [t0 + k*ui, t0 + (k+1)*ui).

    Each transition is a linear ramp lasting edge from 0 to 100 %, centred on
    the bit boundary, so its 50 % crossing is exactly at t0 + k*ui (a 100 ps
    ramp is 80 ps from 10 to 90 %). The last point is at t0 + len(bits)*ui.
    The default levels are one side's EMF about its common mode behind 50 ohm,
    which gives 800 mVppd into a matched load.
    """
    ui = _positive("ui", ui)
    edge = _positive("edge", edge)
    if edge >= ui:
        raise ValueError(f"edge {edge:g} s must be shorter than ui {ui:g} s")
    for name, value in (("high", high), ("low", low), ("t0", t0)):
        if isinstance(value, bool) or not isinstance(value, numbers.Real):
            raise TypeError(f"{name} must be a number, not {value!r}")
    if t0 < 0:
        raise ValueError(f"t0 must not be negative, not {t0!r}")
    bits = list(bits)
    if not bits:
        raise ValueError("no bits given")
    if any(bit not in (0, 1) or isinstance(bit, float) for bit in bits):
        raise ValueError("bits must be 0 or 1")

    level = [low, high]
    points = [(float(t0), float(level[bits[0]]))]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            boundary = t0 + k * ui
            points.append((boundary - edge / 2, float(level[bits[k - 1]])))
            points.append((boundary + edge / 2, float(level[bits[k]])))
    end = t0 + len(bits) * ui
    if end > points[-1][0]:
        points.append((end, float(level[bits[-1]])))
    return points


def _time(t):
    text = f"{t * 1e9:.4f}".rstrip("0").rstrip(".")
    return f"{text}n"


def pwl_text(points, pairs_per_line=6):
    """Inline ngspice PWL, e.g. 'pwl(0n 0.4 ...' with '+' continuation lines."""
    points = list(points)
    if not points:
        raise ValueError("a PWL needs at least one point")
    pairs_per_line = _integer("pairs_per_line", pairs_per_line)
    if pairs_per_line <= 0:
        raise ValueError("pairs_per_line must be positive")
    times = [t for t, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("PWL times must rise strictly")

    pairs = [f"{_time(t)} {v:.6g}" for t, v in points]
    rows = [" ".join(pairs[i:i + pairs_per_line]) for i in range(0, len(pairs), pairs_per_line)]
    return "pwl(" + rows[0] + "".join(f"\n+ {row}" for row in rows[1:]) + ")"


def rail_netlist(currents, lane_vdd="vdd", supply="{vdd}", package_r=PACKAGE_R,
                 package_l=PACKAGE_L):
    """SPICE text of the shared rail feeding the lane's lane_vdd node.

    An ideal supply feeds node rail through the package R and L. The
    neighbours draw their currents from rail, and the lane is fed from rail
    through its own zero-volt source Vlane_supply, so i(Vlane_supply) is the
    lane's current alone.
    """
    currents = list(currents)
    if not currents:
        raise ValueError("no neighbour currents given")
    _positive("package_r", package_r)
    _positive("package_l", package_l)
    if not isinstance(lane_vdd, str) or not lane_vdd or lane_vdd in ("rail", "0"):
        raise ValueError(f"lane_vdd must be a node name other than rail or 0, not {lane_vdd!r}")

    lines = [
        "* shared rail",
        f"Vrail_supply  rail_source 0 dc {supply}",
        f"Rrail_package rail_source rail_package {package_r:.6g}",
        f"Lrail_package rail_package rail {package_l:.6g}",
        f"Vlane_supply  rail {lane_vdd} dc 0",
        "* neighbouring lanes",
    ]
    for k, points in enumerate(currents, start=1):
        lines.append(f"Ineighbour{k} rail 0 {pwl_text(points)}")
    return "\n".join(lines) + "\n"
