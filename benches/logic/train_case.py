# ============================================================================
# train_case.py    training run of the logic for one parameter set
# ============================================================================
import csv
import json
import os
import re
import subprocess

import cocotb

from cases import TRACK, bring_up, state, train
from model import words

FREQUENCY_LINE = re.compile(r"^\s*frequency_hz\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)


class ProbeError(RuntimeError):
    pass


def probe_command(template, failures):
    """Callable that runs the probe command at one code and reads frequency_hz."""
    def probe(code):
        command = template.replace("{code}", str(code))
        done = subprocess.run(command, shell=True, capture_output=True, text=True)
        found = FREQUENCY_LINE.findall(done.stdout)
        if done.returncode != 0 or len(found) != 1:
            failures.append(f"code {code}: exit {done.returncode}, "
                            f"{len(found)} frequency_hz lines")
            raise ProbeError(failures[-1])
        return float(found[0])
    return probe


def lock_ranges(params):
    narrow_prbs7 = params.get("lock_narrow_prbs7_pct")
    return words.LockRanges(narrow=tuple(params["lock_narrow_pct"]),
                            wide=tuple(params["lock_wide_pct"]),
                            narrow_prbs7=tuple(narrow_prbs7) if narrow_prbs7 else None)


@cocotb.test()
async def train_once(dut):
    params = json.loads(open(os.environ["LOGIC_TRAIN_PARAMS"]).read())
    out_path = os.environ["LOGIC_TRAIN_RESULT"]
    template = os.environ.get("LOGIC_TRAIN_PROBE") or None
    trace_path = os.environ.get("LOGIC_TRAIN_TRACE") or None

    failures = []
    probe = probe_command(template, failures) if template else None
    frequency = words.RingFrequency(params.get("ring_frequencies_hz") if not probe else None,
                                    float(params["trim_step_pct"]), probe=probe)
    data = words.DataSource(params.get("pattern", "prbs7"),
                            rate_hz=float(params.get("data_rate_hz", words.DATA_RATE_HZ)))
    seed = int(params.get("seed", 1))

    result = {"probes": 0, "probe_failures": failures}
    try:
        driver = await bring_up(dut, data=data, ranges=lock_ranges(params), seed=seed,
                                trace=trace_path is not None, frequency=frequency,
                                threshold_ui=float(params.get("flag_threshold_ui",
                                                              words.FLAG_THRESHOLD_UI)),
                                jitter_ui=float(params.get("jitter_ui", words.JITTER_UI)),
                                mode_shift_pct=tuple(params.get("mode_shift_pct", (0.0, 0.0))))
        time_us = await train(dut, driver, limit_us=60)
        result.update(train_time_us=time_us, code=int(dut.code.value),
                      trim=int(dut.trim.value), final_state=state(dut))
    finally:
        result["probes"] = frequency.probes
        with open(out_path, "w") as handle:
            json.dump(result, handle)

    if trace_path:
        with open(trace_path, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["time_us", "state", "code", "trim", "count", "phase_ui"])
            origin = driver.released * 1e6
            for time_us, row_state, code, trim, count, phase in driver.trace:
                writer.writerow([f"{time_us - origin:.4f}", row_state, code, trim, count,
                                 f"{phase:.4f}"])
    assert not failures, f"probe failed: {failures}"
    assert result["final_state"] == TRACK and time_us is not None, f"no lock: {result}"
