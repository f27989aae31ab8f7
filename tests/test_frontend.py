# ============================================================================
# test_frontend.py    front-end measurements on known responses
# ============================================================================
import math
import sys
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
    low_first = {"ctle": 48e-6, "pg": 50.5e-6}
    assert frontend.worst_current_error(low_first) == ("ctle", pytest.approx(-0.04))
    high_first = {"pg": 53e-6, "ctle": 49e-6}
    assert frontend.worst_current_error(high_first) == ("pg", pytest.approx(0.06))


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


def test_boost_reads_the_written_table():
    frequency = sweep()
    gain = zero_two_poles(frequency, -1.0, 150e6, 900e6, 3e9)
    sim = FakeSim({"points": frequency.size}, {"fhz": frequency, "gain": gain})
    result = frontend.ctle_boost(sim)
    assert result["ctle_boost_db"] > 7


def test_boost_without_its_columns_fails():
    sim = FakeSim({"points": 3}, {"frequency": np.array([1e6, 1e7, 1e8])})
    with pytest.raises(SimError):
        frontend.ctle_boost(sim)


def test_bias_compliance_reports_the_worst_output():
    values = {f"bias_{port}_{label}": 49.5e-6 for port in ("ctle", "pg", "dac")
              for label in ("low", "high")}
    values["bias_dac_high"] = 47e-6
    result = frontend.bias_compliance(FakeSim(values))
    assert result["bias_worst_output"] == "bias_dac_high"
    assert result["bias_worst_error"] == pytest.approx(-0.06)


def test_common_mode_from_the_operating_point():
    values = {"op_vcm": 1.2, "op_outp": 1.31, "op_outn": 1.29, "op_ictle": 2.3e-3,
              "op_ibias_ctle": 49e-6, "op_ibias_pg": 49e-6, "op_ibias_dac": 49e-6,
              "op_ifront": 0.3e-3}
    assert frontend.ctle_common_mode(FakeSim(values)) == pytest.approx(1.30)
