# ============================================================================
# test_sources.py    PRBS, NRZ and rail source writers
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.rxbench import sources  # noqa: E402
from benches.rxbench.sources import (  # noqa: E402
    neighbour_currents, nrz_pwl, prbs7, pwl_text, rail_netlist)
from model import sources as model_sources  # noqa: E402


# ----------------------------------------------------------------------------
# PRBS7
# ----------------------------------------------------------------------------
def test_prbs7_first_bits_from_all_ones():
    # worked by hand from b[n] = b[n-6] xor b[n-7] with b[-7..-1] = 1
    assert prbs7(20, 0x7F) == [int(c) for c in "00000010000011000010"]


def test_prbs7_first_bits_from_single_one():
    # only b[-1] set: b[5] = b[-1], b[6] = b[0] xor b[-1], b[11] = b[5], b[12] = b[6] xor b[5]
    assert prbs7(13, 0x01) == [0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 1, 0]


def test_prbs7_period_and_balance():
    bits = prbs7(3 * 127, 0x35)
    assert bits[:127] == bits[127:254] == bits[254:]
    assert sum(bits[:127]) == 64
    for period in range(1, 127):
        assert bits[:127] != bits[period:period + 127]


def test_prbs7_seeds_are_phases_of_one_sequence():
    reference = prbs7(254, 0x7F)
    shifted = prbs7(127, 0x40)
    assert any(reference[k:k + 127] == shifted for k in range(127))
    assert prbs7(127, 0x40) != prbs7(127, 0x7F)


@pytest.mark.parametrize("n_bits, seed", [(0, 1), (-5, 1), (10, 0), (10, 128), (10, -1)])
def test_prbs7_rejects_bad_values(n_bits, seed):
    with pytest.raises(ValueError):
        prbs7(n_bits, seed)


@pytest.mark.parametrize("n_bits, seed", [(10.0, 1), ("10", 1), (10, 1.5), (10, None)])
def test_prbs7_rejects_non_integers(n_bits, seed):
    with pytest.raises(TypeError):
        prbs7(n_bits, seed)


# ----------------------------------------------------------------------------
# NRZ PWL
# ----------------------------------------------------------------------------
def test_nrz_edges_sit_on_the_bit_grid():
    points = nrz_pwl([0, 1, 1, 0], ui=800e-12, edge=100e-12, high=0.4, low=-0.4, t0=1e-9)
    expected = [(1.0e-9, -0.4), (1.75e-9, -0.4), (1.85e-9, 0.4),
                (3.35e-9, 0.4), (3.45e-9, -0.4), (4.2e-9, -0.4)]
    assert len(points) == len(expected)
    for (t, v), (t_ref, v_ref) in zip(points, expected):
        assert t == pytest.approx(t_ref, abs=1e-15)
        assert v == v_ref


def test_nrz_edge_is_100ps_from_0_to_100_percent():
    points = nrz_pwl([1, 0], ui=800e-12, edge=100e-12, high=1.0, low=0.0)
    (t_start, v_start), (t_end, v_end) = points[1], points[2]
    assert (v_start, v_end) == (1.0, 0.0)
    assert t_end - t_start == pytest.approx(100e-12, abs=1e-15)
    assert (t_start + t_end) / 2 == pytest.approx(800e-12, abs=1e-15)


def test_nrz_levels_follow_bits_not_swapped():
    points = nrz_pwl([1, 1, 0], high=0.3, low=-0.2)
    assert points[0][1] == 0.3
    assert points[-1][1] == -0.2


@pytest.mark.parametrize("kwargs", [dict(edge=800e-12), dict(edge=0), dict(ui=-1e-12),
                                    dict(t0=-1e-9)])
def test_nrz_rejects_bad_timing(kwargs):
    with pytest.raises(ValueError):
        nrz_pwl([0, 1], **kwargs)


@pytest.mark.parametrize("bits", [[], [0, 2], [0, -1], [0.5, 1]])
def test_nrz_rejects_bad_bits(bits):
    with pytest.raises(ValueError):
        nrz_pwl(bits)


def test_pwl_text_is_continued_and_exact():
    text = pwl_text(nrz_pwl([0, 1, 1, 0, 1], t0=0.0), pairs_per_line=3)
    lines = text.splitlines()
    assert lines[0] == "pwl(0n -0.4 0.75n -0.4 0.85n 0.4"
    assert all(line.startswith("+ ") for line in lines[1:])
    assert lines[-1] == "+ 3.25n 0.4 4n 0.4)"


def test_pwl_text_keeps_picoseconds_late_in_a_long_run():
    assert pwl_text([(0.0, 0.0), (1234.5671e-9, 1.0)]) == "pwl(0n 0 1234.5671n 1)"


def test_detuned_grid_survives_the_pwl_text():
    ui = 1 / (2 * 623.017e6 * 1.0102)
    bits = prbs7(300)
    text = pwl_text(nrz_pwl(bits, ui=ui, edge=100e-12, t0=4e-9))
    numbers = text.replace("pwl(", "").replace(")", "").replace("+", " ").split()
    times = np.array([float(value[:-1]) * 1e-9 for value in numbers[::2]])
    centres = (times[1:-1:2] + times[2:-1:2]) / 2
    boundaries = 4e-9 + ui * np.nonzero(np.diff(bits))[0].astype(float) + ui
    assert centres.size == boundaries.size
    assert np.max(np.abs(centres - boundaries)) < 0.06e-12


def test_pwl_text_rejects_unordered_times():
    with pytest.raises(ValueError):
        pwl_text([(1e-9, 0.0), (1e-9, 1.0)])
    with pytest.raises(ValueError):
        pwl_text([])


# ----------------------------------------------------------------------------
# Neighbour currents and rail
# ----------------------------------------------------------------------------
def test_neighbours_repeat_with_seed_and_change_with_it():
    first = neighbour_currents(200e-9, seed=11)
    again = neighbour_currents(200e-9, seed=11)
    other = neighbour_currents(200e-9, seed=12)
    assert first == again
    assert first != other
    assert first[0] != first[1]


def test_neighbour_waveforms_are_well_formed():
    low, high = 2e-3, 6e-3
    waveforms = neighbour_currents(300e-9, seed=3, n_sources=4, low=low, high=high)
    assert len(waveforms) == 4
    for points in waveforms:
        times = [t for t, _ in points]
        assert times[0] == 0.0
        assert times[-1] == pytest.approx(300e-9)
        assert all(b > a for a, b in zip(times, times[1:]))
        assert {v for _, v in points} <= {low, high}
        ramps = [(t1 - t0) for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 != v1]
        assert ramps, "a neighbour never switched in 300 ns"
        assert all(100e-12 - 1e-15 <= r <= 200e-12 + 1e-15 for r in ramps)


@pytest.mark.parametrize("kwargs", [dict(duration=0), dict(n_sources=0), dict(low=5e-3, high=3e-3),
                                    dict(edges=(0, 1e-10)), dict(edges=(2e-10, 1e-10)),
                                    dict(rate=-1)])
def test_neighbours_reject_bad_values(kwargs):
    arguments = dict(duration=100e-9, seed=1)
    arguments.update(kwargs)
    with pytest.raises(ValueError):
        neighbour_currents(**arguments)


def test_neighbours_reject_non_integer_seed():
    with pytest.raises(TypeError):
        neighbour_currents(100e-9, seed="1")


def test_rail_netlist_separates_lane_current():
    text = rail_netlist(neighbour_currents(50e-9, seed=1, n_sources=2), lane_vdd="vdd_lane")
    lines = text.splitlines()
    assert "Vrail_supply  rail_source 0 dc {vdd}" in lines
    assert "Rrail_package rail_source rail_package 0.5" in lines
    assert "Lrail_package rail_package rail 1e-09" in lines
    assert "Vlane_supply  rail vdd_lane dc 0" in lines
    neighbours = [line for line in lines if line.startswith("Ineighbour")]
    assert [line.split()[:3] for line in neighbours] == [["Ineighbour1", "rail", "0"],
                                                          ["Ineighbour2", "rail", "0"]]


def test_rail_netlist_rejects_bad_input():
    with pytest.raises(ValueError):
        rail_netlist([])
    with pytest.raises(ValueError):
        rail_netlist(neighbour_currents(50e-9, seed=1), lane_vdd="rail")
    with pytest.raises(ValueError):
        rail_netlist(neighbour_currents(50e-9, seed=1), package_l=0)


def test_bench_sources_are_the_model_sources():
    assert prbs7 is model_sources.prbs7
    assert neighbour_currents is model_sources.neighbour_currents
    assert (sources.PACKAGE_R, sources.PACKAGE_L) == (model_sources.PACKAGE_R,
                                                      model_sources.PACKAGE_L)
