# ============================================================================
# test_clock.py    clock spacing, duty cycle and latency measurements
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from rxbench import clock  # noqa: E402
from rxbench.clock import ClockError  # noqa: E402
from rxbench.spice import Sim, SimError  # noqa: E402

PERIOD = 1.6e-9
UI = 0.8e-9
STEP = PERIOD / 8
PS = 1e-12


def grid(offsets=None, cycles=6, start=2e-9, delay=50e-12):
    """Rising edges of eight clocks, clock k shifted by offsets[k]."""
    offsets = offsets or {}
    edges = []
    for k in range(8):
        base = start + delay + k * STEP + offsets.get(k, 0.0)
        edges.append(base + PERIOD * np.arange(cycles))
    return edges


# ----------------------------------------------------------------------------
# Phase spacing
# ----------------------------------------------------------------------------
def test_even_grid_has_no_error():
    error, _ = clock.spacing_error(grid())
    assert abs(error) < 1e-9


def test_one_late_clock_in_ui():
    # 20 ps late on ck3 is 17.5 ps from the fitted grid, 0.021875 UI
    error, worst = clock.spacing_error(grid({3: 20 * PS}))
    assert worst == 3
    assert error == pytest.approx(17.5 / 800, rel=1e-6)


def test_early_clock_is_negative():
    error, worst = clock.spacing_error(grid({5: -20 * PS}))
    assert worst == 5
    assert error == pytest.approx(-17.5 / 800, rel=1e-6)


def test_explicit_period_and_ui():
    edges = grid({3: 20 * PS})
    error, _ = clock.spacing_error(edges, period=PERIOD, ui=UI)
    assert error == pytest.approx(17.5 / 800, rel=1e-6)


def test_wrap_clock_before_reference():
    # ck7 rises 230 ps before each ck0 edge, so its first edge precedes ck0's
    edges = grid({7: -30 * PS})
    edges[7] = np.concatenate(([edges[7][0] - PERIOD], edges[7]))
    error, worst = clock.spacing_error(edges)
    assert worst == 7
    assert error == pytest.approx(-26.25 / 800, rel=1e-6)


@pytest.mark.parametrize("first, second, expected", [(1, 5, 5), (5, 1, 1)])
def test_worst_picked_in_both_orders(first, second, expected):
    edges = grid({first: 10 * PS, second: 25 * PS})
    error, worst = clock.spacing_error(edges)
    assert worst == expected
    assert error == pytest.approx((25 - 35 / 8) / 800, rel=1e-6)


def test_errors_are_per_cycle():
    errors = clock.phase_errors(grid({2: 8 * PS}))
    assert errors.shape == (6, 8)
    assert errors[:, 2] == pytest.approx(np.full(6, 7e-12), rel=1e-6)


def test_swapped_clocks_raise():
    edges = grid()
    edges[1], edges[2] = edges[2], edges[1]
    with pytest.raises(ClockError, match="near its slot"):
        clock.spacing_error(edges)


@pytest.mark.parametrize("edges, message", [
    (None, "at least two clocks"),
    ([np.array([1e-9, 2e-9])], "at least two clocks"),
    ([np.array([1e-9, 2.6e-9]), np.array([])], "no rising edge"),
    ([np.array([1e-9, np.nan]), np.array([1.8e-9])], "NaN"),
    ([np.array([2e-9, 1e-9]), np.array([1.8e-9])], "rise strictly"),
    ([["a", "b"], np.array([1.8e-9])], "not a list of times"),
])
def test_garbled_edges_raise(edges, message):
    with pytest.raises(ClockError, match=message):
        clock.spacing_error(edges)


def test_bad_period_raises():
    with pytest.raises(ClockError, match="positive time"):
        clock.phase_errors(grid(), period=-PERIOD)


# ----------------------------------------------------------------------------
# Duty cycle
# ----------------------------------------------------------------------------
def test_duty_cycle_known():
    rises = [0.0, 1.6e-9, 3.2e-9]
    falls = [0.6e-9, 2.2e-9]
    assert clock.duty_cycle(rises, falls) == pytest.approx(0.375)


def test_duty_cycle_swapped_edges():
    rises = [0.6e-9, 2.2e-9, 3.8e-9]
    falls = [1.6e-9, 3.2e-9]
    assert clock.duty_cycle(rises, falls) == pytest.approx(0.625)


def test_duty_cycle_missing_fall_raises():
    with pytest.raises(ClockError, match="0 falling edges"):
        clock.duty_cycle([0.0, 1.6e-9, 3.2e-9], [0.6e-9])


def test_duty_cycle_extra_fall_raises():
    with pytest.raises(ClockError, match="2 falling edges"):
        clock.duty_cycle([0.0, 1.6e-9], [0.4e-9, 0.8e-9])


def test_duty_cycle_needs_a_cycle():
    with pytest.raises(ClockError, match="two rising edges"):
        clock.duty_cycle([0.0], [0.8e-9])


# ----------------------------------------------------------------------------
# Latency
# ----------------------------------------------------------------------------
def test_latency_takes_last_crossing():
    data = [0.1e-9, 0.9e-9, 1.7e-9, 2.5e-9]
    edges = [1.2e-9, 2.95e-9]
    assert clock.latencies(data, edges) == pytest.approx([0.3e-9, 0.45e-9])


def test_latency_ignores_edge_before_data():
    data = [1.0e-9, 1.8e-9]
    edges = [0.5e-9, 2.1e-9]
    assert clock.latencies(data, edges) == pytest.approx([0.3e-9])


def test_latency_crossing_after_last_edge():
    data = [0.9e-9, 2.5e-9]
    edges = [1.3e-9]
    assert clock.latencies(data, edges) == pytest.approx([0.4e-9])


def test_latency_without_following_edge_raises():
    with pytest.raises(ClockError, match="no clock edge follows"):
        clock.latencies([2e-9, 3e-9], [1e-9])


@pytest.mark.parametrize("data, edges, message", [
    ([], [1e-9], "no data crossing"),
    ([1e-9], [], "no clock edge"),
    ([1e-9, np.inf], [2e-9], "NaN or infinity"),
    ([[1e-9, 2e-9]], [2e-9], "1-D"),
])
def test_latency_garbled_raises(data, edges, message):
    with pytest.raises(ClockError, match=message):
        clock.latencies(data, edges)


# ----------------------------------------------------------------------------
# Ring to clock delay
# ----------------------------------------------------------------------------
def test_path_delay_from_the_last_ring_edge_before_each_clock_edge():
    ring = [0.0, 1.6e-9, 3.2e-9]
    assert clock.path_delay(ring, [0.14e-9, 1.74e-9, 3.34e-9]) == pytest.approx(0.14e-9)
    assert clock.path_delay(ring, [1.46e-9, 3.06e-9, 4.66e-9]) == pytest.approx(1.46e-9)


def test_path_delay_skips_clock_edges_before_the_first_ring_edge():
    ring = [0.14e-9, 1.74e-9, 3.34e-9]
    assert clock.path_delay(ring, [0.0, 1.6e-9, 3.2e-9]) == pytest.approx(1.46e-9)


def test_path_delay_takes_the_last_ring_edge_not_the_nearest():
    assert clock.path_delay([0.0, 0.5e-9, 1.1e-9], [1.0e-9]) == pytest.approx(0.5e-9)
    assert clock.path_delay([0.0, 0.9e-9, 1.6e-9], [1.0e-9]) == pytest.approx(0.1e-9)


@pytest.mark.parametrize("ring, edges, message", [
    ([2e-9, 3e-9], [1e-9, 1.5e-9], "no clock edge follows"),
    ([], [1e-9], "no clock edge follows"),
    ([1e-9, np.nan], [2e-9], "NaN"),
    ([2e-9, 1e-9], [3e-9], "rise strictly"),
    ([1e-9], [[2e-9, 3e-9]], "1-D"),
])
def test_path_delay_refuses_garbled_edges(ring, edges, message):
    with pytest.raises(ClockError, match=message):
        clock.path_delay(ring, edges)


# ----------------------------------------------------------------------------
# Deck inputs
# ----------------------------------------------------------------------------
def test_supply_lines_alter_the_corner_vdd():
    assert clock.supply_lines(None) == []
    assert clock.supply_lines(1.62) == ["alterparam vdd=1.6200", "reset"]
    assert clock.supply_lines(2) == ["alterparam vdd=2.0000", "reset"]


@pytest.mark.parametrize("supply", [0.9, 2.5, float("nan"), "1.8", True])
def test_supply_lines_refuse_a_supply_out_of_range(supply):
    with pytest.raises(ClockError, match="not a supply voltage"):
        clock.supply_lines(supply)

def test_code_bits_lsb_first():
    assert clock.code_bits(5) == [1, 0, 1, 0, 0]
    assert clock.code_bits(16) == [0, 0, 0, 0, 1]
    assert clock.code_bits(2, width=2) == [0, 1]


@pytest.mark.parametrize("code", [-1, 32, True, 3.0, "7"])
def test_bad_code_raises(code):
    with pytest.raises(ClockError, match="not an integer"):
        clock.code_bits(code)


def test_data_source_alternates():
    points = clock.data_source(4 * UI)
    assert points[0] == (0.0, 1.0)
    levels = [value for _, value in points[2::2]]
    assert levels == [-1.0, 1.0, -1.0, 1.0]
    centres = [(points[i][0] + points[i + 1][0]) / 2 for i in range(1, len(points), 2)]
    assert centres == pytest.approx([UI, 2 * UI, 3 * UI, 4 * UI])


def test_missing_cells_raise(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ring p0 vdd vss\n.ends\n.SUBCKT ring_stage a b\n.ends\n")
    sim = Sim(tmp_path / "header.spice", netlist, tmp_path)
    with pytest.raises(SimError, match="clkbuf, ring_dac"):
        clock.phase_spacing(sim, 16)
    with pytest.raises(SimError, match="edge_det, pulse_gen"):
        clock.clock_latency(sim, 16)


def test_unreadable_netlist_raises(tmp_path):
    sim = Sim(tmp_path / "header.spice", tmp_path / "absent.spice", tmp_path)
    with pytest.raises(SimError, match="unreadable"):
        clock.phase_spacing(sim, 16)


# ----------------------------------------------------------------------------
# Bench post-processing on synthetic waveforms
# ----------------------------------------------------------------------------
CELLS = "".join(f".subckt {name} a b\n.ends\n" for name in
                ("ring", "ring_stage", "ring_dac", "clkbuf", "edge_det", "pulse_gen"))


def square(time, first_rise, period, high, edge=40e-12, vdd=1.8):
    """Trapezoid clock with its first rise at first_rise."""
    points_t, points_v = [0.0], [0.0]
    rise = first_rise - period * np.ceil(first_rise / period)
    while rise < time[-1] + period:
        for start, low, top in ((rise, 0.0, vdd), (rise + high, vdd, 0.0)):
            if start - edge / 2 > points_t[-1]:
                points_t += [start - edge / 2, start + edge / 2]
                points_v += [low, top]
        rise += period
    return np.interp(time, points_t, points_v)


class FakeSim:
    def __init__(self, tmp_path, waves):
        self.netlist = tmp_path / "cells.spice"
        self.netlist.write_text(CELLS)
        self.waves = waves
        self.bodies = []

    def run(self, name, body, expect=()):
        self.bodies.append(body)
        return {"iclk": -1.5e-3}

    def table(self, filename):
        return self.waves


def free_waves(offsets, period=PERIOD, duty=0.5, ring_lead=140 * PS):
    """Free-running clocks, with the ring's p0 rising ring_lead before each ck0 edge."""
    time = np.arange(0, clock.FREE_STOP, 1e-12)
    waves = {"time": time, "v(vdd)": np.full(time.size, 1.8)}
    for k in range(8):
        waves[f"v(ck{k})"] = square(time, 0.3e-9 + k * period / 8 + offsets.get(k, 0.0),
                                    period, duty * period)
    ring = 0.3e-9 - ring_lead
    waves["v(p0)"] = square(time, ring, period, period / 2)
    waves["v(p4)"] = square(time, ring + period / 2, period, period / 2)
    return waves


def test_outer_clocks_are_read_against_their_own_centre(tmp_path):
    # ck1 late by 10 ps and ck3 early by 20 ps: even late and odd early move, by those amounts
    sim = FakeSim(tmp_path, free_waves({1: 10 * PS, 3: -20 * PS}))
    result = clock.phase_spacing(sim, 16)
    assert result["outer_offsets_ui"][0] == pytest.approx((-0.25, 0.25 + 10 / 800), abs=2e-3)
    assert result["outer_offsets_ui"][1] == pytest.approx((-0.25 - 20 / 800, 0.25), abs=2e-3)


def test_phase_spacing_on_synthetic_clocks(tmp_path):
    sim = FakeSim(tmp_path, free_waves({6: -20 * PS}, duty=0.45))
    result = clock.phase_spacing(sim, 16)
    assert result["worst_clock"] == 6
    assert result["spacing_error"] == pytest.approx(-17.5 / 800, abs=1e-4)
    assert result["duty_ck2"] == pytest.approx(0.45, abs=1e-3)
    assert result["frequency"] == pytest.approx(625e6, rel=1e-4)
    assert result["current"] == pytest.approx(1.5e-3)
    assert result["idle_injection"] is True
    assert result["path_delay"] == pytest.approx(140 * PS, abs=0.5 * PS)
    assert result["outer_offsets_ui"][0] == pytest.approx((-0.25, 0.25), abs=2e-3)
    assert result["outer_offsets_ui"][1] == pytest.approx((-0.25, 0.25), abs=2e-3)
    assert "pulse_gen" in sim.bodies[0] and "Vcode4 code4 0 {1*vdd}" in sim.bodies[0]
    assert "v(p0) v(p4)" in sim.bodies[0].split("wrdata")[1].splitlines()[0]
    assert "alterparam" not in sim.bodies[0]


@pytest.mark.parametrize("lead", [140 * PS, 1.3e-9])
def test_path_delay_follows_the_ring_lead(tmp_path, lead):
    sim = FakeSim(tmp_path, free_waves({}, ring_lead=lead))
    assert clock.phase_spacing(sim, 16)["path_delay"] == pytest.approx(lead, abs=0.5 * PS)


def test_phase_spacing_runs_at_the_supply_given(tmp_path):
    sim = FakeSim(tmp_path, free_waves({}))
    clock.phase_spacing(sim, 16, supply=1.62)
    lines = sim.bodies[0].splitlines()
    assert lines.index("alterparam vdd=1.6200") + 1 == lines.index("reset")
    assert lines.index("reset") < next(index for index, line in enumerate(lines)
                                       if line.startswith("tran"))


def test_phase_spacing_needs_the_ring_phases(tmp_path):
    waves = free_waves({})
    del waves["v(p4)"]
    with pytest.raises(SimError, match=r"v\(p0\) or v\(p4\)"):
        clock.phase_spacing(FakeSim(tmp_path, waves), 16)


def lock_waves(latency, period=PERIOD, drift=0.0, ring=100 * PS):
    time = np.arange(0, clock.LOCK_STOP, 1e-12)
    waves = {"time": time, "v(vdd)": np.full(time.size, 1.8)}
    points = clock.data_source(clock.LOCK_STOP)
    swing = np.interp(time, [t for t, _ in points], [v for _, v in points])
    waves["v(dp)"] = 1.25 + 0.15 * swing
    waves["v(dn)"] = 1.25 - 0.15 * swing
    clock_wave = square(time, UI + latency, period, period / 2)
    if drift:
        clock_wave = square(time * (1 + drift), UI + latency, period, period / 2)
    waves["v(ck0)"] = clock_wave

    # the ring's p0 a fixed time after the crossings, p4 its complement
    waves["v(p0)"] = square(time, UI + ring, period, period / 2)
    waves["v(p4)"] = 1.8 - waves["v(p0)"]
    return waves


def test_clock_latency_on_synthetic_lock(tmp_path):
    sim = FakeSim(tmp_path, lock_waves(300 * PS))
    result = clock.clock_latency(sim, 16)
    assert result["latency"] == pytest.approx(300 * PS, abs=1 * PS)
    assert result["latency_ui"] == pytest.approx(0.375, abs=2e-3)
    assert result["ring_latency_ui"] == pytest.approx(0.125, abs=2e-3)


def test_ring_latency_is_its_own_edge_not_the_clock(tmp_path):
    sim = FakeSim(tmp_path, lock_waves(300 * PS, ring=500 * PS))
    result = clock.clock_latency(sim, 16)
    assert result["ring_latency_ui"] == pytest.approx(0.625, abs=2e-3)
    assert result["latency_ui"] == pytest.approx(0.375, abs=2e-3)


def test_clock_latency_needs_the_ring(tmp_path):
    waves = lock_waves(300 * PS)
    del waves["v(p4)"]
    with pytest.raises(SimError, match="p4"):
        clock.clock_latency(FakeSim(tmp_path, waves), 16)


def test_clock_latency_wraps_past_the_next_crossing(tmp_path):
    # a delay of 1.1 UI is read from the crossing 0.1 UI before the edge
    sim = FakeSim(tmp_path, lock_waves(880 * PS))
    assert clock.clock_latency(sim, 16)["latency"] == pytest.approx(80 * PS, abs=1 * PS)


def test_unlocked_ring_raises(tmp_path):
    sim = FakeSim(tmp_path, lock_waves(300 * PS, period=1.01 * PERIOD))
    with pytest.raises(ClockError, match="not locked"):
        clock.clock_latency(sim, 16)


def test_drifting_ring_raises(tmp_path):
    sim = FakeSim(tmp_path, lock_waves(300 * PS, drift=1.9e-3))
    with pytest.raises(ClockError, match="latency moves"):
        clock.clock_latency(sim, 16)


def test_idle_injection_needs_pulse_gen(tmp_path):
    sim = FakeSim(tmp_path, free_waves({}))
    sim.netlist.write_text(CELLS.replace("pulse_gen", "other"))
    assert clock.phase_spacing(sim, 16)["idle_injection"] is False
    assert "pulse_gen" not in sim.bodies[-1]
    with pytest.raises(SimError, match="pulse_gen"):
        clock.phase_spacing(sim, 16, idle_injection=True)


def test_latency_deck_wires_the_lane_bias(tmp_path):
    sim = FakeSim(tmp_path, lock_waves(300 * PS))
    clock.clock_latency(sim, 16)
    lines = {line.split()[0]: line.split() for line in sim.bodies[0].splitlines()
             if line.startswith("X")}
    assert lines["Xbias"][1:5] == ["iref", "ib_ctle", "ib_ring", "ib_dac"]
    assert lines["Xdac"][1] == "ib_dac"
    assert lines["Xpulse"][1:9] == ["a", "ab", "b", "bb", "wide", "injp", "injn", "ictlr"]
    assert lines["Xedge"][3:10] == ["inj_en", "ictlr", "vbl", "a", "ab", "b", "bb"]
    assert "Vwide wide 0 {0*vdd}" in sim.bodies[0]


def test_latency_in_wide_mode_on_request(tmp_path):
    sim = FakeSim(tmp_path, lock_waves(300 * PS))
    clock.clock_latency(sim, 16, wide=1)
    assert "Vwide wide 0 {1*vdd}" in sim.bodies[0]
    with pytest.raises(ClockError):
        clock.clock_latency(sim, 16, wide=2)


def test_clock_section_leaves_the_slicers_out_on_request(tmp_path):
    sim = FakeSim(tmp_path, None)
    sim.netlist.write_text(CELLS + ".subckt slicer a b\n.ends\n")
    lines, slicers = clock._clock_section(sim)
    assert slicers is True
    assert [line.split()[0] for line in lines if line.startswith("Xsl")] == \
        [f"Xsl{k}" for k in clock.SLICER_CLOCKS]
    lines, slicers = clock._clock_section(sim, slicers=False)
    assert slicers is False
    assert not any(line.startswith("Xsl") for line in lines)
    assert [line for line in lines if line.startswith("Csl")] == \
        [f"Csl{k} ck{k} 0 {clock.SLICER_LOAD}" for k in clock.SLICER_CLOCKS]
    sim.netlist.write_text(CELLS)
    assert clock._clock_section(sim, slicers=True)[1] is False


def test_free_deck_holds_the_mode_input_low(tmp_path):
    sim = FakeSim(tmp_path, free_waves({}))
    clock.phase_spacing(sim, 16)
    assert "Vwide wide 0 0" in sim.bodies[0]


def test_centre_latency_runs_the_data_at_the_free_running_rate(monkeypatch):
    seen = {}

    def fake_latency(sim, code, trim=0, wide=0, bit_time=None, name=None, **_):
        seen.update(code=code, trim=trim, bit_time=bit_time, name=name)
        return {"latency": 0.5 * bit_time, "latency_ui": 0.5}

    monkeypatch.setattr(clock, "clock_latency", fake_latency)
    result = clock.centre_latency(None, 16, free={"frequency": 630e6})
    assert seen["bit_time"] == pytest.approx(1 / 1.26e9)
    assert seen["code"] == 16 and seen["name"] == "clock_lock_16_narrow_zero"
    assert result["bit_time"] == pytest.approx(1 / 1.26e9)


@pytest.mark.parametrize("frequency", [0.0, -1.0, float("nan")])
def test_centre_latency_refuses_a_failed_free_run(monkeypatch, frequency):
    monkeypatch.setattr(clock, "clock_latency", lambda *a, **k: pytest.fail("ran"))
    with pytest.raises(ClockError):
        clock.centre_latency(None, 16, free={"frequency": frequency})


def test_lane_phases_match_the_lane_netlist():
    lane = (Path(__file__).resolve().parents[1] / "circuits" / "lane.spice").read_text()
    line = next(line for line in lane.splitlines() if line.startswith("Xclk"))
    assert " ".join(line.split()[1:9]) == clock.LANE_PHASES
