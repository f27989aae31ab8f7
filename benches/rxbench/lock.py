# ============================================================================
# lock.py    injection lock range, ring shift and centre-clock phase
# ============================================================================
import numpy as np

from model.judge import (BISECT_STEPS, BRACKET, DATA_START, LIMIT, OBSERVE,  # noqa: F401
                         PHASE_LIMIT, PRBS_BRACKET, PRBS_DRIFT, PRBS_LIMIT, PRBS_OBSERVE,
                         PRBS_PERIOD, PRBS_PHASES, PRBS_SETTLE, PRBS_STEPS, PRBS_WANDER, SETTLE,
                         LockError, bisect_edge, data_grid, eye_position, pattern_check,
                         prbs_bits, ring_phase, search_edge, slip_check, worst_phase)

from . import measure, sources
from . import ring
from .ring import CTLE_BIAS_LOAD, phase_loads
from .spice import SimError

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------
FREE_STOP     = 25e-9     # s, free-running run with inj_en low
FREE_START    = 10e-9     # s, first crossing counted in that run
MAX_STEP      = 25e-12    # s, moves the phase by under 3 ps against 10 ps
EDGE_TIME     = 100e-12   # s, source edge, 0 to 100 %
SOURCE_RES    = 1000.0    # ohm, about the CTLE load
EDGE_RES      = 1000.0    # ohm, source of a held edge net
DATA_CM       = 1.275     # V, middle of the CTLE output range
DATA_SWING    = 0.4       # V peak-to-peak differential
IREF          = 50e-6     # A, into the bias block, as in the lane bench
TARGET        = 625e6     # Hz, calibration target


# ----------------------------------------------------------------------------
# Frequency bookkeeping
# ----------------------------------------------------------------------------
def _frequency(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise LockError(f"{name} {value!r} is not a frequency") from None
    if not np.isfinite(value) or value <= 0:
        raise LockError(f"{name} {value!r} is not a frequency")
    return value


def ring_shift_pct(held_low, held_high):
    """Frequency change with the edge held high against held low, in % (magnitude)."""
    low = _frequency(held_low, "held-low frequency")
    high = _frequency(held_high, "held-high frequency")
    return 100.0 * abs(high - low) / low


def mode_shift_pct(calibrated, idle_narrow, idle_wide):
    """Largest idle offset of either mode from the calibrated frequency, in %."""
    cal = _frequency(calibrated, "calibrated frequency")
    narrow = _frequency(idle_narrow, "narrow idle frequency")
    wide = _frequency(idle_wide, "wide idle frequency")
    return 100.0 * max(abs(narrow - cal), abs(wide - cal)) / cal


def nearest_code(search, target=TARGET, low=0, high=31):
    """Code whose frequency is nearest target, for a frequency rising with code.

    search(code) returns the frequency; it is called about log2(32) + 2 times.
    """
    frequencies = {}

    def at(code):
        if code not in frequencies:
            frequencies[code] = _frequency(search(code), f"code {code} frequency")
        return frequencies[code]

    if at(low) >= target:
        return low, frequencies
    if at(high) <= target:
        return high, frequencies
    while high - low > 1:
        middle = (low + high) // 2
        if at(middle) < target:
            low = middle
        else:
            high = middle
    if at(high) <= at(low):
        raise LockError(f"frequency does not rise from code {low} to {high}")
    best = low if target - at(low) <= at(high) - target else high
    return best, frequencies


def smaller_side(low, high):
    """The narrower side of the lock range, with its name."""
    for name, value in (("low", low), ("high", high)):
        if value is None or not np.isfinite(value) or value < 0:
            raise LockError(f"{name} side {value!r} is not a lock range")
    return ("low", low) if low <= high else ("high", high)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def _check_code(code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= 31:
        raise LockError(f"code {code!r} is outside 0..31")


def data_pattern(rate, bits=None):
    """(p source, n source) of the data: 1010 as a pulse, or bits as a PWL."""
    low = DATA_CM - DATA_SWING / 4
    high = DATA_CM + DATA_SWING / 4
    if bits is None:
        period = 2.0 / rate
        timing = f"{DATA_START:.6e} {EDGE_TIME:.3e} {EDGE_TIME:.3e} {period / 2 - EDGE_TIME:.6e} {period:.6e}"
        return f"pulse({low:.4f} {high:.4f} {timing})", f"pulse({high:.4f} {low:.4f} {timing})"
    ui = 1.0 / rate
    half = DATA_SWING / 4
    positive = sources.nrz_pwl(bits, ui, EDGE_TIME, DATA_CM + half, DATA_CM - half, DATA_START)
    negative = sources.nrz_pwl(bits, ui, EDGE_TIME, DATA_CM - half, DATA_CM + half, DATA_START)
    return sources.pwl_text([(0.0, positive[0][1])] + positive), \
        sources.pwl_text([(0.0, negative[0][1])] + negative)


def deck(code, wide, enable, rate, stop, bits=None, edge=None):
    """Deck body: bias, ring_dac, ring and pulse_gen, with edge_det on data at rate (bit/s).

    The bias block feeds ring_dac from 50 uA, and pulse_gen and edge_det take
    the DAC copy bias (ictlr), as in the lane. Each phase pair drives a
    replica stage, the first stage of clkbuf. With edge set to 0 or 1 the
    phase pairs into pulse_gen are held through resistors, agreeing for 0 and
    differing for 1, and edge_det is left out.
    """
    _check_code(code)
    if edge not in (None, 0, 1):
        raise LockError(f"edge {edge!r} must be None, 0 or 1")
    control = "\n".join(f"Vcode{k} code{k} 0 {{vdd*{(code >> k) & 1}}}" for k in range(5))
    loads = "\n".join(phase_loads())
    if edge is None:
        positive, negative = data_pattern(rate, bits)
        front = f"""Venable inj_en 0 {{vdd*{int(enable)}}}
Vdatap  sp 0 {positive}
Vdatan  sn 0 {negative}
Rdatap  sp dp {SOURCE_RES:g}
Rdatan  sn dn {SOURCE_RES:g}
Vmeter_edge vdd vdd_edge 0
Xedge   dp dn inj_en ictlr vbl a ab b bb vdd_edge 0 edge_det"""
        probes = ("let data = v(dp) - v(dn)\nwrdata lock_wave.txt ring data\n"
                  f"meas tran edge_supply avg i(Vmeter_edge) from={stop / 2:.6e} to={stop:.6e}\n"
                  f"meas tran pulse_supply avg i(Vmeter_pulse) from={stop / 2:.6e} to={stop:.6e}")
    else:
        front = f"""Va      a_s  0 {{vdd}}
Vab     ab_s 0 0
Vb      b_s  0 {{vdd*{1 - int(edge)}}}
Vbb     bb_s 0 {{vdd*{int(edge)}}}
Ra      a_s  a  {EDGE_RES:g}
Rab     ab_s ab {EDGE_RES:g}
Rb      b_s  b  {EDGE_RES:g}
Rbb     bb_s bb {EDGE_RES:g}"""
        probes = "wrdata lock_wave.txt ring"
    return f"""
Vsupply vdd 0 {{vdd}}
Iref    vdd iref {IREF:g}
{control}
Vtrim0  trim0 0 0
Vtrim1  trim1 0 0
Vwide   wide  0 {{vdd*{int(wide)}}}
Vrstb   rstb  0 pwl(0 0 1n 0 1.1n {{vdd}})
{front}
Xbias   iref ib_ctle ib_ring ib_dac vdd 0 bias
Xswing  ib_ring ictlr wide vbl vdd 0 swing_bias
{CTLE_BIAS_LOAD}
Vmeter_pulse vss_pulse 0 0
Xpulse  a ab b bb wide injp injn ictlr vdd vss_pulse pulse_gen
Xdac    ib_dac code0 code1 code2 code3 code4 trim0 trim1 ictl ictlr vdd 0 ring_dac
Xring   p0 p1 p2 p3 p4 p5 p6 p7 injp injn ictl vbl rstb vdd 0 ring
{loads}
.control
set num_threads=1
save p0 p4 dp dn vsupply#branch vmeter_edge#branch vmeter_pulse#branch
tran 1p {stop:.6e} 0 {MAX_STEP:.3e}
let ring = v(p0) - v(p4)
set wr_singlescale
set wr_vecnames
{probes}
meas tran supply avg i(Vsupply) from={stop / 2:.6e} to={stop:.6e}
quit
.endc
"""


def search_log(sim):
    """Writer of one line to the search log, lock.txt in the run folder."""
    path = sim.workdir / "lock.txt"

    def write(line):
        with path.open("a") as handle:
            handle.write(line + "\n")
    return write


def _run(sim, name, stop, **settings):
    (sim.workdir / "lock_wave.txt").unlink(missing_ok=True)
    values = sim.run(name, deck(stop=stop, **settings), expect=["supply"])
    table = sim.table("lock_wave.txt")
    wanted = ("time", "ring") if settings.get("edge") is not None else ("time", "ring", "data")
    for key in wanted:
        if key not in table:
            raise SimError(f"{name}: lock_wave.txt has no column {key}")
    table["supply"] = -values["supply"]
    for key in ("edge_supply", "pulse_supply"):
        if key in values:
            table[key] = abs(values[key])
    return table


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------
def free_running(sim, code, wide=0, edge=None):
    """Ring frequency in Hz with inj_en low, or with the edge net held."""
    name = f"lock_free_{code}_{int(wide)}" + ("" if edge is None else f"_held{edge}")
    table = _run(sim, name, FREE_STOP, code=code, wide=wide, enable=0, rate=1.25e9, edge=edge)
    return measure.frequency(table["time"], table["ring"], start=FREE_START)


def idle_running(sim, code, wide, enable=1):
    """Ring frequency in Hz with edge_det on steady data, so no edge is seen."""
    name = f"lock_idle_{code}_{int(wide)}_{int(enable)}"
    table = _run(sim, name, FREE_STOP, code=code, wide=wide, enable=enable, rate=1.25e9, bits=[1])
    return measure.frequency(table["time"], table["ring"], start=FREE_START)


def calibrate(sim, target=TARGET):
    """Code nearest target with inj_en low, and the frequencies tried."""
    return nearest_code(lambda code: free_running(sim, code), target)


def ring_shift(sim, code):
    """Held-edge and idle frequencies, and the ring and mode shifts, at a code.

    The edge net is held through a resistor for the ring shift. The mode
    shift compares the idle ring in each mode, inj_en high on steady data,
    against inj_en low.
    """
    held = {(wide, edge): free_running(sim, code, wide, edge) for wide in (0, 1) for edge in (0, 1)}
    idle = {wide: idle_running(sim, code, wide) for wide in (0, 1)}
    calibrated = idle_running(sim, code, 0, enable=0)
    return {
        "held": held,
        "idle": idle,
        "calibrated": calibrated,
        "narrow_pct": ring_shift_pct(held[(0, 0)], held[(0, 1)]),
        "wide_pct": ring_shift_pct(held[(1, 0)], held[(1, 1)]),
        "mode_pct": mode_shift_pct(calibrated, idle[0], idle[1]),
    }


def locked_at(sim, code, wide, rate, name):
    """(locked, wander, slips, ring edges, data edges) over the observing window."""
    table = _run(sim, name, SETTLE + OBSERVE, code=code, wide=wide, enable=1, rate=rate)
    time = table["time"]
    ring = measure.crossings(time, table["ring"], 0.0, "rise")
    data = measure.crossings(time, table["data"], 0.0, "both")
    ring = ring[ring >= SETTLE]
    data = data[data >= SETTLE]
    locked, wander, slips = slip_check(ring, data)
    return locked, wander, slips, ring, data


def lock_edges(sim, code, wide, log=None, free=None):
    """Lock range (low_pct, high_pct) about the inj_en-low frequency."""
    log = search_log(sim) if log is None else log
    free = free_running(sim, code) if free is None else free
    mode = int(bool(wide))
    log(f"1010 {'wide' if mode else 'narrow'}, code {code}, free-running {free / 1e6:.2f} MHz")
    sides = {}
    for side, sign in (("low", -1.0), ("high", 1.0)):
        def test(offset, side=side, sign=sign):
            rate = 2.0 * free * (1.0 + sign * offset)
            locked, wander, slips, _, _ = locked_at(
                sim, code, wide, rate, f"lock_{mode}_{side}_{offset * 1e4:.0f}")
            log(f"{side:4s} {offset * 100:6.2f} %  wander {wander:.3f} UI  slips {slips}  "
                f"{'locked' if locked else 'unlocked'}")
            return locked
        inside, _ = search_edge(test, LIMIT[mode], BRACKET[mode])
        sides[side] = 100.0 * inside
        log(f"{side:4s} side {sides[side]:.2f} %")
    return sides["low"], sides["high"]


def prbs_locked_at(sim, code, rate, name, wide=0, phase=0):
    """(locked, wander, slips, drift) of a PRBS7 run at rate, over 1.5 pattern periods."""
    bits = prbs_bits(phase, PRBS_SETTLE + PRBS_OBSERVE)
    ui = 1.0 / rate
    settle = DATA_START + PRBS_SETTLE * ui
    stop = DATA_START + (PRBS_SETTLE + PRBS_OBSERVE) * ui
    table = _run(sim, name, stop, code=code, wide=wide, enable=1, rate=rate, bits=bits)
    time = table["time"]
    ring = measure.crossings(time, table["ring"], 0.0, "rise")
    data = measure.crossings(time, table["data"], 0.0, "both")
    ring = ring[ring >= settle]
    data = data[data >= settle]
    return pattern_check(ring, data, ui)


def prbs_mean_phase(sim, code, rate, name, phase=0):
    """(locked, mean ring position after the data crossings in UI) of one PRBS7 run."""
    bits = prbs_bits(phase, PRBS_SETTLE + PRBS_OBSERVE)
    ui = 1.0 / rate
    settle = DATA_START + PRBS_SETTLE * ui
    stop = DATA_START + (PRBS_SETTLE + PRBS_OBSERVE) * ui
    table = _run(sim, name, stop, code=code, wide=0, enable=1, rate=rate, bits=bits)
    time = table["time"]
    ring = measure.crossings(time, table["ring"], 0.0, "rise")
    data = measure.crossings(time, table["data"], 0.0, "both")
    ring = ring[ring >= settle]
    data = data[data >= settle]
    return pattern_check(ring, data, ui)[0], eye_position(ring, data, ui)


def search_step(found_pct, wide):
    """The last bracket width (%) of a 1010 search that ended at found_pct.

    A search that held its limit halves from the limit to the outer end,
    otherwise from zero to the limit.
    """
    limit, outer = 100.0 * LIMIT[wide], 100.0 * BRACKET[wide]
    if not 0.0 <= found_pct < outer:
        raise LockError(f"no search of the {'wide' if wide else 'narrow'} range ends at "
                        f"{found_pct!r} %")
    span = outer - limit if found_pct >= limit else limit
    return span / 2 ** BISECT_STEPS


def prbs_lock_edges(sim, code, log=None, free=None):
    """Narrow-mode PRBS7 lock range (low_pct, high_pct) about the inj_en-low frequency."""
    log = search_log(sim) if log is None else log
    free = free_running(sim, code) if free is None else free
    log(f"PRBS7 narrow, code {code}, free-running {free / 1e6:.2f} MHz")
    sides = {}
    for side, sign in (("low", -1.0), ("high", 1.0)):
        def test(offset, side=side, sign=sign):
            rate = 2.0 * free * (1.0 + sign * offset)
            log(f"{side:4s} {offset * 100:6.2f} %")
            locked, _ = worst_phase(
                lambda phase: prbs_locked_at(sim, code, rate, f"prbs_{side}_{offset * 1e4:.0f}_{phase}",
                                             phase=phase), log=log)
            log(f"{side:4s} {offset * 100:6.2f} %  {'locked' if locked else 'unlocked'}")
            return locked
        inside, _ = search_edge(test, PRBS_LIMIT, PRBS_BRACKET, steps=PRBS_STEPS)
        sides[side] = 100.0 * inside
        log(f"{side:4s} side {sides[side]:.2f} %")
    return sides["low"], sides["high"]


def injection_current(sim, code, wide=0):
    """Supply current of edge_det and of pulse_gen, locked on 1010 at zero detuning."""
    free = free_running(sim, code)
    table = _run(sim, f"lock_current_{code}_{int(wide)}", SETTLE + OBSERVE, code=code, wide=wide,
                 enable=1, rate=2.0 * free)
    for key in ("edge_supply", "pulse_supply"):
        if key not in table:
            raise SimError(f"lock_current_{code}: no value printed for {key}")
    return table["edge_supply"], table["pulse_supply"]


def centre_phase(sim, code, wide=0):
    """Centre clock (p0 rising) after the data crossing at zero detuning, in UI."""
    free = free_running(sim, code)
    locked, wander, slips, ring, data = locked_at(sim, code, wide, 2.0 * free, f"lock_centre_{code}")
    if not locked:
        raise LockError(f"no lock at zero detuning: wander {wander:.3f} UI, {slips} slips")
    return eye_position(ring, data)


# ----------------------------------------------------------------------------
# Pulse density
# ----------------------------------------------------------------------------
# Pulses start at random gaps, never shorter than DUTY_GAP, so that the ring
# meets them at every phase. Each pulse kicks the ring's phase by a random
# amount, so a duty's frequency is the mean of DUTY_RUNS runs with their own
# seeds, and its standard error comes from their spread.
# The steering sources are behavioural, because a PWL voltage source with
# hundreds of pulses stopped ngspice with a time step too small at one of
# its corners, at 0.27 to 0.77 us in about one run of two.
DUTIES        = (0.0, 0.25, 0.5)
DUTY_PULSE    = 400e-12   # s, about 0.5 UI, at the 50 % points
DUTY_GAP      = 100e-12   # s, shortest gap between pulses
DUTY_EDGE     = 50e-12    # s, 0 to 100 %
DUTY_START    = 5e-9      # s, first pulse, after the ring has started
DUTY_SETTLE   = 10e-9     # s, first ring edge counted
DUTY_WINDOW   = 400e-9    # s, counted in each run
DUTY_RUNS     = 24
HOLD_UNTIL    = 1.0       # s, end of the steering levels' last flat segment
DUTY_SEED     = 16        # seed of the first run; each run adds one


def pulse_starts(duty, start, stop, seed=DUTY_SEED):
    """Start times of DUTY_PULSE pulses filling about duty of [start, stop)."""
    if not 0 < duty < DUTY_PULSE / (DUTY_PULSE + DUTY_GAP):
        raise LockError(f"duty {duty!r} is outside the pulses' reach")
    mean_gap = DUTY_PULSE * (1 - duty) / duty
    generator = np.random.default_rng(seed)
    count = int(2 * (stop - start) / (DUTY_PULSE + mean_gap)) + 10
    gaps = DUTY_GAP + generator.exponential(mean_gap - DUTY_GAP, count)
    starts = start + np.cumsum(gaps + DUTY_PULSE) - DUTY_PULSE
    if starts[-1] < stop:
        raise LockError("too few pulses drawn for the window")
    return starts[starts < stop - DUTY_PULSE]


def _pwl_expression(points, pairs_per_line=6):
    pairs = [f"{time:.7e}, {level:.4g}" for time, level in points]
    rows = [", ".join(pairs[k:k + pairs_per_line]) for k in range(0, len(pairs), pairs_per_line)]
    return "pwl(time, " + ",\n+ ".join(rows) + ")"


def steer_levels(starts, vdd):
    """(b, bb) source expressions: b low and bb high during each pulse."""
    if len(starts) == 0:
        return f"{vdd:.4f}", "0"
    if np.any(np.diff(starts) < DUTY_PULSE + DUTY_EDGE):
        raise LockError("pulses overlap")
    high, low = [(0.0, vdd)], [(0.0, 0.0)]
    for start in starts:
        for time, level in ((start - DUTY_EDGE / 2, 0), (start + DUTY_EDGE / 2, 1),
                            (start + DUTY_PULSE - DUTY_EDGE / 2, 1),
                            (start + DUTY_PULSE + DUTY_EDGE / 2, 0)):
            high.append((time, vdd * (1 - level)))
            low.append((time, vdd * level))
    # ngspice's behavioural pwl() carries its last segment's slope on past
    # the last point, so each list ends with a flat segment to a time far
    # past any run; without it the last pulse's rising edge ran on to
    # hundreds of volts and stopped the ring (design note 47).
    high.append((HOLD_UNTIL, vdd))
    low.append((HOLD_UNTIL, 0.0))
    return _pwl_expression(high), _pwl_expression(low)


def mean_and_error(frequencies):
    """Mean of the runs' frequencies and its standard error (zero for one run)."""
    values = [_frequency(value, f"run {index} frequency") for index, value in enumerate(frequencies)]
    if not values:
        raise LockError("no run to average")
    if len(values) == 1:
        return values[0], 0.0
    return float(np.mean(values)), float(np.std(values, ddof=1) / np.sqrt(len(values)))


def duty_shift_pct(frequencies):
    """Largest frequency difference among the duties, in % of the first (duty 0)."""
    values = [_frequency(value, f"duty {index} frequency") for index, value in enumerate(frequencies)]
    if len(values) < 2:
        raise LockError("the duty shift needs two frequencies or more")
    return 100.0 * (max(values) - min(values)) / values[0]


def steered_frequency(sim, code, vdd, name, starts):
    """Ring frequency over the counted window with pulse_gen steered at starts."""
    stop = DUTY_SETTLE + DUTY_WINDOW
    body = ring.bench_circuit(vdd, code, steer=steer_levels(starts, vdd)) + f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save p0 p4
tran 1p {stop:.6e} 0 {ring.MAX_STEP:.3e}
let vd = v(p0) - v(p4)
wrdata duty.txt vd
quit
.endc
"""
    (sim.workdir / "duty.txt").unlink(missing_ok=True)
    sim.run(name, body)
    table = sim.table("duty.txt")
    for key in ("time", "vd"):
        if key not in table:
            raise SimError(f"{name}: duty.txt has no column {key}")
    return measure.frequency(table["time"], table["vd"], start=DUTY_SETTLE)


def pulse_density(sim, code, vdd):
    """Ring frequency, its standard error and the pulsed share of the counted time at each duty."""
    stop = DUTY_SETTLE + DUTY_WINDOW
    results = {}
    for duty in DUTIES:
        frequencies, pulsed = [], 0
        for run in range(DUTY_RUNS if duty else 1):
            starts = pulse_starts(duty, DUTY_START, stop, DUTY_SEED + run) if duty else []
            name = f"lock_duty_{round(duty * 100):02d}_{code}_{run:02d}"
            frequencies.append(steered_frequency(sim, code, vdd, name, starts))
            pulsed += sum(1 for start in starts if start >= DUTY_SETTLE)
        frequency, error = mean_and_error(frequencies)
        results[duty] = {"frequency": frequency, "error": error,
                         "drawn": pulsed * DUTY_PULSE / (len(frequencies) * DUTY_WINDOW)}
    return results
