# ============================================================================
# test_ring.py    ring bench summaries on known waveforms
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from rxbench import ring  # noqa: E402
from rxbench.measure import MeasureError  # noqa: E402


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def sine(frequency, stop=20e-9, step=1e-12, amplitude=0.8):
    t = np.arange(0.0, stop, step)
    return t, amplitude * np.sin(2 * np.pi * frequency * t + 0.3)


def started_ring(release=1e-9, rise=3e-9, frequency=625e6, stop=30e-9, step=1e-12):
    """Held high until release, then a sine whose amplitude grows linearly over rise."""
    t = np.arange(0.0, stop, step)
    after = np.clip((t - release) / rise, 0.0, 1.0)
    envelope = 0.2 + 0.8 * after
    vd = np.where(t < release, 0.8, envelope * np.cos(2 * np.pi * frequency * (t - release)))
    return t, vd


# ----------------------------------------------------------------------------
# Frequency
# ----------------------------------------------------------------------------

def test_frequency_of_known_sine():
    t, vd = sine(625e6)
    assert ring.free_running_frequency(t, vd, start=9e-9) == pytest.approx(625e6, rel=1e-4)


def test_frequency_ignores_samples_before_start():
    t, vd = sine(625e6)
    vd = np.where(t < 5e-9, 0.8 * np.sin(2 * np.pi * 300e6 * t), vd)
    assert ring.free_running_frequency(t, vd, start=9e-9) == pytest.approx(625e6, rel=1e-3)


def test_frequency_needs_cycles():
    t = np.linspace(0.0, 20e-9, 2001)
    with pytest.raises(MeasureError):
        ring.free_running_frequency(t, np.full_like(t, 0.5))


# ----------------------------------------------------------------------------
# Start time
# ----------------------------------------------------------------------------

def test_start_time_of_linear_envelope():
    # 0.2 + 0.8 * x reaches 0.8 at x = 0.75, so 2.25 ns after release, within a half cycle
    measured = ring.start_time_from_wave(*started_ring(), release=1e-9)
    assert 2.25e-9 - 0.2e-9 < measured < 2.25e-9 + 0.85e-9


def test_start_time_scales_with_rise():
    fast = ring.start_time_from_wave(*started_ring(rise=2e-9), release=1e-9)
    slow = ring.start_time_from_wave(*started_ring(rise=6e-9), release=1e-9)
    assert slow > 2.5 * fast


def test_start_time_of_a_dead_ring_raises():
    t = np.arange(0.0, 30e-9, 1e-12)
    vd = np.where(t < 1e-9, 0.8, 0.0)
    with pytest.raises(MeasureError):
        ring.start_time_from_wave(t, vd, release=1e-9)


def test_start_time_rejects_bad_fraction():
    with pytest.raises(ValueError):
        ring.start_time_from_wave(*started_ring(), fraction=1.5)


# ----------------------------------------------------------------------------
# DAC steps and code
# ----------------------------------------------------------------------------

def test_dac_steps_known_answer():
    freqs = [500e6, 505e6, 515.1e6, 520.251e6]
    largest, smallest = ring.dac_steps(freqs)
    assert largest == pytest.approx(2.0, rel=1e-9)
    assert smallest == pytest.approx(1.0, rel=1e-9)


def test_dac_steps_worst_in_either_order():
    rising = [100.0, 101.0, 103.02]
    falling_first = [100.0, 102.0, 103.02]
    assert ring.dac_steps(rising) == pytest.approx((2.0, 1.0))
    assert ring.dac_steps(falling_first) == pytest.approx((2.0, 1.0))


def test_dac_steps_keep_the_sign_of_a_backward_step():
    largest, smallest = ring.dac_steps([100.0, 101.0, 99.99])
    assert largest == pytest.approx(1.0)
    assert smallest == pytest.approx(-1.0)


@pytest.mark.parametrize("bad", [[], [600e6], [600e6, float("nan")], [600e6, -1.0], "abc", [[1.0, 2.0]]])
def test_dac_steps_reject_bad_input(bad):
    with pytest.raises(ValueError):
        ring.dac_steps(bad)


def test_nearest_code_known_answer():
    freqs = np.linspace(500e6, 700e6, 32)
    assert ring.nearest_code(freqs) == 19
    assert ring.nearest_code(freqs, target=500e6) == 0
    assert ring.nearest_code(freqs[::-1]) == 12


def test_nearest_code_rejects_bad_input():
    with pytest.raises(ValueError):
        ring.nearest_code([625e6])
    with pytest.raises(ValueError):
        ring.nearest_code([600e6, 650e6], target=-625e6)


# ----------------------------------------------------------------------------
# Pushing
# ----------------------------------------------------------------------------

def test_pushing_known_answer_and_sign():
    assert ring.pushing_percent(620e6, 630e6) == pytest.approx(100 * 10 / 625, rel=1e-9)
    assert ring.pushing_percent(630e6, 620e6) == pytest.approx(-100 * 10 / 625, rel=1e-9)


def test_pushing_scales_to_100_mv():
    assert ring.pushing_percent(620e6, 630e6, delta=0.2) == pytest.approx(0.8, rel=1e-9)


def test_pushing_rejects_bad_input():
    with pytest.raises(ValueError):
        ring.pushing_percent(0.0, 630e6)
    with pytest.raises(ValueError):
        ring.pushing_percent(620e6, 630e6, delta=0.0)


# ----------------------------------------------------------------------------
# Deck settings
# ----------------------------------------------------------------------------

def test_code_bits_reach_the_right_sources():
    text = ring.bench_circuit(1.8, code=0b10011, trim=0b10)
    levels = {line.split()[0]: float(line.split()[3]) for line in text.splitlines()
              if line.startswith(("Vcode", "Vtrim"))}
    assert levels == {"Vcode0": 1.8, "Vcode1": 1.8, "Vcode2": 0.0, "Vcode3": 0.0, "Vcode4": 1.8,
                      "Vtrim0": 0.0, "Vtrim1": 1.8}


@pytest.mark.parametrize("code, trim", [(32, 0), (-1, 0), (3, 4), (1.5, 0)])
def test_out_of_range_codes_raise(code, trim):
    with pytest.raises(ValueError):
        ring.bench_circuit(1.8, code=code, trim=trim)


def test_bench_holds_pulse_gen_idle():
    text = ring.bench_circuit(1.8, code=5)
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.strip()}
    assert lines["Xpulse"][1:9] == ["agree", "edge", "agree", "edge", "0", "injp", "injn", "ictlr"]
    assert lines["Vagree"][1:3] == ["agree_s", "0"] and float(lines["Vagree"][3]) == pytest.approx(1.8)
    assert lines["Xpulse"][-1] == "pulse_gen"
    assert lines["Vedge"][1:4] == ["edge_s", "0", "0"]
    assert lines["Redge"][1:3] == ["edge_s", "edge"] and float(lines["Redge"][3]) > 0.0
    assert lines["Xring"][9:12] == ["injp", "injn", "ictl"]
    assert lines["Xring"][12] == "vbl" and lines["Xswing"][1:5] == ["ib_ring", "ictlr", "0", "vbl"]


def test_bench_feeds_the_dac_from_the_bias_block():
    text = ring.bench_circuit(1.8, code=5)
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.strip()}
    assert lines["Xbias"][-1] == "bias"
    assert lines["Xbias"][1:5] == ["iref", "ib_ctle", "ib_ring", "ib_dac"]
    assert lines["Xdac"][1] == "ib_dac"
    assert lines["Xdac"][-4] == "ictlr" and lines["Xpulse"][8] == "ictlr"
    assert lines["Iref"][1:3] == ["vdd", "iref"] and float(lines["Iref"][3]) == pytest.approx(50e-6)
    # nothing else may inject current into the bias outputs
    sources = [words for name, words in lines.items() if name.startswith("I")]
    assert len(sources) == 1
    assert any(words[1] == "ib_ctle" and words[-1] != "bias" for name, words in lines.items()
               if name.startswith("XM"))



def test_alone_bench_feeds_the_dac_and_swing_bias_without_the_bias_block():
    text = ring.bench_circuit(1.8, code=5, alone=True)
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.strip()}
    assert "Xbias" not in lines
    assert lines["Vref"][1:3] == ["iref", "ib_dac"]
    assert lines["Iring"][1:3] == ["vdd", "ib_ring"] and float(lines["Iring"][3]) == pytest.approx(50e-6)
    assert lines["Xswing"][1] == "ib_ring"

# ----------------------------------------------------------------------------
# Operating point from a stand-in simulator
# ----------------------------------------------------------------------------

class FakeSim:
    """Answers every expected measure and serves one waveform for every table."""

    def __init__(self, values, table):
        self.values = values
        self.tables = table
        self.bodies = []

    def run(self, name, body, expect=()):
        self.bodies.append(body)
        missing = [key for key in expect if key.split("_")[0] not in self.values]
        if missing:
            raise AssertionError(f"no value for {missing}")
        return {key: self.values[key.split("_")[0]] for key in expect}

    def table(self, name):
        return self.tables


def point_sim(table=None):
    if table is None:
        t, vd = started_ring(release=1e-9, rise=1e-9, frequency=625e6, stop=24e-9)
        table = {"time": t, "vd": vd}
    values = {"idd": 500e-6, "iss": 420e-6, "idac": 90e-6, "ibias": 210e-6, "ipulse": 60e-6,
              "vtop": 1.8, "vbot": 1.2}
    return FakeSim(values, table)


def test_operating_point_sums_and_frequency():
    sim = point_sim()
    point = ring.operating_point(sim, 12, 1.8)
    assert point["frequency"] == pytest.approx(625e6, rel=1e-3)
    assert point["dac_supply"] == pytest.approx(90e-6)
    # the 50 uA reference is drawn from the same supply as the bias block
    assert point["bias_supply"] == pytest.approx(260e-6)
    assert point["stage_tail"] == pytest.approx(120e-6)
    assert point["swing"] == pytest.approx(0.6)
    assert 0.0 < point["start_time"] < 3e-9
    assert "Xbias" in sim.bodies[0] and "i(vbias_dd)" in sim.bodies[0]


def test_pushing_moves_every_logic_level_with_the_supply():
    sim = point_sim()
    ring.pushing(sim, 0b10001, 1.8)
    control = sim.bodies[0].split(".control")[1]
    low, high = control.split("\ntran ")[:2]
    for deck, supply in ((low, "1.7500"), (high, "1.8500")):
        assert f"alter vsupply dc={supply}" in deck and f"alter vagree dc={supply}" in deck
        assert f"alter vcode0 dc={supply}" in deck and f"alter vcode4 dc={supply}" in deck
        assert "alter vcode1 dc=0.0000" in deck


def test_operating_point_without_a_waveform_raises():
    with pytest.raises(MeasureError):
        ring.operating_point(point_sim({"time": np.arange(10.0)}), 12, 1.8)


# ----------------------------------------------------------------------------
# Code search of the drawn block
# ----------------------------------------------------------------------------

def fake_codes(law, runs=None):
    """A stand-in for the deck of one code: a sine at law(code) Hz."""
    def fake_run(sim, name, vdd, settings, alone=False):
        assert alone
        (label, code, trim, supply), = settings
        if runs is not None:
            runs.append(code)
        t = np.arange(0.0, ring.STOP, 1e-12)
        return {label: {"time": t, "vd": np.sin(2 * np.pi * law(code) * t)}}
    return fake_run


def test_code_search_finds_the_nearest_code(monkeypatch):
    runs = []
    law = lambda code: 500e6 * 1.012 ** code  # noqa: E731
    monkeypatch.setattr(ring, "_run_codes", fake_codes(law, runs))
    code, probed = ring.code_search(None, 1.8, 625e6)
    assert code == int(np.argmin([abs(law(c) - 625e6) for c in range(ring.CODES)]))
    assert len(runs) == len(set(runs)) <= 8
    assert {0, ring.CODES - 1} <= set(probed)


def test_code_search_stops_at_the_top_code(monkeypatch):
    monkeypatch.setattr(ring, "_run_codes", fake_codes(lambda code: 400e6 + 1e6 * code))
    code, probed = ring.code_search(None, 1.8, 625e6)
    assert code == ring.CODES - 1
    assert sorted(probed) == [0, ring.CODES - 1]


def test_code_search_probes_both_ends_below_the_range(monkeypatch):
    monkeypatch.setattr(ring, "_run_codes", fake_codes(lambda code: 700e6 + 1e6 * code))
    code, probed = ring.code_search(None, 1.8, 625e6)
    assert code == 0
    assert sorted(probed) == [0, ring.CODES - 1]
