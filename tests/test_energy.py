# ============================================================================
# test_energy.py    block-group metering of the energy bench
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "energy"))

import energy  # noqa: E402
from rxbench import lane  # noqa: E402
from rxbench.measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


# ----------------------------------------------------------------------------
# Metered top
# ----------------------------------------------------------------------------
def test_every_lane_instance_on_vdd_gets_its_group_port():
    text = energy.metered_top(lane.LANE.read_text())
    lines = energy.logical_lines(text)
    header = next(line for line in lines if line.lower().startswith(".subckt lane_metered"))
    ports = header.split()[2:]
    assert "vdd" not in ports
    assert [port for port in ports if port.startswith("vdd_")] == [f"vdd_{group}" for group in energy.GROUPS]
    instances = [line.split() for line in lines if line.lower().startswith("x")]
    assert len(instances) == 18
    assert all("vdd" not in words for words in instances)
    groups = {words[-1]: next(word for word in words if word.startswith("vdd_")) for words in instances}
    assert groups["slicer"] == "vdd_slicers"
    assert groups["edge_det"] == groups["pulse_gen"] == "vdd_injection"
    assert groups["swing_bias"] == groups["ring"] == "vdd_clock"


def test_instance_outside_every_group_fails():
    text = lane.LANE.read_text().replace(" deser\n", " deserialiser\n")
    with pytest.raises(MeasureError, match="deserialiser"):
        energy.metered_top(text)


def test_group_without_instance_fails():
    text = "\n".join(line for line in lane.LANE.read_text().splitlines() if not line.startswith("Xclk"))
    with pytest.raises(MeasureError, match="clkbuf"):
        energy.metered_top(text)


def test_missing_top_fails():
    with pytest.raises(MeasureError):
        energy.metered_top("* empty\n")


# ----------------------------------------------------------------------------
# Metered deck
# ----------------------------------------------------------------------------
BODY = ("Vlane_supply  rail vdd_lane dc 0\n"
        "Xlane inp inn iref\n+ sack vdd_lane 0 lane\n"
        ".control\nsave v(wclk) v(vdd_lane)\ntran 1p 1n\nwrdata out.dat v(wclk) v(vdd_lane)\nquit\n.endc\n")


def test_deck_meters_each_group_and_writes_its_current():
    deck = energy.metered_deck(BODY)
    assert "lane_metered" in deck and " 0 lane\n" not in deck
    for group in energy.GROUPS:
        assert f"Rmeter_{group} vdd_lane vdd_{group} 0.005" in deck
        assert f"let imeter_{group} = (v(vdd_lane) - v(vdd_{group})) / 0.005" in deck
    lines = deck.splitlines()
    write = next(index for index, line in enumerate(lines) if line.startswith("wrdata"))
    assert lines[write].endswith(" ".join(f"imeter_{group}" for group in energy.GROUPS))
    assert all(lines.index(f"let imeter_{group} = (v(vdd_lane) - v(vdd_{group})) / 0.005") < write
               for group in energy.GROUPS)


def test_deck_without_lane_instance_fails():
    with pytest.raises(MeasureError):
        energy.metered_deck(BODY.replace("sack vdd_lane 0 lane", "sack vdd_lane 0 other"))


# ----------------------------------------------------------------------------
# Energy
# ----------------------------------------------------------------------------
def test_constant_current_gives_its_energy_per_bit():
    time = np.linspace(0, 100e-9, 1001)
    voltage = np.full(time.shape, 1.8)
    result = energy.group_energies(time, voltage, {"ctle": np.full(time.shape, 1e-3),
                                                   "clkbuf": np.full(time.shape, 2e-3)}, 1.25e9)
    assert result["ctle"] == pytest.approx(1.44)
    assert result["clkbuf"] == pytest.approx(2.88)


def test_current_handed_back_counts_negative():
    time = np.linspace(0, 10e-9, 101)
    voltage = np.full(time.shape, 1.8)
    current = np.where(time < 5e-9, 1e-3, -1e-3)
    result = energy.group_energies(time, voltage, {"clock": current}, 1e9)
    assert abs(result["clock"]) < 0.02


def test_unequal_arrays_and_bad_time_fail():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        energy.group_energies(time, np.ones(11), {"ctle": np.ones(10)}, 1e9)
    with pytest.raises(MeasureError):
        energy.group_energies(time[::-1], np.ones(11), {"ctle": np.ones(11)}, 1e9)
    with pytest.raises(MeasureError):
        energy.group_energies(time, np.ones(11), {"ctle": np.ones(11)}, 0)
