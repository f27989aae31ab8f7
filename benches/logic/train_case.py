# ============================================================================
# train_case.py    training run of the logic on one corner's model
# ============================================================================
import csv
import json
import os

import cocotb

from cases import TRACK, bring_up, state, train
from model import words
from model.params import Params


@cocotb.test()
async def train_once(dut):
    params = Params.from_json(os.environ["LOGIC_TRAIN_PARAMS"])
    out_path = os.environ["LOGIC_TRAIN_RESULT"]
    trace_path = os.environ.get("LOGIC_TRAIN_TRACE") or None
    rate = words.DATA_RATE_HZ * (1 + float(os.environ.get("LOGIC_TRAIN_PPM", "0")) * 1e-6)

    driver = await bring_up(dut, params=params, data=words.DataSource("prbs7", rate_hz=rate),
                            seed=1, trace=trace_path is not None)
    time_us = await train(dut, driver, limit_us=60)
    result = {"train_time_us": time_us, "code": int(dut.code.value), "trim": int(dut.trim.value),
              "final_state": state(dut)}
    with open(out_path, "w") as handle:
        json.dump(result, handle)

    if trace_path:
        with open(trace_path, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["time_us", "state", "code", "trim", "count", "phase_ui"])
            origin = driver.released * 1e6
            for time_us_row, row_state, code, trim, count, phase in driver.trace:
                writer.writerow([f"{time_us_row - origin:.4f}", row_state, code, trim, count,
                                 f"{phase:.4f}"])
    assert result["final_state"] == TRACK and time_us is not None, f"no lock: {result}"
