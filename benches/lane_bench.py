#!/usr/bin/env python3
# ============================================================================
# lane_bench.py    block and lane benches run by signoff
# ============================================================================
import argparse
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from rxbench import clock, frontend, lane, lock, modelrun, ring, slicer  # noqa: E402
from rxbench.spice import Sim, SimError, corner_vdd  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TARGET = 625e6


def emit(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def calibrate(sim, vdd):
    frequencies = ring.dac_sweep(sim, vdd)
    code = ring.nearest_code(frequencies, TARGET)
    largest, smallest = ring.dac_steps(frequencies)
    emit("ring_code", code)
    emit("ring_error_at_code_pct", (frequencies[code] / TARGET - 1) * 100)
    emit("ring_fmin_mhz", min(frequencies) / 1e6)
    emit("ring_fmax_mhz", max(frequencies) / 1e6)
    return frequencies, code, largest, smallest


def model_bench(sim, vdd):
    frequencies, code, largest, smallest = calibrate(sim, vdd)
    for index, frequency in enumerate(frequencies):
        emit(f"ring_code{index:02d}_mhz", frequency / 1e6)
    emit("dac_step_max_pct", largest)
    emit("dac_step_min_pct", smallest)
    pushing = abs(ring.pushing(sim, code, vdd))
    emit("pushing_pct_per_100mv", pushing)

    boost = frontend.ctle_boost(sim, code)
    emit("ctle_boost_db", boost["ctle_boost_db"])
    emit("ctle_boost_sampling_db", boost["ctle_boost_sampling_db"])
    emit("ctle_boost_reset_db", boost["ctle_boost_reset_db"])

    decision = slicer.decision_time(sim)
    emit("slicer_decision_ps", decision * 1e12)
    thresholds = slicer.thresholds(sim)
    emit("slicer_offset_mv", slicer.centre(thresholds) * 1e3)
    emit("slicer_hysteresis_mv", slicer.hysteresis(thresholds) * 1e3)
    for name, value in slicer.backend_check(sim, decision).items():
        emit(name, value)

    spacing = clock.phase_spacing(sim, code)
    emit("clock_spacing_error_ui", spacing["spacing_error"])
    emit("clock_duty_ck2_pct", spacing["duty_ck2"] * 100)
    latency = clock.clock_latency(sim, code)
    emit("clock_latency_ps", latency["latency"] * 1e12)
    emit("clock_latency_ui", latency["latency_ui"])
    emit("centre_error_ui", latency["latency_ui"] - 0.5)

    narrow = lock.lock_edges(sim, code, wide=False)
    wide = lock.lock_edges(sim, code, wide=True)
    emit("lock_narrow_low_pct", narrow[0])
    emit("lock_narrow_high_pct", narrow[1])
    emit("lock_wide_low_pct", wide[0])
    emit("lock_wide_high_pct", wide[1])
    emit("lock_narrow_pct", min(abs(narrow[0]), abs(narrow[1])))
    emit("lock_wide_pct", min(abs(wide[0]), abs(wide[1])))
    emit("lock_wide_to_narrow", min(abs(wide[0]), abs(wide[1])) / min(abs(narrow[0]), abs(narrow[1])))
    emit("centre_phase_ui", lock.centre_phase(sim, code))
    shift = shift_figures(sim, code)

    # printed beside the model's range of the same name, below
    prbs = lock.prbs_lock_edges(sim, code)

    # model and training on this corner's block figures
    trims = ring.trim_sweep(sim, vdd, code)
    emit("trim_step_pct", modelrun.trim_step_pct(trims))
    ctle = sim.table(f"frontend_ac_{boost['ctle_worst_state']}.dat")
    params = modelrun.params(modelrun.corner_name(), vdd, frequencies, modelrun.trim_step_pct(trims),
                             pushing, (-abs(narrow[0]), abs(narrow[1])),
                             (-abs(wide[0]), abs(wide[1])), latency["latency_ui"],
                             ctle["fhz"], ctle["gain"])
    params_path = modelrun.write(sim.workdir / "model_params.json", params)
    figures = modelrun.model_figures(params_path, sim.workdir, bathtub=sim.workdir / "bathtub.png")
    for name, value in figures.items():
        if name.startswith("lock_narrow_prbs7"):
            continue
        # the slicer offset the model assumes, apart from the one measured above
        emit("assumed_slicer_offset_mv" if name == "slicer_offset_mv" else name, value)
    for side, transistors in (("low", prbs[0]), ("high", prbs[1]), ("", min(prbs))):
        suffix = f"_{side}_pct" if side else "_pct"
        emit(f"lock_narrow_prbs7_transistor{suffix}", transistors)
        emit(f"lock_narrow_prbs7{suffix}", figures[f"lock_narrow_prbs7{suffix}"])

    idle_shift = [(shift["idle"][wide] / shift["calibrated"] - 1) * 100 for wide in (0, 1)]
    training_params = modelrun.training_params(
        params, (figures["lock_narrow_prbs7_low_pct"], figures["lock_narrow_prbs7_high_pct"]),
        idle_shift)
    training_path = modelrun.write(sim.workdir / "training_params.json", training_params)
    training = modelrun.train(training_path, sim.workdir, trace=sim.workdir / "training.csv")
    emit("train_time_us", training["train_time_us"])
    emit("train_code", training["code"])
    emit("cal_error_pct", modelrun.calibration_error_pct(frequencies, int(training["code"])))


def shift_figures(sim, code):
    shift = lock.ring_shift(sim, code)
    emit("ring_shift_narrow_pct", shift["narrow_pct"])
    emit("ring_shift_wide_pct", shift["wide_pct"])
    emit("mode_shift_pct", shift["mode_pct"])
    return shift


def density_bench(sim, vdd):
    frequencies, code, _, _ = calibrate(sim, vdd)
    density_figures(sim, code, vdd)


def density_figures(sim, code, vdd):
    results = lock.pulse_density(sim, code, vdd)
    for duty, result in results.items():
        label = f"ring_duty{round(duty * 100):02d}"
        emit(f"{label}_mhz", result["frequency"] / 1e6)
        emit(f"{label}_error_pct", 100 * result["error"] / result["frequency"])
        emit(f"{label}_drawn_pct", 100 * result["drawn"])
    emit("ring_duty_shift_pct", lock.duty_shift_pct([result["frequency"] for result in results.values()]))


def prbs_figures(sim, code):
    low, high = lock.prbs_lock_edges(sim, code)
    emit("lock_narrow_prbs7_transistor_low_pct", low)
    emit("lock_narrow_prbs7_transistor_high_pct", high)
    emit("lock_narrow_prbs7_transistor_pct", min(low, high))


def inject_bench(sim, vdd):
    code, _ = lock.calibrate(sim)
    emit("inject_code", code)
    steps = [
        ("shift", lambda: shift_figures(sim, code)),
        ("lock", lambda: lock_figures(sim, code)),
        ("prbs7", lambda: prbs_figures(sim, code)),
        ("latency", lambda: latency_figures(sim, code)),
    ]
    for name, step in steps:
        start = cpu_seconds()
        step()
        emit(f"cpu_{name}_s", cpu_seconds() - start)


def lock_figures(sim, code):
    for mode, wide in (("narrow", False), ("wide", True)):
        low, high = lock.lock_edges(sim, code, wide=wide)
        emit(f"lock_{mode}_low_pct", low)
        emit(f"lock_{mode}_high_pct", high)
        emit(f"lock_{mode}_pct", min(low, high))


def latency_figures(sim, code):
    latency = clock.clock_latency(sim, code)
    emit("clock_latency_ui", latency["latency_ui"])
    emit("centre_error_ui", latency["latency_ui"] - 0.5)
    spacing = clock.phase_spacing(sim, code)
    emit("clkbuf_current_ma", spacing["current"] * 1e3)
    for wide in (0, 1):
        edge, pulse = lock.injection_current(sim, code, wide)
        emit(f"edge_det_current_{'wide' if wide else 'narrow'}_ma", edge * 1e3)
        emit(f"pulse_gen_current_{'wide' if wide else 'narrow'}_ma", pulse * 1e3)


def latency_bench(sim, code=None):
    if code is None:
        code, _ = lock.calibrate(sim)
    emit("inject_code", code)
    start = cpu_seconds()
    latency_figures(sim, code)
    emit("cpu_latency_s", cpu_seconds() - start)


def dac_bench(sim, vdd):
    frequencies, _, largest, smallest = calibrate(sim, vdd)
    emit("dac_step_max_pct", largest)
    emit("dac_step_min_pct", smallest)


def ilo_bench(sim, vdd):
    """The drawn block alone: codes to spare on each side of the code nearest 625 MHz."""
    code, probed = ring.code_search(sim, vdd, TARGET)
    emit("code", code)
    emit("spare_codes", min(code, ring.CODES - 1 - code))
    emit("error_at_code_pct", (probed[code] / TARGET - 1) * 100)
    emit("fmin_mhz", probed[0] / 1e6)
    emit("fmax_mhz", probed[ring.CODES - 1] / 1e6)
    emit("codes_probed", len(probed))
    emit("cpu_min", cpu_seconds() / 60)


def ring_bench(sim, vdd):
    frequencies, code, largest, smallest = calibrate(sim, vdd)
    emit("dac_step_max_pct", largest)
    emit("dac_step_min_pct", smallest)
    trims = ring.trim_sweep(sim, vdd, code)
    emit("trim_step_max_pct", max(ring.step_percent(trims)))
    emit("trim_step_min_pct", min(ring.step_percent(trims)))
    emit("pushing_pct_per_100mv", ring.pushing(sim, code, vdd))
    point = ring.operating_point(sim, code, vdd)
    emit("ring_start_ns", point["start_time"] * 1e9)
    emit("ring_swing_v", point["swing"])
    for name in ("ring_supply", "dac_supply", "bias_supply"):
        emit(f"{name}_ua", point[name] * 1e6)
    emit("clock_source_supply_ma",
         (point["ring_supply"] + point["dac_supply"] + point["bias_supply"]) * 1e3)


def lane_bench(sim, vdd, sign=lane.DETUNING_SIGN):
    # code from the training logic on the model, ring frequencies from probes
    params = modelrun.write(sim.workdir / "lane_training.json", modelrun.lane_training_params())
    training = modelrun.train(params, sim.workdir, probe=modelrun.probe_command(),
                              trace=sim.workdir / "lane_training.csv")
    code = int(training["code"])
    free = lane.probe_frequency(sim, vdd, code)
    visited = {code: free}
    ui = lane.data_ui(free, sign=sign)
    emit("code", code)
    emit("codes_probed", training["probes"])
    emit("train_time_us", training["train_time_us"])
    emit("calibration_error_pct", (free / TARGET - 1) * 100)
    emit("free_running_mhz", free / 1e6)
    emit("data_rate_mbps", 1e-6 / ui)
    emit("detuning_pct", (1 / ui / (2 * free) - 1) * 100)

    point = frontend.operating_point(sim)
    emit("termination_ohm", frontend.termination(sim))
    emit("ctle_common_mode_v", point["ctle_common_mode"])
    emit("input_common_mode_v", point["vcm"])

    plan = lane.LanePlan(code=code, input_common_mode=point["vcm"], ui=ui)
    context = {"code": code, "free_running_hz": free, "probed_hz": visited,
               "detuning": lane.DETUNING * sign}
    figures = lane.run(sim, vdd, plan, eye_png=sim.workdir / "eye.png",
                       record=sim.workdir / "lane_run.json", context=context)
    for name, value in figures.items():
        emit(name, value)

    # the model's sampling margin on the same bits, from this bench's own block runs
    boost = frontend.ctle_boost(sim, code)
    ctle = sim.table(f"frontend_ac_{boost['ctle_worst_state']}.dat")
    pushing = abs(ring.pushing(sim, code, vdd))
    latency = clock.clock_latency(sim, code)["latency_ui"]
    narrow = modelrun.lane_lock_bound(
        lambda offset: lock.locked_at(sim, code, 0, 2 * free * (1 + offset),
                                      f"lane_lock_{offset * 1e4:+.0f}")[0])
    params = modelrun.lane_params(modelrun.corner_name(), vdd, free, pushing, narrow, latency,
                                  ctle["fhz"], ctle["gain"])
    params_path = modelrun.write(sim.workdir / "lane_model_params.json", params)
    model_mv = modelrun.lane_margin(params_path, sim.workdir / "lane_run.json",
                                    figures["first_compared_ns"] * 1e-9)
    emit("model_sampling_margin_mv", model_mv)
    emit("margin_agreement_pct", modelrun.agreement_pct(model_mv, figures["sampling_margin_mv"]))
    emit("cpu_min", cpu_seconds() / 60)


def frontend_bench(sim, vdd):
    emit("termination_ohm", frontend.termination(sim))
    point = frontend.operating_point(sim)
    emit("ctle_common_mode_v", point["ctle_common_mode"])
    emit("input_common_mode_v", point["vcm"])

    # The edge detector's DAC sits at mid code, because this bench calibrates no ring.
    boost = frontend.ctle_boost(sim, frontend.LOAD_CODE)
    for name in ("ctle_boost_db", "ctle_boost_sampling_db", "ctle_boost_reset_db", "ctle_dc_gain_db"):
        emit(name, boost[name])
    ctle = sim.table(f"frontend_ac_{boost['ctle_worst_state']}.dat")
    for name, value in modelrun.eye_figures(ctle["fhz"], ctle["gain"]).items():
        emit(name, value)
    emit("cpu_min", cpu_seconds() / 60)


def blocks_bench(sim, vdd):
    frequencies, code, largest, smallest = calibrate(sim, vdd)
    emit("dac_step_max_pct", largest)
    emit("dac_step_min_pct", smallest)
    emit("pushing_pct_per_100mv", abs(ring.pushing(sim, code, vdd)))
    emit("termination_ohm", frontend.termination(sim))
    emit("ctle_common_mode_v", frontend.operating_point(sim)["ctle_common_mode"])
    emit("ctle_boost_db", frontend.ctle_boost(sim, code)["ctle_boost_db"])
    emit("slicer_decision_ps", slicer.decision_time(sim) * 1e12)
    emit("clock_spacing_error_ui", clock.phase_spacing(sim, code)["spacing_error"])
    latency = clock.clock_latency(sim, code)
    emit("clock_latency_ui", latency["latency_ui"])
    emit("centre_error_ui", latency["latency_ui"] - 0.5)
    shift_figures(sim, code)


def code_bench(sim, vdd):
    params = modelrun.write(sim.workdir / "lane_training.json", modelrun.lane_training_params())
    training = modelrun.train(params, sim.workdir, probe=modelrun.probe_command())
    emit("code", training["code"])
    emit("codes_probed", training["probes"])
    emit("train_time_us", training["train_time_us"])


def probe_bench(sim, vdd, code):
    emit("frequency_hz", lane.probe_frequency(sim, vdd, code))


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    parser = argparse.ArgumentParser(description="tuslockrx benches")
    parser.add_argument("bench", choices=["model", "lane", "dac", "probe", "code", "ring", "inject", "blocks",
                                          "latency", "ilo", "frontend", "density"])
    parser.add_argument("--code", type=int,
                        help="DAC code of the probe bench, or of the latency bench instead of calibrating")
    parser.add_argument("--detuning-sign", type=int, choices=[1, -1], default=lane.DETUNING_SIGN,
                        help="+1 sends the lane's data faster than twice the ring, -1 slower")
    arguments = parser.parse_args()
    if arguments.bench == "probe" and arguments.code is None:
        parser.error("the probe bench needs --code")
    try:
        # The drawn block's bench loads its phases with clkbuf's first stage,
        # which is not drawn, so it includes that schematic itself.
        includes = [ROOT / "circuits" / "ring_stage.spice"] if arguments.bench == "ilo" else []
        sim = Sim.from_environment(includes)
        vdd = corner_vdd()
        if arguments.bench == "model":
            model_bench(sim, vdd)
        elif arguments.bench == "dac":
            dac_bench(sim, vdd)
        elif arguments.bench == "blocks":
            blocks_bench(sim, vdd)
        elif arguments.bench == "frontend":
            frontend_bench(sim, vdd)
        elif arguments.bench == "code":
            code_bench(sim, vdd)
        elif arguments.bench == "probe":
            probe_bench(sim, vdd, arguments.code)
        elif arguments.bench == "ring":
            ring_bench(sim, vdd)
        elif arguments.bench == "inject":
            inject_bench(sim, vdd)
        elif arguments.bench == "ilo":
            ilo_bench(sim, vdd)
        elif arguments.bench == "density":
            density_bench(sim, vdd)
        elif arguments.bench == "latency":
            latency_bench(sim, arguments.code)
        else:
            lane_bench(sim, vdd, arguments.detuning_sign)
    except (SimError, ValueError) as error:
        print(f"bench {arguments.bench} failed: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
