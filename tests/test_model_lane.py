# ============================================================================
# test_model_lane.py    lane model on known answers
# ============================================================================
import json
import math
import re
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import ber, estimate, judge, lane, margin, patterns, plots, signal  # noqa: E402
from model.lane import LaneError  # noqa: E402
from model.margin import MarginError  # noqa: E402
from model.params import Params  # noqa: E402
from model.plots import PlotError  # noqa: E402

CASES    = ROOT / "tests" / "cases"
RING     = 625e6
STRENGTH = {"narrow": 0.05, "wide": 0.10}   # UI, pull of the example's tables
GRID     = 2.0 * np.arange(16) / 16         # table phases over the ring period, UI


def params(**changes):
    data = json.loads((CASES / "params_tt.json").read_text())
    data.update(changes)
    return Params.from_dict(data)


def centred(latency, **changes):
    """The example with its centre sample latency UI after the crossings on 1010."""
    return params(clock_latency_ui=latency, ring_to_clock_ui=(latency - 0.75) % 1.0, **changes)


def cosine_mode(strength, delay=0.5):
    """One mode whose every table is strength cos(2 pi u), as in the example."""
    rows = [list(strength * np.cos(2 * np.pi * GRID))] * 4
    return {"runs": [1, 2, 4, 7], "rising_ui": rows, "falling_ui": rows, "delay_ui": [delay] * 4}


def quiet(p, bits, offset, mode="narrow", **options):
    """Run at a fixed detuning with no ripple and no noise."""
    return lane.simulate(p, bits, 2 * RING * (1 + offset), RING, mode, ripple=False, noise=False,
                         **options)


def clean(p, bits, offset, mode="narrow", **options):
    """A quiet run on edges at the grid points, from the zero-detuning lock point."""
    return quiet(p, bits, offset, mode, crossing=np.zeros(len(bits)),
                 phase0=lane.settled_phase(p, mode) - 1.0, **options)


# ----------------------------------------------------------------------------
# Pull of the phase table on 1010
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("mode", ["narrow", "wide"])
@pytest.mark.parametrize("sign", [1, -1])
def test_pull_holds_inside_and_slips_outside_the_1010_range(mode, sign):
    # one pulse a UI holds a detuning up to the table's amplitude
    p = params()
    bits = patterns.clock_pattern(3000)
    assert clean(p, bits, sign * 0.98 * STRENGTH[mode], mode).slips == 0
    assert clean(p, bits, sign * 1.02 * STRENGTH[mode], mode).slips > 5


@pytest.mark.parametrize("mode", ["narrow", "wide"])
@pytest.mark.parametrize("fraction", [0.5, -0.5, 0.9, -0.3])
def test_pull_settles_where_one_pulse_cancels_the_detuning(mode, fraction):
    # K cos(2 pi x) = -d puts the ring asin(d / K) / 2 pi from 0.75
    p = params()
    result = clean(p, patterns.clock_pattern(2000), fraction * STRENGTH[mode], mode)
    detuning = result.detuning[-1]
    expected = 0.75 + math.asin(detuning / STRENGTH[mode]) / (2 * math.pi)
    assert result.phase_ui[-1] % 1 == pytest.approx(expected, abs=1e-4)


def test_channel_crossings_move_the_lock_point_little_on_1010():
    p = params()
    result = quiet(p, patterns.clock_pattern(2000), 0.025, phase0=-0.25)
    assert result.phase_ui[-1] % 1 == pytest.approx(0.75 + 1 / 12, abs=0.003)


def test_no_transition_runs_free():
    p = params()
    result = quiet(p, np.zeros(500, dtype=np.int8), 0.02)
    assert np.diff(result.phase_ui) == pytest.approx(np.full(499, 0.02), abs=1e-12)


def test_prbs7_range_is_about_half_the_1010_range():
    # 64 pulses in 127 UI hold at most 64 / 127 of the pull, read on the bench's grid
    p = params()
    for side in estimate.lock_range_prbs7(p, "narrow"):
        assert side == pytest.approx(1.875)
        assert 0.35 < side / (100 * STRENGTH["narrow"]) < 64 / 127


def prbs7_judged(p, offset, start):
    return judge.pattern_check(*estimate.prbs7_trial(p, offset, start), 1.0)


def test_prbs7_trial_judges_the_model_as_the_lock_bench():
    p = params()
    locked, wander, slips, drift = prbs7_judged(p, 0.0, 32)
    assert locked and slips == 0 and wander < 0.1
    beyond = 1.2 * 64 / 127 * STRENGTH["narrow"]
    locked, wander, slips, drift = prbs7_judged(p, beyond, 32)
    assert not locked and slips > 0


@pytest.mark.parametrize("sign", [1, -1])
def test_prbs7_range_edge_holds_from_every_start_phase(sign):
    p = params()
    edge = estimate.lock_range_prbs7(p, "narrow")[int(sign > 0)] / 100
    for phase in judge.PRBS_PHASES:
        assert prbs7_judged(p, sign * edge, phase)[0]
    step = judge.PRBS_BRACKET / 2 ** (judge.PRBS_STEPS + 1)
    beyond = [prbs7_judged(p, sign * (edge + step), phase)[0] for phase in judge.PRBS_PHASES]
    assert not all(beyond)


def test_wide_prbs7_range_exceeds_narrow():
    # runs of up to seven bits drift unpulled, so PRBS7 gains less than the 1010 ratio of two
    p = params()
    wide = estimate.lock_range_prbs7(p, "wide")
    narrow = estimate.lock_range_prbs7(p, "narrow")
    for side in (0, 1):
        assert 1.2 * narrow[side] < wide[side] < 2 * narrow[side]


def test_smaller_side_in_both_orders():
    assert estimate.smaller_side(6.4, 5.3) == 1
    assert estimate.smaller_side(5.3, 6.4) == -1
    assert estimate.smaller_side(-6.4, 5.3) == 1


def test_residual_condition_signs():
    rate, ring = estimate.residual_condition(1)
    assert rate / (2 * ring) - 1 == pytest.approx(1.0002 / 0.99 - 1, abs=1e-9)
    rate, ring = estimate.residual_condition(-1)
    assert rate / (2 * ring) - 1 == pytest.approx(0.9998 / 1.01 - 1, abs=1e-9)


# ----------------------------------------------------------------------------
# Pushing and drift
# ----------------------------------------------------------------------------
def test_pushing_step_moves_the_ring():
    p = params(pushing_pct_per_100mv=1.0)
    count = 400
    rail = np.r_[np.zeros(200), np.full(200, 100.0)]
    result = lane.simulate(p, np.zeros(count, dtype=np.int8), 2 * RING, RING, "narrow",
                           noise=False, rail_mv=rail)
    # ring 1 % fast, so the data lags it by 1/1.01 - 1 of a UI each UI
    assert result.detuning[:200] == pytest.approx(np.zeros(200), abs=1e-12)
    assert result.detuning[200:] == pytest.approx(np.full(200, 1 / 1.01 - 1), rel=1e-9)
    assert result.phase_ui[-1] - result.phase_ui[199] == pytest.approx(200 * (1 / 1.01 - 1))


def test_rail_moves_the_sample_by_the_latency_per_volt():
    # 0.4 UI a volt on a 50 mV step: the centre clock 0.02 UI later, the ring unmoved
    p = params(pushing_pct_per_100mv=0.0, latency_per_volt_ui=0.4)
    rail = np.r_[np.zeros(300), np.full(300, 50.0)]
    result = clean(p, patterns.clock_pattern(600), 0.0, rail_mv=rail)
    centre = result.offsets_ui[:, 1]
    assert result.phase_ui[200:] == pytest.approx(np.full(400, -0.25), abs=1e-6)
    assert centre[200:300] % 1 == pytest.approx(np.full(100, 0.44), abs=1e-6)
    assert centre[300:] % 1 == pytest.approx(np.full(300, 0.46), abs=1e-6)
    assert result.offsets_ui[-1] - centre[-1] == pytest.approx(lane.SAMPLE_OFFSETS)


@pytest.mark.parametrize("latency", [0.44, 0.2])
def test_centre_sample_sits_at_the_measured_latency_on_1010(latency):
    result = clean(centred(latency), patterns.clock_pattern(400), 0.0)
    assert result.offsets_ui[100:, 1] % 1 == pytest.approx(np.full(300, latency), abs=1e-6)


def test_wide_bits_take_the_wide_idle_shift_and_table():
    # idle ring 1 % fast narrow, 2 % slow wide; 1010 at 7 % holds wide only
    p = params(idle_shift_pct=[1.0, -2.0])
    result = quiet(p, np.zeros(400, dtype=np.int8), 0.0, wide_bits=150)
    assert result.detuning[:150] == pytest.approx(np.full(150, 1 / 0.98 - 1), abs=1e-12)
    assert result.detuning[150:] == pytest.approx(np.full(250, 1 / 1.01 - 1), abs=1e-12)

    p = params()
    bits = patterns.clock_pattern(2000)
    assert clean(p, bits, 0.07, wide_bits=2000).slips == 0
    assert clean(p, bits, 0.07, wide_bits=1000).slips > 5
    held = clean(p, bits, 0.025, wide_bits=1000).phase_ui
    assert held[999] % 1 == pytest.approx(0.75 + math.asin(0.25) / (2 * math.pi), abs=1e-4)
    assert held[-1] % 1 == pytest.approx(0.75 + 1 / 12, abs=1e-4)


def test_given_crossings_replace_the_channel():
    # a pulse that meets the ring 0.1 UI later moves the lock point 0.1 UI later
    p = params()
    count = 600
    result = quiet(p, patterns.clock_pattern(count), 0.0, crossing=np.full(count, 0.1),
                   phase0=-0.15)
    assert result.phase_ui[-1] % 1 == pytest.approx(0.85, abs=1e-6)
    assert np.isnan(result.crossing_ui[0])
    assert result.crossing_ui[1:] == pytest.approx(np.full(count - 1, 0.1))


def test_slicer_offset_reaches_the_decisions():
    p = params()
    bits = patterns.prbs7(300)
    assert not quiet(p, bits, 0.0, offset_mv=1e4).decisions.any()
    assert quiet(p, bits, 0.0, offset_mv=-1e4).decisions.all()
    assert not quiet(params(slicer_offset_mv=1e4), bits, 0.0).decisions.any()


def test_ripple_has_its_peak_to_peak():
    from model.ripple import rail_ripple
    rail = rail_ripple(30000, 800e-12, 60.0, seed=3)
    assert np.ptp(rail[:10000]) == pytest.approx(60.0)
    assert 60.0 <= np.ptp(rail) < 80.0
    assert abs(np.mean(rail)) < 1e-9
    assert np.ptp(rail_ripple(30000, 800e-12, 30.0, seed=3)[:10000]) == pytest.approx(30.0)
    assert not np.array_equal(rail, rail_ripple(30000, 800e-12, 60.0, seed=4))


def test_trim_wraps_into_the_code():
    assert lane._trim_step(16, 3, 1) == (17, 0)
    assert lane._trim_step(16, 0, -1) == (15, 3)
    assert lane._trim_step(16, 1, 1) == (16, 2)
    assert lane._trim_step(31, 3, 1) == (31, 3)
    assert lane._trim_step(0, 0, -1) == (0, 0)


def test_drift_loop_speeds_up_a_slow_ring():
    p = params()
    bits = patterns.prbs7(40_000)
    high = 0.95 * estimate.lock_range_prbs7(p)[1] / 100
    result = quiet(p, bits, high, drift_loop=True)
    assert result.trims, "no trim step near the edge of the range"
    code, trim = result.trims[-1][1:]
    assert code * 4 + trim > p.nearest_code(RING) * 4
    assert result.trims[0][0] < 64 * lane.WORD_BITS, "no step in the first window"


def feed(loop, flags):
    return [loop.word(early, late) for early, late in flags]


def test_drift_loop_steps_at_the_limit():
    steps = feed(lane.DriftLoop(words=64, limit=3), [(True, False)] * 3)
    assert steps == [0, 0, -1]
    steps = feed(lane.DriftLoop(words=64, limit=3), [(False, True)] * 3)
    assert steps == [0, 0, 1]


def test_drift_loop_cancels_a_word_with_both_flags():
    steps = feed(lane.DriftLoop(words=64, limit=2), [(True, True)] * 10 + [(False, True)] * 2)
    assert steps == [0] * 11 + [1]


def test_drift_loop_block_restarts():
    quiet_words = [(False, False)] * 6
    steps = feed(lane.DriftLoop(words=8, limit=2), [(True, False)] + quiet_words + [(True, False)])
    assert steps[-1] == -1
    steps = feed(lane.DriftLoop(words=8, limit=2),
                 [(True, False)] + quiet_words + [(False, False), (True, False)])
    assert steps == [0] * 9


def test_drift_loop_holds_while_a_step_is_on_its_way():
    loop = lane.DriftLoop(words=1024, limit=2)
    steps = feed(loop, [(False, True)] * (2 + lane.DRIFT_LATENCY + 1))
    assert steps[1] == 1
    assert steps[2:-1] == [0] * lane.DRIFT_LATENCY
    assert steps[-1] == 1, "sum ran on during the hold, so the step follows it"


def test_drift_loop_matches_the_logic():
    source = (ROOT / "rtl" / "word_monitor.sv").read_text()
    values = dict(re.findall(r"parameter int (\w+)\s*=\s*(\d+)", source))
    assert int(values["DRIFT_WORDS"]) == lane.DRIFT_WORDS
    assert int(values["DRIFT_LIMIT"]) == lane.DRIFT_THRESHOLD


def test_drift_loop_rejects_bad_settings():
    with pytest.raises(LaneError):
        lane.DriftLoop(words=0)
    with pytest.raises(LaneError):
        lane.DriftLoop(limit=0)


# ----------------------------------------------------------------------------
# Samples, vote and flags
# ----------------------------------------------------------------------------
def test_early_clock_sets_early_flags_only():
    p = centred(0.05)
    result = quiet(p, patterns.prbs7(1270), 0.0, phase0=lane.settled_phase(p) - 1.0,
                   offset_mv=0.0)
    early, late = result.word_flags()
    assert early[20:].mean() > 0.5
    assert not late.any()


def test_late_clock_sets_late_flags_only():
    p = centred(0.9)
    result = quiet(p, patterns.prbs7(1270), 0.0, phase0=lane.settled_phase(p) - 1.0)
    early, late = result.word_flags()
    assert late[20:].mean() > 0.5
    assert not early.any()


def test_locked_lane_decides_every_bit():
    p = params()
    result = lane.simulate(p, patterns.prbs7(2540), 1.25e9 * 1.0002, RING, "narrow", seed=2)
    assert result.slips == 0
    assert result.errors == 0
    valid = result.sampled >= 0
    assert np.array_equal(result.vote[valid], result.bits[result.sampled[valid]])


def test_bad_inputs_raise():
    p = params()
    with pytest.raises(LaneError):
        lane.simulate(p, [0, 1, 2], 1.25e9, RING, "narrow")
    with pytest.raises(LaneError):
        lane.simulate(p, [0, 1, 0], 1.25e9, RING, "medium")
    with pytest.raises(LaneError):
        lane.simulate(p, [0, 1, 0], 0, RING, "narrow")
    with pytest.raises(LaneError):
        lane.simulate(p, [0, 1, 0], 1.25e9, RING, "narrow", rail_mv=[0.0, 1.0])
    with pytest.raises(LaneError):
        lane.simulate(p, [0, 1, 0], 1.25e9, RING, "narrow", rail_mv=[0.0, np.nan, 0.0])
    with pytest.raises(LaneError):
        lane.simulate(p, [0, 1, 0], 1.25e9, RING, "narrow", crossing=[0.0, 0.1])
    with pytest.raises(LaneError):
        lane.simulate(p, [0, 1, 0], 1.25e9, RING, "narrow", crossing=[0.0, np.nan, 0.0])


# ----------------------------------------------------------------------------
# Sampling margin on a clean synthetic eye
# ----------------------------------------------------------------------------
def trapezoid(amplitude=0.3, edge=0.2, steps=signal.TABLE_STEPS):
    """NRZ of +-amplitude with linear edges of edge UI centred on the crossings."""
    x = np.arange(steps + 1) / steps

    def ramp(t):
        return np.clip(t / edge + 0.5, 0, 1)

    rows = [amplitude * ramp(x - 1), amplitude * (ramp(x) - ramp(x - 1)),
            amplitude * (1 - ramp(x))]
    slopes = [np.gradient(row, x) for row in rows]
    return signal.Pulse(800e-12, 1, np.array(rows), np.array(slopes), np.zeros(0))


def test_clean_eye_margin_is_its_level(monkeypatch):
    monkeypatch.setattr(lane, "pulse", lambda *args: trapezoid())
    p = params()
    bits = patterns.prbs7(400)
    value = margin.sampling_margin(p, bits, 1.25e9 * 1.0102, RING, "narrow")
    assert value == pytest.approx(300.0, abs=1e-6)


def test_clock_on_the_crossing_closes_the_margin(monkeypatch):
    monkeypatch.setattr(lane, "pulse", lambda *args: trapezoid())
    p = centred(0.0)
    bits = patterns.prbs7(400)
    value = margin.sampling_margin(p, bits, 1.25e9, RING, "narrow", ripple=False, noise=False)
    assert value < 10.0


def test_clean_eye_bathtub(monkeypatch):
    monkeypatch.setattr(lane, "pulse", lambda *args: trapezoid())
    p = params(slicer_offset_mv=0.0)
    bits = patterns.prbs7(1270)
    result = lane.simulate(p, bits, 1.25e9, RING, "narrow", ripple=False, noise=False)
    rates = ber.bathtub(trapezoid(), result, 127, [0.0, 0.5, 1.0], 0.0, 2.0, 0.0)
    # on the crossing every transition is a coin toss, in the middle nothing fails
    density = patterns.transition_density(bits[127:])
    assert rates[0] == pytest.approx(0.5 * density, abs=0.01)
    assert rates[1] < 1e-100
    assert rates[2] == pytest.approx(0.5 * density, abs=0.01)


def test_margin_of_the_example():
    p = params()
    value = margin.sampling_margin(p, patterns.prbs7(400), 1.25e9 * 1.0102, RING, "narrow")
    assert 100 < value < 260


def test_agreement():
    assert margin.agreement_pct(90.0, 100.0) == pytest.approx(10.0)
    assert margin.agreement_pct(110.0, 100.0) == pytest.approx(10.0)
    assert margin.agreement_pct(100.0, 90.0) == pytest.approx(100 / 9)
    for bad in (0.0, -5.0, float("nan"), None):
        with pytest.raises(MarginError):
            margin.agreement_pct(100.0, bad)
    with pytest.raises(MarginError):
        margin.agreement_pct(float("inf"), 100.0)


def test_margin_needs_compared_bits():
    with pytest.raises(MarginError):
        margin.sampling_margin(params(), patterns.prbs7(30), 1.25e9, RING, "narrow", skip=40)


# ----------------------------------------------------------------------------
# Figures, command line and plots
# ----------------------------------------------------------------------------
SHORT_RUN = {"DRIFT_BITS": 20_000, "BER_BITS": 16 * patterns.PRBS7_PERIOD}


def test_command_prints_figures(monkeypatch, capsys):
    # Run the command in this process with short drift and BER runs, since the million-bit
    # drift runs are too slow for the test set.
    for name, value in SHORT_RUN.items():
        monkeypatch.setattr(estimate, name, value)
    from model.__main__ import main
    assert main(["figures", "--params", str(CASES / "params_tt.json")]) == 0
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    for name, value in figures.items():
        assert math.isfinite(value), name

    # table figures of the example
    assert figures["sample_after_ring_ui"] == pytest.approx(0.69, abs=1e-6)
    assert figures["ring_1010_phase_ui"] == pytest.approx(0.75, abs=1e-6)
    assert figures["ring_1010_phase_error_ui"] == pytest.approx(0.0, abs=1e-6)
    for name, value in (("lock_narrow_low_pct", 4.0), ("lock_narrow_high_pct", 4.0),
                        ("lock_wide_low_pct", 10.0), ("lock_wide_high_pct", 10.0),
                        ("lock_narrow_prbs7_low_pct", 1.875), ("lock_narrow_prbs7_high_pct", 1.875),
                        ("lock_narrow_prbs7_pct", 1.875), ("ring_duty_shift_pct", 0.0)):
        assert figures[name] == pytest.approx(value, abs=1e-6), name
    assert figures["prbs7_locked_fast"] == figures["prbs7_locked_slow"] == 1
    assert figures["prbs7_phase_slow_ui"] < 0.75 < figures["prbs7_phase_fast_ui"]

    # error rates and drift
    assert figures["ber_log10"] < -12
    assert figures["ber_log10"] <= figures["ber_own_log10"] < -12
    assert figures["own_jitter_ui"] > figures["assumed_jitter_ui"] == 0.01
    assert figures["assumed_noise_mv"] == 2.0
    assert figures["ber_run_slips"] == figures["ber_run_errors"] == 0
    assert figures["drift_slips_prbs7"] == 0

    # The short run ramps 50 times as fast through the runs of the all-ones start, so
    # its PRBS31 slips are counted but not judged.
    assert figures["drift_slips_prbs31"] >= 0
    assert figures["drift_slips_prbs31"] == int(figures["drift_slips_prbs31"])
    assert figures["drift_longest_run_prbs31"] == 31


def test_command_fails_on_a_bad_file(tmp_path):
    path = tmp_path / "params.json"
    data = json.loads((CASES / "params_tt.json").read_text())
    del data["pushing_pct_per_100mv"]
    path.write_text(json.dumps(data))
    run = subprocess.run([sys.executable, "-m", "model", "figures", "--params", str(path)],
                         cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert "pushing_pct_per_100mv" in run.stderr
    assert run.stdout == ""


def test_training_trace_plot(tmp_path):
    out = plots.training_trace(CASES / "training_example.csv", tmp_path / "training.png")
    assert out.stat().st_size > 10_000
    trace = plots.read_trace(CASES / "training_example.csv")
    assert trace["state"][0] == "RESET" and trace["state"][-1] == "TRACK"


@pytest.mark.parametrize("text", [
    "time_us,state,code,trim,count\n0,RESET,16,0,0\n",
    "time_us,state,code,trim,count,phase_ui\n0,RESET,16,0,zero,0\n",
    "time_us,state,code,trim,count,phase_ui\n1,RESET,16,0,0,0\n0,CAL,16,0,0,0\n",
    "time_us,state,code,trim,count,phase_ui\n",
])
def test_training_trace_rejects_garbled_files(tmp_path, text):
    path = tmp_path / "trace.csv"
    path.write_text(text)
    with pytest.raises(PlotError):
        plots.training_trace(path, tmp_path / "out.png")


def test_prbs31_drift_window_holds_the_longest_runs():
    bits, first = estimate.drift_pattern_prbs31()
    window = bits[first:]
    assert first == estimate.DRIFT_SETTLE_BITS == lane.DRIFT_WORDS * lane.WORD_BITS
    assert len(window) == estimate.DRIFT_BITS
    assert patterns.longest_run(window, 1) == 31
    assert patterns.longest_run(window, 0) == 30

    # the settle runs on into the window, which opens ahead of the all-ones state
    n = np.arange(31, len(bits))
    assert np.array_equal(bits[n], bits[n - 28] ^ bits[n - 31])
    lead = estimate.DRIFT_LEAD_BITS
    assert np.array_equal(window[lead - 32:lead], np.r_[0, np.ones(31)])
    assert np.array_equal(window[lead:], patterns.prbs31(estimate.DRIFT_BITS - lead))


def falling(slips):
    """A record whose phase falls a quarter UI a bit, past the hysteresis at bits 3, 7 and 11."""
    return SimpleNamespace(phase_ui=-0.25 * np.arange(1, 13), slips=slips)


@pytest.mark.parametrize("first, slips", [(0, 3), (3, 3), (4, 2), (8, 1), (11, 1)])
def test_slips_from_counts_the_judged_bits_only(first, slips):
    assert estimate.slips_from(falling(3), first) == slips


@pytest.mark.parametrize("first", [-1, 12, 2.0, True])
def test_slips_from_rejects_a_bit_off_the_run(first):
    with pytest.raises(estimate.EstimateError):
        estimate.slips_from(falling(3), first)


def test_slips_from_fails_when_the_replay_disagrees():
    with pytest.raises(estimate.EstimateError, match="counted 2"):
        estimate.slips_from(falling(2), 0)


def test_prbs31_drift_leaves_out_the_settle(monkeypatch):
    # a weak table slips in the settle as well, which the figure must leave out
    monkeypatch.setattr(estimate, "DRIFT_BITS", 4000)
    monkeypatch.setattr(estimate, "DRIFT_SETTLE_BITS", 4000)
    runs = []
    simulate = lane.simulate

    def recorded(*args, **options):
        runs.append(simulate(*args, **options))
        return runs[-1]

    monkeypatch.setattr(lane, "simulate", recorded)
    p = params(phase_narrow=cosine_mode(0.005))
    figures = estimate.drift_prbs31(p, 1)
    result, = runs
    assert figures["drift_slips_prbs31"] == estimate.slips_from(result, 4000) < result.slips
    assert figures["drift_trim_steps_prbs31"] == sum(bit >= 4000 for bit, _, _ in result.trims)
    assert figures["drift_longest_run_prbs31"] == 31


def test_residual_run_rates_at_assumed_and_own_jitter():
    p = params()
    bits = patterns.prbs7(2 * estimate.SETTLE_BITS)
    run = estimate.residual_run(p, bits, 1, seed=1)
    rate, ring = estimate.residual_condition(1)
    result = lane.simulate(p, bits, rate, ring, "narrow", seed=1)
    assert run["jitter"] == pytest.approx(100 * np.std(result.phase_ui[estimate.SETTLE_BITS:]))
    assert run["jitter"] > 100 * p.clock_jitter_ui
    assert run["slips"] == run["errors"] == 0
    assert run["vote"] < run["vote_own"] < -12
    assert run["vote"] <= run["centre"] and run["vote_own"] <= run["centre_own"]


def test_slips_set_a_floor_under_the_rate():
    p = params(phase_narrow=cosine_mode(0.005))
    bits = patterns.prbs7(2 * estimate.SETTLE_BITS)
    run = estimate.residual_run(p, bits, 1, seed=1)
    assert run["slips"] > 0
    floor = math.log10(run["slips"] / (len(bits) - estimate.SETTLE_BITS))
    for name in ("vote", "centre", "vote_own", "centre_own"):
        assert run[name] >= floor, name
    assert run["vote"] > -4


# ----------------------------------------------------------------------------
# Vertical eye at the centre sample
# ----------------------------------------------------------------------------
def with_postcursor(shape, level):
    """The shape with one more cursor of a constant level (V), two UI after the main."""
    rows = np.vstack([shape.table, np.full(shape.table.shape[1], level)])
    slopes = np.vstack([shape.slope, np.zeros(shape.table.shape[1])])
    return signal.Pulse(shape.ui, shape.precursors, rows, slopes, shape.tail)


def test_clean_eye_is_its_level():
    assert estimate.centre_eye_mv(trapezoid()) == pytest.approx(300.0, abs=1e-6)


@pytest.mark.parametrize("level", [0.05, -0.05])
def test_postcursor_closes_the_eye_by_its_level(level):
    value = estimate.centre_eye_mv(with_postcursor(trapezoid(), level))
    assert value == pytest.approx(250.0, abs=1e-6)


def test_wide_window_reaches_the_edges():
    # 0.05 UI from the crossing a 0.2 UI edge has risen to 0.75 and the last bit's fallen to 0.25
    assert estimate.centre_eye_mv(trapezoid(), window=0.45) == pytest.approx(150.0, abs=1e-6)


def test_closed_eye_is_negative():
    assert estimate.centre_eye_mv(with_postcursor(trapezoid(), 0.4)) == pytest.approx(-100.0, abs=1e-6)


@pytest.mark.parametrize("window, positions", [(0.5, 11), (-0.1, 11), (0.05, 0), (0.05, True),
                                               (0.05, 2.5)])
def test_eye_rejects_garbled_windows(window, positions):
    with pytest.raises(estimate.EstimateError):
        estimate.centre_eye_mv(trapezoid(), window=window, positions=positions)


def test_needed_eye_is_offset_and_tail():
    # Q(7.034) is 1e-12, and 2 and 2 mV add to 2.83 mV rms
    assert estimate.needed_eye_mv(20.0, 2.0, 2.0) == pytest.approx(39.897, abs=0.005)
    assert estimate.needed_eye_mv(0.0, 1.0, 0.0) == pytest.approx(7.034, abs=0.001)
    assert estimate.needed_eye_mv(10.0, 0.0, 3.0, ber_target=1e-3) == pytest.approx(19.27, abs=0.01)


@pytest.mark.parametrize("arguments", [(20.0, -2.0, 2.0), (None, 2.0, 2.0), (20.0, 2.0, float("nan")),
                                       (20.0, 2.0, 2.0, 0.0), (20.0, 2.0, 2.0, 0.7)])
def test_needed_eye_rejects_garbled_inputs(arguments):
    with pytest.raises(estimate.EstimateError):
        estimate.needed_eye_mv(*arguments)
