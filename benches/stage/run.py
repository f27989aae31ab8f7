#!/usr/bin/env python3
# ============================================================================
# run.py    one-stage bench that chooses the ring stage
# ============================================================================
import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from rxbench import measure  # noqa: E402
from rxbench.measure import MeasureError  # noqa: E402
from rxbench.ring import PHASE_RUN  # noqa: E402
from rxbench.spice import Sim, SimError, corner_vdd  # noqa: E402

HERE = Path(__file__).resolve().parent
TARGET = 625e6
UI = 0.8e-9

# candidate: (subcircuit, tail polarity, fed by swing_bias)
CANDIDATES = {
    "a": ("stage_a", "n", False),
    "b": ("stage_b", "p", False),
    "d": ("ring_stage", "n", True),
}
TAIL_MODEL = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8"}

# ring wiring, as in circuits/ring.spice
STAGE_PORTS = ("p7 p3 p0 p4", "p0 p4 p1 p5", "p1 p5 p2 p6", "p2 p6 p3 p7")
PHASE_WIRE = 25e-15
SWING_REFERENCE = 50e-6

# current search
LOWEST = 5e-6
HIGHEST = 1e-3
SCAN = 8
HALVINGS = 9
CLOSE = 0.01
MIN_SWING = 0.1

# transients
SETTLE = 15e-9
STOP = 30e-9
MAX_STEP = 10e-12

# sensitivities and the pulse phase response
ONE_STAGE = 0.2
ALL_STAGES = 0.1
WIDE_TAIL = 1.5
STEP = 4 / 6
PULSE = UI / 2
PULSE_EDGE = 20e-12
PHASES = 8
PULSE_AT = 20e-9
PULSE_STOP = 40e-9
PULSE_SETTLE = 3


# ----------------------------------------------------------------------------
# Pure parts
# ----------------------------------------------------------------------------
def margin(vds, vdsat):
    """Saturation margin of a tail from ngspice's polarity-normalised Vds and Vdsat."""
    if not (math.isfinite(vds) and math.isfinite(vdsat)) or vdsat <= 0:
        raise SimError(f"tail operating point vds={vds!r}, vdsat={vdsat!r} is not usable")
    return vds - vdsat


def span(currents):
    """Largest over smallest current; None when a corner has no current."""
    values = list(currents)
    if not values:
        raise ValueError("no currents to span")
    if any(value is None for value in values):
        return None
    if any(not math.isfinite(value) or value <= 0 for value in values):
        raise ValueError(f"currents {values} are not all positive")
    return max(values) / min(values)


def phase_shift(reference, pulsed, period, start):
    """Mean advance in degrees of the pulsed crossings over the reference ones after start."""
    reference = np.asarray(reference, dtype=float)
    pulsed = np.asarray(pulsed, dtype=float)
    if reference.size < 2:
        raise MeasureError("too few reference crossings")
    # an advanced run has one crossing more at its end, with no reference match
    pulsed = pulsed[(pulsed > start) & (pulsed < reference[-1] + period / 2)]
    if pulsed.size < 2:
        raise MeasureError("too few crossings after the pulse")
    nearest = reference[np.abs(reference[:, None] - pulsed[None, :]).argmin(axis=0)]
    shift = nearest - pulsed
    if np.any(np.abs(shift) > period / 2):
        raise MeasureError("a pulsed crossing lies half a period from every reference crossing")
    return float(np.mean(shift) / period * 360)


FIGURE = re.compile(r"(\w+)=([^,\s]*)")


def read_figures(text, bench="stage"):
    """The figures of the line 'stage CORNER: name=value, ...' that signoff sim prints."""
    lines = [line for line in text.splitlines() if line.startswith(f"{bench} ")]
    if len(lines) != 1:
        raise SimError(f"expected one line of {bench} figures, found {len(lines)}")
    figures = {}
    for name, value in FIGURE.findall(lines[0].split(":", 1)[-1]):
        try:
            figures[name] = float(value)
        except ValueError:
            figures[name] = math.nan
        if not math.isfinite(figures[name]):
            raise SimError(f"figure {name} reads {value!r}, not a number")
    if not figures:
        raise SimError(f"no figures in: {lines[0].strip()}")
    return figures


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def tail_source(name, node, value, kind):
    """A current source that adds value to the pair current of the stage at node."""
    if kind == "n":
        return f"I{name} {node} 0 {value}"
    return f"I{name} vdd {node} {value}"


def bias_lines(candidate, vdd, current):
    cell, kind, replica = CANDIDATES[candidate]
    feed = f"Ibias vdd ictl {current:g}" if kind == "n" else f"Ibias ictl 0 {current:g}"
    lines = [f"Vdd vdd 0 {vdd:.4f}", feed, f"Xbias ictl vdd 0 {cell}_bias"]
    if replica:
        lines += [f"Iswing vdd ibias {SWING_REFERENCE:g}", "Xswing ibias ictl vbl vdd 0 swing_bias"]
    else:
        lines.append("Vbl vbl 0 0")
    return lines


def ring_deck(candidate, vdd, current, extra, stop, wave):
    """Four stages in a ring, each phase pair loaded by a fifth stage (clkbuf's
    first stage) and its wiring."""
    cell = CANDIDATES[candidate][0]
    lines = bias_lines(candidate, vdd, current)
    lines += [f"X{k} {ports} t{k} ictl vbl vdd 0 {cell}" for k, ports in enumerate(STAGE_PORTS)]
    lines += [f"Xload{k} p{k} p{k + 4} l{k}p l{k}n l{k}t ictl vbl vdd 0 {cell}" for k in range(4)]
    lines += [f"Cwire{k} p{k} 0 {PHASE_WIRE + PHASE_RUN:g}" for k in range(8)]
    lines.append("Ikick 0 p0 PWL(0 0 0.1n 50u 0.3n 0)")
    lines += list(extra)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran 2p {stop:g} 0 {MAX_STEP:g}", "let vd = v(p0) - v(p4)", f"wrdata {wave} vd",
              "quit", ".endc"]
    return "\n".join(lines)


def op_deck(candidate, vdd, current, extra):
    """One stage at balance, its outputs fed back to its inputs."""
    cell, kind, _ = CANDIDATES[candidate]
    at = f"@m.xs.xmt.m{TAIL_MODEL[kind]}"
    lines = bias_lines(candidate, vdd, current)
    lines += [f"Xs on op op on tail ictl vbl vdd 0 {cell}", tail_source("wide", "tail", f"{extra:g}", kind)]
    lines += [".control", "set num_threads=1", "op", f"let tail_vds = {at}[vds]",
              f"let tail_vdsat = {at}[vdsat]", "print tail_vds tail_vdsat", "quit", ".endc"]
    return "\n".join(lines)


def steering(current, kind, start=None):
    """The step idles on stage 1's tail and moves to stage 3's for one pulse.
    Each injected stage gives half the step from its own tail, as the
    injected stages do in the lane."""
    step = STEP * current
    if start is None:
        idle, pulse = f"{step:g}", "0"
    else:
        points = [0, start, start + PULSE_EDGE, start + PULSE, start + PULSE + PULSE_EDGE]
        high = [step, step, 0, 0, step]
        idle = "PWL(" + " ".join(f"{t:g} {v:g}" for t, v in zip(points, high)) + ")"
        pulse = "PWL(" + " ".join(f"{t:g} {step - v:g}" for t, v in zip(points, high)) + ")"
    return [tail_source("share1", "t1", f"{-step / 2:g}", kind), tail_source("share3", "t3", f"{-step / 2:g}", kind),
            tail_source("idle", "t1", idle, kind), tail_source("pulse", "t3", pulse, kind)]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
class Stage:
    def __init__(self, sim, candidate, vdd):
        self.sim = sim
        self.candidate = candidate
        self.kind = CANDIDATES[candidate][1]
        self.vdd = vdd
        self.count = 0

    def wave(self, current, extra=(), stop=STOP):
        self.count += 1
        name = f"{self.candidate}_ring{self.count:02d}"
        self.sim.run(name, ring_deck(self.candidate, self.vdd, current, extra, stop, f"{name}.txt"))
        table = self.sim.table(f"{name}.txt")
        if "time" not in table or "vd" not in table:
            raise SimError(f"{name}: the wave file lacks time or vd")

        # ngspice writes a PWL breakpoint twice
        keep = np.concatenate([[True], np.diff(table["time"]) > 0])
        return table["time"][keep], table["vd"][keep]

    def frequency(self, current, extra=()):
        """Frequency after the start-up; None where the ring stopped or runs
        too slowly for three rising crossings in the window."""
        t, vd = self.wave(current, extra)
        if measure.peak_to_peak(t, vd, start=SETTLE) < MIN_SWING:
            return None
        try:
            return measure.frequency(t, vd, start=SETTLE, min_cycles=2)
        except MeasureError:
            return None

    def current_for_target(self):
        """Tail current for 625 MHz, and the coarse scan before it.

        The scan comes first because a stage can stop oscillating at high
        current, and the bisection then runs on the logarithm of the current
        inside the first step that crosses 625 MHz."""
        scan = [(current, self.frequency(current)) for current in np.geomspace(LOWEST, HIGHEST, SCAN)]
        crossing = [index for index, (_, found) in enumerate(scan) if found is not None and found >= TARGET]
        if not crossing or crossing[0] == 0:
            return None, scan
        low, high = scan[crossing[0] - 1][0], scan[crossing[0]][0]
        for _ in range(HALVINGS):
            middle = math.sqrt(low * high)
            found = self.frequency(middle)
            if found is None or found < TARGET:
                low = middle
            else:
                high = middle
        return math.sqrt(low * high), scan

    def missed(self, scan):
        """Figures of a stage that never reaches 625 MHz: its fastest scan
        point, and the first current above it at which the ring stopped."""
        measured = [(found, current) for current, found in scan if found is not None]
        if not measured:
            return {"reaches_625": 0, "scan_oscillates": 0}
        top, fastest = max(measured)
        figures = {"reaches_625": 0, "scan_oscillates": 1, "fmax_mhz": top / 1e6, "fmax_current_ua": fastest * 1e6,
                   "fmax_margin_mv": self.margin(fastest, 0.0) * 1e3}
        stopped = [current for current, found in scan if current > fastest and found is None]
        if stopped:
            figures["stop_current_ua"] = stopped[0] * 1e6
            figures["stop_margin_mv"] = self.margin(stopped[0], 0.0) * 1e3
        return figures

    def margin(self, current, extra):
        self.count += 1
        values = self.sim.run(f"{self.candidate}_op{self.count:02d}", op_deck(self.candidate, self.vdd, current, extra),
                              expect=("tail_vds", "tail_vdsat"))
        return margin(values["tail_vds"], values["tail_vdsat"])

    def phase_response(self, current):
        """Phase advance in degrees of one pulse at each of eight phases of a cycle."""
        t, vd = self.wave(current, steering(current, self.kind), PULSE_STOP)
        reference = measure.crossings(t, vd, 0.0, "rise")
        after = reference[reference > PULSE_AT]
        if after.size < 2:
            raise SimError(f"{self.candidate}: the steered ring stopped")
        period = float(after[1] - after[0])
        shifts = []
        for index in range(PHASES):
            start = after[0] + index * period / PHASES
            t, vd = self.wave(current, steering(current, self.kind, start), PULSE_STOP)
            pulsed = measure.crossings(t, vd, 0.0, "rise")
            shifts.append(phase_shift(reference, pulsed, period, start + PULSE + PULSE_SETTLE * period))
        return shifts

    def figures(self):
        current, scan = self.current_for_target()
        if current is None:
            return self.missed(scan)
        base = self.frequency(current)
        one = self.frequency(current, [tail_source("one", "t1", f"{ONE_STAGE * current:g}", self.kind)])
        every = self.frequency(current * (1 + ALL_STAGES))
        if None in (base, one, every):
            raise SimError(f"{self.candidate}: the ring stopped at {current:g} A")
        if abs(base / TARGET - 1) > CLOSE:
            raise SimError(f"{self.candidate}: the bisection ended at {base / 1e6:.1f} MHz")
        shifts = self.phase_response(current)
        return {
            "reaches_625": 1,
            "current_ua": current * 1e6,
            "frequency_mhz": base / 1e6,
            "margin_mv": self.margin(current, 0.0) * 1e3,
            "margin_wide_mv": self.margin(current, (WIDE_TAIL - 1) * current) * 1e3,
            "s1": (one / base - 1) / ONE_STAGE,
            "sall": (every / base - 1) / ALL_STAGES,
            "phase_pp_deg": max(shifts) - min(shifts),
            "phase_mean_deg": float(np.mean(shifts)),
        }


def bench():
    sim = Sim.from_environment(includes=[HERE / "candidates.spice"])
    vdd = corner_vdd()
    with ThreadPoolExecutor(len(CANDIDATES)) as pool:
        results = {name: pool.submit(Stage(sim, name, vdd).figures) for name in CANDIDATES}
        results = {name: future.result() for name, future in results.items()}
    for name, figures in results.items():
        for key, value in figures.items():
            print(f"{name}_{key} = {value:.6g}", flush=True)


# ----------------------------------------------------------------------------
# Table over the corners
# ----------------------------------------------------------------------------
LOCKED = ("tt", "ss", "ff")
CORNERS = LOCKED + ("ss_cold", "ff_hot_low", "sf_cold")
COLUMNS = (("current_ua", "I(625) uA", "{:.1f}"), ("margin_mv", "margin mV", "{:.0f}"),
           ("margin_wide_mv", "at 1.5 I", "{:.0f}"), ("s1", "S1", "{:.2f}"), ("sall", "Sall", "{:.2f}"),
           ("phase_pp_deg", "phase pp", "{:.1f}"), ("phase_mean_deg", "mean", "{:.1f}"))


def table(paths):
    corners = {Path(path).stem: read_figures(Path(path).read_text()) for path in paths}
    missing = [corner for corner in CORNERS if corner not in corners]
    if missing:
        raise SimError(f"no output of corner {', '.join(missing)}")
    rows = [["stage", "corner"] + [title for _, title, _ in COLUMNS]]
    notes = []
    spans = []
    for name in CANDIDATES:
        currents = {}
        for corner in CORNERS:
            figures = corners[corner]
            if f"{name}_reaches_625" not in figures:
                raise SimError(f"{corner}: no figures of candidate {name}")
            reached = figures[f"{name}_reaches_625"] == 1
            cells = [fmt.format(figures[f"{name}_{key}"]) if reached else "-" for key, _, fmt in COLUMNS]
            rows.append([name.upper(), corner] + cells)
            currents[corner] = figures[f"{name}_current_ua"] if reached else None
            if not reached:
                notes.append(f"{name.upper()} at {corner}: " + _missed(name, figures))
        spans.append((name.upper(), span(currents[corner] for corner in LOCKED), span(currents.values())))
    widths = [max(len(row[i]) for row in rows) for i in range(len(rows[0]))]
    for row in rows:
        print("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())
    print()
    for line in notes:
        print(line)
    for name, locked, every in spans:
        print(f"{name} current span over {'/'.join(LOCKED)}: {_ratio(locked)}, over all corners: {_ratio(every)}")


def _missed(name, figures):
    if figures[f"{name}_scan_oscillates"] != 1:
        return "no frequency measured at any scan current"
    text = (f"at most {figures[f'{name}_fmax_mhz']:.0f} MHz over the scan, at {figures[f'{name}_fmax_current_ua']:.0f} uA "
            f"with {figures[f'{name}_fmax_margin_mv']:.0f} mV tail margin")
    if f"{name}_stop_current_ua" in figures:
        text += (f", stopped at {figures[f'{name}_stop_current_ua']:.0f} uA "
                 f"with {figures[f'{name}_stop_margin_mv']:.0f} mV")
    return text


def _ratio(value):
    return "none (a corner misses 625 MHz)" if value is None else f"{value:.3f}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", nargs="?", default="bench", choices=("bench", "table"))
    parser.add_argument("outputs", nargs="*", help="signoff sim output of each corner, for table")
    args = parser.parse_args()
    try:
        if args.mode == "table":
            if not args.outputs:
                raise SimError("table needs the output of at least one corner")
            table(args.outputs)
        else:
            bench()
    except (SimError, MeasureError, OSError) as error:
        print(f"stage bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
