# ============================================================================
# test_frontend.py    front-end measurements on known responses
# ============================================================================
import math
import sys
import tempfile
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from rxbench import frontend  # noqa: E402
from rxbench.frontend import FrontendError  # noqa: E402
from rxbench.spice import SimError  # noqa: E402


# ----------------------------------------------------------------------------
# Known responses
# ----------------------------------------------------------------------------
def zero_two_poles(frequency, dc_db, zero, pole1, pole2):
    s = 1j * frequency
    h = 10 ** (dc_db / 20) * (1 + s / zero) / ((1 + s / pole1) * (1 + s / pole2))
    return 20 * np.log10(np.abs(h))


def sweep(start=1e6, stop=20e9, points_per_decade=100):
    decades = math.log10(stop / start)
    return np.logspace(math.log10(start), math.log10(stop), int(decades * points_per_decade) + 1)


class FakeSim:
    def __init__(self, measures=None, table=None):
        self.measures = measures or {}
        self.tables = table or {}
        self.bodies = []

    def run(self, name, body, expect=()):
        self.bodies.append(body)
        return dict(self.measures)

    def table(self, filename):
        return self.tables


# ----------------------------------------------------------------------------
# Boost
# ----------------------------------------------------------------------------
def test_boost_of_a_zero_and_two_poles():
    frequency = sweep()
    gain = zero_two_poles(frequency, -1.0, 150e6, 900e6, 3e9)
    result = frontend.boost(frequency, gain)
    f = 625e6
    expected = 10 * math.log10((1 + (f / 150e6) ** 2)
                               / ((1 + (f / 900e6) ** 2) * (1 + (f / 3e9) ** 2)))
    assert result["ctle_boost_db"] == pytest.approx(expected, abs=0.02)
    assert result["ctle_dc_gain_db"] == pytest.approx(-1.0, abs=0.01)
    assert result["ctle_gain_625m_db"] == pytest.approx(expected - 1.0, abs=0.02)


def test_boost_of_a_low_pass_is_negative():
    frequency = sweep()
    gain = zero_two_poles(frequency, 3.0, 1e12, 312.5e6, 1e12)
    result = frontend.boost(frequency, gain)
    assert result["ctle_boost_db"] == pytest.approx(-10 * math.log10(5), abs=0.02)
    assert result["ctle_dc_gain_db"] == pytest.approx(3.0, abs=0.01)


@pytest.mark.parametrize("low_first", [True, False])
def test_peak_is_the_larger_of_two_bumps_in_either_order(low_first):
    frequency = sweep()
    position = np.log10(frequency)
    small = 2.0 * np.exp(-((position - 8.0) / 0.1) ** 2)
    large = 5.0 * np.exp(-((position - 9.5) / 0.1) ** 2)
    if not low_first:
        small = 2.0 * np.exp(-((position - 9.5) / 0.1) ** 2)
        large = 5.0 * np.exp(-((position - 8.0) / 0.1) ** 2)
    result = frontend.boost(frequency, small + large)
    assert result["ctle_peak_gain_db"] == pytest.approx(5.0, abs=0.01)
    expected = 10 ** 9.5 if low_first else 10 ** 8.0
    assert result["ctle_peak_frequency_hz"] == pytest.approx(expected, rel=0.03)


def test_gain_is_interpolated_on_a_log_axis():
    frequency = np.array([1e6, 1e8, 1e10])
    gain = np.array([0.0, 20.0, 40.0])
    assert frontend.gain_at(frequency, gain, 1e7) == pytest.approx(10.0)
    assert frontend.gain_at(frequency, gain, 1e9) == pytest.approx(30.0)


def test_gain_outside_the_sweep_fails():
    frequency = np.array([1e6, 1e8, 1e9])
    with pytest.raises(FrontendError, match="outside"):
        frontend.gain_at(frequency, np.zeros(3), 2e9)


def test_sweep_that_starts_too_high_fails():
    frequency = sweep(start=100e6)
    with pytest.raises(FrontendError, match="DC"):
        frontend.boost(frequency, np.zeros(frequency.size))


@pytest.mark.parametrize("frequency, gain, message", [
    ([1e6, 1e7], [0.0, 1.0], "three points"),
    ([1e6, 1e7, 1e8], [0.0, 1.0], "one length"),
    ([1e6, 1e8, 1e7], [0.0, 1.0, 2.0], "rise strictly"),
    ([0.0, 1e7, 1e8], [0.0, 1.0, 2.0], "positive"),
    ([1e6, 1e7, 1e8], [0.0, float("nan"), 2.0], "NaN"),
    ([1e6, 1e7, 1e8], ["a", "b", "c"], "numeric"),
])
def test_garbled_response_fails(frequency, gain, message):
    with pytest.raises(FrontendError, match=message):
        frontend.boost(frequency, gain)


# ----------------------------------------------------------------------------
# Termination and common mode
# ----------------------------------------------------------------------------
def test_resistance_from_a_known_drop():
    assert frontend.differential_resistance(1.25, 1.15, 1e-3) == pytest.approx(100.0)


def test_swapped_nodes_fail():
    with pytest.raises(FrontendError, match="swapped"):
        frontend.differential_resistance(1.15, 1.25, 1e-3)


@pytest.mark.parametrize("values", [(1.2, 1.1, 0.0), (float("nan"), 1.1, 1e-3), (1.2, None, 1e-3)])
def test_unusable_termination_inputs_fail(values):
    with pytest.raises(FrontendError):
        frontend.differential_resistance(*values)


def test_worst_current_is_found_in_either_order():
    low_first = {"ctle": 48e-6, "ring": 50.5e-6}
    assert frontend.worst_current_error(low_first) == ("ctle", pytest.approx(-0.04))
    high_first = {"ring": 53e-6, "ctle": 49e-6}
    assert frontend.worst_current_error(high_first) == ("ring", pytest.approx(0.06))


@pytest.mark.parametrize("currents", [{}, {"ctle": -50e-6}, {"ctle": float("nan")}, {"ctle": None}])
def test_unusable_bias_currents_fail(currents):
    with pytest.raises(FrontendError):
        frontend.worst_current_error(currents)


def test_common_mode_is_the_mean():
    assert frontend.common_mode(1.40, 1.20) == pytest.approx(1.30)
    assert frontend.common_mode(1.20, 1.40) == pytest.approx(1.30)


def test_common_mode_of_a_missing_value_fails():
    with pytest.raises(FrontendError):
        frontend.common_mode(None, 1.2)


# ----------------------------------------------------------------------------
# Bench glue without ngspice
# ----------------------------------------------------------------------------
def test_test_current_enters_inp():
    assert "Itest    inn inp dc 0.001" in frontend.netlist(1e-3)
    assert "Itest" not in frontend.netlist()


def test_termination_reads_the_printed_nodes():
    sim = FakeSim({"term_inp": 1.2502, "term_inn": 1.1498})
    assert frontend.termination(sim) == pytest.approx(100.4)
    assert "set num_threads=1" in sim.bodies[0]


def latch_values(split):
    return {f"latch_{slicer}": split for slicer in frontend.SLICERS}


class StateSim(FakeSim):
    """Answers each clock state with its own response and latch reading."""

    def __init__(self, responses, splits):
        super().__init__()
        self.responses = responses
        self.splits = splits
        self.state = None
        self.workdir = Path(tempfile.mkdtemp())

    def run(self, name, body, expect=()):
        self.bodies.append(body)
        if name.endswith("_start"):
            (self.workdir / f"{name}.log").write_text("vdd = 1.8\nxdac.vcp = 1.2\nxsc0.outl = 0.75\n")
            return {}
        self.state = name.rsplit("_", 1)[1]
        return {"points": 3, **latch_values(self.splits[self.state])}

    def table(self, filename):
        return self.responses[self.state]


def response(zero):
    frequency = sweep()
    return {"fhz": frequency, "gain": zero_two_poles(frequency, -1.0, zero, 900e6, 3e9)}


@pytest.mark.parametrize("sampling_zero, reset_zero, state", [
    (150e6, 120e6, "sampling"),
    (120e6, 150e6, "reset"),
])
def test_boost_reads_both_clock_states_and_keeps_the_smaller(sampling_zero, reset_zero, state):
    sim = StateSim({"sampling": response(sampling_zero), "reset": response(reset_zero)},
                   {"sampling": 1.8, "reset": 0.0})
    result = frontend.ctle_boost(sim, 15)
    assert len(sim.bodies) == 3
    assert "print all" in sim.bodies[0]
    assert "v(xdac.vcp)=1.2" in sim.bodies[1] and "gminsteps=0" in sim.bodies[1]
    assert ".nodeset" not in sim.bodies[2]
    assert result["ctle_worst_state"] == state
    assert result["ctle_boost_db"] == min(result["ctle_boost_sampling_db"],
                                          result["ctle_boost_reset_db"])
    assert result["ctle_boost_sampling_db"] != pytest.approx(result["ctle_boost_reset_db"], abs=0.5)
    assert 7 < result["ctle_boost_db"] < 12


def test_boost_with_an_undecided_latch_fails():
    sim = StateSim({"sampling": response(150e6), "reset": response(150e6)},
                   {"sampling": 0.002, "reset": 0.0})
    with pytest.raises(FrontendError, match="not decided"):
        frontend.ctle_boost(sim, 15)


def test_boost_without_its_columns_fails():
    sim = FakeSim({"points": 3, **latch_values(0.0)}, {"frequency": np.array([1e6, 1e7, 1e8])})
    sim.workdir = Path(tempfile.mkdtemp())
    (sim.workdir / "frontend_ac_sampling_start.log").write_text("xdac.vcp = 1.2\n")
    with pytest.raises((SimError, FrontendError)):
        frontend.ctle_boost(sim, 15)


def test_boost_without_a_code_fails():
    with pytest.raises(TypeError):
        frontend.ctle_boost(FakeSim())


# ----------------------------------------------------------------------------
# Slicer and edge detector loads
# ----------------------------------------------------------------------------
def test_load_has_six_slicers_and_the_edge_detector_on_the_ctle_output():
    text = frontend.netlist(code=15, clocks="sampling")
    slicers = [line for line in text.splitlines() if line.startswith("Xs") and line.endswith(" slicer")]
    assert len(slicers) == 6
    assert all(line.split()[1:3] == ["dp", "dn"] for line in slicers)
    assert all(line.split()[-1] == "slicer" for line in slicers)
    edge = [line for line in text.splitlines() if line.startswith("Xedge")]
    assert len(edge) == 1 and edge[0].split()[1:3] == ["dp", "dn"]
    assert "XLoad" not in text


def test_clock_state_sets_the_clock_level_and_the_nodeset():
    sampling = frontend.netlist(code=15, clocks="sampling")
    reset = frontend.netlist(code=15, clocks="reset")
    assert "Vclock   clock 0 {vdd}" in sampling
    assert "Vclock   clock 0 0" in reset
    assert ".nodeset" not in sampling and ".nodeset" not in reset


def test_code_bits_reach_the_dac():
    text = frontend.netlist(code=0b10110)
    levels = [line.split()[-1] for line in text.splitlines() if line.startswith("Vcode")]
    assert levels == ["{vdd*0}", "{vdd*1}", "{vdd*1}", "{vdd*0}", "{vdd*1}"]


@pytest.mark.parametrize("code, clocks", [(32, "reset"), (-1, "reset"), (True, "reset"),
                                          (15.0, "reset"), (15, "open")])
def test_bad_code_or_clock_state_fails(code, clocks):
    with pytest.raises(FrontendError):
        frontend.netlist(code=code, clocks=clocks)


def test_latch_check_known_answers():
    decided = {slicer: 1.8 for slicer in frontend.SLICERS}
    decided["l1"] = -1.7
    frontend.check_latches(decided, "sampling")
    frontend.check_latches({slicer: 0.0 for slicer in frontend.SLICERS}, "reset")
    with pytest.raises(FrontendError, match="precharged"):
        frontend.check_latches(decided, "reset")
    half = dict(decided, c0=0.5)
    with pytest.raises(FrontendError, match="c0"):
        frontend.check_latches(half, "sampling")


@pytest.mark.parametrize("splits", [{}, {"e0": 1.8}, {**{s: 1.8 for s in ("e0", "c0", "l0", "e1", "c1")},
                                                      "l1": float("nan")}])
def test_latch_check_with_missing_or_garbled_values_fails(splits):
    with pytest.raises(FrontendError):
        frontend.check_latches(splits, "sampling")


@pytest.mark.parametrize("results, state", [
    ({"sampling": {"ctle_boost_db": 10.9}, "reset": {"ctle_boost_db": 11.4}}, "sampling"),
    ({"reset": {"ctle_boost_db": 11.4}, "sampling": {"ctle_boost_db": 10.9}}, "sampling"),
    ({"sampling": {"ctle_boost_db": 11.4}, "reset": {"ctle_boost_db": 10.9}}, "reset"),
    ({"reset": {"ctle_boost_db": 10.9}, "sampling": {"ctle_boost_db": 11.4}}, "reset"),
])
def test_worst_boost_in_either_order(results, state):
    assert frontend.worst_boost(results)[0] == state


@pytest.mark.parametrize("results", [{}, {"sampling": {}}, {"reset": {"ctle_boost_db": None}},
                                     {"reset": {"ctle_boost_db": float("inf")}}])
def test_worst_boost_of_garbled_results_fails(results):
    with pytest.raises(FrontendError):
        frontend.worst_boost(results)


def test_bias_compliance_reports_the_worst_output():
    values = {f"bias_{port}_{label}": 49.5e-6 for port in ("ctle", "ring", "dac")
              for label in ("low", "high")}
    values["bias_dac_high"] = 47e-6
    result = frontend.bias_compliance(FakeSim(values))
    assert result["bias_worst_output"] == "bias_dac_high"
    assert result["bias_worst_error"] == pytest.approx(-0.06)


def test_common_mode_from_the_operating_point():
    values = {"op_vcm": 1.2, "op_outp": 1.31, "op_outn": 1.29, "op_ictle": 2.3e-3,
              "op_ibias_ctle": 49e-6, "op_ibias_ring": 49e-6, "op_ibias_dac": 49e-6,
              "op_ifront": 0.3e-3}
    assert frontend.ctle_common_mode(FakeSim(values)) == pytest.approx(1.30)


# ----------------------------------------------------------------------------
# Decided latches from a plain operating point
# ----------------------------------------------------------------------------
def test_node_voltages_are_read_from_print_all():
    text = "Doing analysis\nin = 1.000000e+00\nx1.c = 6.666667e-01\nv1#branch = -3.3e-04\n"
    assert frontend.node_voltages(text) == {"in": 1.0, "x1.c": pytest.approx(0.6666667),
                                            "v1#branch": -3.3e-04}


def test_decided_latches_start_outside_the_slicers_and_hold_outl_low_outr_high():
    text = frontend.decided_latches({"vdd": 1.71, "xdac.vcp": 1.2, "xsc0.outl": 0.75,
                                     "v1#branch": 1e-3})
    assert "v(xdac.vcp)=1.2" in text
    assert "xsc0.outl)=0.75" not in text
    assert "#" not in text
    assert all(f"v(xs{slicer}.outl)=0" in text for slicer in frontend.SLICERS)
    assert all(f"v(xs{slicer}.outr)=1.71" in text for slicer in frontend.SLICERS)
    assert text.rstrip().endswith(".options gminsteps=0 srcsteps=0")


def test_decided_latches_need_a_node():
    with pytest.raises(frontend.FrontendError):
        frontend.decided_latches({"xsc0.outl": 0.75})


def test_decided_latches_need_the_supply():
    with pytest.raises(frontend.FrontendError):
        frontend.decided_latches({"xdac.vcp": 1.2, "xsc0.outl": 0.75})
