# ============================================================================
# lane_driver.py    bit-by-bit lane model driving the logic
# ============================================================================
import random
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import Event, RisingEdge, Timer
from cocotb.utils import get_sim_time

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))


REFCLK_NS = 8
OUTPUTS = ["rdata", "code", "trim", "wide", "inj_en", "rstb", "strobe", "pattern",
           "state", "cal_timeout", "lock_timeout", "locked"]


def now_s():
    return get_sim_time("fs") * 1e-15


async def wait_until(time_s):
    delay = round(time_s * 1e15) - get_sim_time("fs")
    await Timer(max(delay, 1), unit="fs")


class LaneDriver:
    """Runs a stream.LaneStream against the logic, one word a wclk period.

    The ring starts a random 2 to 10 ns after rstb rises, so every start
    gives the count windows a new phase against refclk.
    """

    def __init__(self, dut, model, seed=1, trace=False):
        self.dut = dut
        self.model = model
        self.random = random.Random(seed)
        self.trace = [] if trace else None
        self.words = 0
        self.latches = []
        self.start_delay = None
        self.forced_flags = {}       # word count: (early, late) in place of the model's
        self.flag_rule = None        # word count -> (early, late) in place of the model's, or None
        self.halt_s = None           # the ring stops here, wclk held at halt_level
        self.halt_level = 0
        self.sack_limit = None       # sack toggles passed before sack freezes
        self.sack_out = 0

    def start(self):
        dut = self.dut
        dut.wclk.value = 0
        dut.word.value = 0
        dut.early.value = 0
        dut.late.value = 0
        dut.div.value = 0
        dut.sack.value = 0
        self.tasks = [cocotb.start_soon(self._watch_strobe()), cocotb.start_soon(self._run())]

    def stop(self):
        for task in self.tasks:
            task.cancel()

    async def _watch_strobe(self):
        while True:
            await self.dut.strobe.value_change
            if self.model.running:
                self.model.strobe_toggled(now_s())

    def _read(self, name):
        return int(getattr(self.dut, name).value)

    async def _run(self):
        dut = self.dut
        model = self.model
        while True:
            if not self._read("rstb"):
                model.stop()
                dut.wclk.value = 0
                dut.div.value = 0
                dut.sack.value = 0
                self.sack_out = 0
                await RisingEdge(dut.rstb)
                delay = self.start_delay if self.start_delay is not None \
                    else self.random.uniform(2e-9, 10e-9)
                await Timer(round(delay * 1e15), unit="fs")
                if not self._read("rstb"):
                    continue
                model.start(now_s())

            if self.halt_s is not None and now_s() >= self.halt_s:
                model.stop()
                dut.wclk.value = self.halt_level
                await Event().wait()

            sack_before = model.sack
            word = model.next_word(self._read("code"), self._read("trim"),
                                   self._read("inj_en"), self._read("wide"))
            if model.sack != sack_before:
                self.latches.append(model.latched_cycle)
            dut.wclk.value = 0
            dut.word.value = sum(bit << i for i, bit in enumerate(word.bits))
            forced = self.forced_flags.pop(self.words, None)
            if forced is None and self.flag_rule is not None:
                forced = self.flag_rule(self.words)
            early, late = forced if forced is not None else (word.early, word.late)
            dut.early.value = early
            dut.late.value = late
            dut.div.value = word.div
            if self.sack_limit is None or len(self.latches) <= self.sack_limit:
                self.sack_out = word.sack
            dut.sack.value = self.sack_out
            self.words += 1
            if self.trace is not None:
                self.trace.append((word.fall_s * 1e6, self._read("state"), self._read("code"),
                                   self._read("trim"), int(dut.control.last_count.value),
                                   word.phase_ui))

            await wait_until(word.rise_s)
            if not self._read("rstb"):
                continue
            dut.wclk.value = 1
            await wait_until(model.time)


# ----------------------------------------------------------------------------
# Bench helpers
# ----------------------------------------------------------------------------

async def write_register(dut, address, value):
    await RisingEdge(dut.refclk)
    await Timer(1, unit="ns")
    dut.addr.value = address
    dut.wdata.value = value
    dut.write.value = 1
    await RisingEdge(dut.refclk)
    await Timer(1, unit="ns")
    dut.write.value = 0


async def read_register(dut, address):
    await RisingEdge(dut.refclk)
    await Timer(1, unit="ns")
    dut.addr.value = address
    await RisingEdge(dut.refclk)
    await RisingEdge(dut.refclk)
    await Timer(1, unit="ns")
    return int(dut.rdata.value)


def state(dut):
    return int(dut.state.value)


async def wait_for(dut, condition, limit_us, step_ns=40):
    """Poll condition() until true or the time limit; returns the time or None."""
    end = now_s() + limit_us * 1e-6
    while now_s() < end:
        if condition():
            return now_s()
        await Timer(step_ns, unit="ns")
    return now_s() if condition() else None


async def watch_states(dut, duration_us, step_ns=40):
    """States seen over a time, in order, without repeats."""
    seen = [state(dut)]
    end = now_s() + duration_us * 1e-6
    while now_s() < end:
        await Timer(step_ns, unit="ns")
        value = state(dut)
        if value != seen[-1]:
            seen.append(value)
    return seen
