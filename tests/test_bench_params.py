# ============================================================================
# test_bench_params.py    every model run of a corner on one file
# ============================================================================
import json
import sys
from dataclasses import asdict
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import lane_bench  # noqa: E402
from model.params import Params, ParamsError  # noqa: E402
from rxbench import clock, frontend, headroom, lane, lock, modelrun, phase, ring, slicer  # noqa: E402
from rxbench.spice import SimError  # noqa: E402

CORNER       = "ss"
VDD          = 1.62
PUSHING      = -0.6          # %/100 mV
TRIM_STEP    = 0.25          # %
CODE         = 14            # code nearest 625 MHz on FREQUENCIES
FREQUENCIES  = [float(value) for value in np.linspace(520e6, 760e6, ring.CODES)]
FREE         = 625e6
PATH_DELAY   = 0.4e-9
DELAY_SLOPE  = 0.1e-9        # s/V of the clock path
CTLE         = {"fhz": np.array([1e6, 1e8, 1e9]), "gain": np.array([0.0, 1.0, 10.0])}
TRAIN_PPM    = 200.0         # the training's data above 1.25 Gb/s

REAL_CORNER_PARAMS = lane_bench.corner_params

MODEL_FIGURES = {
    "ber_log10":                  -15.2,
    "slicer_offset_mv":           20.0,
    "lock_narrow_low_pct":        5.5,
    "lock_narrow_high_pct":       6.5,
    "lock_wide_low_pct":          12.5,
    "lock_wide_high_pct":         13.5,
    "lock_narrow_prbs7_low_pct":  2.1,
    "lock_narrow_prbs7_high_pct": 2.4,
    "lock_narrow_prbs7_pct":      2.1,
    "prbs7_phase_fast_ui":        0.51,
    "prbs7_phase_slow_ui":        0.49,
    "prbs7_locked_fast":          1.0,
    "prbs7_locked_slow":          1.0,
}

LANE_FIGURES = {
    "bit_errors":         0,
    "clock_slips":        0,
    "flagged_words":      3,
    "sampling_margin_mv": 95.0,
    "centre_phase_ui":    0.50,
    "early_margin_mv":    42.0,
    "late_margin_mv":     40.0,
}

REPLAY_FIGURES = {
    "centre_phase_ui":    0.52,
    "early_margin_mv":    44.0,
    "late_margin_mv":     39.0,
    "sampling_margin_mv": 90.0,
    "flagged_words":      2,
    "slips":              0,
}


class FakeSim:
    """A work directory and the CTLE sweep; it has no run method, so any
    simulation that the stubs miss fails the test."""

    def __init__(self, workdir):
        self.workdir = Path(workdir)

    def table(self, filename):
        assert filename.startswith("frontend_ac_"), f"no stub wrote {filename}"
        return CTLE


class Runs:
    """The stubs of the model runs, and what each of them read."""

    def __init__(self, workdir):
        self.sim       = FakeSim(workdir)
        self.pushing   = PUSHING
        self.trim_step = TRIM_STEP
        self.written   = []      # paths from corner_params
        self.reads     = []      # (run, path, Params read there)
        self.trained   = []      # (path, ppm, trace) of each training
        self.lane_runs = []      # (plan, options) of each transistor lane run

    def read(self, run, path):
        params = Params.from_json(path)
        self.reads.append((run, Path(path), params))
        return params

    def corner_params(self, sim, vdd, block):
        path = REAL_CORNER_PARAMS(sim, vdd, block)
        self.written.append(Path(path))
        return path

    def model_figures(self, params_path, workdir, bathtub=None, phase_plot=None, timeout=1800):
        self.read("model_figures", params_path)
        return dict(MODEL_FIGURES)

    def train(self, params_path, workdir, ppm=0.0, trace=None, timeout=3600):
        self.read("train", params_path)
        self.trained.append((Path(params_path), ppm, trace))
        return {"train_time_us": 12.5, "code": float(CODE), "trim": 1.0}

    def replay_figures(self, params_path, record_path):
        assert Path(record_path).is_file()
        self.read("replay_figures", params_path)
        return dict(REPLAY_FIGURES)

    # block runs
    def trim_sweep(self, sim, vdd, code):
        return [FREE * (1 + self.trim_step / 100) ** trim for trim in range(ring.TRIM_STEPS)]

    def ring_pushing(self, sim, code, vdd):
        return self.pushing

    # a second, trained lane run names its own deck and record
    def lane_run(self, sim, vdd, plan, eye_png=None, record=None, context=None, **options):
        self.lane_runs.append((plan, options))
        Path(record).write_text(json.dumps({"plan": asdict(plan), **(context or {})}) + "\n")
        return dict(LANE_FIGURES)


def ctle_boost(sim, code, name="frontend_ac"):
    return {
        "ctle_boost_db":          9.2,
        "ctle_dc_gain_db":        0.0,
        "ctle_gain_625m_db":      9.2,
        "ctle_peak_gain_db":      10.0,
        "ctle_peak_frequency_hz": 1e9,
        "ctle_worst_state":       "reset",
        "ctle_boost_sampling_db": 9.6,
        "ctle_boost_reset_db":    9.2,
    }


def phase_spacing(sim, code, trim=0, idle_injection=None, stop=None, window=None, name=None,
                  supply=None):
    return {
        "frequency":        FREE,
        "spacing_error":    0.01,
        "worst_clock":      3,
        "duty_ck2":         0.49,
        "current":          1.5e-3,
        "slicer_loads":     4,
        "idle_injection":   True,
        "path_delay":       PATH_DELAY + DELAY_SLOPE * ((supply or VDD) - VDD),
        "outer_offsets_ui": [(-0.26, 0.24), (-0.23, 0.255)],
    }


def centre_latency(sim, code, trim=0, free=None):
    return {
        "latency":         0.376e-9,
        "latency_ui":      0.47,
        "ring_latency_ui": 0.2,
        "latency_spread":  2e-12,
        "frequency":       FREE,
        "slicer_loads":    4,
        "bit_time":        1 / (2 * FREE),
    }


def phase_response(sim, code, wide, period):
    grid = np.pi * 2.0 * np.arange(phase.PHASES) / phase.PHASES
    scale = 0.01 if wide else 0.005
    return {
        "table":           {**{(run, True): scale * run * np.cos(2 * grid) for run in phase.RUNS},
                            **{(run, False): -scale * run * np.sin(grid) for run in phase.RUNS}},
        "background_ui":   0.001,
        "rms":             {(run, rising): 0.001 for run in phase.RUNS for rising in (True, False)},
        "delay":           {run: 0.1 * run for run in phase.RUNS},
        "width":           {run: 0.43 for run in phase.RUNS},
        "idle_hz":         612.5e6 if wide else 630e6,
        "fit_residual_ui": 0.002,
        "aim_error_ui":    0.01,
    }


def ring_shift(sim, code):
    return {"held": {}, "idle": {}, "calibrated": FREE, "narrow_pct": 0.3, "wide_pct": 0.6,
            "mode_pct": 2.0}


def lock_edges(sim, code, wide, log=None, free=None):
    return (12.0, 14.0) if wide else (5.0, 6.0)


def operating_point(sim, name="frontend_op"):
    return {"vcm": 0.9, "ctle_common_mode": 1.25, "ctle_current": 1.1e-3}


@pytest.fixture
def runs(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", CORNER)
    runs = Runs(tmp_path)

    # block runs
    stubs = {
        (ring, "dac_sweep"):            lambda sim, vdd, trim=0: list(FREQUENCIES),
        (ring, "trim_sweep"):           runs.trim_sweep,
        (ring, "pushing"):              runs.ring_pushing,
        (frontend, "ctle_boost"):       ctle_boost,
        (clock, "phase_spacing"):       phase_spacing,
        (clock, "centre_latency"):      centre_latency,
        (slicer, "thresholds"):         lambda sim, **options: {-1: 2.5e-3, 1: 0.5e-3},
        (phase, "response"):            phase_response,

        # model bench's transistor runs
        (headroom, "measure"):          lambda sim, code: ({"xring.xtail": 0.12}, 1.5),
        (slicer, "decision_time"):      lambda sim, **options: 40e-12,
        (slicer, "backend_check"):      lambda sim, decision: {"backend_errors": 0},
        (lock, "lock_edges"):           lock_edges,
        (lock, "centre_phase"):         lambda sim, code, wide=0: 0.5,
        (lock, "ring_shift"):           ring_shift,
        (lock, "prbs_lock_edges"):      lambda sim, code, **options: (2.0, 2.5),
        (lock, "free_running"):         lambda sim, code, wide=0, edge=None: FREE,
        (lock, "prbs_mean_phase"):      lambda sim, code, rate, name, phase=0: (True, 0.5),

        # lane bench's transistor runs
        (lane, "probe_frequency"):      lambda sim, vdd, code, trim=0: 626e6,
        (lane, "run"):                  runs.lane_run,
        (frontend, "operating_point"):  operating_point,
        (frontend, "termination"):      lambda sim, **options: 100.2,

        # model runs
        (modelrun, "model_figures"):    runs.model_figures,
        (modelrun, "train"):            runs.train,
        (modelrun, "replay_figures"):   runs.replay_figures,
        (lane_bench, "corner_params"):  runs.corner_params,
    }
    for (module, name), stub in stubs.items():
        monkeypatch.setattr(module, name, stub)

    return runs


def lane_names(lane_runs):
    """The lane bench's model runs: one training, and a replay of every transistor lane run."""
    return ["train"] + ["replay_figures"] * lane_runs


def parameter_files(workdir):
    found = []
    for path in sorted(Path(workdir).glob("*.json")):
        try:
            Params.from_json(path)
        except ParamsError:
            continue
        found.append(path.name)
    return found


def check_one_file(runs, names, reads=None):
    """Each named model run read the one file that corner_params wrote, as the block gave it."""
    reads = runs.reads if reads is None else reads
    path = runs.written[-1]
    assert path == runs.sim.workdir / "model_params.json"
    assert sorted(run for run, _, _ in reads) == sorted(names)
    assert {read for _, read, _ in reads} == {path}

    # the file as the block gave it
    params = Params.from_json(path)
    assert (params.corner, params.vdd) == (CORNER, VDD)
    assert params.pushing_pct_per_100mv == runs.pushing
    assert params.trim_step_pct == pytest.approx(runs.trim_step)
    for _, _, read in reads:
        assert read == params

    # training on the file itself, not on a file derived from it
    trained, ppm, trace = runs.trained[-1]
    assert trained == path
    assert ppm == pytest.approx(TRAIN_PPM)
    assert Path(trace).parent == runs.sim.workdir

    # no other parameter file beside it
    assert parameter_files(runs.sim.workdir) == ["model_params.json"]


# ----------------------------------------------------------------------------
# One file a bench
# ----------------------------------------------------------------------------
def test_model_bench_runs_the_model_and_training_on_one_file(runs, capsys):
    lane_bench.model_bench(runs.sim, VDD)
    assert len(runs.written) == 1
    assert len(runs.trained) == 1
    check_one_file(runs, ["model_figures", "train"])

    printed = capsys.readouterr().out
    assert "phase_narrow_idle_mhz = 630\n" in printed and "phase_wide_idle_mhz = 612.5\n" in printed
    assert f"pushing_signed_pct_per_100mv = {PUSHING:.6g}\n" in printed
    assert "assumed_slicer_offset_mv = 20\n" in printed
    assert f"train_code = {CODE}\n" in printed


def test_lane_bench_trains_and_replays_on_one_file(runs, capsys):
    lane_bench.lane_bench(runs.sim, VDD)
    assert len(runs.written) == 1
    assert len(runs.trained) == 1
    assert len(runs.lane_runs) == 2
    check_one_file(runs, lane_names(2))

    printed = capsys.readouterr().out
    assert f"code = {CODE}\n" in printed
    assert f"model_centre_phase_ui = {REPLAY_FIGURES['centre_phase_ui']:.6g}\n" in printed


# ----------------------------------------------------------------------------
# A changed block reaches every run
# ----------------------------------------------------------------------------
BENCHES = {
    "model": (lambda sim: lane_bench.model_bench(sim, VDD),
              lambda lane_runs: ["model_figures", "train"]),
    "lane":  (lambda sim: lane_bench.lane_bench(sim, VDD), lane_names),
}


@pytest.mark.parametrize("bench", sorted(BENCHES))
def test_a_changed_block_changes_the_file_every_run_reads(runs, bench):
    run, names = BENCHES[bench]
    run(runs.sim)
    first = runs.written[-1].read_text()

    # the same work directory, so a run on a stale file would see the first block
    runs.pushing, runs.trim_step = 0.9, 0.4
    done, lanes_done = len(runs.reads), len(runs.lane_runs)
    run(runs.sim)
    assert len(runs.written) == 2 and len(runs.trained) == 2
    assert runs.written[0] == runs.written[1]
    assert runs.written[1].read_text() != first
    check_one_file(runs, names(len(runs.lane_runs) - lanes_done), runs.reads[done:])


# ----------------------------------------------------------------------------
# Product gaps
# ----------------------------------------------------------------------------
def test_model_bench_defines_phase_figures():
    assert callable(getattr(lane_bench, "phase_figures", None))


# ----------------------------------------------------------------------------
# The model's PRBS7 phase beside the transistors'
# ----------------------------------------------------------------------------
def model_side_figures(fast_locked, slow_locked):
    figures = {f"lock_{mode}_{side}_pct": 8.0 for mode in ("narrow", "wide")
               for side in ("low", "high")}
    figures.update({"lock_narrow_prbs7_low_pct": 1.875, "lock_narrow_prbs7_high_pct": 1.875,
                    "lock_narrow_prbs7_pct": 1.875,
                    "prbs7_phase_fast_ui": 0.10, "prbs7_locked_fast": int(fast_locked),
                    "prbs7_phase_slow_ui": 0.95, "prbs7_locked_slow": int(slow_locked)})
    return figures


def phase_error(capsys, figures, transistors):
    lane_bench.compare_model(figures, (8.0, 12.0), (16.0, 22.0), (1.875, 1.875), transistors)
    for line in capsys.readouterr().out.splitlines():
        if line.startswith("model_prbs7_phase_error_ui = "):
            return float(line.split(" = ")[1])
    raise AssertionError("no phase error printed")


def test_prbs7_phase_error_takes_the_worse_side_across_the_wrap(capsys):
    figures = model_side_figures(True, True)
    assert phase_error(capsys, figures, {"fast": (True, 0.13), "slow": (True, 0.02)}) \
        == pytest.approx(0.07)
    assert phase_error(capsys, figures, {"fast": (True, 0.08), "slow": (True, 0.94)}) \
        == pytest.approx(0.02)


def test_prbs7_phase_error_counts_a_lock_on_one_side_only_as_half_a_ui(capsys):
    figures = model_side_figures(True, True)
    assert phase_error(capsys, figures, {"fast": (False, 0.3), "slow": (True, 0.95)}) == 0.5


def test_prbs7_phase_error_needs_a_phase_to_compare(capsys):
    figures = model_side_figures(False, False)
    with pytest.raises(SimError, match="no PRBS7 phase"):
        phase_error(capsys, figures, {"fast": (False, 0.3), "slow": (False, 0.5)})
