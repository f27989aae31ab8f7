# ============================================================================
# test_lane.py    lane bench analysis on known waveforms
# ============================================================================
import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import lane_bench  # noqa: E402
from rxbench import lane, sources  # noqa: E402
from rxbench.measure import MeasureError  # noqa: E402

UI = lane.UI


# ----------------------------------------------------------------------------
# Word sampling
# ----------------------------------------------------------------------------
def digital(time, edges, levels, vdd=1.8):
    """A 0/vdd waveform that takes levels[k] from edges[k] on."""
    index = np.searchsorted(edges, time, side="right") - 1
    value = np.where(index >= 0, np.asarray(levels)[np.clip(index, 0, None)], 0)
    return value * vdd


def test_words_are_read_at_rising_wclk_with_word0_first():
    time = np.linspace(0, 40e-9, 40001)
    wclk = digital(time, [0, 4e-9, 8e-9, 12e-9, 16e-9, 20e-9], [0, 1, 0, 1, 0, 1])
    first = [1, 0, 0, 0, 0, 0, 0, 0, 0, 1]
    second = [0, 1, 1, 0, 0, 0, 0, 0, 1, 0]
    words = [digital(time, [0, 2e-9, 10e-9], [0, first[bit], second[bit]]) for bit in range(10)]
    edges, bits = lane.sample_words(time, wclk, words, 0.9)
    assert np.allclose(edges, [4e-9, 12e-9, 20e-9], atol=2e-12)
    assert bits[0].tolist() == first
    assert bits[1].tolist() == second
    assert bits[2].tolist() == second


def test_words_without_wclk_fail():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        lane.sample_words(time, np.zeros(11), [np.zeros(11)] * 10, 0.9)


# ----------------------------------------------------------------------------
# PRBS alignment
# ----------------------------------------------------------------------------
def test_alignment_finds_shift_and_counts_errors():
    pattern = np.array(sources.prbs7(127))
    received = pattern[(np.arange(300) + 40) % 127].copy()
    assert lane.align_prbs(received, pattern) == (40, 0)
    received[[5, 77, 200]] ^= 1
    assert lane.align_prbs(received, pattern) == (40, 3)


def test_inverted_data_is_not_taken_as_a_match():
    pattern = np.array(sources.prbs7(127))
    received = 1 - pattern[np.arange(254) % 127]
    _, errors = lane.align_prbs(received, pattern)
    assert errors > 100


def test_alignment_refuses_empty_input():
    with pytest.raises(MeasureError):
        lane.align_prbs([], sources.prbs7(127))
    with pytest.raises(MeasureError):
        lane.align_prbs([1, 0], [])


# ----------------------------------------------------------------------------
# Lock and start
# ----------------------------------------------------------------------------
def clock_edges(phases, period=2 * UI):
    return np.arange(len(phases)) * period + np.asarray(phases) * period


def test_lock_time_is_the_first_edge_that_stays_settled():
    phases = [0.40, 0.30, 0.20, 0.12, 0.10, 0.11, 0.09, 0.10] + [0.10] * 40
    edges = clock_edges(phases)
    assert lane.lock_time(edges, 2 * UI, 0.05, edges[-20]) == pytest.approx(edges[3])


def test_lock_time_handles_the_phase_wrap():
    phases = [0.5, 0.3, 0.1] + [0.98, 0.01, 0.99, 0.02] * 10
    edges = clock_edges(phases)
    assert lane.lock_time(edges, 2 * UI, 0.05, edges[-10]) == pytest.approx(edges[3])


def test_lock_time_fails_on_a_clock_that_drifts():
    edges = clock_edges(np.linspace(0, 0.9, 60))
    with pytest.raises(MeasureError):
        lane.lock_time(edges, 2 * UI, 0.05, edges[-10])


def test_lock_time_needs_edges():
    with pytest.raises(MeasureError):
        lane.lock_time([1e-9, 2e-9], 2 * UI, 0.05, 0.0)


def test_start_time_from_a_growing_swing():
    time = np.linspace(0, 20e-9, 20001)
    release = 2e-9
    envelope = np.clip((time - release) / 4e-9, 0, 1)
    wave = 0.6 * envelope * np.sin(2 * np.pi * 625e6 * time)
    started = lane.start_time(time, wave, release)
    assert 3.1e-9 < started < 3.3e-9


def test_start_time_fails_without_swing():
    time = np.linspace(0, 20e-9, 2001)
    with pytest.raises(MeasureError):
        lane.start_time(time, np.zeros_like(time), 2e-9)


# ----------------------------------------------------------------------------
# Code search and data rate
# ----------------------------------------------------------------------------
def linear_dac(first=500e6, step=8e6):
    visits = []

    def frequency(code):
        visits.append(code)
        return first + step * code
    return frequency, visits


@pytest.mark.parametrize("target, expected", [(625e6, 16), (627e6, 16), (629e6, 16),
                                              (632.1e6, 17), (635e6, 17), (500e6, 0),
                                              (400e6, 0), (900e6, 31), (747e6, 31)])
def test_search_finds_the_nearest_code(target, expected):
    frequency, visits = linear_dac()
    code, visited = lane.search_code(frequency, target)
    assert code == expected
    assert len(visits) == len(set(visits)) == len(visited) <= 6
    assert visited[code] == 500e6 + 8e6 * code


def test_search_picks_the_nearer_of_two_unequal_neighbours_in_both_orders():
    table = {code: 600e6 + 5e6 * code for code in range(32)}
    table[6] = 624e6
    table[7] = 627e6
    assert lane.search_code(table.get, 625e6)[0] == 6
    table[6], table[7] = 622e6, 625.5e6
    assert lane.search_code(table.get, 625e6)[0] == 7


def test_search_refuses_a_falling_dac():
    with pytest.raises(MeasureError):
        lane.search_code(lambda code: 700e6 - 3e6 * code, 625e6)


@pytest.mark.parametrize("value", [float("nan"), 0.0, -1e6])
def test_search_refuses_a_garbled_frequency(value):
    with pytest.raises(MeasureError):
        lane.search_code(lambda code: value, 625e6)


def test_data_is_sent_faster_than_twice_the_ring():
    ui = lane.data_ui(620e6)
    assert 1 / ui == pytest.approx(2 * 620e6 * 1.0102, rel=1e-12)
    slower = lane.data_ui(620e6, sign=-1)
    assert 1 / slower == pytest.approx(2 * 620e6 * 0.9898, rel=1e-12)


@pytest.mark.parametrize("kwargs", [dict(free_running=0.0), dict(free_running=float("nan")),
                                    dict(free_running=620e6, sign=0),
                                    dict(free_running=620e6, detuning=-0.01)])
def test_data_rate_refuses_bad_settings(kwargs):
    with pytest.raises(ValueError):
        lane.data_ui(**kwargs)


# ----------------------------------------------------------------------------
# Clock against the data grid
# ----------------------------------------------------------------------------
def pulled_ring(bits, detuning=0.0102, pull=0.3, ui=UI, start=4e-9, offset=0.4):
    """Centre-clock edges of a ring pulled on each transition, one edge per two UI.

    Between transitions the ring slips detuning UI per bit against the data;
    a transition pulls back a fraction of the error.
    """
    phase, phases = offset, []
    for index in range(len(bits)):
        phase -= detuning
        if index and bits[index] != bits[index - 1]:
            phase += pull * (offset - phase)
        phases.append(phase)
    phases = np.array(phases)
    return start + ui * (np.arange(len(bits)) + phases)[::2]


def free_ring(count, error, ui=UI, start=4e-9, offset=0.4):
    """Edges of a ring running error faster than half the data rate."""
    return start + ui * (offset + 2 * np.arange(count) / (1 + error))


def test_pulled_ring_passes_the_grid_check():
    bits = sources.prbs7(127 * 6)
    edges = pulled_ring(bits)[100:]
    wander, slips = lane.clock_wander(edges, 4e-9, UI)
    assert wander < 1e-3
    assert slips == 0
    phase = lane.grid_phase(edges, 4e-9, UI)
    assert np.ptp(phase) > 0.05, "the pattern should move a pulled ring"


@pytest.mark.parametrize("error", [3e-4, -3e-4])
def test_free_ring_at_three_hundredths_of_a_percent_fails(error):
    edges = free_ring(140, error)
    wander, slips = lane.clock_wander(edges, 4e-9, UI)
    assert wander == pytest.approx(254 * abs(error) / (1 + error), rel=0.01)
    assert wander > lane.WANDER_LIMIT
    assert slips == 0


def test_slips_count_whole_unit_intervals():
    edges = free_ring(400, 0.01)
    _, slips = lane.clock_wander(edges, 4e-9, UI)
    assert slips == int(np.floor(2 * 399 * 0.01 / 1.01 + 0.5)) == 8


def test_grid_phase_is_read_against_the_sent_grid_not_the_clock():
    edges = free_ring(50, 0.0, offset=0.25)
    assert np.allclose(lane.grid_phase(edges, 4e-9, UI), 0.25)
    assert np.allclose(lane.grid_phase(edges, 4e-9 + 0.1 * UI, UI), 0.15)


def test_wander_needs_a_whole_pattern_period():
    with pytest.raises(MeasureError):
        lane.clock_wander(free_ring(127, 0.0), 4e-9, UI)
    with pytest.raises(MeasureError):
        lane.clock_wander([1e-9, 1e-9, 2e-9], 0.0, UI)


def test_lock_time_is_judged_against_the_data_unit_interval():
    ui = lane.data_ui(600e6)
    edges = 4e-9 + ui * (0.4 + 2 * np.arange(120))
    assert lane.lock_time(edges, 2 * ui, 0.05, edges[-20]) == pytest.approx(edges[0])
    with pytest.raises(MeasureError):
        lane.lock_time(edges, 2 * UI, 0.05, edges[-20])


# ----------------------------------------------------------------------------
# Sampling instants and margin
# ----------------------------------------------------------------------------
def mapped_run(base=7, words=6, extra=12, seed=5):
    rng = np.random.default_rng(seed)
    count = base + WORD * words + extra
    edges = 1e-9 + UI * np.arange(count)
    values = rng.choice([-1, 1], count) * rng.uniform(0.02, 0.2, count)
    decisions = (values > 0).astype(int)
    received = decisions[base:base + WORD * words].reshape(words, WORD)
    word_times = edges[base + WORD * np.arange(words) + WORD + 3] + 0.3 * UI
    return edges, values, decisions, word_times, received


WORD = lane.WORD_BITS


def test_sampling_instants_map_each_bit_to_its_edge():
    edges, values, decisions, word_times, received = mapped_run()
    index = lane.sampling_instants(edges, decisions, word_times, received)
    assert index[0, 0] == 7
    assert index[-1, -1] == 7 + 6 * WORD - 1
    assert lane.sampling_margin(values[index]) == pytest.approx(np.min(np.abs(values[7:67])))


def test_sampling_instants_refuse_inverted_decisions():
    edges, _, decisions, word_times, received = mapped_run()
    with pytest.raises(MeasureError):
        lane.sampling_instants(edges, 1 - decisions, word_times, received)


def test_sampling_instants_refuse_a_skipped_word_clock():
    edges, _, decisions, word_times, received = mapped_run()
    word_times = word_times.copy()
    word_times[3:] += 10 * UI
    with pytest.raises(MeasureError):
        lane.sampling_instants(edges, decisions, word_times, received)


def test_sampling_instants_refuse_garbled_words():
    edges, _, decisions, word_times, received = mapped_run()
    with pytest.raises(MeasureError):
        lane.sampling_instants(edges, decisions, word_times, received[:, :9])
    with pytest.raises(MeasureError):
        lane.sampling_instants(edges[:-1], decisions, word_times, received)


def test_margin_is_the_smallest_magnitude_of_either_sign():
    assert lane.sampling_margin([0.2, -0.03, 0.05]) == pytest.approx(0.03)
    assert lane.sampling_margin([-0.2, 0.03, -0.05]) == pytest.approx(0.03)
    with pytest.raises(MeasureError):
        lane.sampling_margin([])
    with pytest.raises(MeasureError):
        lane.sampling_margin([0.1, float("nan")])


# ----------------------------------------------------------------------------
# Flagged words
# ----------------------------------------------------------------------------
def test_a_word_flagged_early_and_late_counts_once():
    flagged = lane.flagged_words([1, 0, 1, 0], [0, 1, 1, 0])
    assert flagged.tolist() == [True, True, True, False]


def test_flags_in_a_short_run_are_scaled_to_64():
    assert lane.flags_per_64([1] + [0] * 31) == pytest.approx(2.0)
    assert lane.flags_per_64([1, 1] + [0] * 30) == pytest.approx(4.0)


def test_flags_in_a_long_run_take_the_worst_window():
    flagged = np.zeros(200, dtype=int)
    flagged[[3, 150, 160, 170, 180, 190]] = 1
    assert lane.flags_per_64(flagged) == 5
    assert lane.flags_per_64(flagged[::-1]) == 5


@pytest.mark.parametrize("per_64, expected", [(0, (True, True)), (3.9, (True, True)),
                                              (4, (False, True)), (15.9, (False, True)),
                                              (16, (False, False))])
def test_lock_rule_of_the_logic(per_64, expected):
    assert lane.lock_rule(per_64) == expected


def test_flag_counts_refuse_garbled_input():
    with pytest.raises(MeasureError):
        lane.flagged_words([1, 0], [1])
    with pytest.raises(MeasureError):
        lane.flagged_words([2, 0], [0, 0])
    with pytest.raises(MeasureError):
        lane.flags_per_64([])
    with pytest.raises(MeasureError):
        lane.lock_rule(float("nan"))


# ----------------------------------------------------------------------------
# Energy
# ----------------------------------------------------------------------------
def test_energy_per_bit_from_current_and_supply():
    time = np.linspace(0, 100e-9, 101)
    current = np.full(101, -10e-3)
    voltage = np.full(101, 1.8)
    assert lane.energy_pj_per_bit(time, current, voltage, 1.25e9) == pytest.approx(14.4)
    assert lane.energy_pj_per_bit(time, current, voltage, 1.25e9, 50e-6) == pytest.approx(14.472)
    assert lane.energy_pj_per_bit(time, current, voltage, 2.5e9) == pytest.approx(7.2)


def test_energy_is_weighted_by_time_on_an_uneven_grid():
    # dense points late in the run, where the current is high
    time = np.concatenate([np.linspace(0, 50e-9, 6), np.linspace(50.01e-9, 100e-9, 5000)])
    current = -20e-3 * time / 100e-9
    voltage = np.full(time.size, 1.5)
    energy = lane.energy_pj_per_bit(time, current, voltage, 1e9)
    assert energy == pytest.approx(10e-3 * 1.5 / 1e9 * 1e12, rel=1e-6)
    assert np.mean(np.abs(current) * voltage) / 1e9 * 1e12 > 1.4 * energy


def test_energy_refuses_unequal_arrays():
    time = np.arange(4) * 1e-9
    with pytest.raises(MeasureError):
        lane.energy_pj_per_bit(time, np.ones(3), np.ones(4), 1e9)
    with pytest.raises(MeasureError):
        lane.energy_pj_per_bit([], [], [], 1e9)
    with pytest.raises(MeasureError):
        lane.energy_pj_per_bit(time[::-1], np.ones(4), np.ones(4), 1e9)


# ----------------------------------------------------------------------------
# Deck and record
# ----------------------------------------------------------------------------
def test_deck_sets_code_bits_and_switches_to_narrow():
    plan = lane.LanePlan(code=0b10110, input_common_mode=1.2, trim=2, bits=20, wide_bits=5)
    body, stop = lane.deck_body(plan, 1.8, sources.prbs7(20), "lane.dat")
    assert "Vcode0 code0_s 0 0" in body
    assert "Vcode1 code1_s 0 1.8" in body
    assert "Vcode4 code4_s 0 1.8" in body
    assert "Vtrim1 trim1_s 0 1.8" in body
    narrow = plan.data_start_ns * 1e-9 + 5 * UI
    assert f"{narrow:.6g} 1.8" in body
    assert stop == pytest.approx(plan.data_start_ns * 1e-9 + 22 * UI)


def test_deck_sends_data_on_the_detuned_grid_and_presets_the_coupling():
    ui = lane.data_ui(615e6)
    plan = lane.LanePlan(code=3, input_common_mode=1.137, ui=ui, bits=30, wide_bits=10)
    body, stop = lane.deck_body(plan, 1.71, sources.prbs7(30), "lane.dat")
    assert ".ic v(inp)=1.1370 v(inn)=1.1370" in body
    assert "1.2" not in body.split(".ic")[1].splitlines()[0]
    assert stop == pytest.approx(plan.start + 32 * ui)
    assert f"{plan.start + 10 * ui:.6g} 1.71" in body


def test_deck_refuses_a_code_or_common_mode_out_of_range():
    with pytest.raises(ValueError):
        lane.deck_body(lane.LanePlan(code=32, input_common_mode=1.2), 1.8, [1, 0], "lane.dat")
    with pytest.raises(ValueError):
        lane.deck_body(lane.LanePlan(code=3, input_common_mode=1.9), 1.8, [1, 0], "lane.dat")


def test_record_keeps_bits_rate_and_schedule(tmp_path):
    plan = lane.LanePlan(code=9, input_common_mode=1.2, ui=lane.data_ui(620e6), bits=12)
    bits = sources.prbs7(12)
    path = tmp_path / "lane_run.json"
    lane.write_record(path, plan, bits, 20e-9, {"first_compared_s": 15e-9, "free_running_hz": 620e6})
    record = json.loads(path.read_text())
    assert record["bits"] == bits
    assert record["data_rate_bps"] == pytest.approx(2 * 620e6 * 1.0102)
    assert record["plan"]["code"] == 9
    assert [step["mode"] for step in record["schedule"]] == ["reset", "wide", "narrow"]
    assert record["schedule"][2]["from_s"] == pytest.approx(plan.narrow_from)
    assert record["first_compared_s"] == 15e-9


# ----------------------------------------------------------------------------
# Bit grid, rail and outer samples
# ----------------------------------------------------------------------------
def test_bit_grid_numbers_the_crossings_by_the_sent_transitions():
    bits = np.array(sources.prbs7(300))
    transitions = np.nonzero(np.diff(bits))[0] + 1
    origin = 4e-9 + 2.7 * UI
    kept = transitions[transitions >= 150]
    found, error = lane.bit_grid(origin + kept * UI, bits, UI, 4e-9)
    assert found == pytest.approx(origin, abs=1e-16)
    assert error < 1e-9


def test_bit_grid_keeps_bit_zero_within_one_pattern_period():
    bits = np.array(sources.prbs7(400))
    transitions = np.nonzero(np.diff(bits))[0] + 1
    origin = 4e-9 + 2.7 * UI
    kept = transitions[transitions >= 200]
    assert lane.bit_grid(origin + kept * UI, bits, UI, 4e-9)[0] == pytest.approx(origin, abs=1e-16)
    later = lane.bit_grid(origin + 127 * UI + kept[:-20] * UI, bits, UI, 4e-9 + 100 * UI)[0]
    assert later == pytest.approx(origin + 127 * UI, abs=1e-16)


def test_bit_grid_error_in_ui():
    bits = np.array(sources.prbs7(300))
    transitions = np.nonzero(np.diff(bits))[0] + 1
    kept = transitions[transitions >= 150]
    jitter = np.where(np.arange(kept.size) % 2 == 0, 0.02, -0.02) * UI
    _, error = lane.bit_grid(4e-9 + kept * UI + jitter, bits, UI, 4e-9)
    assert error == pytest.approx(0.02, rel=0.05)


def test_bit_grid_refuses_crossings_that_fit_no_sent_run():
    bits = np.array(sources.prbs7(300))
    with pytest.raises(MeasureError, match="too few"):
        lane.bit_grid(4e-9 + UI * np.arange(7), bits, UI, 4e-9)
    with pytest.raises(MeasureError, match="closer than one bit"):
        lane.bit_grid(4e-9 + UI * np.r_[np.arange(8), 7.3], bits, UI, 4e-9)
    with pytest.raises(MeasureError, match="no run"):
        lane.bit_grid(4e-9 + UI * np.arange(12), bits, UI, 4e-9)


def test_per_bit_mean_of_a_ramp():
    time = np.linspace(0.0, 10 * UI, 1001)
    means = lane.per_bit_mean(time, 1.8 - 1e-3 * time / UI, 2 * UI, UI, 12)
    assert means[:8] == pytest.approx(1.8 - 1e-3 * (np.arange(8) + 2.5), abs=1e-12)
    assert means[8:] == pytest.approx([means[7]] * 4, abs=1e-12)


def test_circular_mean_across_the_wrap():
    mean = lane.circular_mean([0.95, 0.09, 0.97, 0.07])
    assert 0.0 <= mean < 1.0
    assert mean == pytest.approx(0.02, abs=1e-12)
    assert lane.circular_mean([0.55, 0.65]) == pytest.approx(0.6)
    assert lane.circular_mean([2.55, -0.35]) == pytest.approx(0.6)
    with pytest.raises(MeasureError):
        lane.circular_mean([])
    with pytest.raises(MeasureError):
        lane.circular_mean([0.5, float("nan")])


@pytest.mark.parametrize("centre, outer, expected", [
    ([0.3, -0.4], [[0.25, 0.10], [-0.20, -0.35]], (200.0, 100.0)),
    ([-0.4, 0.3], [[-0.20, -0.35], [0.25, 0.10]], (200.0, 100.0)),
    ([0.3, -0.4], [[-0.05, 0.10], [-0.20, 0.02]], (-50.0, -20.0)),
])
def test_signed_margins_keep_the_smallest_towards_the_decision(centre, outer, expected):
    assert lane.signed_margins(centre, outer) == pytest.approx(expected)


def test_signed_margins_refuse_a_centre_at_zero():
    with pytest.raises(MeasureError):
        lane.signed_margins([0.3, 0.0], [[0.1, 0.1], [0.1, 0.1]])


def test_outer_values_take_the_edge_before_and_after_each_centre():
    time = np.linspace(0.0, 10e-9, 10001)
    differential = time / 1e-9
    rises = {name: digital(time, edges, [1, 0] * (len(edges) // 2))
             for name, edges in (("early", [1.0e-9, 1.5e-9, 5.0e-9, 5.5e-9]),
                                 ("late", [2.2e-9, 2.7e-9, 6.4e-9, 6.9e-9]),
                                 ("odd_early", [3.0e-9, 3.5e-9]),
                                 ("odd_late", [4.3e-9, 4.8e-9]))}
    clocks = {"even": (rises["early"], rises["late"]),
              "odd":  (rises["odd_early"], rises["odd_late"])}
    values = lane.outer_values(time, differential, np.array([2.0e-9, 4.0e-9, 6.0e-9]),
                               np.array([True, False, True]), clocks, 0.9)
    assert values == pytest.approx(np.array([[1.0, 2.2], [3.0, 4.3], [5.0, 6.4]]), abs=1e-3)
    with pytest.raises(MeasureError, match="missing"):
        lane.outer_values(time, differential, np.array([0.5e-9]), np.array([True]), clocks, 0.9)


# ----------------------------------------------------------------------------
# Whole analysis on a synthetic run
# ----------------------------------------------------------------------------
DELAY      = 3.3      # UI, sent bit 0 to its grid point at the slicer input
LATE       = 0.05     # UI, centre clocks after mid-bit
EDGE_SLOPE = 0.8      # V per UI through each slicer input crossing
RING_PHASE = -0.4     # UI, a rising ring edge from the grid point of bit 0
RAIL       = 20e-3    # V, rail wobble amplitude, one period every two bits
CLOCK_EDGE = 40e-12   # s, 0 to 100 % edge of the synthetic clocks


def grid_clock(time, origin, clock_ui, rise_ui, vdd):
    """Clock rising at origin + (rise_ui + 2j) clock_ui and high for one clock_ui."""
    position = np.mod((time - origin) / clock_ui - rise_ui + 0.5, 2.0) - 0.5
    ramp = CLOCK_EDGE / clock_ui
    return vdd * np.clip(0.5 + np.minimum(position, 1.0 - position) / ramp, 0.0, 1.0)


def synthetic_run(plan, clock_error=0.0, swap=False, flags=(), vdd=1.8):
    """Lane waveforms with a known slicer input, clocks, words, rail and flags.

    The slicer input holds 0.3 V to 0.5 V by bit and passes each transition
    at EDGE_SLOPE through zero exactly on the bit grid, so early and late
    samples near a transition read the slope and not the level.
    """
    ui, start = plan.ui, plan.start
    bits = np.array(sources.prbs7(plan.bits, plan.seed))
    stop = start + (bits.size + 2) * ui
    time = np.arange(0.0, stop, 10e-12)
    origin = start + DELAY * ui

    # slicer input, tapered through each transition
    index = np.floor((time - origin) / ui).astype(int)
    padded = np.r_[0, bits, 0]
    level = padded[np.clip(index + 1, 0, bits.size + 1)]
    before = padded[np.clip(index, 0, bits.size + 1)]
    after = padded[np.clip(index + 2, 0, bits.size + 1)]
    amplitude = 0.3 + 0.1 * (np.clip(index, 0, None) % 3)
    since = (time - origin) / ui - index
    magnitude = np.minimum.reduce([
        amplitude,
        np.where(before != level, EDGE_SLOPE * since, np.inf),
        np.where(after != level, EDGE_SLOPE * (1.0 - since), np.inf)])
    differential = np.where(level == 1, magnitude, -magnitude)

    # centre clocks LATE after mid-bit, ck4 one UI after ck0, outer clocks a quarter UI out
    clock_ui = ui / (1 + clock_error)
    centre = 0.5 + LATE
    table = {"time": time}
    for name, rise in (("ck0", centre), ("ck4", centre + 1), ("ck7", centre - 0.25),
                       ("ck1", centre + 0.25), ("ck3", centre + 0.75), ("ck5", centre + 1.25)):
        table[f"v(xlane.{name})"] = grid_clock(time, origin, clock_ui, rise, vdd)

    # word j holds bits 10j to 10j + 9, latched 13 UI after its first bit
    word_count = bits.size // WORD
    latch = origin + (WORD * np.arange(word_count) + 13) * ui
    wclk = np.where(np.mod((time - latch[0]) / (WORD * ui), 1.0) < 0.5, vdd, 0.0)
    wclk[time < latch[0] - 2 * ui] = 0.0
    slot = np.clip(np.searchsorted(latch - 2 * ui, time, side="right") - 1, -1, word_count - 1)
    table["v(wclk)"] = wclk
    for bit in range(WORD):
        values = np.where(slot >= 0, bits[np.clip(slot, 0, None) * WORD + bit], 0)
        table[f"v(word{bit})"] = values * vdd
    flagged = np.isin(slot, list(flags)) & (slot >= 0)
    table["v(early)"] = np.where(flagged, vdd, 0.0)
    table["v(late)"] = np.zeros_like(time)

    dp, dn = 1.0 + differential / 2, 1.0 - differential / 2
    table["v(xlane.dp)"], table["v(xlane.dn)"] = (dn, dp) if swap else (dp, dn)
    swing = 0.25 * np.sin(np.pi * ((time - origin) / ui - RING_PHASE)) \
        * (time > plan.rstb_ns * 1e-9)
    table["v(xlane.p0)"], table["v(xlane.p4)"] = 0.9 + swing, 0.9 - swing
    table["v(vdd_lane)"] = vdd + RAIL * np.sin(np.pi * (time - origin) / ui)
    table["i(vlane_supply)"] = np.full(time.size, -5e-3)
    table["v(wide)"] = np.zeros_like(time)
    assert set(table) == {"time", *lane.SIGNALS}
    return table, stop, latch


def test_analysis_of_a_clean_locked_run():
    plan = lane.LanePlan(code=15, input_common_mode=1.2, ui=lane.data_ui(623e6))
    table, stop, _ = synthetic_run(plan, flags=(10, 20))
    figures, facts = lane.analyse(table, plan, 1.8, stop)
    assert figures["bit_errors"] == 0
    assert figures["bits_compared"] >= 254
    assert figures["clock_wander_ui"] < 0.01
    assert figures["clock_slips"] == 0
    assert figures["clock_locked"] == 1
    assert figures["flagged_words"] == 2
    assert figures["words_compared"] == 27
    assert figures["flagged_per_64"] == pytest.approx(2 * 64 / 27)
    assert (figures["lock_rule_met"], figures["lock_kept"]) == (0, 1)
    assert figures["sampling_margin_mv"] == pytest.approx(300, abs=1)
    assert figures["ripple_mvpp"] == pytest.approx(2 * RAIL * 1e3, abs=0.05)
    # the rail wobble spans whole periods of the narrow-mode window
    assert figures["energy_pj_per_bit"] == pytest.approx((5e-3 + 50e-6) * 1.8 * plan.ui * 1e12,
                                                         rel=1e-5)
    assert facts["first_sample_s"] < facts["first_compared_s"]


def test_analysis_reads_the_grid_centre_phase_and_outer_margins():
    plan = lane.LanePlan(code=15, input_common_mode=1.2, ui=lane.data_ui(623e6))
    table, stop, _ = synthetic_run(plan)
    figures, facts = lane.analyse(table, plan, 1.8, stop)
    ui = plan.ui
    assert facts["grid_origin_s"] == pytest.approx(plan.start + DELAY * ui, abs=1e-15)
    assert figures["grid_error_ui"] < 1e-6
    assert figures["centre_phase_ui"] == pytest.approx(0.5 + LATE, abs=1e-6)
    # early samples sit 0.3 UI into the bit, late ones 0.2 UI before its end
    assert figures["early_margin_mv"] == pytest.approx(1e3 * EDGE_SLOPE * (0.25 + LATE), abs=0.1)
    assert figures["late_margin_mv"] == pytest.approx(1e3 * EDGE_SLOPE * (0.25 - LATE), abs=0.1)
    assert facts["ring_phase0_ui"] == pytest.approx(RING_PHASE, abs=1e-6)
    assert facts["wide_until_ui"] == pytest.approx(plan.wide_bits - DELAY, abs=1e-6)
    assert facts["lane"] == {name: figures[name] for name in (
        "centre_phase_ui", "early_margin_mv", "late_margin_mv", "sampling_margin_mv")}


def test_analysis_keeps_the_rail_per_bit():
    plan = lane.LanePlan(code=15, input_common_mode=1.2, ui=lane.data_ui(623e6))
    table, stop, _ = synthetic_run(plan)
    _, facts = lane.analyse(table, plan, 1.8, stop)
    rail = np.array(facts["rail_mv"])
    assert rail.size == plan.bits
    # bit 0 holds the positive half of the wobble
    expected = 1e3 * RAIL * 2 / np.pi * np.where(np.arange(330) % 2 == 0, 1.0, -1.0)
    assert rail[:330] == pytest.approx(expected, abs=0.01)


def test_analysis_keeps_the_compared_bits_and_flags_by_word():
    plan = lane.LanePlan(code=15, input_common_mode=1.2, ui=lane.data_ui(623e6))
    table, stop, latch = synthetic_run(plan, flags=(10, 20))
    figures, facts = lane.analyse(table, plan, 1.8, stop)
    first_word = int(np.nonzero(latch >= facts["first_compared_s"])[0][0])
    assert facts["compared_bits"] == [list(range(WORD * word, WORD * word + WORD))
                                      for word in range(first_word, first_word + 27)]
    assert len(facts["flagged"]) == figures["words_compared"]
    assert [index for index, flag in enumerate(facts["flagged"]) if flag] == \
        [10 - first_word, 20 - first_word]


def test_analysis_fails_the_lock_of_a_free_clock_but_compares_bits():
    plan = lane.LanePlan(code=15, input_common_mode=1.2, ui=lane.data_ui(623e6))
    table, stop, _ = synthetic_run(plan, clock_error=3e-4)
    figures, _ = lane.analyse(table, plan, 1.8, stop)
    assert figures["clock_wander_ui"] > lane.WANDER_LIMIT
    assert figures["clock_locked"] == 0
    assert figures["bit_errors"] == 0


def test_analysis_refuses_swapped_slicer_inputs():
    plan = lane.LanePlan(code=15, input_common_mode=1.2, ui=lane.data_ui(623e6))
    table, stop, _ = synthetic_run(plan, swap=True)
    with pytest.raises(MeasureError):
        lane.analyse(table, plan, 1.8, stop)


@pytest.mark.parametrize("name", ["v(xlane.ck7)", "v(xlane.ck5)"])
def test_analysis_needs_the_outer_clocks(name):
    plan = lane.LanePlan(code=15, input_common_mode=1.2, ui=lane.data_ui(623e6))
    table, stop, _ = synthetic_run(plan)
    del table[name]
    with pytest.raises(KeyError):
        lane.analyse(table, plan, 1.8, stop)


# ----------------------------------------------------------------------------
# Trained run
# ----------------------------------------------------------------------------
STRESS = lane.LanePlan(code=16, input_common_mode=1.2, ui=lane.data_ui(626.44e6))


def test_trained_plan_sends_the_nominal_rate_plus_200_ppm():
    plan = lane_bench.trained_plan(STRESS, {"code": 17.0, "trim": 2.0, "train_time_us": 12.5})
    assert plan.ui == pytest.approx(800e-12 / (1 + 200e-6), rel=1e-12)
    assert plan.rate == pytest.approx(1.25e9 * (1 + 200e-6), rel=1e-12)
    assert (plan.code, plan.trim) == (17, 2)
    assert isinstance(plan.code, int) and isinstance(plan.trim, int)
    assert (plan.bits, plan.wide_bits) == (250, 40)


def test_trained_plan_keeps_the_stress_run_otherwise():
    plan = lane_bench.trained_plan(STRESS, {"code": 16, "trim": 1})
    changed = {"code", "trim", "ui", "bits"}
    for name, value in vars(STRESS).items():
        if name not in changed:
            assert getattr(plan, name) == value, name
    assert STRESS.trim == 0 and STRESS.bits == 340


@pytest.mark.parametrize("training", [{"code": 16, "trim": 1.5}, {"code": 16.5, "trim": 0}])
def test_trained_plan_refuses_a_fractional_setting(training):
    with pytest.raises(ValueError):
        lane_bench.trained_plan(STRESS, training)


def test_trained_deck_drives_the_trim_pins():
    plan = lane_bench.trained_plan(STRESS, {"code": 16, "trim": 2})
    body, _ = lane.deck_body(plan, 1.8, sources.prbs7(plan.bits), "lane_trained.dat")
    assert "Vtrim0 trim0_s 0 0\n" in body
    assert "Vtrim1 trim1_s 0 1.8\n" in body
    assert " trim0 trim1 wide " in body


def test_trained_free_running_reuses_runs_already_made(monkeypatch):
    block = {"code": 16, "trims": [626e6, 627.5e6, 629e6, 630.5e6]}
    probes = []
    monkeypatch.setattr(lane, "probe_frequency",
                        lambda sim, vdd, code, trim=0: probes.append((code, trim)) or 640e6)
    plan = lane_bench.trained_plan(STRESS, {"code": 16, "trim": 0})
    assert lane_bench.trained_free_running(None, 1.8, block, plan, 626.44e6) == 626.44e6
    plan = lane_bench.trained_plan(STRESS, {"code": 16, "trim": 2})
    assert lane_bench.trained_free_running(None, 1.8, block, plan, 626.44e6) == 629e6
    assert probes == []
    plan = lane_bench.trained_plan(STRESS, {"code": 17, "trim": 2})
    assert lane_bench.trained_free_running(None, 1.8, block, plan, 626.44e6) == 640e6
    assert probes == [(17, 2)]


def test_slips_of_a_short_window_match_those_of_the_wander_check():
    edges = free_ring(400, 0.01)
    assert lane.grid_slips(edges, 4e-9, UI) == lane.clock_wander(edges, 4e-9, UI)[1] == 8
    assert lane.grid_slips(free_ring(90, 0.0), 4e-9, UI) == 0
    assert lane.grid_slips(free_ring(90, 0.03), 4e-9, UI) == int(np.floor(2 * 89 * 0.03 / 1.03 + 0.5)) == 5


def test_trained_run_is_too_short_for_wander_but_counts_slips():
    plan = lane_bench.trained_plan(STRESS, {"code": 16, "trim": 0})
    table, stop, _ = synthetic_run(plan, flags=(12,))
    with pytest.raises(MeasureError, match="pattern period"):
        lane.analyse(table, plan, 1.8, stop)
    figures, facts = lane.analyse(table, plan, 1.8, stop, measure_wander=False)
    assert "clock_wander_ui" not in figures and "clock_locked" not in figures
    assert figures["clock_slips"] == 0
    assert figures["bit_errors"] == 0
    assert figures["words_compared"] == 18
    # one flag in 18 words scales to 3.6 in 64, inside the lock rule
    assert figures["flagged_per_64"] == pytest.approx(64 / 18)
    assert (figures["lock_rule_met"], figures["lock_kept"]) == (1, 1)
    assert len(facts["flagged"]) == 18


class TableSim:
    """Stands in for the simulator: keeps each deck's name and returns one table."""

    def __init__(self, workdir, table):
        self.workdir = Path(workdir)
        self.names = []
        self.output = table

    def run(self, name, body):
        self.names.append(name)
        (self.workdir / f"{name}.sp").write_text(body)

    def table(self, filename):
        assert filename == f"{self.names[-1]}.dat"
        return self.output


def test_trained_run_keeps_its_own_files(tmp_path):
    plan = lane_bench.trained_plan(STRESS, {"code": 16, "trim": 1})
    table, _, _ = synthetic_run(plan)
    sim = TableSim(tmp_path, table)
    record = tmp_path / "lane_trained.json"
    lane.run(sim, 1.8, plan, record=record, context={"trim": 1}, name="lane_trained",
             measure_wander=False)
    assert sim.names == ["lane_trained"]
    assert sorted(path.name for path in tmp_path.iterdir()) == ["lane_trained.json",
                                                                "lane_trained.sp"]
    assert json.loads(record.read_text())["plan"]["trim"] == 1


def test_trained_names_stay_apart_from_the_stress_run():
    plan = lane_bench.trained_plan(STRESS, {"code": 16, "trim": 0})
    table, stop, _ = synthetic_run(plan)
    figures, _ = lane.analyse(table, plan, 1.8, stop, measure_wander=False)
    model = {"centre_phase_ui": 0.6, "flagged_words": 3, "slips": 0}
    printed = lane_bench.trained_figures(plan, 626.44e6, figures, model)

    table, stop, _ = synthetic_run(STRESS)
    stress, _ = lane.analyse(table, STRESS, 1.8, stop)
    stress_names = set(stress) | {f"model_{name}" for name in model} | {
        "code", "train_time_us", "calibration_error_pct", "free_running_mhz", "data_rate_mbps",
        "detuning_pct", "cpu_min"}
    assert not set(printed) & stress_names
    assert {f"trained_{name}" for name in figures} <= set(printed)
    assert printed["model_trained_flagged_words"] == 3
    assert printed["trained_trim"] == 0
    assert printed["trained_data_rate_mbps"] == pytest.approx(1250.25)
    assert printed["trained_detuning_pct"] == pytest.approx((1250.25e6 / (2 * 626.44e6) - 1) * 100)
