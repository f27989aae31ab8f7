# ============================================================================
# headroom.py    clock-path tail margins and injection step ratio
# ============================================================================
import re

from .spice import SimError

IREF = 50e-6
DATA_COMMON_MODE = 1.25

# subcircuits whose tail sources are judged, and the port that biases them
TAIL_CELLS = {"ring": "ictl", "ring_stage": "ictl", "ring_stage_injected": "ictl",
              "stage_buffer": "ictl", "swing_bias": "ictl", "pulse_gen": "ibias"}
STAGES = ("ring_stage", "stage_buffer")
# parents whose ring_stage replicas are judged, but not their own devices
REPLICA_CELLS = ("edge_det", "clkbuf")
NFET = re.compile(r"sky130_fd_pr__nfet_01v8\w*$", re.IGNORECASE)
PARAMETER = re.compile(r"(\w+)\s*=\s*([-+0-9.eE]+)")
# a source below this share of its ideal current is switched off in that state
OFF_SHARE = 0.05

# op states: (name, wide, a and b agree)
STATES = (("narrow", 0, True), ("wide", 1, True), ("wide_pulse", 1, False))


class HeadroomError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------
def subcircuits(text):
    """Every subcircuit: its ports and its instance lines, split into words."""
    cells = {}
    current = None
    for raw in _joined(text):
        words = raw.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            ports = [w.lower() for w in words[2:] if "=" not in w]
            current = cells[words[1].lower()] = {"ports": ports, "lines": []}
        elif key == ".ends":
            current = None
        elif current is not None and key.startswith(("x", "m")):
            current["lines"].append([w.lower() for w in words if not w.startswith("$")])
    return cells


def _joined(text):
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def _device(words):
    """(name, nets, model, parameters) of a transistor line, or None."""
    nets = [w for w in words[1:] if "=" not in w]
    if len(nets) < 5 or not NFET.match(nets[-1]):
        return None
    params = {k.lower(): float(v) for k, v in PARAMETER.findall(" ".join(words))}
    return words[0], nets[:4], nets[4], params


def tail_sources(cells, top):
    """Paths, models and sizes of the tail sources under the instances in top.

    top maps an instance name of the deck to its subcircuit. A tail source is
    an n device whose gate is the cell's bias port and whose source is vss,
    and that is not itself the diode.
    """
    found = []

    def walk(cell, path):
        if cell not in cells:
            raise HeadroomError(f"the cell netlist has no subcircuit {cell}")
        bias = TAIL_CELLS.get(cell)
        devices = [d for d in map(_device, cells[cell]["lines"]) if d is not None]
        # Outside pulse_gen a tail feeds an LVT input pair. Magic's extraction
        # writes a device's two diffusion terminals in either order, so both
        # of each pair device's are taken (the drawn ring listed a pair's
        # source first, and only one of its four tails was found).
        pairs = {net for _, nets, model, _ in devices if model.endswith("_lvt") for net in (nets[0], nets[2])}
        for words in cells[cell]["lines"]:
            device = _device(words)
            if device is not None:
                name, (drain, gate, source, _), model, params = device
                if bias is not None and gate == bias and drain == "vss" and source != "vss":
                    raise HeadroomError(f"{path}.{name}: a bias-gated device with vss as its drain; "
                                        f"its margin would be read with the wrong sign")
                feeds = cell == "pulse_gen" or drain in pairs
                if bias is not None and gate == bias and source == "vss" and drain != gate and feeds:
                    found.append({"path": f"{path}.{name}", "model": model, "params": params,
                                  "cell": cell})
                continue
            child = words[-1]
            if child in cells and (bias is not None or child in STAGES):
                walk(child, f"{path}.{words[0]}")

    for instance, cell in top.items():
        if cell not in cells:
            raise HeadroomError(f"the cell netlist has no subcircuit {cell}")
        if cell in REPLICA_CELLS:
            for words in cells[cell]["lines"]:
                if words[-1] in STAGES:
                    walk(words[-1], f"{instance}.{words[0]}")
        else:
            walk(cell, instance)
    if not found:
        raise HeadroomError("no tail source found")
    return found


def units(params):
    """Width times multiplier, the device's share of its mirror."""
    return params.get("w", 0.0) * params.get("mult", params.get("m", 1.0))


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def deck(code, wide, agree, sources, copy):
    """Operating point of the clock path at a code, data balanced at the limiter.

    The limiter sees the CTLE output at its common mode with no difference,
    its least tail margin. pulse_gen's pairs come from ideal levels, so the
    step sits where a held edge puts it (agree: injn, differ: injp).
    """
    bits = [(code >> bit) & 1 for bit in range(5)]
    lines = ["Vdd vdd 0 {vdd}", f"Iref vdd iref {IREF:g}",
             "Xbias iref ib_ctle ib_ring ib_dac vdd 0 bias",
             "XMctle ib_ctle ib_ctle 0 0 sky130_fd_pr__nfet_01v8 w=12 l=0.5",
             "Xswing ib_ring ictlr wide vbl vdd 0 swing_bias",
             "Xdac ib_dac code0 code1 code2 code3 code4 trim0 trim1 ictl ictlr vdd 0 ring_dac",
             "Xring p0 p1 p2 p3 p4 p5 p6 p7 injp injn ictl vbl rstb vdd 0 ring",
             "Xclk p0 p1 p2 p3 p4 p5 p6 p7 ictlr vbl ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 vdd 0 clkbuf",
             f"Vdata dp 0 {DATA_COMMON_MODE}", "Vdatan dn dp 0",
             "Xedge dp dn vdd ictlr vbl ea eab eb ebb vdd 0 edge_det",
             "Xpulse a ab b bb wide injp injn ictlr vdd 0 pulse_gen",
             "Vrstb rstb 0 {vdd}", f"Vwide wide 0 {{vdd*{int(wide)}}}",
             "Va a 0 {vdd}", "Vab ab 0 0",
             f"Vb b 0 {{vdd*{int(agree)}}}", f"Vbb bb 0 {{vdd*{int(not agree)}}}",
             "Vtrim0 trim0 0 0", "Vtrim1 trim1 0 0"]
    lines += [f"Vcode{bit} code{bit} 0 {{vdd*{value}}}" for bit, value in enumerate(bits)]
    lines += [".control", "set num_threads=1", "op"]
    for index, source in enumerate(sources + [copy]):
        at = f"@m.{source['path']}.m{source['model']}"
        lines += [f"let v{index} = {at}[vds]", f"let s{index} = {at}[vdsat]", f"let i{index} = {at}[id]",
                  f"print v{index} s{index} i{index}"]
    lines += ["quit", ".endc"]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def margins(values, sources):
    """Saturation margin (Vds - Vdsat) and drain current of each source, in V and A."""
    result = []
    for index, source in enumerate(sources):
        try:
            vds, vdsat, current = (values[f"{key}{index}"] for key in ("v", "s", "i"))
        except KeyError:
            raise HeadroomError(f"no operating point printed for {source['path']}") from None
        result.append({**source, "margin": vds - abs(vdsat), "current": abs(current)})
    return result


def step_errors(results, copy_current, copy_units):
    """Error of each conducting pulse_gen source against its mirror ratio, in %."""
    if copy_current <= 0 or copy_units <= 0:
        raise HeadroomError("the copy diode carries no current")
    errors = []
    for item in results:
        if item["cell"] != "pulse_gen":
            continue
        ideal = copy_current * units(item["params"]) / copy_units
        if item["current"] < OFF_SHARE * ideal:
            continue
        errors.append(100.0 * (item["current"] / ideal - 1.0))
    if not errors:
        raise HeadroomError("no pulse_gen source conducts")
    return errors


def copy_diode(cells):
    """ring_dac's copy diode, which pulse_gen's sources mirror."""
    for words in cells.get("ring_dac", {"lines": []})["lines"]:
        device = _device(words)
        if device is not None and device[1][:2] == ["ictl_copy", "ictl_copy"]:
            name, _, model, params = device
            return {"path": f"xdac.{name}", "model": model, "params": params, "cell": "ring_dac"}
    raise HeadroomError("ring_dac has no ictl_copy diode")


def measure(sim, code):
    """Least tail margin over the states, and the worst step ratio error."""
    try:
        text = sim.netlist.read_text()
    except OSError as error:
        raise SimError(f"cell netlist unreadable: {error}") from None
    cells = subcircuits(text)
    top = {"xring": "ring", "xclk": "clkbuf", "xedge": "edge_det", "xswing": "swing_bias",
           "xpulse": "pulse_gen"}
    sources = tail_sources(cells, top)
    copy = copy_diode(cells)
    worst = {}
    errors = []
    for name, wide, agree in STATES:
        expect = [f"{key}{index}" for index in range(len(sources) + 1) for key in "vsi"]
        values = sim.run(f"headroom_{name}", deck(code, wide, agree, sources, copy), expect=expect)
        results = margins(values, sources + [copy])
        copy_current = results.pop()["current"]
        for item in results:
            if item["cell"] == "pulse_gen" and item["current"] < OFF_SHARE * copy_current:
                continue
            key = item["path"]
            worst[key] = min(worst.get(key, item["margin"]), item["margin"])
        errors += step_errors(results, copy_current, units(copy["params"]))
    return worst, max(errors, key=abs)
