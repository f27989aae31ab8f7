# ============================================================================
# cases.py    self-checking cases of the training logic
# ============================================================================
import json
import os
import random
from dataclasses import replace
from functools import lru_cache
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from lane_driver import (OUTPUTS, LaneDriver, now_s, read_register, state, wait_for,
                         watch_states, write_register)
from model import words
from model.params import Params
from model.stream import LaneStream

RESET, CAL, ACQ, TRACK, FAIL = range(5)
TARGET_HZ = 625e6
STEP_PCT = 1.6
TRIM_MIDDLE = 1
TRAIN_LIMIT_US = 15.0
PICK_OFFSET = 0.01
CORNERS = ("tt", "ss", "ff")
CORNER_FILES = Path(__file__).resolve().parents[2] / "tests" / "cases" / "corners"

A_CONTROL, A_DAC, A_STATUS, A_CODE, A_COUNT, A_FLAGGED, A_TRANSITIONS, A_ERRORS = range(8)


# ----------------------------------------------------------------------------
# Figures handed to run.py
# ----------------------------------------------------------------------------

def record(name, value):
    path = os.environ.get("LOGIC_FIGURES")
    if not path:
        return
    figures = {}
    if os.path.exists(path):
        with open(path) as handle:
            figures = json.load(handle)
    figures[name] = value
    with open(path, "w") as handle:
        json.dump(figures, handle, indent=1)


# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------

@lru_cache(maxsize=None)
def corner(name="tt"):
    """A corner's parameter file, as the model bench writes it."""
    return Params.from_json(os.environ.get("LOGIC_PARAMS") if name == "run"
                            else CORNER_FILES / f"{name}.json")


def counted_hz(params, code, trim=TRIM_MIDDLE):
    """Free-running ring at a code and trim, inj_en low."""
    return params.ring_frequencies_hz[code] * (1 + trim * params.trim_step_pct / 100)


def table_with(code, offset_pct, step_pct=STEP_PCT, params=None):
    """Corner parameters with a constant-step table that counts code at offset_pct.

    The offset is the one that CAL counts, with trim at its middle.
    """
    params = params or corner()
    trim = 1 + TRIM_MIDDLE * params.trim_step_pct / 100
    table = words.geometric_table(TARGET_HZ * (1 + offset_pct / 100) / trim, code, step_pct)
    return replace(params, ring_frequencies_hz=tuple(table))


def weak_narrow(params, scale):
    """Corner parameters with the narrow pull scaled."""
    data = dict(params.phase_narrow)
    for key in ("rising_ui", "falling_ui"):
        data[key] = tuple(tuple(value * scale for value in row) for row in data[key])
    return replace(params, phase_narrow=data)


_running = {}


async def bring_up(dut, params=None, data=None, seed=1, trace=False, start_delay=None,
                   ripple=True, stream=LaneStream):
    """Fresh lane model and reset; a second call in one case replaces the first.

    stream makes the lane model from (params, data, seed=, ripple=).
    """
    clock = _running.get("clock")
    if clock is None or clock.done():
        _running["clock"] = Clock(dut.refclk, 8, unit="ns").start()
    if _running.get("driver") is not None:
        _running["driver"].stop()
    dut.rst_n.value = 0
    dut.addr.value = 0
    dut.wdata.value = 0
    dut.write.value = 0
    await Timer(40, unit="ns")

    data = data or words.DataSource("prbs7")
    data.origin_s = now_s()
    model = stream(params or corner(), data, seed=seed, ripple=ripple)
    driver = LaneDriver(dut, model, seed=seed, trace=trace)
    driver.start_delay = start_delay
    driver.start()
    _running["driver"] = driver

    await RisingEdge(dut.refclk)
    await Timer(1, unit="ns")
    dut.rst_n.value = 1
    driver.released = now_s()

    # the register port leaves reset two refclk cycles later
    await Timer(24, unit="ns")
    return driver


async def calibrate(dut, limit_us=20):
    """Wait until CAL is over; returns the state it went to."""
    await wait_for(dut, lambda: state(dut) == CAL, 2)
    await wait_for(dut, lambda: state(dut) != CAL, limit_us)
    return state(dut)


def check_counts(windows):
    """Every window count against the model's ring cycles between latches."""
    wrong = []
    for start, end, count in windows:
        if end - start != count:
            wrong.append((start % 5, end % 5, end - start, count))
    return wrong


async def collect_windows(dut, driver, limit_us=20):
    """Counts of every CAL window, paired with the model's latch edges."""
    windows = []
    seen = 0
    end = now_s() + limit_us * 1e-6
    await wait_for(dut, lambda: state(dut) == CAL, 2)
    while state(dut) == CAL and now_s() < end:
        await RisingEdge(dut.refclk)
        if int(dut.control.count_valid.value):
            data = int(dut.control.count_data.value)
            if (data >> 16) == int(dut.strobe.value) and int(dut.control.step.value) == 2:
                windows.append(data & 0xFFFF)
    latches = driver.latches
    # the model latches a start and an end for every window, in order
    pairs = [(latches[2 * i], latches[2 * i + 1], count)
             for i, count in enumerate(windows) if 2 * i + 1 < len(latches)]
    return pairs


# ----------------------------------------------------------------------------
# Outputs from reset to TRACK
# ----------------------------------------------------------------------------

async def watch_outputs(dut, unknown, addresses, edges):
    """Outputs read on every refclk edge, addr stepped on every falling edge."""
    address = 0
    while True:
        await RisingEdge(dut.refclk)
        await ReadOnly()
        edges.append(now_s())
        unknown |= {name for name in OUTPUTS if not getattr(dut, name).value.is_resolvable}
        await FallingEdge(dut.refclk)
        dut.addr.value = address
        addresses.add(address)
        address = (address + 1) % 8


@cocotb.test()
async def outputs_known(dut):
    """No output is X or Z on any refclk edge from reset to TRACK, every register read."""
    _running["clock"] = Clock(dut.refclk, 8, unit="ns").start()
    dut.rst_n.value = 0
    unknown, addresses, edges = set(), set(), []
    watcher = cocotb.start_soon(watch_outputs(dut, unknown, addresses, edges))

    driver = await bring_up(dut)
    time_us = await train(dut, driver)
    await Timer(2, unit="us")
    watcher.cancel()
    record("unknown_outputs", len(unknown))
    assert not unknown, f"unknown outputs: {sorted(unknown)}"
    assert time_us is not None, f"no lock, state {state(dut)}"
    assert addresses == set(range(8)) and len(edges) > 1500, f"{len(edges)} edges read"
    assert edges[0] < driver.released, "no edge read in reset"


# ----------------------------------------------------------------------------
# Calibration
# ----------------------------------------------------------------------------

@cocotb.test()
async def cal_sweep_one_step(dut):
    """625 MHz moved across one 1.6 % step in 0.05 % increments (DR1)."""
    rng = random.Random(11)
    misses, wrong_counts, phases = [], [], set()
    for index in range(33):
        offset = -index * 0.05
        table = table_with(15, offset)
        driver = await bring_up(dut, params=table, seed=rng.randrange(1 << 30),
                                start_delay=rng.uniform(2e-9, 10e-9), ripple=False)
        pairs = await collect_windows(dut, driver)
        await Timer(40, unit="ns")
        code = int(dut.code.value)
        error_pct = (counted_hz(table, code) / TARGET_HZ - 1) * 100
        if abs(error_pct) > 1.0 or state(dut) != ACQ:
            misses.append((round(offset, 2), code, round(error_pct, 3), state(dut)))
        wrong_counts += check_counts(pairs)
        phases |= {(start % 5, end % 5) for start, end, _ in pairs}
    record("cal_sweep_points", 33)
    record("cal_sweep_wrong_counts", len(wrong_counts))
    assert not misses, f"picks outside 1 %: {misses}"
    assert not wrong_counts, f"counts that differ from the ring: {wrong_counts[:5]}"


@cocotb.test()
async def strobe_ring_phases(dut):
    """Window ends at all five ring phases, every count exact (F5)."""
    wrong, starts, ends = [], set(), set()
    table = table_with(15, -0.3)
    rng = random.Random(5)
    for index in range(15):
        delay = 2e-9 + index * 1.6e-9 / 3 + rng.uniform(0, 0.1e-9)
        driver = await bring_up(dut, params=table, seed=index + 1, start_delay=delay,
                                ripple=False)
        pairs = await collect_windows(dut, driver)
        wrong += check_counts(pairs)
        starts |= {start % 5 for start, _, _ in pairs}
        ends |= {end % 5 for _, end, _ in pairs}
    assert not wrong, f"counts that differ from the ring: {wrong[:5]}"
    assert starts == set(range(5)), f"start phases seen: {sorted(starts)}"
    assert ends == set(range(5)), f"end phases seen: {sorted(ends)}"


@cocotb.test()
async def window_on_div_wrap(dut):
    """A window that ends on the ring edge from 110 to 000 (R2.6)."""
    table = table_with(15, -0.3)
    for index in range(40):
        delay = 2e-9 + index * 0.2e-9
        driver = await bring_up(dut, params=table, seed=index + 1, start_delay=delay,
                                ripple=False)
        pairs = await collect_windows(dut, driver)
        on_wrap = [(start, end, count) for start, end, count in pairs if end % 5 == 0]
        if on_wrap:
            assert not check_counts(on_wrap), f"wrong count on the wrap: {on_wrap}"
            assert not check_counts(pairs)
            return
    assert False, "no window ended on the div wrap"


@cocotb.test()
async def range_misses_low(dut):
    """Every code below 625 MHz by more than 1 %: cal_timeout and FAIL (DR2)."""
    await bring_up(dut, params=table_with(31, -3.0), ripple=False)
    final = await calibrate(dut)
    ok = final == FAIL and int(dut.cal_timeout.value) == 1 and int(dut.code.value) == 31
    record("miss_low_timeout", int(ok))
    assert ok, f"state {final}, cal_timeout {dut.cal_timeout.value}, code {dut.code.value}"


@cocotb.test()
async def range_misses_high(dut):
    """Every code above 625 MHz by more than 1 %: sixth window, cal_timeout, FAIL (DR2)."""
    driver = await bring_up(dut, params=table_with(0, 3.0), ripple=False)
    final = await calibrate(dut)
    windows = len(driver.latches) // 2
    ok = final == FAIL and int(dut.cal_timeout.value) == 1 and int(dut.code.value) == 0
    record("miss_high_timeout", int(ok))
    assert ok, f"state {final}, cal_timeout {dut.cal_timeout.value}, code {dut.code.value}"
    assert windows == 6, f"{windows} windows counted"


@cocotb.test()
async def range_misses_near_low(dut):
    """Code 31 counted 1.2 % below 625 MHz, just past the tolerance: cal_timeout and FAIL."""
    await bring_up(dut, params=table_with(31, -1.2), ripple=False)
    final = await calibrate(dut)
    ok = final == FAIL and int(dut.cal_timeout.value) == 1 and int(dut.code.value) == 31
    record("miss_near_low_timeout", int(ok))
    assert ok, f"state {final}, cal_timeout {dut.cal_timeout.value}, code {dut.code.value}"


@cocotb.test()
async def range_misses_near_high(dut):
    """Code 0 counted 1.2 % above 625 MHz: sixth window, cal_timeout and FAIL."""
    await bring_up(dut, params=table_with(0, 1.2), ripple=False)
    final = await calibrate(dut)
    ok = final == FAIL and int(dut.cal_timeout.value) == 1 and int(dut.code.value) == 0
    record("miss_near_high_timeout", int(ok))
    assert ok, f"state {final}, cal_timeout {dut.cal_timeout.value}, code {dut.code.value}"


@cocotb.test()
async def between_codes_0_and_1(dut):
    """625 MHz between codes 0 and 1, nearer 0: the sixth window picks code 0."""
    driver = await bring_up(dut, params=table_with(0, -0.6), ripple=False)
    final = await calibrate(dut)
    assert final == ACQ and int(dut.code.value) == 0, f"state {final}, code {dut.code.value}"
    assert len(driver.latches) // 2 == 6


@cocotb.test()
async def end_code_31_low_passes(dut):
    """Code 31 at -0.5 % is kept and training goes on."""
    await bring_up(dut, params=table_with(31, -0.5), ripple=False)
    final = await calibrate(dut)
    assert final == ACQ and int(dut.code.value) == 31, f"state {final}, code {dut.code.value}"
    assert int(dut.cal_timeout.value) == 0


@cocotb.test()
async def end_code_0_high_passes(dut):
    """Code 0 at +0.5 % is kept after the sixth window, and training ends in time."""
    driver = await bring_up(dut, params=table_with(0, 0.5), ripple=False)
    final = await calibrate(dut)
    assert final == ACQ and int(dut.code.value) == 0, f"state {final}, code {dut.code.value}"
    assert int(dut.cal_timeout.value) == 0
    time_us = await train(dut, driver)
    record("train_time_sixth_us", time_us if time_us is not None else -1)
    assert time_us is not None and time_us < TRAIN_LIMIT_US, f"trained in {time_us} us"


# ----------------------------------------------------------------------------
# Acquisition and tracking
# ----------------------------------------------------------------------------

async def train(dut, driver, limit_us=TRAIN_LIMIT_US + 5):
    """Time from reset release to lock in us, None when the logic never locks."""
    locked = await wait_for(dut, lambda: int(dut.locked.value) == 1 or state(dut) == FAIL,
                            limit_us, step_ns=8)
    if locked is None or not int(dut.locked.value):
        return None
    return (locked - driver.released) * 1e6


def setting(dut):
    return 4 * int(dut.code.value) + int(dut.trim.value)


def periodic_flags(flagged, start):
    """Flag rule: flagged words in every 64 from word start, early and late in turn."""
    def rule(word):
        if word < start:
            return None
        index = (word - start) % 64
        return (index % 2 == 0, index % 2 == 1) if index < flagged else (False, False)
    return rule


@cocotb.test()
async def train_nominal(dut):
    """Typical corner, data at 1.25 Gb/s: narrow lock within 15 us."""
    driver = await bring_up(dut)
    time_us = await train(dut, driver)
    record("train_time_us", time_us if time_us is not None else -1)
    assert time_us is not None, f"no lock, state {state(dut)}"
    assert time_us < TRAIN_LIMIT_US, f"training took {time_us:.2f} us"


@cocotb.test()
async def train_picks_one_percent_off(dut):
    """At every corner's parameters, the ring that CAL keeps 1 % off the data on each side.

    The data rate is set when ACQ begins, from the code that CAL kept, so
    the ring enters ACQ exactly 1 % off. ACQ must trim towards the data
    before the lock rule is judged in narrow injection, lock within 15 us
    and hold TRACK.
    """
    misses, worst = [], 0.0
    for name in CORNERS:
        params = corner(name)
        for sign, side in ((1, "fast"), (-1, "slow")):
            data = words.DataSource("prbs7")
            driver = await bring_up(dut, params=params, data=data, seed=3)
            await wait_for(dut, lambda: state(dut) == ACQ, TRAIN_LIMIT_US, step_ns=8)
            data.rate_hz = 2 * counted_hz(params, int(dut.code.value)) * (1 + sign * PICK_OFFSET)
            entered = setting(dut)
            time_us = await train(dut, driver)
            moved = setting(dut) - entered
            seen = await watch_states(dut, 10) if time_us is not None else [state(dut)]
            label = f"{name} {side}: trim moved {moved:+d}"
            record(f"train_time_{name}_{side}_us", time_us if time_us is not None else -1)
            if time_us is None or time_us >= TRAIN_LIMIT_US:
                misses.append(f"{label}, no narrow lock within 15 us ({time_us})")
            elif seen != [TRACK] or not int(dut.locked.value):
                misses.append(f"{label}, states after lock {seen}, locked {dut.locked.value}")
            elif moved * sign < 0:
                misses.append(f"{label}, trim moved away from the data")
            else:
                worst = max(worst, time_us)
    record("train_time_worst_pick_us", worst)
    assert not misses, "; ".join(misses)


@cocotb.test()
async def lock_prbs7(dut):
    """Lock on PRBS7 and hold it for 20 us (R2.2)."""
    driver = await bring_up(dut, data=words.DataSource("prbs7"), seed=7)
    assert await train(dut, driver) is not None, f"no lock, state {state(dut)}"
    seen = await watch_states(dut, 20)
    assert seen == [TRACK], f"states {seen}"


@cocotb.test()
async def lock_prbs31(dut):
    """Lock on PRBS31 and hold it for 20 us (R2.2)."""
    driver = await bring_up(dut, data=words.DataSource("prbs31"), seed=31)
    assert await train(dut, driver) is not None, f"no lock, state {state(dut)}"
    seen = await watch_states(dut, 20)
    assert seen == [TRACK], f"states {seen}"


@cocotb.test()
async def wide_to_narrow(dut):
    """CAL with injection off, ACQ wide then narrow before lock, TRACK narrow."""
    await bring_up(dut)
    await wait_for(dut, lambda: state(dut) == CAL, 2)
    assert int(dut.inj_en.value) == 0
    await wait_for(dut, lambda: state(dut) == ACQ, 15, step_ns=8)
    await Timer(16, unit="ns")
    assert int(dut.inj_en.value) == 1 and int(dut.wide.value) == 1
    narrow = await wait_for(dut, lambda: int(dut.wide.value) == 0, 2, step_ns=8)
    assert narrow is not None and state(dut) == ACQ and int(dut.locked.value) == 0
    await wait_for(dut, lambda: state(dut) == TRACK, 5, step_ns=8)
    assert int(dut.wide.value) == 0 and int(dut.locked.value) == 1
    seen = await watch_states(dut, 5)
    assert seen == [TRACK] and int(dut.locked.value) == 1, f"states {seen}"
    assert int(dut.inj_en.value) == 1 and int(dut.wide.value) == 0


@cocotb.test()
async def silence_after_cal(dut):
    """Silent input: never locks, four acquisitions, lock_timeout (DR3)."""
    await bring_up(dut, data=words.DataSource("silence"))
    await wait_for(dut, lambda: state(dut) == ACQ, 15)
    seen = await watch_states(dut, 50)
    assert TRACK not in seen, f"states {seen}"
    assert state(dut) == FAIL and int(dut.lock_timeout.value) == 1, f"states {seen}"


@cocotb.test()
async def input_stopped_in_track(dut):
    """Data stops in TRACK: back to ACQ, then FAIL with lock_timeout (DR3)."""
    data = words.DataSource("prbs7", stop_us=16.0)
    driver = await bring_up(dut, data=data)
    assert await train(dut, driver) is not None
    seen = await watch_states(dut, 60)
    assert seen[:3] == [TRACK, ACQ, FAIL], f"states {seen}"
    assert int(dut.lock_timeout.value) == 1


@cocotb.test()
async def wclk_stopped_in_cal(dut):
    """The ring stops in the second count window: cal_timeout and FAIL (E12)."""
    driver = await bring_up(dut)
    await wait_for(dut, lambda: state(dut) == CAL, 2)
    driver.halt_s = now_s() + 3e-6
    seen = await watch_states(dut, 10)
    assert seen == [CAL, FAIL], f"states {seen}"
    assert int(dut.cal_timeout.value) == 1


@cocotb.test()
async def wclk_stopped_in_track(dut):
    """The ring stops in TRACK: ACQ within one watchdog, then FAIL with lock_timeout (E12)."""
    driver = await bring_up(dut)
    assert await train(dut, driver) is not None
    driver.halt_s = now_s() + 1e-6
    driver.halt_level = 1
    left = await wait_for(dut, lambda: state(dut) != TRACK, 5)
    assert left is not None and left - driver.halt_s < 2.6e-6, f"left TRACK at {left}"
    seen = await watch_states(dut, 75, step_ns=200)
    assert seen == [ACQ, FAIL], f"states {seen}"
    assert int(dut.lock_timeout.value) == 1 and int(dut.locked.value) == 0


@cocotb.test()
async def sack_never_returns(dut):
    """sack freezes after the first window and the next start: cal_timeout and FAIL (E12)."""
    driver = await bring_up(dut)
    driver.sack_limit = 3
    final = await calibrate(dut, limit_us=10)
    assert final == FAIL and int(dut.cal_timeout.value) == 1, f"state {final}"
    assert len(driver.latches) > 3, "the ring passed no further strobe"


@cocotb.test()
async def narrow_never_locks(dut):
    """Narrow injection that does not pull: no lock holds, four attempts, lock_timeout.

    The balance trim can leave the free ring within half a trim step of the
    data, so a window may pass as the phase drifts by; each such lock drops
    within the drift block and counts as a failed acquisition.
    """
    params = weak_narrow(corner(), 0.0)
    data = words.DataSource("prbs7")
    await bring_up(dut, params=params, data=data, seed=4)
    await wait_for(dut, lambda: state(dut) == ACQ, 15, step_ns=8)
    data.rate_hz = 2 * counted_hz(params, int(dut.code.value)) * 1.01
    seen = await watch_states(dut, 60, step_ns=8)
    assert state(dut) == FAIL and int(dut.lock_timeout.value) == 1, f"states {seen}"
    assert seen.count(TRACK) <= 4 and int(dut.locked.value) == 0, f"states {seen}"


@cocotb.test()
async def lock_drops_after_one_window(dut):
    """Lock holds one window in TRACK, then drops, again and again: lock_timeout (G6)."""
    driver = await bring_up(dut)
    entries, entered_at = 0, None

    def rule(word):
        if state(dut) != TRACK or entered_at is None:
            return None
        return (word % 2 == 0, word % 2 == 1) if word - entered_at >= 100 else None

    driver.flag_rule = None
    end = now_s() + 90e-6
    while now_s() < end and state(dut) != FAIL:
        await Timer(8, unit="ns")
        if state(dut) == TRACK and entered_at is None:
            entries += 1
            entered_at = driver.words
            driver.flag_rule = rule
        elif state(dut) != TRACK:
            entered_at = None
    record("lock_drop_entries", entries)
    assert state(dut) == FAIL and int(dut.lock_timeout.value) == 1, \
        f"state {state(dut)} after {entries} entries into TRACK"
    assert entries == 4, f"{entries} entries into TRACK before lock_timeout"


@cocotb.test()
async def flag_counts_in_acq(dut):
    """3 flagged words in 64 in narrow ACQ lock, 4 never do (G7, G9)."""
    results = {}
    for flagged in (3, 4):
        driver = await bring_up(dut)
        driver.flag_rule = periodic_flags(flagged, 0)
        await wait_for(dut, lambda: state(dut) == ACQ, TRAIN_LIMIT_US)
        reached = await wait_for(dut, lambda: state(dut) == TRACK, 8, step_ns=8)
        results[flagged] = reached is not None
    assert results == {3: True, 4: False}, f"TRACK reached: {results}"


@cocotb.test()
async def flag_counts_in_track(dut):
    """In TRACK, 3 flagged words in 64 keep locked, 4 and 15 clear it, 16 leave (G7, G9)."""
    results = {}
    for flagged in (3, 4, 15, 16):
        driver = await bring_up(dut)
        assert await train(dut, driver) is not None, f"no lock before {flagged} flags"
        driver.flag_rule = periodic_flags(flagged, driver.words + 2)
        seen = await watch_states(dut, 2.5, step_ns=8)
        results[flagged] = (seen[-1], int(dut.locked.value))
    expected = {3: (TRACK, 1), 4: (TRACK, 0), 15: (TRACK, 0), 16: (ACQ, 0)}
    assert results == expected, f"(state, locked): {results}"


@cocotb.test()
async def track_100us(dut):
    """100 us of TRACK with no change of state (DR3), and trim within one step."""
    driver = await bring_up(dut, seed=3)
    assert await train(dut, driver) is not None
    start = setting(dut)
    seen = await watch_states(dut, 100, step_ns=80)
    assert seen == [TRACK] and int(dut.locked.value) == 1, f"states {seen}"
    after = setting(dut)
    assert abs(after - start) <= 1, f"trim wandered from {start} to {after}"


@cocotb.test()
async def drift_steps_trim_then_code(dut):
    """Slow rise of the data rate in TRACK: trim steps, then the code (DR6, R2.1)."""
    data = words.DataSource("prbs7", ramp_ppm_per_us=100)
    driver = await bring_up(dut, params=table_with(15, -0.2), data=data, seed=5)
    assert await train(dut, driver) is not None
    code, trim = int(dut.code.value), int(dut.trim.value)
    settings = [(code, trim)]
    states = {TRACK}
    end = now_s() + 200e-6
    while now_s() < end:
        await Timer(200, unit="ns")
        states.add(state(dut))
        now = (int(dut.code.value), int(dut.trim.value))
        if now != settings[-1]:
            settings.append(now)
    assert states == {TRACK}, f"states {states}"
    assert len(settings) >= 5, f"settings {settings}"
    assert settings[-1][0] > code, f"code never stepped: {settings}"
    for (code_a, trim_a), (code_b, trim_b) in zip(settings, settings[1:]):
        assert 4 * code_b + trim_b == 4 * code_a + trim_a + 1, f"step {settings}"


@cocotb.test()
async def drift_steps_on_sparse_flags(dut):
    """Two flagged words in one 4096-word block step trim once, in either direction."""
    driver = await bring_up(dut, seed=3)
    assert await train(dut, driver) is not None
    driver.flag_rule = lambda word: (False, False)
    await Timer(2, unit="us")
    start = setting(dut)

    async def flag_and_wait(flags, words_after):
        for gap, early, late in flags:
            driver.forced_flags[driver.words + gap] = (early, late)
        await Timer(8 * (max(gap for gap, _, _ in flags) + words_after), unit="ns")
        return setting(dut)

    # early words close together, the block restarts at the step
    after = await flag_and_wait([(10, True, False), (20, True, False)], 40)
    assert after == start - 1, f"setting {start} went to {after}"

    # late words 2000 apart, one block
    after = await flag_and_wait([(10, False, True), (2010, False, True)], 40)
    assert after == start, f"no step up, {after}"

    # late words 4200 apart, two blocks
    after = await flag_and_wait([(10, False, True), (4210, False, True)], 40)
    assert after == start, f"a step across a block end, {after}"
    assert state(dut) == TRACK and int(dut.locked.value) == 1


# ----------------------------------------------------------------------------
# Registers and PRBS
# ----------------------------------------------------------------------------

@cocotb.test()
async def register_overrides(dut):
    """Enable, DAC and mode overrides, each bit alone and checked on the pins (G10)."""
    await bring_up(dut, ripple=False)
    assert await read_register(dut, A_CONTROL) == 0x0001

    await write_register(dut, A_CONTROL, 0x0000)
    await Timer(40, unit="ns")
    assert state(dut) == RESET and int(dut.rstb.value) == 0

    # mode override, inj_en and wide alone, then both, then neither
    for control, inj_en, wide in ((0x0006, 1, 0), (0x000A, 0, 1), (0x000E, 1, 1), (0x0002, 0, 0)):
        await write_register(dut, A_CONTROL, control)
        await Timer(16, unit="ns")
        pins = (int(dut.inj_en.value), int(dut.wide.value))
        assert pins == (inj_en, wide), f"control {control:#06x}: inj_en, wide {pins}"
        assert await read_register(dut, A_CONTROL) == control

    # DAC override with distinct code and trim values
    for code, trim in ((7, 2), (22, 1), (9, 3)):
        await write_register(dut, A_DAC, (trim << 5) | code)
        await write_register(dut, A_CONTROL, 0x0010)
        await Timer(16, unit="ns")
        pins = (int(dut.code.value), int(dut.trim.value))
        assert pins == (code, trim), f"override ({code}, {trim}): pins {pins}"
        assert await read_register(dut, A_DAC) == (trim << 5) | code

    # the override holds through training
    await write_register(dut, A_DAC, (2 << 5) | 7)
    await write_register(dut, A_CONTROL, 0x0001 | 0x0010)
    await wait_for(dut, lambda: state(dut) == ACQ, 15)
    assert (int(dut.code.value), int(dut.trim.value)) == (7, 2), "DAC override lost in training"
    status = await read_register(dut, A_STATUS)
    assert status & 0x7 == ACQ

    await write_register(dut, A_CONTROL, 0x0001)
    await Timer(16, unit="ns")
    code = await read_register(dut, A_CODE)
    assert code & 0x1F == int(dut.control.code.value)
    count = await read_register(dut, A_COUNT)
    expected = counted_hz(corner(), 7, 2) * 2.048e-6
    assert abs(count - expected) <= 1, f"last count {count}, {expected:.1f} expected"


@cocotb.test()
async def prbs_planted_errors(dut):
    """PRBS7 and PRBS31 checkers count planted bit errors exactly."""
    for pattern, select in (("prbs7", 0), ("prbs31", 1)):
        data = words.DataSource(pattern)
        driver = await bring_up(dut, data=data, seed=9)
        await write_register(dut, A_CONTROL, 0x0001 | (select << 5))
        assert await train(dut, driver) is not None
        await wait_for(dut, lambda: int(dut.control.state.value) == TRACK, 1)
        status = await read_register(dut, A_STATUS)
        assert status & 0x40, f"{pattern} checker not synced"
        await write_register(dut, A_CONTROL, 0x0041 | (select << 5))
        await Timer(200, unit="ns")
        assert await read_register(dut, A_ERRORS) == 0, f"{pattern} errors before planting"

        planted = 37
        first = driver.model.ring + 400
        data.plant(first, planted, spacing=53)
        driver.model.replant()
        await Timer(planted * 53 * 0.8 + 800, unit="ns")
        errors = await read_register(dut, A_ERRORS)
        assert errors == planted, f"{pattern}: {errors} errors counted, {planted} planted"


@cocotb.test()
async def prbs_generator(dut):
    """Generator words follow PRBS7, bit 0 first."""
    await bring_up(dut)
    await Timer(100, unit="ns")
    stream = []
    for _ in range(30):
        await RisingEdge(dut.refclk)
        await Timer(1, unit="ns")
        value = int(dut.pattern.value)
        stream += [(value >> i) & 1 for i in range(10)]
    reference = list(words.prbs_bits(7, 127)) * 4
    text = "".join(map(str, reference))
    assert "".join(map(str, stream[:127])) in text, "pattern is not PRBS7"


def prbs_step(history, select_31):
    """The generator's history one word on, as prbs_pkg forms it."""
    line = history
    for _ in range(10):
        if select_31:
            bit = (line >> 30 ^ line >> 27) & 1
        else:
            bit = (line >> 6 ^ line >> 5) & 1
        line = line << 1 | bit
    return line & (1 << 31) - 1


async def pattern_bits(dut, count):
    bits = []
    for _ in range(count):
        await RisingEdge(dut.refclk)
        await Timer(1, unit="ns")
        value = int(dut.pattern.value)
        bits += [(value >> i) & 1 for i in range(10)]
    return "".join(map(str, bits))


@cocotb.test()
async def prbs31_to_prbs7_at_zero_taps(dut):
    """PRBS31 switched to PRBS7 on a word whose PRBS7 taps are zero, and zero taps forced (E13)."""
    await bring_up(dut)
    await write_register(dut, A_CONTROL, 0x0021)
    reference = "".join(map(str, words.prbs_bits(7, 127))) * 5

    # The select changes on the next edge, so the write goes out one word
    # ahead of the history whose PRBS7 taps are zero.
    for _ in range(20000):
        await RisingEdge(dut.refclk)
        await Timer(1, unit="ns")
        if prbs_step(int(dut.generator.history.value), 1) & 0x7F == 0:
            break
    dut.addr.value = A_CONTROL
    dut.wdata.value = 0x0001
    dut.write.value = 1
    await RisingEdge(dut.refclk)
    await Timer(1, unit="ns")
    dut.write.value = 0
    taps = int(dut.generator.history.value) & 0x7F
    assert taps == 0 and int(dut.generator.select_31.value) == 0, "the switch missed the zero taps"
    stream = await pattern_bits(dut, 30)
    assert stream[:254] in reference, f"no PRBS7 after the switch: {stream[:40]}"

    dut.generator.history.value = 0
    stream = await pattern_bits(dut, 30)
    assert stream[10:264] in reference, f"no PRBS7 after zero taps: {stream[:40]}"
