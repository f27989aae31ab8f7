# ============================================================================
# cases.py    self-checking cases of the training logic
# ============================================================================
import json
import os
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from lane_driver import (OUTPUTS, LaneDriver, now_s, read_register, state, wait_for,
                         watch_states, write_register)
from model import words

RESET, CAL, ACQ, TRACK, FAIL = range(5)
TARGET_HZ = 625e6
STEP_PCT = 1.6
TRIM_STEP_PCT = 0.4
NOMINAL_TRIM_STEP_PCT = 0.25
TRAIN_LIMIT_US = 15.0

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

def table_with(code, offset_pct, step_pct=STEP_PCT):
    """Constant-step table with code at offset_pct from 625 MHz."""
    return words.geometric_table(TARGET_HZ * (1 + offset_pct / 100), code, step_pct)


_running = {}


async def bring_up(dut, table=None, data=None, ranges=None, seed=1, trace=False,
                   start_delay=None, frequency=None, threshold_ui=words.FLAG_THRESHOLD_UI,
                   jitter_ui=words.JITTER_UI, mode_shift_pct=(0.0, 0.0)):
    """Fresh lane model and reset; a second call in one case replaces the first."""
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

    # the linear table steps about 1 % a code, so its trim step is a quarter of that
    trim_step = TRIM_STEP_PCT if table else NOMINAL_TRIM_STEP_PCT
    frequency = frequency or words.RingFrequency(table or words.linear_table(), trim_step)
    data = data or words.DataSource("prbs7")
    data.origin_s = now_s()
    model = words.LaneModel(frequency, data,
                            ranges or words.LockRanges(), seed=seed,
                            threshold_ui=threshold_ui, jitter_ui=jitter_ui,
                            mode_shift_pct=mode_shift_pct)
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
        driver = await bring_up(dut, table=table, seed=rng.randrange(1 << 30),
                                start_delay=rng.uniform(2e-9, 10e-9))
        pairs = await collect_windows(dut, driver)
        await Timer(40, unit="ns")
        code = int(dut.code.value)
        error_pct = (table[code] / TARGET_HZ - 1) * 100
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
        driver = await bring_up(dut, table=table, seed=index + 1, start_delay=delay)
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
        driver = await bring_up(dut, table=table, seed=index + 1, start_delay=delay)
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
    await bring_up(dut, table=table_with(31, -3.0))
    final = await calibrate(dut)
    ok = final == FAIL and int(dut.cal_timeout.value) == 1 and int(dut.code.value) == 31
    record("miss_low_timeout", int(ok))
    assert ok, f"state {final}, cal_timeout {dut.cal_timeout.value}, code {dut.code.value}"


@cocotb.test()
async def range_misses_high(dut):
    """Every code above 625 MHz by more than 1 %: sixth window, cal_timeout, FAIL (DR2)."""
    driver = await bring_up(dut, table=table_with(0, 3.0))
    final = await calibrate(dut)
    windows = len(driver.latches) // 2
    ok = final == FAIL and int(dut.cal_timeout.value) == 1 and int(dut.code.value) == 0
    record("miss_high_timeout", int(ok))
    assert ok, f"state {final}, cal_timeout {dut.cal_timeout.value}, code {dut.code.value}"
    assert windows == 6, f"{windows} windows counted"


@cocotb.test()
async def between_codes_0_and_1(dut):
    """625 MHz between codes 0 and 1, nearer 0: the sixth window picks code 0."""
    driver = await bring_up(dut, table=table_with(0, -0.6))
    final = await calibrate(dut)
    assert final == ACQ and int(dut.code.value) == 0, f"state {final}, code {dut.code.value}"
    assert len(driver.latches) // 2 == 6


@cocotb.test()
async def end_code_31_low_passes(dut):
    """Code 31 at -0.5 % is kept and training goes on."""
    await bring_up(dut, table=table_with(31, -0.5))
    final = await calibrate(dut)
    assert final == ACQ and int(dut.code.value) == 31, f"state {final}, code {dut.code.value}"
    assert int(dut.cal_timeout.value) == 0


@cocotb.test()
async def end_code_0_high_passes(dut):
    """Code 0 at +0.5 % is kept after the sixth window, and training ends in time."""
    driver = await bring_up(dut, table=table_with(0, 0.5))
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


@cocotb.test()
async def train_nominal(dut):
    """Nominal table (520 to 710 MHz linear): TRACK within 15 us."""
    driver = await bring_up(dut)
    time_us = await train(dut, driver)
    record("train_time_us", time_us if time_us is not None else -1)
    assert time_us is not None, f"no lock, state {state(dut)}"
    assert time_us < TRAIN_LIMIT_US, f"training took {time_us:.2f} us"


@cocotb.test()
async def train_at_worst_pick(dut):
    """ACQ and TRACK hold on PRBS7 with the code 0.8 % below and above 625 MHz."""
    worst = 0.0
    for offset in (0.8, 0.78):
        table = table_with(15, offset)
        driver = await bring_up(dut, table=table, seed=3)
        time_us = await train(dut, driver)
        picked = (table[int(dut.code.value)] / TARGET_HZ - 1) * 100
        assert abs(picked) > 0.75, f"picked {picked:.2f} %"
        assert time_us is not None and time_us < TRAIN_LIMIT_US, \
            f"no lock within 15 us at {picked:.2f} %, state {state(dut)}"
        seen = await watch_states(dut, 10)
        assert seen == [TRACK], f"states after lock at {picked:.2f} %: {seen}"
        worst = max(worst, time_us)
    record("train_time_worst_pick_us", worst)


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
    """CAL runs with injection off, ACQ wide, TRACK narrow, lock kept across."""
    await bring_up(dut)
    await wait_for(dut, lambda: state(dut) == CAL, 2)
    assert int(dut.inj_en.value) == 0
    await wait_for(dut, lambda: state(dut) == ACQ, 15)
    await Timer(16, unit="ns")
    assert int(dut.inj_en.value) == 1 and int(dut.wide.value) == 1
    await wait_for(dut, lambda: state(dut) == TRACK, 5, step_ns=8)
    await Timer(16, unit="ns")
    assert int(dut.inj_en.value) == 1 and int(dut.wide.value) == 0
    seen = await watch_states(dut, 5)
    assert seen == [TRACK] and int(dut.locked.value) == 1, f"states {seen}"


@cocotb.test()
async def silence_after_cal(dut):
    """Silent input: never locks, four acquisitions, lock_timeout (DR3)."""
    await bring_up(dut, data=words.DataSource("silence"))
    await wait_for(dut, lambda: state(dut) == ACQ, 15)
    seen = await watch_states(dut, 30)
    assert TRACK not in seen, f"states {seen}"
    assert state(dut) == FAIL and int(dut.lock_timeout.value) == 1, f"states {seen}"


@cocotb.test()
async def input_stopped_in_track(dut):
    """Data stops in TRACK: back to ACQ, then FAIL with lock_timeout (DR3)."""
    data = words.DataSource("prbs7", stop_us=16.0)
    driver = await bring_up(dut, data=data)
    assert await train(dut, driver) is not None
    seen = await watch_states(dut, 45)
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
async def track_never_holds(dut):
    """A narrow range too small to hold: four tries, then FAIL with lock_timeout."""
    ranges = words.LockRanges(narrow=(0.2, 0.2))
    await bring_up(dut, table=table_with(15, 0.5), ranges=ranges, seed=4)
    await wait_for(dut, lambda: state(dut) == ACQ, 15)
    seen = await watch_states(dut, 30, step_ns=8)
    assert TRACK in seen, f"states {seen}"
    assert state(dut) == FAIL and int(dut.lock_timeout.value) == 1, f"states {seen}"
    assert int(dut.locked.value) == 0


@cocotb.test()
async def track_100us(dut):
    """100 us of TRACK with no change of state (DR3), and trim within one step."""
    driver = await bring_up(dut, seed=3)
    assert await train(dut, driver) is not None
    setting = 4 * int(dut.code.value) + int(dut.trim.value)
    seen = await watch_states(dut, 100, step_ns=80)
    assert seen == [TRACK] and int(dut.locked.value) == 1, f"states {seen}"
    after = 4 * int(dut.code.value) + int(dut.trim.value)
    assert abs(after - setting) <= 1, f"trim wandered from {setting} to {after}"


@cocotb.test()
async def drift_steps_trim_then_code(dut):
    """Slow rise of the data rate in TRACK: trim steps, then the code (DR6, R2.1)."""
    data = words.DataSource("prbs7", ramp_ppm_per_us=100)
    driver = await bring_up(dut, table=table_with(15, -0.2), data=data, seed=5)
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
    await Timer(2, unit="us")
    setting = 4 * int(dut.code.value) + int(dut.trim.value)

    async def flag_and_wait(flags, words_after):
        for gap, early, late in flags:
            driver.forced_flags[driver.words + gap] = (early, late)
        await Timer(8 * (max(gap for gap, _, _ in flags) + words_after), unit="ns")
        return 4 * int(dut.code.value) + int(dut.trim.value)

    # early words close together, the block restarts at the step
    after = await flag_and_wait([(10, True, False), (20, True, False)], 40)
    assert after == setting - 1, f"setting {setting} went to {after}"

    # late words 2000 apart, one block
    after = await flag_and_wait([(10, False, True), (2010, False, True)], 40)
    assert after == setting, f"no step up, {after}"

    # late words 4200 apart, two blocks
    after = await flag_and_wait([(10, False, True), (4210, False, True)], 40)
    assert after == setting, f"a step across a block end, {after}"
    assert state(dut) == TRACK and int(dut.locked.value) == 1


# ----------------------------------------------------------------------------
# Registers and PRBS
# ----------------------------------------------------------------------------

@cocotb.test()
async def register_overrides(dut):
    """Enable, DAC and mode overrides and status reads."""
    await bring_up(dut)
    assert await read_register(dut, A_CONTROL) == 0x0001

    await write_register(dut, A_CONTROL, 0x0000)
    await Timer(40, unit="ns")
    assert state(dut) == RESET and int(dut.rstb.value) == 0

    await write_register(dut, A_DAC, (2 << 5) | 7)
    await write_register(dut, A_CONTROL, 0x0010 | 0x0002 | 0x0004 | 0x0008)
    await Timer(16, unit="ns")
    assert int(dut.code.value) == 7 and int(dut.trim.value) == 2
    assert int(dut.inj_en.value) == 1 and int(dut.wide.value) == 1
    assert await read_register(dut, A_DAC) == (2 << 5) | 7
    assert await read_register(dut, A_CONTROL) == 0x001E

    await write_register(dut, A_CONTROL, 0x0001 | 0x0010)
    await wait_for(dut, lambda: state(dut) == ACQ, 15)
    assert int(dut.code.value) == 7, "DAC override lost in training"
    status = await read_register(dut, A_STATUS)
    assert status & 0x7 == ACQ

    await write_register(dut, A_CONTROL, 0x0001)
    await Timer(16, unit="ns")
    code = await read_register(dut, A_CODE)
    assert code & 0x1F == int(dut.control.code.value)
    count = await read_register(dut, A_COUNT)
    expected = words.linear_table()[7] * (1 + 2 * NOMINAL_TRIM_STEP_PCT / 100) * 2.048e-6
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
        first = int(driver.model.ring - driver.model.psi) + 400
        data.plant(first, planted, spacing=53)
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
