# ============================================================================
# lane.py    whole-lane PRBS7 run through pads and channel
# ============================================================================
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import sources
from .measure import MeasureError, crossings

UI = 800e-12
RATE = 1.0 / UI
WORD_BITS = 10
REF_CURRENT = 50e-6
ROOT = Path(__file__).resolve().parents[2]
LANE = ROOT / "circuits" / "lane.spice"
CHANNEL = ROOT / "channel" / "channel.spice"

SIGNALS = ["v(wclk)"] + [f"v(word{index})" for index in range(WORD_BITS)] + [
    "v(early)", "v(late)", "v(vdd_lane)", "i(vlane_supply)", "v(xlane.dp)", "v(xlane.dn)",
    "v(xlane.p0)", "v(xlane.p4)", "v(xlane.ck0)", "v(xlane.ck4)", "v(wide)"]


@dataclass
class LanePlan:
    code: int
    trim: int = 0
    wide_bits: int = 40
    bits: int = 380
    rstb_ns: float = 2.0
    data_start_ns: float = 4.0
    settle_words: int = 3
    seed: int = 0x7F
    rail_seed: int = 7
    step_ps: float = 5.0
    max_step_ps: float = 20.0


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def _logic_source(name, node, level, vdd):
    return f"V{name} {node}_s 0 {vdd if level else 0}\nR{name} {node}_s {node} 1k\n"


def deck_body(plan, vdd, bits, out_file):
    if not 0 <= plan.code < 32 or not 0 <= plan.trim < 4:
        raise ValueError(f"code {plan.code} or trim {plan.trim} out of range")
    t0 = plan.data_start_ns * 1e-9
    stop = t0 + (len(bits) + 2) * UI
    wide_off = t0 + plan.wide_bits * UI

    # far end: 800 mVppd into a matched load from 50 ohm each side
    high, low = 0.4, -0.4
    # The line idles at zero before the first bit, so the preset coupling holds no offset.
    positive = [(0.0, 0.0)] + sources.nrz_pwl(bits, ui=UI, edge=100e-12, high=high, low=low, t0=t0)
    negative = [(time, -value) for time, value in positive]

    text = []
    neighbours = sources.neighbour_currents(stop, plan.rail_seed)
    text.append(sources.rail_netlist(neighbours, lane_vdd="vdd_lane", supply=f"{vdd}"))
    text.append("Vfp fp 0 " + sources.pwl_text(positive))
    text.append("Vfn fn 0 " + sources.pwl_text(negative))
    text.append("Rfp fp chp 50\nRfn fn chn 50")
    text.append("Xch chp chn farp farn channel")

    # AC coupling, preset to the lane's common mode by .ic
    text.append("Cacp farp inp 100n\nCacn farn inn 100n")
    text.append(".ic v(inp)=1.2 v(inn)=1.2")

    text.append(f"Iref rail_source iref {REF_CURRENT}")
    for bit in range(5):
        text.append(_logic_source(f"code{bit}", f"code{bit}", (plan.code >> bit) & 1, vdd))
    for bit in range(2):
        text.append(_logic_source(f"trim{bit}", f"trim{bit}", (plan.trim >> bit) & 1, vdd))
    text.append(_logic_source("inj", "inj_en", 1, vdd))
    rise = 50e-12
    text.append(f"Vwide wide_s 0 pwl(0 {vdd} {wide_off:.6g} {vdd} {wide_off + rise:.6g} 0)\n"
                "Rwide wide_s wide 1k")
    rstb = plan.rstb_ns * 1e-9
    text.append(f"Vrstb rstb_s 0 pwl(0 0 {rstb:.6g} 0 {rstb + rise:.6g} {vdd})\nRrstb rstb_s rstb 1k")

    words = " ".join(f"word{index}" for index in range(WORD_BITS))
    text.append(_logic_source("strobe", "strobe", 0, vdd)
                + "Xlane inp inn iref code0 code1 code2 code3 code4 trim0 trim1 wide inj_en rstb\n"
                f"+ {words} wclk early late div0 div1 div2 strobe sack vdd_lane 0 lane")
    for index in range(WORD_BITS):
        text.append(f"Cw{index} word{index} 0 5f")
    text.append("Cwclk wclk 0 20f\nCearly early 0 5f\nClate late 0 5f")

    step = plan.step_ps * 1e-12
    # Saving only what the analysis reads keeps a long run from slowing down.
    text.append(".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
                f"save {' '.join(SIGNALS)}\n"
                f"tran {step:.4g} {stop:.6g} 0 {plan.max_step_ps * 1e-12:.4g}\n"
                f"wrdata {out_file} {' '.join(SIGNALS)}\n"
                "quit\n.endc")
    return "\n".join(text) + "\n", stop


# ----------------------------------------------------------------------------
# Analysis
# ----------------------------------------------------------------------------
def sample_words(time, wclk, words, threshold):
    """Word bits (word0 first) at each rising wclk crossing, with the edge times."""
    edges = crossings(time, wclk, threshold, "rise")
    if edges.size == 0:
        raise MeasureError("wclk never rises")
    columns = [np.interp(edges, time, word) > threshold for word in words]
    return edges, np.array(columns, dtype=int).T


def align_prbs(received, pattern):
    """Best cyclic shift of a periodic pattern against the received bits, and its errors."""
    received = np.asarray(received, dtype=int)
    pattern = np.asarray(pattern, dtype=int)
    if received.size == 0:
        raise MeasureError("no bits were received to compare")
    if pattern.size == 0:
        raise MeasureError("the sent pattern is empty")
    period = pattern.size
    index = np.arange(received.size)
    errors = [int(np.count_nonzero(received != pattern[(index + shift) % period]))
              for shift in range(period)]
    best = int(np.argmin(errors))
    return best, errors[best]


def lock_time(edge_times, period, tolerance, tail_time):
    """First time after which the clock phase stays within tolerance of its final value."""
    edge_times = np.asarray(edge_times, dtype=float)
    if edge_times.size < 8:
        raise MeasureError(f"only {edge_times.size} clock edges to judge lock")
    phase = np.mod(edge_times, period) / period
    tail = phase[edge_times >= tail_time]
    if tail.size < 4:
        raise MeasureError("too few clock edges after the settling time")
    final = np.angle(np.mean(np.exp(2j * np.pi * tail))) / (2 * np.pi)
    error = np.abs((phase - final + 0.5) % 1.0 - 0.5)
    outside = np.nonzero(error > tolerance)[0]
    if outside.size == 0:
        return float(edge_times[0])
    if outside[-1] == edge_times.size - 1:
        raise MeasureError("the clock phase had not settled at the end of the run")
    return float(edge_times[outside[-1] + 1])


def start_time(time, differential, release, fraction=0.8):
    """Time from release until the ring's swing first reaches a fraction of its final swing."""
    time = np.asarray(time, dtype=float)
    differential = np.asarray(differential, dtype=float)
    late = time >= time[-1] - 0.25 * (time[-1] - release)
    final = np.max(np.abs(differential[late]))
    if final <= 0:
        raise MeasureError("the ring has no swing at the end of the run")
    after = np.nonzero((time >= release) & (np.abs(differential) >= fraction * final))[0]
    if after.size == 0:
        raise MeasureError("the ring never reached its swing")
    return float(time[after[0]] - release)


def energy_pj_per_bit(current, voltage, extra_current=0.0):
    current = np.asarray(current, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if current.size == 0 or current.shape != voltage.shape:
        raise MeasureError("supply current and voltage must be equal, non-empty arrays")
    power = np.mean(np.abs(current) * voltage) + extra_current * np.mean(voltage)
    return power / RATE * 1e12


def run(sim, vdd, code, trim=0, plan=None, eye_png=None):
    """Run the lane and return its printed figures."""
    plan = plan or LanePlan(code=code, trim=trim)
    bits = sources.prbs7(plan.bits, plan.seed)
    body, stop = deck_body(plan, vdd, bits, "lane.dat")
    values = sim.run("lane", f".include {LANE}\n.include {CHANNEL}\n" + body)
    table = sim.table("lane.dat")
    return analyse(table, plan, vdd, bits, stop, eye_png), values


def analyse(table, plan, vdd, bits, stop, eye_png=None):
    time = table["time"]
    threshold = vdd / 2
    release = plan.rstb_ns * 1e-9
    narrow_from = plan.data_start_ns * 1e-9 + plan.wide_bits * UI

    ring = table["v(xlane.p0)"] - table["v(xlane.p4)"]
    started = start_time(time, ring, release)

    clock_edges = crossings(time, table["v(xlane.ck0)"], threshold, "rise")
    odd_edges = crossings(time, table["v(xlane.ck4)"], threshold, "rise")
    locked = lock_time(clock_edges, 2 * UI, 0.1, stop - 100e-9)

    edges, words = sample_words(time, table["v(wclk)"],
                                [table[f"v(word{index})"] for index in range(WORD_BITS)], threshold)
    first = max(locked, narrow_from) + plan.settle_words * WORD_BITS * UI
    keep = edges >= first
    if np.count_nonzero(keep) == 0:
        raise MeasureError("no word was received after lock")
    received = words[keep].reshape(-1)
    pattern = sources.prbs7(127, plan.seed)
    shift, errors = align_prbs(received, pattern)

    window = time >= narrow_from
    ripple = float(np.ptp(table["v(vdd_lane)"][window]))
    energy = energy_pj_per_bit(table["i(vlane_supply)"][window], table["v(vdd_lane)"][window], REF_CURRENT)

    if eye_png:
        plot_eye(time, table["v(xlane.dp)"] - table["v(xlane.dn)"],
                 np.sort(np.concatenate([clock_edges, odd_edges])), first, eye_png)

    return {
        "bit_errors": errors,
        "bits_compared": int(received.size),
        "ripple_mvpp": ripple * 1e3,
        "energy_pj_per_bit": energy,
        "start_ns": started * 1e9,
        "lock_ns": (locked - release) * 1e9,
        "first_compared_ns": first * 1e9,
        "prbs_shift": shift,
    }


def plot_eye(time, differential, clock_edges, start, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=72)
    for edge in clock_edges[clock_edges >= start][:-1]:
        mask = (time >= edge - UI) & (time <= edge + UI)
        axis.plot((time[mask] - edge) / UI, differential[mask] * 1e3, color="tab:blue",
                  alpha=0.15, linewidth=0.7)
    axis.axvline(0, color="tab:red", linewidth=0.8)
    axis.set_xlabel("time from centre clock (UI)")
    axis.set_ylabel("slicer input (mV)")
    axis.set_xlim(-1, 1)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
