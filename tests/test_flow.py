# ============================================================================
# test_flow.py    report parsing of the flow bench and the lane delays
# ============================================================================
import importlib.util
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
CASES = Path(__file__).resolve().parent / "cases" / "flow"
sys.path.insert(0, str(BENCHES / "flow"))

import lane_delays  # noqa: E402
from lane_delays import DelayError, output_delays  # noqa: E402

# The logic bench's tests import a module named run as well.
spec = importlib.util.spec_from_file_location("flow_run", BENCHES / "flow" / "run.py")
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)
FlowError = run.FlowError


# ----------------------------------------------------------------------------
# Lane delays
# ----------------------------------------------------------------------------

def square(t, edges, start=0.0):
    """1.8 V level that toggles at each edge, starting at start."""
    level = np.full(t.size, start)
    for edge in edges:
        level = np.where(t >= edge, 1.8 - level, level)
    return level


def lane_table(word_shift, sack_shift):
    t = np.arange(0, 40e-9, 5e-12)
    rises = np.arange(1e-9, 40e-9, 8e-9)
    falls = rises + 4.8e-9
    wclk = np.zeros(t.size)
    for rise, fall in zip(rises, falls):
        wclk[(t >= rise) & (t < fall)] = 1.8
    table = {"time": t, "v(wclk)": wclk, "v(vdig)": np.full(t.size, 1.8)}
    for pin in lane_delays.LANE_PINS:
        table[f"v({pin})"] = np.zeros(t.size)
    table["v(word0)"] = square(t, falls[2:] + word_shift)
    table["v(sack)"] = square(t, falls[2:] + sack_shift)
    return table


@pytest.mark.parametrize("word_shift, sack_shift", [(-150e-12, 100e-12), (100e-12, -150e-12)])
def test_lane_delays_known_answer_either_order(word_shift, sack_shift):
    earliest, latest = output_delays(lane_table(word_shift, sack_shift))
    assert earliest == pytest.approx(-150e-12, abs=6e-12)
    assert latest == pytest.approx(100e-12, abs=6e-12)


def test_lane_delays_skip_the_reset_fall():
    table = lane_table(-150e-12, 100e-12)
    t = table["time"]
    table["v(word1)"] = square(t, [5.8e-9 + 1e-9])
    earliest, latest = output_delays(table)
    assert latest == pytest.approx(100e-12, abs=6e-12)


def test_lane_delays_missing_pin_or_no_change_fails():
    table = lane_table(-150e-12, 100e-12)
    del table["v(sack)"]
    with pytest.raises(DelayError):
        output_delays(table)
    quiet = lane_table(-150e-12, 100e-12)
    quiet["v(word0)"] = quiet["v(sack)"] = np.zeros(quiet["time"].size)
    with pytest.raises(DelayError):
        output_delays(quiet)


# ----------------------------------------------------------------------------
# Flow reports
# ----------------------------------------------------------------------------

def case(name):
    return run.read_report(CASES / name)


def test_worst_slack_known_answer():
    assert run.worst_slack(case("worst_setup.rpt")) == pytest.approx(-2.4567)
    assert run.worst_slack(case("worst_hold.rpt")) == pytest.approx(0.3049)


def test_clock_period_and_derate_known_answer():
    text = case("constraints.sdc")
    assert run.clock_period(text, "wclk") == pytest.approx(5.82)
    assert run.clock_period(text, "refclk") == pytest.approx(8.0)
    assert run.derate_pct(text) == pytest.approx(5.0)


@pytest.mark.parametrize("early, late, smallest", [(0.95, 1.02, 2.0), (0.98, 1.05, 2.0)])
def test_derate_takes_the_smaller_side(early, late, smallest):
    text = (f"set_timing_derate -early {early}\n"
            f"set_timing_derate -late {late}\n")
    assert run.derate_pct(text) == pytest.approx(smallest)


def test_derate_needs_cells_and_nets_early_and_late():
    with pytest.raises(FlowError):
        run.derate_pct("set_timing_derate -early 0.95\n")
    with pytest.raises(FlowError):
        run.derate_pct("set_timing_derate -cell_delay -early 0.95\n"
                       "set_timing_derate -cell_delay -late 1.05\n")
    with pytest.raises(FlowError):
        run.derate_pct("set_timing_derate -early -late 0.95\n")


def test_metrics_known_answer():
    assert run.metric(case("route.json"), "detailedroute__route__drc_errors") == 0
    report = case("report.json")
    assert run.metric(report, "finish__design__core__area") == pytest.approx(68465.7)
    assert run.metric(report, "finish__design__instance__count__stdcell") == 4385


@pytest.mark.parametrize("text", ['{"other": 1}', '{"finish__design__core__area": "NaN"}',
                                  '{"finish__design__core__area": 1', ""])
def test_missing_or_garbled_metric_fails(text):
    with pytest.raises(FlowError):
        run.metric(text, "finish__design__core__area")


def test_missing_empty_or_garbled_reports_fail(tmp_path):
    with pytest.raises(FlowError):
        run.read_report(tmp_path / "absent.rpt")
    (tmp_path / "empty.rpt").write_text("\n")
    with pytest.raises(FlowError):
        run.read_report(tmp_path / "empty.rpt")
    for parse in (run.worst_slack, lambda text: run.clock_period(text, "wclk"), run.derate_pct):
        with pytest.raises(FlowError):
            parse("worst slack -\ncreate_clock -name wclk -period x\n")
    with pytest.raises(FlowError):
        run.worst_slack("worst slack max 0.1\nworst slack max 0.2\n")


# ----------------------------------------------------------------------------
# Parasitic annotation
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, figures", [("annotation_clean.rpt", (0, 0)),
                                           ("annotation_loaded.rpt", (1, 0)),
                                           ("annotation_partial.rpt", (1, 1))])
def test_annotation_known_answer(name, figures):
    assert run.annotation(case(name)) == {"default": figures}


def test_annotation_sections_per_scene():
    text = case("annotation_clean.rpt") + case("annotation_loaded.rpt").replace("default", "other")
    assert run.annotation(text) == {"default": (0, 0), "other": (1, 0)}


@pytest.mark.parametrize("name", ["annotation_unparsed.rpt", "annotation_truncated.rpt"])
def test_unparsed_or_truncated_annotation_fails(name):
    with pytest.raises(FlowError):
        run.annotation(case(name))


@pytest.mark.parametrize("text", ["unannotated drivers 0\npartially unannotated drivers 0\n",
                                  "scene default\nunannotated drivers 1\npartially unannotated drivers 0\n",
                                  "scene default\nunannotated drivers 0\npartially unannotated drivers 0\n"
                                  "scene default\nunannotated drivers 0\npartially unannotated drivers 0\n",
                                  "scene default\n     0 wdata[10]\n"])
def test_malformed_annotation_fails(text):
    with pytest.raises(FlowError):
        run.annotation(text)


def test_missing_annotation_report_fails(tmp_path):
    with pytest.raises(FlowError):
        run.annotation(run.read_report(tmp_path / "annotation.rpt"))


def test_figures_count_loaded_drivers_at_each_corner(tmp_path):
    logs = tmp_path / "logs" / run.STAGE
    logs.mkdir(parents=True)
    shutil.copy(CASES / "route.json", logs / "5_2_route.json")
    shutil.copy(CASES / "report.json", logs / "6_report.json")
    for corner, report in (("slow", "annotation_loaded.rpt"), ("fast", "annotation_clean.rpt")):
        reports = tmp_path / f"timing_{corner}"
        reports.mkdir()
        for name in ("worst_setup.rpt", "worst_hold.rpt", "constraints.sdc"):
            shutil.copy(CASES / name, reports / name)
        shutil.copy(CASES / report, reports / "annotation.rpt")
    values = run.figures(tmp_path)
    assert values["loaded_unannotated_drivers_slow"] == 1
    assert values["loaded_unannotated_drivers_fast"] == 0
    assert values["partially_annotated_drivers_slow"] == 0
    (tmp_path / "timing_fast" / "annotation.rpt").unlink()
    with pytest.raises(FlowError):
        run.figures(tmp_path)
