#!/usr/bin/env python3
# ============================================================================
# lane_bench.py    block and lane benches run by signoff
# ============================================================================
import argparse
import dataclasses
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from rxbench import clock, frontend, headroom, lane, lock, modelrun, phase, ring, slicer  # noqa: E402
from rxbench.spice import Sim, SimError, corner_vdd  # noqa: E402
from model import replay  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TARGET = 625e6
SUPPLY_STEP = 0.05       # V, each side of the corner's supply for the clock path's delay per volt
LANE_DETUNING = 0.0102   # the lane's stress detuning, 1 % plus 200 ppm
TRAINED_OFFSET = 200e-6  # the trained run's data above 1.25 Gb/s, the reference offset
TRAINED_BITS = 250       # the trained run's length, its first wide_bits in wide injection


def emit(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def calibrate(sim, vdd):
    frequencies = ring.dac_sweep(sim, vdd)
    code = ring.nearest_code(frequencies, TARGET)
    largest, smallest = ring.dac_steps(frequencies)
    code_figures(frequencies, code)
    return frequencies, code, largest, smallest


def code_figures(frequencies, code):
    emit("ring_code", code)
    emit("ring_error_at_code_pct", (frequencies[code] / TARGET - 1) * 100)
    emit("ring_fmin_mhz", min(frequencies) / 1e6)
    emit("ring_fmax_mhz", max(frequencies) / 1e6)


def corner_block(sim, vdd):
    """The block runs of a corner that its model parameters come from."""
    frequencies = ring.dac_sweep(sim, vdd)
    code = ring.nearest_code(frequencies, TARGET)
    trims = ring.trim_sweep(sim, vdd, code)
    boost = frontend.ctle_boost(sim, code)
    spacing = clock.phase_spacing(sim, code)
    delays = [clock.phase_spacing(sim, code, supply=vdd + sign * SUPPLY_STEP,
                                  name=f"clock_free_{code}_{label}")["path_delay"]
              for sign, label in ((-1, "low"), (1, "high"))]
    latency = clock.centre_latency(sim, code, free=spacing)
    return {
        "frequencies": frequencies,
        "code": code,
        "trims": trims,
        "trim_step_pct": modelrun.trim_step_pct(trims),
        "pushing": ring.pushing(sim, code, vdd),
        "boost": boost,
        "ctle": sim.table(f"frontend_ac_{boost['ctle_worst_state']}.dat"),
        "thresholds": slicer.thresholds(sim),
        "spacing": spacing,
        "latency": latency,
        "latency_per_volt_ui": (delays[1] - delays[0]) / (2 * SUPPLY_STEP) / latency["bit_time"],
        "phase": {mode: phase.response(sim, code, wide, 1 / spacing["frequency"])
                  for mode, wide in (("narrow", 0), ("wide", 1))},
    }


def corner_params(sim, vdd, block):
    """The corner's one parameter file, written from its block runs; returns its path."""
    block = dict(block, slicer_offset_mv=slicer.centre(block["thresholds"]) * 1e3)
    data = modelrun.params(modelrun.corner_name(), vdd, block, phase.RUNS)
    return modelrun.write(sim.workdir / "model_params.json", data)


def train_on(sim, params_path, trace=None):
    """The training logic on the bit model of the corner's parameter file, data 200 ppm fast."""
    return modelrun.train(params_path, sim.workdir, ppm=TRAINED_OFFSET * 1e6, trace=trace)


def model_bench(sim, vdd):
    block = corner_block(sim, vdd)
    frequencies, code = block["frequencies"], block["code"]
    largest, smallest = ring.dac_steps(frequencies)
    code_figures(frequencies, code)
    for index, frequency in enumerate(frequencies):
        emit(f"ring_code{index:02d}_mhz", frequency / 1e6)
    emit("dac_step_max_pct", largest)
    emit("dac_step_min_pct", smallest)
    emit("pushing_pct_per_100mv", abs(block["pushing"]))
    emit("pushing_signed_pct_per_100mv", block["pushing"])
    headroom_figures(sim, code)

    boost = block["boost"]
    emit("ctle_boost_db", boost["ctle_boost_db"])
    emit("ctle_boost_sampling_db", boost["ctle_boost_sampling_db"])
    emit("ctle_boost_reset_db", boost["ctle_boost_reset_db"])

    decision = slicer.decision_time(sim)
    emit("slicer_decision_ps", decision * 1e12)
    thresholds = block["thresholds"]
    emit("slicer_offset_mv", slicer.centre(thresholds) * 1e3)
    emit("slicer_hysteresis_mv", slicer.hysteresis(thresholds) * 1e3)
    for name, value in slicer.backend_check(sim, decision).items():
        emit(name, value)

    spacing, latency = block["spacing"], block["latency"]
    emit("clock_spacing_error_ui", spacing["spacing_error"])
    emit("clock_duty_ck2_pct", spacing["duty_ck2"] * 100)
    emit("clock_latency_ps", latency["latency"] * 1e12)
    emit("clock_latency_ui", latency["latency_ui"])
    emit("centre_error_ui", latency["latency_ui"] - 0.5)
    emit("clock_path_delay_ps", spacing["path_delay"] * 1e12)
    emit("latency_per_volt_ui", block["latency_per_volt_ui"])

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
    shift_figures(sim, code)
    phase_figures(block["phase"])

    # printed beside the model's range and phase of the same name, below
    prbs = lock.prbs_lock_edges(sim, code)
    free = lock.free_running(sim, code)
    prbs_phase = {name: lock.prbs_mean_phase(sim, code, 2 * free * (1 + sign * LANE_DETUNING),
                                             f"prbs_phase_{name}")
                  for sign, name in ((1, "fast"), (-1, "slow"))}

    # model and training on this corner's one parameter file
    emit("trim_step_pct", block["trim_step_pct"])
    params_path = corner_params(sim, vdd, block)
    figures = modelrun.model_figures(params_path, sim.workdir, bathtub=sim.workdir / "bathtub.png",
                                     phase_plot=sim.workdir / "phase_response.png")
    for name, value in figures.items():
        if name.startswith(("lock_narrow_prbs7", "lock_narrow_", "lock_wide_", "prbs7_phase_")):
            continue
        # the slicer offset the model assumes, apart from the one measured above
        emit("assumed_slicer_offset_mv" if name == "slicer_offset_mv" else name, value)
    compare_model(figures, narrow, wide, prbs, prbs_phase)

    training = train_on(sim, params_path, trace=sim.workdir / "training.csv")
    emit("train_time_us", training["train_time_us"])
    emit("train_code", training["code"])
    emit("cal_error_pct", modelrun.calibration_error_pct(frequencies, int(training["code"])))


def compare_model(figures, narrow, wide, prbs, prbs_phase):
    """The model's ranges and PRBS7 phase beside the transistors', and how far apart."""
    steps = []
    for mode, transistors in (("narrow", narrow), ("wide", wide)):
        for side, measured in zip(("low", "high"), transistors):
            model = figures[f"lock_{mode}_{side}_pct"]
            emit(f"model_lock_{mode}_{side}_pct", model)
            steps.append(abs(model - abs(measured)) / lock.search_step(abs(measured), int(mode == "wide")))
    emit("model_lock_1010_steps", max(steps))

    errors = []
    for side, transistors in (("low", prbs[0]), ("high", prbs[1])):
        model = figures[f"lock_narrow_prbs7_{side}_pct"]
        emit(f"lock_narrow_prbs7_transistor_{side}_pct", transistors)
        emit(f"lock_narrow_prbs7_{side}_pct", model)
        errors.append(abs(model - transistors))
    emit("lock_narrow_prbs7_transistor_pct", min(prbs))
    emit("lock_narrow_prbs7_pct", figures["lock_narrow_prbs7_pct"])
    emit("model_prbs7_range_error_pct", max(errors))

    errors = []
    for name, (locked, measured) in prbs_phase.items():
        model = figures[f"prbs7_phase_{name}_ui"]
        model_locked = bool(figures[f"prbs7_locked_{name}"])
        emit(f"prbs7_phase_{name}_transistor_ui", measured)
        emit(f"prbs7_phase_{name}_locked", int(locked))
        emit(f"prbs7_phase_{name}_model_ui", model)
        emit(f"prbs7_phase_{name}_model_locked", int(model_locked))
        if locked and model_locked:
            errors.append(abs(replay.phase_difference(model, measured)))
        elif locked != model_locked:
            errors.append(0.5)
    # a side unlocked in both agrees on the lock, but some side must compare a phase
    if not errors:
        raise SimError("neither side locks in both the transistors and the model at "
                       f"{LANE_DETUNING * 100:.2f} %, so no PRBS7 phase can be compared")
    emit("model_prbs7_phase_error_ui", max(errors))


def headroom_figures(sim, code):
    margins, step_error = headroom.measure(sim, code)
    for path, margin in margins.items():
        emit(f"tail_margin_{path.replace('.', '_')}_mv", margin * 1e3)
    emit("tail_margin_min_mv", min(margins.values()) * 1e3)
    emit("step_ratio_error_pct", abs(step_error))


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
    spacing = clock.phase_spacing(sim, code)
    latency = clock.centre_latency(sim, code, free=spacing)
    emit("clock_latency_ui", latency["latency_ui"])
    emit("centre_error_ui", latency["latency_ui"] - 0.5)
    emit("free_running_mhz", spacing["frequency"] / 1e6)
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
    # the corner's parameter file from this bench's own block runs, and the code
    # that the training logic finds on it
    block = corner_block(sim, vdd)
    params_path = corner_params(sim, vdd, block)
    training = train_on(sim, params_path, trace=sim.workdir / "lane_training.csv")
    code = int(training["code"])
    free = lane.probe_frequency(sim, vdd, code)
    ui = lane.data_ui(free, sign=sign)
    emit("code", code)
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
    context = {"code": code, "free_running_hz": free, "detuning": lane.DETUNING * sign}
    record = sim.workdir / "lane_run.json"
    figures = lane.run(sim, vdd, plan, eye_png=sim.workdir / "eye.png", record=record,
                       context=context)
    for name, value in figures.items():
        emit(name, value)

    # the model replays the lane's own record on the same parameter file
    model = modelrun.replay_figures(params_path, record)
    for name in ("centre_phase_ui", "early_margin_mv", "late_margin_mv", "sampling_margin_mv",
                 "flagged_words", "slips"):
        emit(f"model_{name}", model[name])
    emit("phase_agreement_ui", abs(replay.phase_difference(model["centre_phase_ui"],
                                                           figures["centre_phase_ui"])))
    emit("outer_margin_agreement_pct", max(
        modelrun.agreement_pct(model[name], figures[name], signed=True)
        for name in ("early_margin_mv", "late_margin_mv")))
    emit("flagged_words_difference", abs(model["flagged_words"] - figures["flagged_words"]))
    emit("margin_agreement_pct", modelrun.agreement_pct(model["sampling_margin_mv"],
                                                        figures["sampling_margin_mv"]))

    trained_lane(sim, vdd, block, params_path, trained_plan(plan, training), free)
    emit("cpu_min", cpu_seconds() / 60)


def trained_plan(stress, training):
    """The stress run's plan at the training's code and trim, data at 1.25 Gb/s plus 200 ppm."""
    code, trim = (int(training[key]) for key in ("code", "trim"))
    if (code, trim) != (training["code"], training["trim"]):
        raise ValueError(f"training returned code {training['code']!r} and trim "
                         f"{training['trim']!r}, not whole numbers")
    return dataclasses.replace(stress, code=code, trim=trim, ui=lane.UI / (1 + TRAINED_OFFSET),
                               bits=TRAINED_BITS)


def trained_free_running(sim, vdd, block, plan, free):
    """Free-running frequency at the trained code and trim, from a run already made where one fits."""
    if plan.trim == 0:
        return free
    if plan.code == block["code"]:
        return block["trims"][plan.trim]
    return lane.probe_frequency(sim, vdd, plan.code, plan.trim)


def trained_figures(plan, free, figures, model):
    """The trained run's printed figures, named apart from the stress run's."""
    summary = {
        "code": plan.code,
        "trim": plan.trim,
        "free_running_mhz": free / 1e6,
        "data_rate_mbps": plan.rate / 1e6,
        "detuning_pct": (plan.rate / (2 * free) - 1) * 100,
        **figures,
    }
    printed = {f"trained_{name}": value for name, value in summary.items()}
    for name in ("flagged_words", "centre_phase_ui"):
        printed[f"model_trained_{name}"] = model[name]
    return printed


def trained_lane(sim, vdd, block, params_path, plan, stress_free):
    """The short lane run at what the training found, replayed by the model on the same file."""
    free = trained_free_running(sim, vdd, block, plan, stress_free)
    context = {"code": plan.code, "trim": plan.trim, "free_running_hz": free,
               "detuning": plan.rate / (2 * free) - 1}
    record = sim.workdir / "lane_trained.json"

    # About 18 words are compared, fewer than the 26 that one pattern period
    # of wander needs, so slips are counted over the window alone.
    figures = lane.run(sim, vdd, plan, eye_png=sim.workdir / "eye_trained.png", record=record,
                       context=context, name="lane_trained", measure_wander=False)
    model = modelrun.replay_figures(params_path, record)
    for name, value in trained_figures(plan, free, figures, model).items():
        emit(name, value)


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
    spacing = clock.phase_spacing(sim, code)
    emit("clock_spacing_error_ui", spacing["spacing_error"])
    latency = clock.centre_latency(sim, code, free=spacing)
    emit("clock_latency_ui", latency["latency_ui"])
    emit("centre_error_ui", latency["latency_ui"] - 0.5)
    shift_figures(sim, code)


def phase_figures(results):
    """The phase response of both modes, summarised."""
    for mode, result in results.items():
        for run in phase.RUNS:
            for rising, edge in ((True, "rise"), (False, "fall")):
                values = result["table"][(run, rising)]
                label = f"phase_{mode}_r{run}_{edge}"
                emit(f"{label}_max_ui", float(values.max()))
                emit(f"{label}_min_ui", float(values.min()))
                emit(f"{label}_mean_ui", float(values.mean()))
                emit(f"{label}_fit_rms_ui", result["rms"][(run, rising)])
            emit(f"edge_delay_{mode}_r{run}_ui", result["delay"][run])
            emit(f"pulse_width_{mode}_r{run}_ui", result["width"][run])
        emit(f"phase_{mode}_idle_mhz", result["idle_hz"] / 1e6)
        emit(f"phase_{mode}_background_ui", result["background_ui"])
        emit(f"phase_{mode}_aim_error_ui", result["aim_error_ui"])
        emit(f"phase_{mode}_fit_residual_ui", result["fit_residual_ui"])


def probe_bench(sim, vdd, code):
    emit("frequency_hz", lane.probe_frequency(sim, vdd, code))


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    parser = argparse.ArgumentParser(description="tuslockrx benches")
    parser.add_argument("bench", choices=["model", "lane", "dac", "probe", "ring", "inject", "blocks",
                                          "latency", "ilo", "frontend", "headroom", "density"])
    parser.add_argument("--code", type=int,
                        help="DAC code of the probe bench, or of the latency bench instead of calibrating")
    parser.add_argument("--detuning-sign", type=int, choices=[1, -1], default=lane.DETUNING_SIGN,
                        help="+1 sends the lane's data faster than twice the ring, -1 slower")
    arguments = parser.parse_args()
    if arguments.bench == "probe" and arguments.code is None:
        parser.error("the probe bench needs --code")
    try:
        # The drawn block's bench loads its phases with clkbuf's first stage
        # and takes vbl from swing_bias, neither of them drawn, so it includes
        # those schematics itself.
        drawn_aside = [ROOT / "circuits" / name for name in ("stage_buffer.spice", "swing_bias.spice")]
        includes = drawn_aside if arguments.bench == "ilo" else []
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
        elif arguments.bench == "probe":
            probe_bench(sim, vdd, arguments.code)
        elif arguments.bench == "ring":
            ring_bench(sim, vdd)
        elif arguments.bench == "inject":
            inject_bench(sim, vdd)
        elif arguments.bench == "ilo":
            ilo_bench(sim, vdd)
        elif arguments.bench == "latency":
            latency_bench(sim, arguments.code)
        elif arguments.bench == "density":
            density_bench(sim, vdd)
        elif arguments.bench == "headroom":
            headroom_figures(sim, arguments.code if arguments.code is not None else lock.calibrate(sim)[0])
        else:
            lane_bench(sim, vdd, arguments.detuning_sign)
    except (SimError, ValueError) as error:
        print(f"bench {arguments.bench} failed: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
