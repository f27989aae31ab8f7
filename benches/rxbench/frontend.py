# ============================================================================
# frontend.py    termination, CTLE boost and common mode
# ============================================================================
import math
import re

import numpy as np

from .spice import SimError

# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
BOOST_FREQUENCY = 625e6
REFERENCE_CURRENT = 50e-6
TEST_CURRENT = 1e-3

# loads on dp and dn as the lane wires them
SLICERS = ("e0", "c0", "l0", "e1", "c1", "l1")
CLOCK_RESISTANCE = 300.0
VOTE_LOAD = 5e-15
LOAD_CODE = 15
CLOCK_STATES = ("sampling", "reset")
LATCH_DECIDED = 1.0
LATCH_BALANCED = 0.1

FRONTEND = """
Vdd      vdd      0 {{vdd}}
Vddctle  vddctle  0 {{vdd}}
Vddload  vddload  0 {{vdd}}
Iref     vdd      iref {iref}

Xbias    iref ibias_ctle ibias_ring ibias_dac vdd 0 bias
Victle   ibias_ctle ictle_in 0
Viring   ibias_ring   iring_in   0
Vidac    ibias_dac  idac_in  0
Xswing   iring_in ictlr 0 vbl vddload 0 swing_bias

Vsp      sp  0   dc 0 ac 0.5
Vsn      sn  0   dc 0 ac -0.5
Rsp      sp  cp  50
Rsn      sn  cn  50
Ckp      cp  inp 1u
Ckn      cn  inn 1u
{test_source}
Xterm    inp inn vcm vdd 0 rx_term
Xctle    inp inn dp dn ictle_in vddctle 0 ctle
"""


class FrontendError(ValueError):
    pass


def _load_lines(code, clocks):
    """Edge detector, its DAC bias and the six slicers on dp and dn.

    In the sampling state every slicer clock is high and each latch is
    started off decided, because a balanced StrongARM at DC is its
    metastable point, not a state the lane holds. A decided latch has both
    input devices in triode, the largest gate load it shows.
    """
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 31:
        raise FrontendError(f"code {code!r} is not an integer from 0 to 31")
    if clocks not in CLOCK_STATES:
        raise FrontendError(f"clock state {clocks!r} is not one of {CLOCK_STATES}")
    level = "{vdd}" if clocks == "sampling" else "0"

    lines = ["", "* DAC bias of the edge detector"]
    lines += [f"Vcode{bit}   code{bit} 0 {{vdd*{(code >> bit) & 1}}}" for bit in range(5)]
    lines += [
        "Vtrim0   trim0 0 0",
        "Vtrim1   trim1 0 0",
        "Xdac     idac_in code0 code1 code2 code3 code4 trim0 trim1 ictl ictlr vddload 0 ring_dac",
        "",
        "* edge detector, enabled",
        "Xedge    dp dn vddload ictlr vbl a ab b bb vddload 0 edge_det",
        "",
        "* slicers",
        f"Vclock   clock 0 {level}",
    ]
    for slicer in SLICERS:
        lines += [
            f"Rclk_{slicer}  clock clk_{slicer} {CLOCK_RESISTANCE:g}",
            f"Xs{slicer}     dp dn clk_{slicer} q_{slicer} qb_{slicer} vddload 0 slicer",
            f"Cq_{slicer}    q_{slicer}  0 {VOTE_LOAD:g}",
            f"Cqb_{slicer}   qb_{slicer} 0 {VOTE_LOAD:g}",
        ]
    return "\n".join(lines) + "\n"


def decided_latches(start):
    """Nodesets and options that hold every latch decided in the operating point.

    Gmin and source stepping are turned off because they walk every latch back
    to balance. Without them Newton must start near a solution, so every node
    outside the slicers starts from a plain operating point (start, node to
    volts) and each latch from outl low and outr at the supply.
    """
    nodes = {name: value for name, value in start.items()
             if not name.startswith("xs") and "#" not in name}
    if not nodes:
        raise FrontendError("the plain operating point gave no node voltage")
    if "vdd" not in nodes:
        raise FrontendError("the plain operating point gave no supply voltage")
    settings = [f"v({name})={value:.6g}" for name, value in sorted(nodes.items())]
    # outr is held too because with outl alone Newton ran to NaN at sf, -40 C
    for slicer in SLICERS:
        settings += [f"v(xs{slicer}.outl)=0", f"v(xs{slicer}.outr)={nodes['vdd']:.6g}"]
    lines = [".nodeset " + " ".join(settings[index:index + 6]) for index in range(0, len(settings), 6)]
    return "\n".join(lines + [".options gminsteps=0 srcsteps=0"]) + "\n"


NODE_LINE = re.compile(r"^\s*([a-z_][\w.#]*)\s*=\s*([-+0-9.eE]+)\s*$", re.IGNORECASE)


def node_voltages(text):
    """Node voltages from the output of ngspice's 'print all' after op."""
    values = {}
    for line in text.splitlines():
        match = NODE_LINE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def netlist(test_current=0.0, code=LOAD_CODE, clocks="reset"):
    """Bench around rx_term, ctle and bias, loaded as in the lane.

    test_current adds a DC current into inp and out of inn. code sets the
    DAC that biases the edge detector, and clocks holds every slicer clock
    low (reset) or high (sampling).
    """
    source = ""
    if test_current:
        source = f"Itest    inn inp dc {test_current:.6g}"
    body = FRONTEND.format(iref=f"{REFERENCE_CURRENT:.6g}", test_source=source)
    return body + _load_lines(code, clocks)


# ----------------------------------------------------------------------------
# Pure helpers
# ----------------------------------------------------------------------------
def _response(frequency, gain_db):
    try:
        frequency = np.asarray(frequency, dtype=float)
        gain_db = np.asarray(gain_db, dtype=float)
    except (TypeError, ValueError):
        raise FrontendError("frequency and gain must be numeric arrays") from None
    if frequency.ndim != 1 or frequency.shape != gain_db.shape:
        raise FrontendError("frequency and gain must be 1-D arrays of one length")
    if frequency.size < 3:
        raise FrontendError("a response needs at least three points")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(gain_db)):
        raise FrontendError("the response holds a NaN or infinity")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise FrontendError("frequency must be positive and rise strictly")
    return frequency, gain_db


def gain_at(frequency, gain_db, target):
    """Gain in dB at target, interpolated on a log frequency axis."""
    frequency, gain_db = _response(frequency, gain_db)
    if not (frequency[0] <= target <= frequency[-1]):
        raise FrontendError(f"{target:g} Hz lies outside the sweep "
                            f"{frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.interp(math.log10(target), np.log10(frequency), gain_db))


def boost(frequency, gain_db, boost_frequency=BOOST_FREQUENCY):
    """Boost, DC gain and peak of a CTLE response given in dB.

    The DC gain is read at the first point, which must lie two decades or
    more below the boost frequency.
    """
    frequency, gain_db = _response(frequency, gain_db)
    if frequency[0] > boost_frequency / 100:
        raise FrontendError(f"sweep starts at {frequency[0]:g} Hz, too close to "
                            f"{boost_frequency:g} Hz to stand for DC")
    dc = float(gain_db[0])
    at_boost = gain_at(frequency, gain_db, boost_frequency)
    peak = int(np.argmax(gain_db))
    return {
        "ctle_boost_db": at_boost - dc,
        "ctle_dc_gain_db": dc,
        "ctle_gain_625m_db": at_boost,
        "ctle_peak_gain_db": float(gain_db[peak]),
        "ctle_peak_frequency_hz": float(frequency[peak]),
    }


def worst_boost(results):
    """Smallest boost of a {state: boost result} mapping, as (state, result)."""
    if not results:
        raise FrontendError("no CTLE responses to compare")
    for state, result in results.items():
        value = result.get("ctle_boost_db") if isinstance(result, dict) else None
        if value is None or not math.isfinite(value):
            raise FrontendError(f"boost for {state!r} is {value!r}")
    state = min(results, key=lambda key: results[key]["ctle_boost_db"])
    return state, results[state]


def check_latches(splits, clocks):
    """Fail unless every slicer latch (outr - outl, volts) is in the clock state's condition.

    Sampling needs every latch decided, reset needs every one precharged.
    """
    if clocks not in CLOCK_STATES:
        raise FrontendError(f"clock state {clocks!r} is not one of {CLOCK_STATES}")
    missing = [slicer for slicer in SLICERS if slicer not in splits]
    if missing:
        raise FrontendError(f"no latch state for slicer {', '.join(missing)}")
    for slicer in SLICERS:
        value = splits[slicer]
        if value is None or not math.isfinite(value):
            raise FrontendError(f"latch of slicer {slicer} reads {value!r}")
        if clocks == "sampling" and abs(value) < LATCH_DECIDED:
            raise FrontendError(f"slicer {slicer} is not decided ({value:.3g} V) with its clock high")
        if clocks == "reset" and abs(value) > LATCH_BALANCED:
            raise FrontendError(f"slicer {slicer} is not precharged ({value:.3g} V) with its clock low")


def differential_resistance(v_inp, v_inn, current):
    """Resistance seen by a current driven into inp and out of inn."""
    values = (v_inp, v_inn, current)
    if any(value is None or not math.isfinite(value) for value in values):
        raise FrontendError(f"voltages and current must be finite, got {values!r}")
    if current == 0:
        raise FrontendError("a test current of zero gives no resistance")
    resistance = (v_inp - v_inn) / current
    if resistance <= 0:
        raise FrontendError(f"termination reads {resistance:g} ohm; the test current "
                            "or the nodes are swapped")
    return resistance


def worst_current_error(currents, target=REFERENCE_CURRENT):
    """Largest relative error of a {label: amps} mapping, as (label, error)."""
    if not currents:
        raise FrontendError("no currents to compare")
    if not target > 0:
        raise FrontendError(f"target current {target!r} A is not positive")
    for label, value in currents.items():
        if value is None or not math.isfinite(value) or value <= 0:
            raise FrontendError(f"current for {label!r} is {value!r}; the output sources nothing")
    label = max(currents, key=lambda key: abs(currents[key] - target))
    return label, (currents[label] - target) / target


def common_mode(v_outp, v_outn):
    values = (v_outp, v_outn)
    if any(value is None or not math.isfinite(value) for value in values):
        raise FrontendError(f"output voltages must be finite, got {values!r}")
    return 0.5 * (v_outp + v_outn)


# ----------------------------------------------------------------------------
# Simulations
# ----------------------------------------------------------------------------
def _ac_response(sim, code, clocks, name):
    latches = [f"latch_{slicer}" for slicer in SLICERS]
    body = netlist(code=code, clocks=clocks)
    if clocks == "sampling":
        sim.run(f"{name}_start", body + "\n".join([
            ".control", "set num_threads=1", "op", "print all", "quit", ".endc"]))
        start = (sim.workdir / f"{name}_start.log").read_text()
        body += decided_latches(node_voltages(start))
    body += "\n".join([
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        *[f"let latch_{slicer} = v(xs{slicer}.outr) - v(xs{slicer}.outl)" for slicer in SLICERS],
        "print " + " ".join(latches),
        "ac dec 100 1meg 20g",
        "let fhz = real(frequency)",
        "let gain = db(v(dp,dn)/v(inp,inn))",
        f"wrdata {name}.dat fhz gain",
        "let points = length(gain)",
        "print points",
        "quit",
        ".endc",
    ])
    values = sim.run(name, body, expect=["points", *latches])
    check_latches({slicer: values[f"latch_{slicer}"] for slicer in SLICERS}, clocks)
    table = sim.table(f"{name}.dat")
    if "fhz" not in table or "gain" not in table:
        raise SimError(f"{name}.dat lacks the fhz and gain columns")
    return boost(table["fhz"], table["gain"])


def ctle_boost(sim, code, name="frontend_ac"):
    """CTLE gain from the line nodes to dp/dn, swept 1 MHz to 20 GHz.

    The sweep runs with the slicer clocks held high and held low, and the
    state with the smaller boost is returned, with both boosts beside it.
    """
    results = {clocks: _ac_response(sim, code, clocks, f"{name}_{clocks}")
               for clocks in CLOCK_STATES}
    state, result = worst_boost(results)
    figures = dict(result)
    figures["ctle_worst_state"] = state
    for clocks, values in results.items():
        figures[f"ctle_boost_{clocks}_db"] = values["ctle_boost_db"]
    return figures


def termination(sim, name="frontend_termination"):
    """Differential termination in ohm, DC, from a 1 mA test current."""
    body = netlist(TEST_CURRENT) + "\n".join([
        ".control",
        "set num_threads=1",
        "op",
        "let term_inp = v(inp)",
        "let term_inn = v(inn)",
        "print term_inp term_inn",
        "quit",
        ".endc",
    ])
    values = sim.run(name, body, expect=["term_inp", "term_inn"])
    return differential_resistance(values["term_inp"], values["term_inn"], TEST_CURRENT)


def operating_point(sim, name="frontend_op"):
    """Front-end bias point: centre tap, output common mode and currents."""
    body = netlist() + "\n".join([
        ".control",
        "set num_threads=1",
        "op",
        "let op_vcm = v(vcm)",
        "let op_outp = v(dp)",
        "let op_outn = v(dn)",
        "let op_ictle = -i(vddctle)",
        "let op_ibias_ctle = i(victle)",
        "let op_ibias_ring = i(viring)",
        "let op_ibias_dac = i(vidac)",
        "let op_ifront = -i(vdd)",
        "print op_vcm op_outp op_outn op_ictle op_ibias_ctle op_ibias_ring op_ibias_dac op_ifront",
        "quit",
        ".endc",
    ])
    keys = ["op_vcm", "op_outp", "op_outn", "op_ictle", "op_ibias_ctle", "op_ibias_ring",
            "op_ibias_dac", "op_ifront"]
    values = sim.run(name, body, expect=keys)
    return {
        "vcm": values["op_vcm"],
        "ctle_common_mode": common_mode(values["op_outp"], values["op_outn"]),
        "ctle_current": values["op_ictle"],
        "ibias_ctle": values["op_ibias_ctle"],
        "ibias_ring": values["op_ibias_ring"],
        "ibias_dac": values["op_ibias_dac"],
        "term_and_bias_current": values["op_ifront"],
    }


def bias_compliance(sim, low=0.4, high=1.2, name="frontend_bias"):
    """Output currents of the bias block with every output held at low and high."""
    measures = []
    for port in ("ctle", "ring", "dac"):
        for label, level in (("low", low), ("high", high)):
            measures.append(f"meas dc bias_{port}_{label} find i(vm{port}) at={level:g}")
    body = "\n".join([
        "Vdd      vdd  0 {vdd}",
        f"Iref     vdd  iref {REFERENCE_CURRENT:.6g}",
        "Xbias    iref octle oring odac vdd 0 bias",
        "Vmctle   octle vout 0",
        "Vmring   oring vout 0",
        "Vmdac    odac  vout 0",
        "Vout     vout  0 0",
        ".control",
        "set num_threads=1",
        f"dc Vout {low:g} {high:g} {high - low:g}",
        *measures,
        "quit",
        ".endc",
    ])
    keys = [f"bias_{port}_{label}" for port in ("ctle", "ring", "dac") for label in ("low", "high")]
    values = sim.run(name, body, expect=keys)
    currents = {key: values[key] for key in keys}
    label, error = worst_current_error(currents)
    return {**currents, "bias_worst_output": label, "bias_worst_error": error}


def ctle_common_mode(sim, name="frontend_op"):
    """Output common mode of the CTLE in volts at the operating point."""
    return operating_point(sim, name)["ctle_common_mode"]
