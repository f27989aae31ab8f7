# ============================================================================
# test_layout.py    the layout script's device arrays and the finger merge
# ============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import ilo  # noqa: E402
import merge  # noqa: E402


def fingers(cols):
    """(net_a, net_b) of each finger: neighbouring columns outside breaks."""
    return [(a, b) for a, b in zip(cols, cols[1:]) if a is not None and b is not None]


def test_chain_shares_columns_and_breaks_otherwise():
    cols = ilo.chain([("vss", "s1", 4), ("s1", "na", 2), ("cb", "cf", 1)])
    assert cols == ["vss", "s1", "vss", "s1", "vss", None, "s1", "na", "s1", None, "cb", "cf"]


def test_mirror_rows_keep_every_unit_and_the_source_between():
    units = {"iref": 80, "n4b": 37, "n4s": 17, "vcp": 4, "vfp": 4}
    rows = ilo.mirror_rows(units, "vss", "iref", 1, 16, False, 16)
    count = {}
    for seg in rows:
        for a, b in fingers(seg.cols):
            assert "vss" in (a, b)
            drain = b if a == "vss" else a
            count[drain] = count.get(drain, 0) + 1
    assert count == units


def test_mirror_rows_spread_each_output_over_the_rows():
    rows = ilo.mirror_rows({"a": 40, "b": 40}, "vdd", "a", 1, 4, True, 4)
    for seg in rows:
        drains = [c for c in seg.cols if c not in ("vdd", None)]
        assert abs(drains.count("a") - drains.count("b")) <= 1


def test_row_tracks_put_first_nets_ahead():
    segments = [ilo.Segment("bb", ["injp", "na"], 2, 0.15), ilo.Segment("b", ["na", "injn"], 2, 0.15)]
    assert ilo.Row("n", segments).tracks == ["bb", "injp", "na", "b", "injn"]
    assert ilo.Row("n", segments, first=["injp"]).tracks == ["injp", "bb", "na", "b", "injn"]

def test_merge_sums_junctions_and_keeps_capacitors():
    text = "\n".join([
        ".subckt x d s g b",
        "X0 d g s b sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=4",
        "X1 s g d b sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=4",
        "X2 d g s b sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=4",
        "X3 d g s b sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=2 l=4",
        "C0 d s 1e-15",
        ".ends",
    ])
    out, count, devices = merge.merge(text)
    assert (count, devices) == (4, 2)
    lines = out.splitlines()
    merged = [line for line in lines if line.startswith("X") and "w=1 " in line]
    assert len(merged) == 1
    words = dict(w.split("=") for w in merged[0].split()[6:])
    assert words["m"] == words["mult"] == "3"
    assert 3 * float(words["ad"]) == pytest.approx(0.29 + 0.29 + 0.145)
    assert 3 * float(words["as"]) == pytest.approx(0.145 + 0.145 + 0.145)
    assert "C0 d s 1e-15" in lines


def test_merge_puts_the_source_on_the_bulk():
    text = "\n".join([
        "X0 vss g tail vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=2",
        "X1 tail g vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.6 ps=4.6 w=2 l=2",
        "X2 out vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15",
    ])
    out, _, _ = merge.merge(text)
    nfet, pfet = [line.split() for line in out.splitlines() if line.startswith("X")]
    assert nfet[1:5] == ["tail", "g", "vss", "vss"]
    words = dict(w.split("=") for w in nfet[6:])
    assert float(words["ad"]) == pytest.approx((0.58 + 0.3) / 2)
    assert float(words["as"]) == pytest.approx((0.29 + 0.6) / 2)
    assert float(words["ps"]) == pytest.approx((2.29 + 4.6) / 2)
    assert pfet[1:5] == ["out", "vdd", "vdd", "vdd"]

def test_merge_refuses_a_multiplied_device():
    with pytest.raises(ValueError):
        merge.merge("X0 d g s b sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=1 m=2\n")
