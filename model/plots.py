# ============================================================================
# plots.py    bathtub and training-trace plots
# ============================================================================
import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import ber, lane  # noqa: E402
from .estimate import BER_BITS, PPM_OFFSET, RATE, RING, SETTLE_BITS, residual_condition  # noqa: E402
from .patterns import prbs7  # noqa: E402
from .signal import pulse  # noqa: E402

TRACE_COLUMNS  = ("time_us", "state", "code", "trim", "count", "phase_ui")
BATHTUB_POINTS = 101
BATHTUB_FLOOR  = 1e-20


class PlotError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Bathtub
# ----------------------------------------------------------------------------
def bathtub_curves(params, seed=1, points=BATHTUB_POINTS):
    """Positions (UI after the crossing), and per condition its rates and mean clock."""
    bits = prbs7(BER_BITS)
    positions = np.linspace(0.0, 1.0, points)
    conditions = [("200 ppm", RATE * (1 + PPM_OFFSET), RING)]
    for sign in (1, -1):
        rate, ring = residual_condition(sign)
        conditions.append((f"200 ppm, ring {-sign:+d} %", rate, ring))
    curves = []
    for label, rate, ring in conditions:
        result = lane.simulate(params, bits, rate, ring, "narrow", seed=seed)
        rates = ber.bathtub(pulse(params, rate), result, SETTLE_BITS, positions,
                            params.slicer_offset_mv, params.slicer_noise_mv,
                            params.clock_jitter_ui)
        centre = lane.latency(params) + float(np.mean(result.phase_ui[SETTLE_BITS:]))
        curves.append((label, rates, centre))
    return positions, curves


def bathtub(params, path, seed=1):
    positions, curves = bathtub_curves(params, seed)
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for (label, rates, centre), colour in zip(curves, ("black", "tab:blue", "tab:red")):
        axes.semilogy(positions, np.maximum(rates, BATHTUB_FLOOR), color=colour, label=label)
        for offset in lane.SAMPLE_OFFSETS:
            axes.axvline(centre + offset, color=colour, lw=0.7, ls=":" if offset else "--")
    axes.axhline(1e-12, color="grey", lw=0.8)
    axes.set_ylim(BATHTUB_FLOOR, 1)
    axes.set_xlim(0, 1)
    axes.set_xlabel("sampling instant after the data crossing (UI)")
    axes.set_ylabel("BER, centre slicer alone")
    axes.set_title(f"Model, PRBS7, narrow, {params.corner}: noise {params.slicer_noise_mv:g} mV rms, "
                   f"jitter {params.clock_jitter_ui:g} UI rms (assumed)", fontsize=9)
    axes.grid(True, which="major", alpha=0.4)
    axes.legend(loc="lower center", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return Path(path)


# ----------------------------------------------------------------------------
# Phase response
# ----------------------------------------------------------------------------
def phase_response(params, path, runs=(1, 7), points=200):
    """P against the ring's phase for each mode, edge polarity and the runs given."""
    phase = np.linspace(0.0, 2.0, points)
    figure, axes = plt.subplots(1, 2, figsize=(7.2, 3.0), dpi=90, sharey=True)
    for axis, mode in zip(axes, ("narrow", "wide")):
        response = params.response(mode)
        for rising, colour in ((True, "tab:red"), (False, "tab:blue")):
            for run, style in zip(runs, ("-", "--")):
                values = [response.pull(value, run, rising) for value in phase]
                axis.plot(phase, values, color=colour, ls=style,
                          label=f"{'rising' if rising else 'falling'}, run {run}{'+' if run == 7 else ''}")
        axis.axhline(0, color="grey", lw=0.6)
        axis.set_title(f"{mode}", fontsize=9)
        axis.set_xlabel("ring edge after the pulse's arrival (UI)")
        axis.set_xlim(0, 2)
        axis.grid(True, alpha=0.4)
    axes[0].set_ylabel("ring edges later by (UI)")
    axes[1].legend(loc="best", fontsize=7)
    figure.suptitle(f"Phase response per pulse, extracted ring, DAC and pulse generator, "
                    f"{params.corner}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return Path(path)


# ----------------------------------------------------------------------------
# Training trace
# ----------------------------------------------------------------------------
def read_trace(csv_path):
    """Columns of a training trace as arrays; state stays text."""
    try:
        with open(csv_path, newline="") as handle:
            rows = list(csv.DictReader(handle))
            header = rows[0].keys() if rows else []
    except OSError as error:
        raise PlotError(f"cannot read {csv_path}: {error}") from None
    if not rows:
        raise PlotError(f"{csv_path} holds no rows")
    missing = [name for name in TRACE_COLUMNS if name not in header]
    if missing:
        raise PlotError(f"{csv_path} lacks the columns {', '.join(missing)}")

    columns = {"state": [row["state"].strip() for row in rows]}
    if any(not state for state in columns["state"]):
        raise PlotError(f"{csv_path} has a row without a state")
    for name in TRACE_COLUMNS:
        if name == "state":
            continue
        try:
            values = np.array([float(row[name]) for row in rows])
        except (TypeError, ValueError):
            raise PlotError(f"{csv_path}: column {name} holds a value that is not a number") \
                from None
        if not np.all(np.isfinite(values)):
            raise PlotError(f"{csv_path}: column {name} holds a NaN or infinity")
        columns[name] = values
    if np.any(np.diff(columns["time_us"]) < 0):
        raise PlotError(f"{csv_path}: time_us runs backwards")
    return columns


def training_trace(csv_path, path):
    trace = read_trace(csv_path)
    time = trace["time_us"]
    names = list(dict.fromkeys(trace["state"]))
    state = np.array([names.index(name) for name in trace["state"]])

    figure, axes = plt.subplots(4, 1, figsize=(6.4, 6.4), dpi=100, sharex=True)
    axes[0].step(time, state, where="post")
    axes[0].set_yticks(range(len(names)), names)
    axes[0].set_ylabel("state")

    axes[1].step(time, trace["code"], where="post", label="code")
    axes[1].step(time, trace["code"] + trace["trim"] / 4, where="post", label="code + trim/4")
    axes[1].set_ylabel("DAC")
    axes[1].legend(loc="best", fontsize=8)

    axes[2].step(time, trace["count"], where="post")
    axes[2].axhline(1280, color="grey", lw=0.8)
    axes[2].set_ylabel("count")

    axes[3].plot(time, trace["phase_ui"])
    axes[3].set_ylabel("phase (UI)")
    axes[3].set_xlabel("time (us)")
    for axis in axes:
        axis.grid(True, alpha=0.4)
    axes[3].set_xlim(time[0], time[-1])
    axes[0].set_title("Training: logic in Icarus on the bit-by-bit lane model", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return Path(path)
