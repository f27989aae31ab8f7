# ============================================================================
# test_model.py    model parameters, CTLE fit, pulse and tails
# ============================================================================
import copy
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import ber, patterns, signal  # noqa: E402
from model.params import Params, ParamsError  # noqa: E402
from model.signal import SignalError  # noqa: E402

# The example holds the first lane's typical block figures (schematic), but its
# phase tables are all K cos(2 pi u), K 0.05 UI narrow and 0.10 UI wide, so
# that the lock figures have answers by hand. Its CTLE sweep is a pole-zero
# guess with 11.3 dB of boost at 625 MHz.
CASE = ROOT / "tests" / "cases" / "params_tt.json"


def case_dict():
    return json.loads(CASE.read_text())


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------
def test_example_loads():
    params = Params.from_json(CASE)
    assert params.corner == "tt"
    assert params.ripple_mvpp == 60.0
    assert params.nearest_code(625e6) == 17
    assert params.idle_shift_pct == (0.0, 0.0)
    assert params.clock_latency_ui == 0.44
    assert params.latency_per_volt_ui == 0.0
    assert params.slicer_offset_nominal_mv == 0.0
    for mode, strength in (("narrow", 0.05), ("wide", 0.10)):
        response = params.response(mode)
        for run in (1, 2, 4, 7):
            for rising in (True, False):
                assert response.pull(0.0, run, rising) == pytest.approx(strength, abs=1e-9)
                assert response.pull(0.5, run, rising) == pytest.approx(-strength, abs=1e-9)
                assert response.pull(1.25, run, rising) == pytest.approx(0.0, abs=1e-9)
            assert response.delay(run) == 0.5
    assert params.response("narrow") is params.response("narrow")


@pytest.mark.parametrize("key", Params.REQUIRED)
def test_missing_parameter_raises(key):
    data = case_dict()
    del data[key]
    with pytest.raises(ParamsError, match=key):
        Params.from_dict(data)


@pytest.mark.parametrize("key, value", [
    ("ring_frequencies_hz",      [625e6] * 31),
    ("ring_frequencies_hz",      list(np.linspace(700e6, 520e6, 32))),
    ("ring_frequencies_hz",      ["fast"] * 32),
    ("lock_narrow_pct",          [6.4, 5.3]),
    ("lock_wide_pct",            [-13.5]),
    ("pushing_pct_per_100mv",    "0.78"),
    ("clock_latency_ui",         1.2),
    ("clock_latency_ui",         -0.1),
    ("clock_latency_ui",         float("nan")),
    ("latency_per_volt_ui",      "0.1"),
    ("idle_shift_pct",           [25.0, 0.0]),
    ("idle_shift_pct",           [1.0]),
    ("idle_shift_pct",           [1.0, float("inf")]),
    ("slicer_offset_nominal_mv", None),
    ("phase_narrow",             [0.05] * 16),
    ("phase_wide",               "table"),
    ("ctle_gain_db",             [0.0, 1.0]),
    ("trim_step_pct",            0),
    ("slicer_noise_mv",          -1.0),
    ("corner",                   ""),
    ("vdd",                      True),
])
def test_garbled_parameter_raises(key, value):
    data = case_dict()
    data[key] = value
    with pytest.raises(ParamsError):
        Params.from_dict(data)


def wrong_shape(entry):
    entry["rising_ui"] = entry["rising_ui"][:3]


def short_row(entry):
    entry["falling_ui"][2] = entry["falling_ui"][2][:15]


def nan_in_table(entry):
    entry["rising_ui"][1][7] = float("nan")


def whole_ui_pull(entry):
    entry["falling_ui"][0][0] = 1.0


def wrong_runs(entry):
    entry["runs"] = [1, 2, 3, 7]


def fractional_runs(entry):
    entry["runs"] = [1, 2, 4.5, 7]


def long_delay(entry):
    entry["delay_ui"] = [0.5, 0.5, 0.5, 2.0]


def negative_delay(entry):
    entry["delay_ui"] = [-0.1, 0.5, 0.5, 0.5]


def three_delays(entry):
    entry["delay_ui"] = [0.5, 0.5, 0.5]


def no_delays(entry):
    del entry["delay_ui"]


def extra_entry(entry):
    entry["width_ui"] = [0.5] * 4


@pytest.mark.parametrize("mode", ["phase_narrow", "phase_wide"])
@pytest.mark.parametrize("garble", [wrong_shape, short_row, nan_in_table, whole_ui_pull, wrong_runs,
                                    fractional_runs, long_delay, negative_delay, three_delays,
                                    no_delays, extra_entry])
def test_garbled_phase_response_raises(mode, garble):
    data = case_dict()
    garble(data[mode])
    with pytest.raises(ParamsError, match=mode):
        Params.from_dict(data)


def test_unknown_mode_raises():
    params = Params.from_json(CASE)
    with pytest.raises(ParamsError):
        params.response("medium")
    with pytest.raises(ParamsError):
        params.idle_factor("medium")


def test_unknown_parameter_raises():
    data = case_dict()
    data["ripple_mvp"] = 60
    with pytest.raises(ParamsError, match="ripple_mvp"):
        Params.from_dict(data)


def test_bad_json_raises(tmp_path):
    path = tmp_path / "params.json"
    path.write_text("{\"corner\": \"tt\",")
    with pytest.raises(ParamsError):
        Params.from_json(path)
    with pytest.raises(ParamsError):
        Params.from_json(tmp_path / "absent.json")


# ----------------------------------------------------------------------------
# CTLE fit
# ----------------------------------------------------------------------------
def zero_two_poles(frequency, dc_db, zero, pole1, pole2):
    s = 1j * frequency
    h = 10 ** (dc_db / 20) * (1 + s / zero) / ((1 + s / pole1) * (1 + s / pole2))
    return 20 * np.log10(np.abs(h))


def sweep():
    return np.logspace(6, math.log10(20e9), 431)


def test_fit_reproduces_pole_zero_response():
    frequency = sweep()
    gain = zero_two_poles(frequency, -6.0, 250e6, 2.0e9, 7.0e9)
    fit = signal.fit_ctle(frequency, gain)
    assert np.max(np.abs(fit.gain(frequency) - gain)) < 0.2
    assert fit.zeros_hz[0] == pytest.approx(250e6, rel=0.02)
    assert fit.poles_hz == pytest.approx((2.0e9, 7.0e9), rel=0.05)
    assert fit.gain_db == pytest.approx(-6.0, abs=0.05)


def test_fit_takes_a_higher_order_when_needed():
    frequency = sweep()
    gain = (zero_two_poles(frequency, -3.0, 150e6, 1.5e9, 3e9)
            - 10 * np.log10(1 + (frequency / 6e9) ** 2)
            + 10 * np.log10(1 + (frequency / 9e9) ** 2))
    fit = signal.fit_ctle(frequency, gain)
    assert np.max(np.abs(fit.gain(frequency) - gain)) < 0.2


@pytest.mark.parametrize("frequency, gain", [
    (sweep()[::-1], np.zeros(431)),
    (sweep(), np.zeros(430)),
    (sweep(), np.r_[np.zeros(430), np.nan]),
    (sweep()[:4], np.zeros(4)),
])
def test_fit_rejects_garbled_sweeps(frequency, gain):
    with pytest.raises(SignalError):
        signal.fit_ctle(frequency, gain)


def test_fit_rejects_a_response_it_cannot_follow():
    frequency = sweep()
    gain = 10 * np.sin(np.log10(frequency) * 6)
    with pytest.raises(SignalError):
        signal.fit_ctle(frequency, gain)


# ----------------------------------------------------------------------------
# Pulse through channel and CTLE
# ----------------------------------------------------------------------------
def test_pulse_settles_to_the_dc_level():
    fit = signal.CtleFit(-4.0, (160e6,), (1.4e9, 4.5e9), 0.0)
    shape = signal.pulse(fit, 1.25e9)
    dc = 0.4 * abs(signal.channel_s21(np.array([1e3]))[0]) * 10 ** (-4.0 / 20)
    # a long run of ones: every cursor adds up to the far-end level times the DC gain
    assert np.sum(shape.table[:, 64]) + np.sum(shape.tail) == pytest.approx(dc, rel=0.01)
    ones = np.ones(600, dtype=np.int8)
    assert shape.on(ones).value(550, 0.5) == pytest.approx(dc, rel=0.01)
    assert shape.on(1 - ones).value(550, 0.5) == pytest.approx(-dc, rel=0.01)
    # a lone one after a long run of zeros peaks at the main cursor less twice the tail
    lone = np.zeros(600, dtype=np.int8)
    lone[550] = 1
    main = np.max(shape.table[shape.precursors])
    assert shape.on(lone).value(550, 0.5) == pytest.approx(2 * main - dc, abs=0.02)


def test_1010_crosses_at_the_grid():
    fit = signal.CtleFit(-4.0, (160e6,), (1.4e9, 4.5e9), 0.0)
    shape = signal.pulse(fit, 1.25e9)
    bits = patterns.clock_pattern(200)
    record = shape.on(bits)
    assert abs(record.sample(100, 0.0)) < 1e-3
    assert record.sample(100, 0.5) > 0.1
    assert record.sample(101, 0.5) < -0.1


# ----------------------------------------------------------------------------
# Patterns
# ----------------------------------------------------------------------------
def test_prbs31_recursion_and_balance():
    bits = patterns.prbs31(200_000, 0x6A09E667)
    n = np.arange(31, len(bits))
    assert np.array_equal(bits[n], bits[n - 28] ^ bits[n - 31])
    assert abs(bits.mean() - 0.5) < 0.01
    # from all ones the first 28 outputs are b[n-28] xor b[n-31] = 0
    assert not patterns.prbs31(28).any()


def test_prbs31_lead_runs_back_into_the_all_ones_state():
    bits = patterns.prbs31(100_000, lead=60_000)
    n = np.arange(31, len(bits))
    assert np.array_equal(bits[n], bits[n - 28] ^ bits[n - 31])
    assert np.array_equal(bits[60_000:], patterns.prbs31(40_000))
    assert np.array_equal(bits[60_000 - 32:60_000 + 29], np.r_[0, np.ones(31), np.zeros(28), 1])

    # its first 31 bits, taken as the seed, give the rest
    seed = int("".join(str(bit) for bit in bits[:31]), 2)
    assert np.array_equal(patterns.prbs31(len(bits) - 31, seed), bits[31:])


@pytest.mark.parametrize("lead", [0, 5, 31])
def test_prbs31_short_lead_starts_inside_the_seed(lead):
    seed = 0x6A09E667
    history = [(seed >> (30 - k)) & 1 for k in range(31)]
    bits = patterns.prbs31(100, seed, lead=lead)
    assert list(bits[:lead]) == history[31 - lead:]
    assert np.array_equal(bits[lead:], patterns.prbs31(100 - lead, seed))


@pytest.mark.parametrize("lead", [-1, 2.5, True, "40"])
def test_prbs31_rejects_a_bad_lead(lead):
    with pytest.raises(ValueError):
        patterns.prbs31(100, lead=lead)


def test_longest_run():
    assert patterns.longest_run([0, 1, 1, 1, 0, 0, 1]) == 3
    assert patterns.longest_run([0, 1, 1, 1, 0, 0, 1], 0) == 2
    assert patterns.longest_run([1, 1], 0) == 0

    # from all ones the first 30-bit run of zeros starts at 262112
    bits = patterns.prbs31(300_000)
    assert patterns.longest_run(bits[:262_112]) == 28
    assert patterns.longest_run(bits, 0) == 30


@pytest.mark.parametrize("bits, value", [
    ([], None),
    ([0, 2, 1], None),
    ([[0, 1], [1, 0]], None),
    ([0, 1, 1], 2),
])
def test_longest_run_rejects_garbled_input(bits, value):
    with pytest.raises(ValueError):
        patterns.longest_run(bits, value)


def test_prbs7_density():
    assert patterns.transition_density(patterns.prbs7(127 * 10 + 1)) == pytest.approx(64 / 127,
                                                                                        abs=1e-3)


# ----------------------------------------------------------------------------
# Gaussian tails
# ----------------------------------------------------------------------------
def test_tail_of_known_q():
    assert ber.tail_log10(7.03, 1.0) == pytest.approx(-11.99, abs=0.02)
    assert ber.tail_log10(14.06, 2.0) == pytest.approx(-11.99, abs=0.02)
    assert ber.tail_log10(3.515, 1.0) > -4
    with pytest.raises(ber.BerError):
        ber.tail_log10(7.0, 0.0)


def test_vote_needs_two_wrong():
    assert ber.vote_wrong(1.0, 1.0, 0.0) == pytest.approx(1.0)
    assert ber.vote_wrong(0.0, 1.0, 1.0) == pytest.approx(1.0)
    assert ber.vote_wrong(1.0, 0.0, 0.0) == 0.0
    assert ber.vote_wrong(0.0, 0.0, 1.0) == 0.0
    assert ber.vote_wrong(0.5, 0.5, 0.5) == pytest.approx(0.5)
    assert ber.vote_wrong(1e-6, 1e-6, 0.0) == pytest.approx(1e-12)


def test_wrong_follows_offset_sign():
    # a +20 mV offset hurts a one at 30 mV and helps a zero at -30 mV
    one = ber.wrong(30.0, 1, 20.0, 2.0)
    zero = ber.wrong(-30.0, 0, 20.0, 2.0)
    assert one == pytest.approx(0.5 * math.erfc(5 / math.sqrt(2)), rel=1e-6)
    assert zero < 1e-30


def test_timing_grid_is_normalised():
    offsets, weights = ber.timing_grid(0.02)
    assert weights.sum() == pytest.approx(1.0)
    assert np.sqrt(np.sum(weights * offsets ** 2)) == pytest.approx(0.02, rel=0.01)


def test_rate_floor():
    assert ber.rate_log10(1e-12) == pytest.approx(-12)
    assert ber.rate_log10(0.0) == ber.FLOOR_LOG10
    with pytest.raises(ber.BerError):
        ber.rate_log10(-1.0)
