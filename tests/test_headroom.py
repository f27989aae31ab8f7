# ============================================================================
# test_headroom.py    tail margins and step ratio of the clock path
# ============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from rxbench import headroom  # noqa: E402

NETLIST = """
.subckt ring_stage inp inn outp outn tail ictl vbl vdd vss
XM1 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
XMT tail ictl vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=6 mult=6
XML1 outn vbl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35
.ends ring_stage
.subckt ring p0 p4 ictl vbl vdd vss
X0 p0 p4 p0 p4 t0 ictl vbl vdd vss ring_stage
XMS p0 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends ring
.subckt edge_det inp inn ictl vbl vdd vss
XL1 inp inn a b t ictl vbl vdd vss ring_stage
XMUT ust ictl vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=4
.ends edge_det
.subckt pulse_gen a injp ibias vdd vss
XMS1 s1 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 mult=2
XMD ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
.ends pulse_gen
.subckt ring_dac iref ictl_copy vdd vss
XNC ictl_copy ictl_copy vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=2 mult=2
.ends ring_dac
"""


def test_tail_sources_walks_stages_and_skips_converters_and_diodes():
    cells = headroom.subcircuits(NETLIST)
    found = headroom.tail_sources(cells, {"xring": "ring", "xedge": "edge_det", "xpulse": "pulse_gen"})
    assert [item["path"] for item in found] == ["xring.x0.xmt", "xedge.xl1.xmt", "xpulse.xms1"]
    assert headroom.units(found[0]["params"]) == pytest.approx(12.0)


def test_missing_cell_raises():
    with pytest.raises(headroom.HeadroomError):
        headroom.tail_sources(headroom.subcircuits(NETLIST), {"xclk": "clkbuf"})


def test_copy_diode_is_found_by_its_nets():
    copy = headroom.copy_diode(headroom.subcircuits(NETLIST))
    assert copy["path"] == "xdac.xnc" and headroom.units(copy["params"]) == pytest.approx(8.0)


def test_margin_is_vds_less_vdsat_and_missing_values_raise():
    sources = [{"path": "a", "cell": "ring_stage", "params": {}}]
    result = headroom.margins({"v0": 0.70, "s0": -0.15, "i0": -80e-6}, sources)
    assert result[0]["margin"] == pytest.approx(0.55) and result[0]["current"] == pytest.approx(80e-6)
    with pytest.raises(headroom.HeadroomError):
        headroom.margins({"v0": 0.7, "s0": 0.1}, sources)


def test_step_error_against_the_ratio_and_off_sources_skipped():
    results = [{"cell": "pulse_gen", "params": {"w": 2, "mult": 2}, "current": 22e-6},
               {"cell": "pulse_gen", "params": {"w": 2, "mult": 2}, "current": 1e-9},
               {"cell": "ring_stage", "params": {"w": 2, "mult": 6}, "current": 70e-6}]
    errors = headroom.step_errors(results, 40e-6, 8.0)
    assert errors == [pytest.approx(10.0)]
    with pytest.raises(headroom.HeadroomError):
        headroom.step_errors(results[1:], 40e-6, 8.0)


EXTRACTED = """
.subckt ring p0 p4 p2 p6 injp ictl vbl vdd vss
X0 p4 p2 tail0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X1 tail0 p6 p0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X2 injp p0 p2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X3 tail0 ictl vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=6 mult=6
X4 injp ictl vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 mult=4
X5 p0 vbl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35
.ends ring
"""


def test_extracted_pair_with_either_terminal_first_keeps_every_tail():
    # the drawn ring's extraction lists some pair devices source first
    found = headroom.tail_sources(headroom.subcircuits(EXTRACTED), {"xring": "ring"})
    assert sorted(item["path"] for item in found) == ["xring.x3", "xring.x4"]


def test_tail_written_source_first_is_refused():
    text = EXTRACTED.replace("X4 injp ictl vss vss", "X4 vss ictl injp vss")
    with pytest.raises(headroom.HeadroomError):
        headroom.tail_sources(headroom.subcircuits(text), {"xring": "ring"})
