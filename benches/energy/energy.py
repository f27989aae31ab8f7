#!/usr/bin/env python3
# ============================================================================
# energy.py    energy per bit of each block group in the stress lane
# ============================================================================
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from rxbench import frontend, lane, ring, sources  # noqa: E402
from rxbench.measure import MeasureError  # noqa: E402
from rxbench.spice import Sim, SimError, corner_vdd  # noqa: E402
from layout.merge import logical_lines  # noqa: E402

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------
TARGET   = 625e6                         # Hz, ring frequency the code is chosen for
METER    = 5e-3                          # ohm, series meter from the lane's rail to a group
CLOSURE  = 1e-3                          # relative, groups' sum against the lane's own meter
GROUPS = {
    "rx_term":   ("rx_term",),
    "ctle":      ("ctle",),
    "injection": ("edge_det", "pulse_gen"),
    "clock":     ("ring", "ring_dac", "bias", "swing_bias"),
    "clkbuf":    ("clkbuf",),
    "slicers":   ("slicer",),
    "backend":   ("vote", "retimer", "deser"),
}


# ----------------------------------------------------------------------------
# Metered lane top
# ----------------------------------------------------------------------------
def metered_top(text, top="lane", name="lane_metered"):
    """The lane top with one supply port a block group in place of vdd."""
    group_of = {cell: group for group, cells in GROUPS.items() for cell in cells}
    out, inside, seen = [], False, set()
    for line in logical_lines(text):
        words = line.split()
        low = [word.lower() for word in words]
        if low[:2] == [".subckt", top]:
            inside = True
            ports = []
            for word in low[2:]:
                ports += [f"vdd_{group}" for group in GROUPS] if word == "vdd" else [word]
            out.append(" ".join([".subckt", name] + ports))
        elif inside and low[:1] == [".ends"]:
            inside = False
            out.append(f".ends {name}")
        elif inside and low and low[0].startswith("x") and "vdd" in low[1:]:
            cell = low[-1]
            if cell not in group_of:
                raise MeasureError(f"instance {words[0]} of {cell} is in no energy group")
            seen.add(group_of[cell])
            out.append(" ".join(f"vdd_{group_of[cell]}" if word == "vdd" else word for word in low))
        else:
            out.append(line)
    if inside or not seen:
        raise MeasureError(f"no complete subcircuit {top} with supplied instances")
    empty = sorted(set(GROUPS) - seen)
    if empty:
        raise MeasureError(f"energy groups without an instance: {', '.join(empty)}")
    return "\n".join(out) + "\n"


def metered_deck(body):
    """The lane bench's deck body with the metered top and a meter on each group."""
    ports = " ".join(f"vdd_{group}" for group in GROUPS)
    instance = "sack vdd_lane 0 lane"
    if body.count(instance) != 1:
        raise MeasureError("the lane instance was not found once in the deck")
    body = body.replace(instance, f"sack {ports} 0 lane_metered")
    meters = [f"Rmeter_{group} vdd_lane vdd_{group} {METER:g}" for group in GROUPS]
    # The drop over 5 mOhm is microvolts on 1.8 V, so it is formed in the
    # simulator's double precision and not from the written voltages.
    currents = [f"let imeter_{group} = (v(vdd_lane) - v(vdd_{group})) / {METER:g}" for group in GROUPS]
    lines = []
    for line in body.splitlines():
        if line.startswith("save "):
            line += " " + " ".join(f"v(vdd_{group})" for group in GROUPS)
        elif line.startswith("wrdata "):
            lines += currents
            line += " " + " ".join(f"imeter_{group}" for group in GROUPS)
        lines.append(line)
    return "\n".join(meters + lines) + "\n"


# ----------------------------------------------------------------------------
# Energy
# ----------------------------------------------------------------------------
def group_energies(time, voltage, currents, rate):
    """Each group's mean signed power on the lane's rail, per bit (pJ)."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise strictly over two or more points")
    if not rate > 0:
        raise MeasureError(f"bit rate {rate!r} is not positive")
    span = time[-1] - time[0]
    energies = {}
    for group, current in currents.items():
        current = np.asarray(current, dtype=float)
        if current.shape != time.shape or voltage.shape != time.shape:
            raise MeasureError(f"{group}: current, voltage and time differ in length")
        energies[group] = float(np.trapezoid(current * voltage, time) / span / rate * 1e12)
    return energies


def main():
    sim = Sim.from_environment()
    vdd = corner_vdd()
    frequencies = ring.dac_sweep(sim, vdd)
    code = ring.nearest_code(frequencies, TARGET)
    free = lane.probe_frequency(sim, vdd, code)
    plan = lane.LanePlan(code=code, input_common_mode=frontend.operating_point(sim)["vcm"],
                         ui=lane.data_ui(free))
    bits = sources.prbs7(plan.bits, plan.seed)

    output = "lane_energy.dat"
    body, stop = lane.deck_body(plan, vdd, bits, output)
    top = sim.workdir / "lane_metered.spice"
    top.write_text("* lane top with a supply port a block group\n" + metered_top(lane.LANE.read_text()))
    sim.run("lane_energy", f".include {top}\n.include {lane.CHANNEL}\n" + metered_deck(body))
    table = sim.table(output)
    missing = [name for name in ["time", "v(vdd_lane)", "i(vlane_supply)"]
               + [f"imeter_{group}" for group in GROUPS] if name not in table]
    if missing:
        raise MeasureError(f"{output} lacks {', '.join(missing)}")

    window = table["time"] >= plan.narrow_from
    time, voltage = table["time"][window], table["v(vdd_lane)"][window]
    energies = group_energies(time, voltage, {group: table[f"imeter_{group}"][window] for group in GROUPS},
                              plan.rate)
    energies["reference"] = group_energies(time, voltage, {"reference": np.full(time.shape, lane.REF_CURRENT)},
                                           plan.rate)["reference"]
    total = lane.energy_pj_per_bit(time, table["i(vlane_supply)"][window], voltage, plan.rate,
                                   lane.REF_CURRENT)
    summed = sum(energies.values())
    if abs(summed / total - 1) > CLOSURE:
        raise MeasureError(f"groups sum to {summed:.4f} pJ/bit against the lane's {total:.4f}")

    figures, _ = lane.analyse(table, plan, vdd, stop, None, bits, True)
    print(f"code = {code}", flush=True)
    for group, value in energies.items():
        print(f"energy_{group}_pj_per_bit = {value:.6g}", flush=True)
    print(f"energy_groups_pj_per_bit = {summed:.6g}", flush=True)
    print(f"energy_lane_pj_per_bit = {total:.6g}", flush=True)
    for name in ("bit_errors", "flagged_words", "sampling_margin_mv", "ripple_mvpp"):
        print(f"{name} = {figures[name]:.6g}", flush=True)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_min = {(usage.ru_utime + usage.ru_stime) / 60:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimError, MeasureError, ValueError) as error:
        print(f"bench energy failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
