# ============================================================================
# test_startup.py    decks, settling time and the start-up ring of make startup
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "startup"))
sys.path.insert(0, str(ROOT / "benches" / "logic"))

import startup  # noqa: E402
import startup_case  # noqa: E402
from model import words  # noqa: E402
from model.params import Params  # noqa: E402
from rxbench.measure import MeasureError  # noqa: E402

SETTLED = 625e6


def slow_start_edges(first=0.1e-6, start=0.6, span=0.5e-6, stop=1.2e-6, settled=SETTLED):
    """Rising edges of a ring that starts at start times its settled rate and reaches it linearly."""
    time, edges = first, [first]
    while time < stop:
        rate = settled * min(1.0, start + (1 - start) * (time - first) / span)
        time += 1 / rate
        edges.append(time)
    return np.array(edges)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def ports():
    return startup.clock_top(startup.lane.LANE.read_text())[1]


def test_lane_top_leaves_out_the_word_back_end():
    text, kept = startup.clock_top(startup.lane.LANE.read_text())
    assert text.startswith(f".subckt {startup.TOP} ")
    cells = [line.split()[-1] for line in text.splitlines() if line.startswith("x")]
    assert not set(cells) & set(startup.LEFT_OUT)
    assert {"bias", "ring_dac", "ring", "clkbuf", "edge_det", "pulse_gen", "ctle"} <= set(cells)
    assert cells.count("slicer") == 6
    # the outputs of the back end are no longer ports; rstb still feeds the ring
    assert "wclk" not in kept and "strobe" not in kept and "rstb" in kept
    assert kept[-2:] == ["vdd", "vss"]


def test_lane_top_without_its_back_end_fails():
    text = startup.lane.LANE.read_text().replace("deser\n", "deser_missing\n")
    with pytest.raises(MeasureError):
        startup.clock_top(text)


def test_start_up_deck_ramps_supply_reference_and_controls():
    body = startup.deck_body(1.8, 0.6e-6, 1.6e-6, "d0.txt", ports())
    assert "Vsupply vdd_lane 0 pwl(0 0 2e-08 1.8000)" in body
    assert "Iref vdd_lane iref pwl(0 0 2e-08 5e-05)" in body
    # code 16 and trim 1: code4 and trim0 follow the supply, the other pins sit at 0 V
    assert "Ecode4 code4_s 0 vdd_lane 0 1" in body and "Vcode3 code3_s 0 0" in body
    assert "Etrim0 trim0_s 0 vdd_lane 0 1" in body and "Vtrim1 trim1_s 0 0" in body
    for pin in ("inj_en", "wide"):
        assert f"V{pin} {pin}_s 0 0" in body
    assert "Vrelease release 0 pwl(0 0 6e-07 0 6.0005e-07 1)" in body
    assert "tran 5e-12 1.6e-06 0 2e-11" in body
    assert ".ic" not in body
    assert f"rstb vdd_lane 0 {startup.TOP}" in body


def test_reference_deck_starts_settled():
    body = startup.deck_body(1.71, 2e-9, 250e-9, "reference.txt", ports(), ramp=False)
    assert "Vsupply vdd_lane 0 1.7100" in body
    assert "Iref vdd_lane iref 5e-05" in body


def test_rstb_outside_the_run_fails():
    with pytest.raises(ValueError):
        startup.deck_body(1.8, 2e-6, 1e-6, "x.txt", ports())


def test_every_deck_runs_until_the_ring_has_settled():
    for delay in startup.DELAYS:
        rstb = startup.release_time(delay)
        stop = startup.stop_time(delay)
        assert stop - rstb >= startup.MIN_RUN
        assert stop >= startup.RAMP + startup.SETTLED_BY
    assert startup.release_time(0.0) == pytest.approx(startup.RAMP + startup.RSTB_DELAY)


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def test_settling_time_of_a_linear_start():
    edges = slow_start_edges()
    # the rate is within 0.1 % of settled from 0.5 us * (1 - 0.001 / 0.4) after the first edge
    settled_at = startup.settling_time(edges, SETTLED)
    assert 0.58e-6 < settled_at < 0.62e-6
    assert abs(startup.tail_error(edges, SETTLED)) < 1e-6


def test_ring_still_coming_up_at_the_end_fails():
    edges = slow_start_edges(stop=0.5e-6)
    with pytest.raises(MeasureError):
        startup.settling_time(edges, SETTLED)
    assert startup.tail_error(edges, SETTLED) < -0.1


# ----------------------------------------------------------------------------
# The start-up ring in the lane model
# ----------------------------------------------------------------------------

def stream(profile):
    params = Params.from_json(startup.PARAMS / "tt.json")
    return startup_case.StartupStream(params, words.DataSource("prbs7"), profile)


def test_start_up_ring_follows_the_measured_edges():
    model = stream(None)
    settled = model.params.ring_frequencies_hz[16] * (1 + model.step)
    edges = slow_start_edges(settled=settled)
    model = stream({"edges_s": edges.tolist(), "settled_hz": settled})
    rstb = 1e-6
    model.start(rstb + edges[0])
    assert model.rstb_s == pytest.approx(rstb)
    # word k ends where the measured ring completes cycle 5 k, the rail noise aside
    for k in range(1, 120):
        model.next_word(16, 1, 0, 0)
        assert model.time - rstb == pytest.approx(edges[5 * k], abs=20e-12)
    # past the profile the ring runs settled
    while model.time - rstb < edges[-1]:
        model.next_word(16, 1, 0, 0)
    assert model.next_word(16, 1, 0, 0).frequency_hz == pytest.approx(settled)


def test_settled_stream_runs_at_the_code():
    model = stream(None)
    model.start(2e-9)
    word = model.next_word(16, 1, 0, 0)
    assert word.frequency_hz == pytest.approx(model.params.ring_frequencies_hz[16] * (1 + model.step))


# ----------------------------------------------------------------------------
# CAL's outcome
# ----------------------------------------------------------------------------

def test_cal_passes_only_in_acq_without_time_out_within_one_percent():
    good = {"state": startup.ACQ, "cal_timeout": 0, "error_pct": 0.49}
    assert startup.cal_passed(good)
    assert not startup.cal_passed({**good, "error_pct": 1.52})
    assert not startup.cal_passed({**good, "state": 4})
    assert not startup.cal_passed({**good, "cal_timeout": 1})
    with pytest.raises(KeyError):
        startup.cal_passed({"state": startup.ACQ, "error_pct": 0.0})
