# ============================================================================
# startup_case.py    CAL on a ring that is still coming up after power-up
# ============================================================================
import json
import os

import cocotb
import numpy as np
from cocotb.triggers import RisingEdge, Timer

from cases import CAL, TARGET_HZ, bring_up, counted_hz, state
from lane_driver import now_s, wait_for
from model import words
from model.params import Params
from model.stream import LaneStream

CAL_LIMIT_US = 20


class StartupStream(LaneStream):
    """The lane model with its ring following a measured start-up.

    The profile holds the rising edges of the transistor ring (s after rstb
    rises) and its settled frequency at the same code. Each word runs at the
    mean rate of the next five measured cycles from where the ring stands,
    scaled to the code and trim in force, so a window counts the measured
    cycles. Past the profile the ring runs settled; the bench has checked
    that the profile ends settled. A strobe toggled after rstb rises but
    before the first ring edge is taken by that edge, as the ring-clocked
    synchroniser takes it.
    """

    CYCLES = 5

    def __init__(self, params, data, profile, seed=1, ripple=False):
        super().__init__(params, data, seed=seed, ripple=ripple)
        self.edges_s = np.asarray(profile["edges_s"], dtype=float) if profile else None
        self.settled_hz = profile["settled_hz"] if profile else None
        self.waiting = []            # strobe toggles before the ring runs
        self.rstb_s = None

    def start(self, time_s):
        super().start(time_s)
        self.strobes = list(self.waiting)
        self.waiting = []
        self.rstb_s = time_s - (self.edges_s[0] if self.edges_s is not None else 0.0)

    def factor(self, since_rstb):
        """Mean ring rate over the next five measured cycles against the settled rate."""
        edges = self.edges_s
        if edges is None or since_rstb >= edges[-1 - self.CYCLES]:
            return 1.0
        index = np.arange(edges.size)
        where = float(np.interp(since_rstb, edges, index))
        ahead = float(np.interp(where + self.CYCLES, index, edges))
        return self.CYCLES / (ahead - since_rstb) / self.settled_hz

    def free_running(self, code, trim, inject, wide):
        frequency = super().free_running(code, trim, inject, wide)
        return frequency * self.factor(self.time - self.rstb_s)


async def hold_early_strobes(dut, model):
    """Keep the strobe toggles that fall between rstb rising and the ring's first edge."""
    while True:
        await dut.strobe.value_change
        if int(dut.rstb.value) and not model.running:
            model.waiting.append(now_s())


@cocotb.test()
async def startup_cal(dut):
    params = Params.from_json(os.environ["STARTUP_PARAMS"])
    profile = json.loads(os.environ["STARTUP_PROFILE"]) if os.environ.get("STARTUP_PROFILE") else None
    out_path = os.environ["STARTUP_RESULT"]
    first_edge = profile["edges_s"][0] if profile else float(os.environ["STARTUP_FIRST_EDGE"])

    stream = lambda *args, **kwargs: StartupStream(*args, profile=profile, **kwargs)  # noqa: E731
    driver = await bring_up(dut, params=params, data=words.DataSource("prbs7"), seed=1,
                            start_delay=first_edge, ripple=False, stream=stream)
    cocotb.start_soon(hold_early_strobes(dut, driver.model))
    released = driver.released
    await wait_for(dut, lambda: int(dut.rstb.value) == 1, 2, step_ns=1)
    rstb_delay = now_s() - released

    windows = []
    end = now_s() + CAL_LIMIT_US * 1e-6
    await wait_for(dut, lambda: state(dut) == CAL, 2)
    while state(dut) == CAL and now_s() < end:
        await RisingEdge(dut.refclk)
        if int(dut.control.count_valid.value):
            data = int(dut.control.count_data.value)
            if (data >> 16) == int(dut.strobe.value) and int(dut.control.step.value) == 2:
                windows.append((int(dut.code.value), data & 0xFFFF))
    await Timer(40, unit="ns")
    code, trim = int(dut.code.value), int(dut.trim.value)
    result = {"rstb_delay_s": rstb_delay, "windows": windows, "code": code, "trim": trim,
              "state": state(dut), "cal_timeout": int(dut.cal_timeout.value),
              "error_pct": (counted_hz(params, code, trim) / TARGET_HZ - 1) * 100}
    with open(out_path, "w") as handle:
        json.dump(result, handle)
    assert state(dut) != CAL, "CAL did not end"
