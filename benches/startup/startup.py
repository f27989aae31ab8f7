#!/usr/bin/env python3
# ============================================================================
# startup.py    CAL's first window after power-up
# ============================================================================
# The lane (pads idle) is powered from zero: vdd and the 50 uA into iref
# ramp up together in RAMP, the control pins follow vdd at RESET's levels,
# and rstb rises RSTB_DELAY after rst_n, as the training logic does it. The
# vote, retimer and deser are left out: they hang on the slicers, ck2 and the
# ideal supply, never on a bias net, and they hold most of the lane's devices.
# Each start-up deck releases rst_n a time D after the ramp ends and runs
# until its ring has settled; a reference deck starts from the operating
# point. The training logic then runs CAL in Icarus on the corner's lane
# model, its ring following the measured start-up, once for each D and once
# settled.
import json
import resource
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[0]))
sys.path.insert(0, str(HERE.parents[1]))
sys.path.insert(0, str(HERE.parents[0] / "logic"))
sys.path.insert(0, str(HERE.parents[0] / "settle"))

import build  # noqa: E402
from rxbench import lane  # noqa: E402
from rxbench.measure import MeasureError  # noqa: E402
from rxbench.modelrun import corner_name  # noqa: E402
from rxbench.spice import Sim, SimError, corner_vdd  # noqa: E402
from settle import edge_frequency, rising_edges  # noqa: E402
from layout.merge import logical_lines  # noqa: E402

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------
RAMP           = 20e-9                   # s, vdd and iref from zero to full
RSTB_DELAY     = 0.528e-6                # s, rst_n released to rstb rising (RESET), held to the RTL's
RSTB_SLACK     = 8e-9                    # s, one refclk period either way
DELAYS         = (0.0, 0.5e-6, 1.0e-6)  # s, rst_n released after the ramp's end
CODE, TRIM     = 16, 1                   # what RESET drives
SETTLED_BY     = 1.6e-6                  # s after the ramp's end, end of the longest ring run
MIN_RUN        = 0.3e-6                  # s, least ring run after rstb in every deck
TAIL           = 100e-9                  # s, last stretch of a deck held to the reference
TOLERANCE      = 1e-3                    # relative, settled
BLOCK          = 16                      # ring cycles a block of the settling time
REFERENCE_RSTB = 2e-9                    # s, rstb in the reference deck
REFERENCE_FROM = 50e-9                   # s
REFERENCE_STOP = 250e-9                  # s
STEP, MAX_STEP = 5e-12, 20e-12           # s, as the lane bench
LIMIT_PCT      = 1.0                     # free-running error after calibration
ACQ            = 2                       # the state that a successful CAL enters
WORKERS        = 4
TIMEOUT        = 4 * 3600                # s of wall time a deck
LEFT_OUT       = ("vote", "retimer", "deser")
TOP            = "lane_clock"
PARAMS         = HERE.parents[1] / "tests" / "cases" / "corners"

SIGNALS = ["v(xlane.p0)", "v(xlane.p4)"]


def label(delay):
    return f"d{round(delay * 1e9)}"


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def control_source(name, node, level):
    """A control pin at RESET's level, following the supply through 1 kOhm."""
    source = f"E{name} {node}_s 0 vdd_lane 0 1" if level else f"V{name} {node}_s 0 0"
    return f"{source}\nR{name} {node}_s {node} 1k"


def clock_top(text, top="lane"):
    """The lane top without the LEFT_OUT blocks, as TOP, and its ports.

    A port that only a left-out block used is dropped.
    """
    inside, kept, dropped, ports = False, [], 0, None
    for line in logical_lines(text):
        low = line.lower().split()
        if low[:2] == [".subckt", top]:
            inside, ports = True, low[2:]
        elif inside and low[:1] == [".ends"]:
            inside = False
        elif inside and low and low[0].startswith("x"):
            if low[-1] in LEFT_OUT:
                dropped += 1
            else:
                kept.append(low)
    if ports is None or inside:
        raise MeasureError(f"no complete subcircuit {top}")
    if dropped != len(LEFT_OUT) or not kept:
        raise MeasureError(f"{dropped} blocks left out of {top}, not {len(LEFT_OUT)}")
    used = {net for words in kept for net in words[1:-1]}
    ports = [port for port in ports if port in used]
    lines = [f".subckt {TOP} {' '.join(ports)}"] + [" ".join(words) for words in kept] + [f".ends {TOP}"]
    return "\n".join(lines) + "\n", ports


def deck_body(vdd, rstb_at, stop, out_file, ports, ramp=True):
    """The lane with pads idle, powered by a ramp from zero (or settled), rstb rising at rstb_at."""
    if not 0 < rstb_at < stop:
        raise ValueError(f"rstb at {rstb_at!r} s must fall inside the run of {stop!r} s")
    supply = f"pwl(0 0 {RAMP:.6g} {vdd:.4f})" if ramp else f"{vdd:.4f}"
    reference = f"pwl(0 0 {RAMP:.6g} {lane.REF_CURRENT:g})" if ramp else f"{lane.REF_CURRENT:g}"
    text = [
        f"Vsupply vdd_lane 0 {supply}",
        f"Iref vdd_lane iref {reference}",
        # far end idle: 0 V behind 50 ohm each side, through the channel and the coupling
        "Vfp fp 0 0\nVfn fn 0 0\nRfp fp chp 50\nRfn fn chn 50",
        "Xch chp chn farp farn channel",
        "Cacp farp inp 100n\nCacn farn inn 100n",
    ]
    for bit in range(5):
        text.append(control_source(f"code{bit}", f"code{bit}", (CODE >> bit) & 1))
    for bit in range(2):
        text.append(control_source(f"trim{bit}", f"trim{bit}", (TRIM >> bit) & 1))
    for name in ("inj_en", "wide"):
        text.append(control_source(name, name, 0))
    text.append(f"Vrelease release 0 pwl(0 0 {rstb_at:.6g} 0 {rstb_at + 50e-12:.6g} 1)\n"
                "Brstb rstb_s 0 V=v(vdd_lane)*v(release)\nRrstb rstb_s rstb 1k")
    if ports[-2:] != ["vdd", "vss"]:
        raise MeasureError(f"{TOP} does not end in vdd vss: {' '.join(ports)}")
    text.append(f"Xlane {' '.join(ports[:-2])} vdd_lane 0 {TOP}")
    text.append(".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
                f"save {' '.join(SIGNALS)}\n"
                f"tran {STEP:.4g} {stop:.6g} 0 {MAX_STEP:.4g}\n"
                f"let vd = {SIGNALS[0]} - {SIGNALS[1]}\n"
                f"wrdata {out_file} vd\n"
                "quit\n.endc")
    return "\n".join(text) + "\n"


def release_time(delay):
    """rstb's rise in a start-up deck released delay after the ramp."""
    return RAMP + delay + RSTB_DELAY


def stop_time(delay):
    rstb = release_time(delay)
    return max(rstb + MIN_RUN, RAMP + SETTLED_BY)


def decks(vdd, top):
    """Deck bodies by name; top is the path of the lane top without the back end."""
    text, ports = clock_top(lane.LANE.read_text())
    Path(top).write_text("* lane top without vote, retimer and deser, written by benches/startup/startup.py\n"
                         + text)
    head = f".include {top}\n.include {lane.CHANNEL}\n"
    runs = {"reference": head + deck_body(vdd, REFERENCE_RSTB, REFERENCE_STOP, "reference.txt", ports,
                                          ramp=False)}
    runs.update({label(delay): head + deck_body(vdd, release_time(delay), stop_time(delay),
                                                f"{label(delay)}.txt", ports)
                 for delay in DELAYS})
    return runs


def simulate(sim, name, body):
    """One deck in a worker process, so that its CPU log line is its own."""
    sim.run(name, body, timeout=TIMEOUT)
    return name


# ----------------------------------------------------------------------------
# The ring's start-up
# ----------------------------------------------------------------------------
def edges_after(sim, name, rstb):
    """Rising ring edges after rstb, in s from rstb."""
    table = sim.table(f"{name}.txt")
    if "time" not in table or "vd" not in table:
        raise MeasureError(f"{name}.txt lacks time or vd")
    edges = rising_edges(table["time"], table["vd"], rstb) - rstb
    if edges.size < 2 * BLOCK:
        raise MeasureError(f"{name}: only {edges.size} ring edges after rstb")
    return edges


def settling_time(edges, reference, tolerance=TOLERANCE, block=BLOCK):
    """Time after rstb from which every run of block cycles stays within tolerance of reference."""
    edges = np.asarray(edges, dtype=float)
    if edges.size <= block:
        raise MeasureError(f"{edges.size} edges hold no block of {block} cycles")
    rates = block / (edges[block:] - edges[:-block]) / reference - 1
    outside = np.nonzero(np.abs(rates) > tolerance)[0]
    if outside.size == 0:
        return float(edges[block])
    last = int(outside[-1])
    if last == rates.size - 1:
        raise MeasureError("the ring is outside the tolerance in its last block")
    return float(edges[last + 1 + block])


def tail_error(edges, reference, span=TAIL):
    """Mean rate of the last span of edges against reference, less one."""
    end = float(edges[-1])
    return edge_frequency(edges, end - span, end) / reference - 1


# ----------------------------------------------------------------------------
# CAL in Icarus
# ----------------------------------------------------------------------------
def run_cal(runner, build_dir, name, params, profile=None, first_edge=None):
    result_path = Path(build_dir) / f"cal_{name}.json"
    result_path.unlink(missing_ok=True)
    env = {"STARTUP_PARAMS": str(params), "STARTUP_RESULT": str(result_path),
           "STARTUP_PROFILE": json.dumps(profile) if profile else "",
           "STARTUP_FIRST_EDGE": repr(first_edge) if first_edge is not None else ""}
    build.run(runner, build_dir, "startup_case", extra_env=env, results=f"results_{name}.xml")
    if not result_path.is_file():
        raise build.BuildError(f"CAL run {name} wrote no result")
    result = json.loads(result_path.read_text())
    if abs(result["rstb_delay_s"] - RSTB_DELAY) > RSTB_SLACK:
        raise MeasureError(f"the logic raised rstb {result['rstb_delay_s'] * 1e6:.3f} us after rst_n, "
                           f"the decks {RSTB_DELAY * 1e6:.3f} us")
    if not result["windows"]:
        raise MeasureError(f"CAL run {name} counted no window")
    return result


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def emit(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def emit_cal(name, result):
    code, count = result["windows"][0]
    if code != CODE:
        raise MeasureError(f"CAL's first window ran at code {code}, not {CODE}")
    emit(f"{name}_first_count", count)
    emit(f"{name}_code", result["code"])
    emit(f"{name}_error_pct", result["error_pct"])
    emit(f"{name}_state", result["state"])
    emit(f"{name}_cal_timeout", result["cal_timeout"])


def cal_passed(result):
    """CAL ended in ACQ without its time-out, on a code within LIMIT_PCT of 625 MHz."""
    return (result["state"] == ACQ and not result["cal_timeout"]
            and abs(result["error_pct"]) <= LIMIT_PCT)


def bench(sim, vdd, corner):
    params = PARAMS / f"{corner}.json"
    if not params.is_file():
        raise MeasureError(f"no parameter file {params}")
    runs = decks(vdd, Path(sim.workdir) / f"{TOP}.spice")
    with ProcessPoolExecutor(WORKERS) as pool:
        futures = [pool.submit(simulate, sim, name, body) for name, body in runs.items()]
        for future in futures:
            future.result()

    reference_edges = edges_after(sim, "reference", REFERENCE_RSTB)
    reference = edge_frequency(reference_edges, REFERENCE_FROM - REFERENCE_RSTB,
                               REFERENCE_STOP - REFERENCE_RSTB)
    emit("settled_mhz", reference / 1e6)
    emit("settled_first_edge_ns", reference_edges[0] * 1e9)

    build_dir = Path(sim.workdir) / "logic"
    build_dir.mkdir(parents=True, exist_ok=True)
    runner = build.build(build_dir.resolve())
    settled = run_cal(runner, build_dir.resolve(), "settled", params, first_edge=float(reference_edges[0]))
    emit("rstb_delay_us", settled["rstb_delay_s"] * 1e6)
    emit_cal("settled", settled)
    if not cal_passed(settled):
        raise MeasureError(f"CAL on the settled ring did not pass: {settled}")

    # A release that can't be judged is reported and the others still run;
    # the bench then fails.
    failed = []
    for delay in DELAYS:
        name = label(delay)
        try:
            edges = edges_after(sim, name, release_time(delay))
            tail = tail_error(edges, reference)
            emit(f"{name}_first_edge_ns", edges[0] * 1e9)
            emit(f"{name}_tail_pct", 100 * tail)
            if abs(tail) > TOLERANCE:
                raise MeasureError(f"{name}: the ring ends {100 * tail:+.3f} % from the settled one")
            emit(f"{name}_settled_after_ns", settling_time(edges, reference) * 1e9)
            result = run_cal(runner, build_dir.resolve(), name, params,
                             profile={"edges_s": edges.tolist(), "settled_hz": reference})
            emit_cal(name, result)
        except MeasureError as error:
            print(f"release {name} not judged: {error}", file=sys.stderr, flush=True)
            failed.append(name)
            continue
        kept = cal_passed(result) and result["code"] == settled["code"]
        emit(f"{name}_kept_settled_code", int(kept))

    emit("cpu_min", cpu_seconds() / 60)
    if failed:
        raise MeasureError(f"releases not judged: {', '.join(failed)}")


def main():
    try:
        bench(Sim.from_environment(), corner_vdd(), corner_name())
    except (SimError, MeasureError, build.BuildError, ValueError) as error:
        print(f"bench startup failed: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
