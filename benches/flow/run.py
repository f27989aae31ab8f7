#!/usr/bin/env python3
# ============================================================================
# run.py    stock ORFS flow of the logic and its routed timing
# ============================================================================
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIB_DIR = Path("sky130A/libs.ref/sky130_fd_sc_hd/lib")
RCX_DIR = Path("sky130A/libs.tech/openlane")
# library and extraction rules of each corner
CORNERS = {
    "slow": ("sky130_fd_sc_hd__ss_100C_1v60.lib", "rules.openrcx.sky130A.max.calibre"),
    "fast": ("sky130_fd_sc_hd__ff_n40C_1v95.lib", "rules.openrcx.sky130A.min.calibre"),
}
STAGE = Path("sky130hd/tuslock_logic/base")
FLOW_THREADS = 2
NUMBER = r"(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"


class FlowError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Report parsing
# ----------------------------------------------------------------------------

def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} was not written")
    text = path.read_text()
    if not text.strip():
        raise FlowError(f"{path} is empty")
    return text


def one_match(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{what}: {len(found)} matches of {pattern!r}, expected one")
    return float(found[0])


def worst_slack(text):
    """Slack from report_worst_slack, in ns."""
    return one_match(rf"^worst slack (?:max |min )?{NUMBER}\s*$", text, "worst slack")


def clock_period(text, clock):
    """Period of one clock in an SDC written by OpenSTA."""
    return one_match(rf"^create_clock -name {clock} -period {NUMBER}\b", text, f"{clock} period")


def derate_pct(text):
    """Smallest early and late derate on cells and nets in an SDC written by OpenSTA, in %.

    All four (cell or net, early or late) must be set. A derate the wrong way round
    gives a negative figure.
    """
    margins = {}
    for line in text.splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        words = line.split()
        try:
            factor = float(words[-1])
        except ValueError:
            raise FlowError(f"unparsed derate: {line!r}") from None
        late = "-late" in words
        if late == ("-early" in words):
            raise FlowError(f"derate neither early nor late: {line!r}")
        margin = 100 * (factor - 1) if late else 100 * (1 - factor)
        kinds = [kind for kind in ("cell", "net") if f"-{kind}_delay" in words] or ["cell", "net"]
        for kind in kinds:
            key = (kind, late)
            margins[key] = min(margins.get(key, margin), margin)
    missing = [f"{kind} {'late' if late else 'early'}"
               for kind in ("cell", "net") for late in (False, True) if (kind, late) not in margins]
    if missing:
        raise FlowError(f"no derate on {', '.join(missing)}")
    return min(margins.values())


def annotation(text):
    """Unannotated drivers with a load and partially unannotated drivers of each scene.

    Reads the report that flow/sta.tcl writes: for each scene, the count of
    unannotated drivers, one line for each with its loads, then the count of
    partially unannotated drivers.
    """
    scenes = {}
    scene = None
    for line in text.splitlines():
        if not line.strip():
            continue
        words = line.split()
        if len(words) == 2 and words[0] == "scene":
            if scene is not None:
                raise FlowError(f"scene {scene} has no partially unannotated count")
            scene = words[1]
            if scene in scenes:
                raise FlowError(f"scene {scene} is reported twice")
            expected, listed, loaded = None, 0, 0
        elif scene is None:
            raise FlowError(f"annotation line outside a scene: {line!r}")
        elif (found := re.fullmatch(r"unannotated drivers (\d+)", line)) and expected is None:
            expected = int(found[1])
        elif (found := re.fullmatch(r"\s*(\d+) (\S+)", line)) and expected is not None:
            listed += 1
            loaded += int(found[1]) > 0
        elif (found := re.fullmatch(r"partially unannotated drivers (\d+)", line)) and expected is not None:
            if listed != expected:
                raise FlowError(f"scene {scene}: {listed} unannotated drivers listed, {expected} counted")
            scenes[scene] = (loaded, int(found[1]))
            scene = None
        else:
            raise FlowError(f"unparsed annotation line: {line!r}")
    if scene is not None:
        raise FlowError(f"scene {scene} has no partially unannotated count")
    if not scenes:
        raise FlowError("the annotation report holds no scene")
    return scenes


def metric(text, key):
    """One number from a metrics file that the flow writes (JSON)."""
    try:
        value = json.loads(text)[key]
    except json.JSONDecodeError as error:
        raise FlowError(f"unparsed metrics: {error}") from None
    except KeyError:
        raise FlowError(f"the metrics lack {key}") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{key} is {value!r}, not a number")
    return value


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def run(command, log, cwd, env):
    with open(log, "w") as handle:
        done = subprocess.run(command, cwd=cwd, env=env, stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"{' '.join(map(str, command))} exited {done.returncode}; see {log}")


def flow(workdir, env):
    # A stale results folder would let make skip steps.
    for name in ("objects", "logs", "reports", "results"):
        shutil.rmtree(workdir / name, ignore_errors=True)
    run(["make", "-f", Path(env["FLOW_HOME"]) / "Makefile",
         f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}"], workdir / "flow.log", workdir, env)


def timing(workdir, env, corner):
    reports = workdir / f"timing_{corner}"
    shutil.rmtree(reports, ignore_errors=True)
    reports.mkdir()
    library, rules = CORNERS[corner]
    kit = Path(env["PDK_ROOT"])
    env = dict(env,
               FLOW_LIB=str(kit / LIB_DIR / library),
               FLOW_ODB=str(workdir / "results" / STAGE / "6_final.odb"),
               FLOW_RCX_RULES=str(kit / RCX_DIR / rules),
               FLOW_SDC=str(ROOT / "flow/constraint.sdc"),
               FLOW_REPORTS=str(reports))
    run(["openroad", "-no_init", "-no_splash", "-exit", ROOT / "flow/sta.tcl"],
        reports / "sta.log", workdir, env)
    return reports


def figures(workdir):
    logs = workdir / "logs" / STAGE
    route = read_report(logs / "5_2_route.json")
    values = {"route_violations": metric(route, "detailedroute__route__drc_errors")}
    for corner in CORNERS:
        timing_reports = workdir / f"timing_{corner}"
        values[f"setup_slack_{corner}_ns"] = worst_slack(
            read_report(timing_reports / "worst_setup.rpt"))
        values[f"hold_slack_{corner}_ns"] = worst_slack(
            read_report(timing_reports / "worst_hold.rpt"))
        scenes = annotation(read_report(timing_reports / "annotation.rpt")).values()
        values[f"loaded_unannotated_drivers_{corner}"] = sum(loaded for loaded, _ in scenes)
        values[f"partially_annotated_drivers_{corner}"] = sum(partial for _, partial in scenes)
    constraints = read_report(workdir / "timing_slow/constraints.sdc")
    values["wclk_period_ns"] = clock_period(constraints, "wclk")
    values["derate_pct"] = derate_pct(constraints)
    finish = read_report(logs / "6_report.json")
    values["core_area_um2"] = metric(finish, "finish__design__core__area")
    values["cell_area_um2"] = metric(finish, "finish__design__instance__area__stdcell")
    values["cell_count"] = metric(finish, "finish__design__instance__count__stdcell")
    return values


def main():
    env = dict(os.environ)
    for key in ("FLOW_HOME", "PDK_ROOT"):
        if not env.get(key):
            print(f"${key} is not set", file=sys.stderr)
            return 1
    workdir = Path(env.get("SIGNOFF_DIR") or ROOT / "build/flow").resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    # Yosys's abc can hang under a long TMPDIR, so the flow gets a short one.
    # Two threads on every machine: the routed result then does not depend on
    # the core count, and more threads only spin beside the other benches.
    env.update(PROJECT_ROOT=str(ROOT), NUM_CORES=str(min(FLOW_THREADS, len(os.sched_getaffinity(0)))),
               TMPDIR="/tmp")
    try:
        flow(workdir, env)
        for corner in CORNERS:
            timing(workdir, env, corner)
        values = figures(workdir)
    except FlowError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
