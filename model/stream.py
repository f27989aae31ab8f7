# ============================================================================
# stream.py    bit-by-bit lane advanced a word at a time
# ============================================================================
import math

import numpy as np

from . import lane
from .params import CODES
from .phase import RUNS
from .ripple import rail_ripple
from .signal import pulse
from .words import DATA_RATE_HZ, DIV_STATES, ModelError, Word

BLOCK_BITS  = 256        # bits laid under the channel at a time
HISTORY     = 256        # earlier bits kept under each block, for the channel's tail
AHEAD       = 32         # later bits under each block, for the precursor and the samples
RAIL_BITS   = 1 << 19    # rail record, repeated beyond its end
WORD_BITS   = 10
RESHAPE     = 1e-4       # rate change at which the channel's pulse is laid again
WRAP_UI     = 1.5        # |x| at which n moves two bits, half a ring period past any lock point


class LaneStream:
    """The lane of model/lane.py, run word by word against the training logic.

    Its slicers carry the nominal slicer's measured offset, as the
    transistor lane and the model's replay of it do.

    x is the ring's phase against the data grid, as in the bit model: the
    ring's edge for bit n lies at n + x, its rising edges at even n. Each bit
    adds the detuning of the code, trim, mode and rail in force, and a bit
    that starts with a transition adds the measured pull of its pulse while
    inj_en is high. x is kept within 1.5 UI of the grid by moving n two bits
    at a time, so the ring's rising edges stay on even bits. A move lands x
    half a ring period from the edge of that span, so only a ring that slips
    or runs free ever moves.

    div counts ring cycles in Johnson code, 000 entered on the edge at which
    wclk falls (wclk = div[1]). A strobe toggle is taken by the first rising
    edge after it and passed by the second (two flops). That edge latches
    the Johnson state it enters, and div and sack are presented on the next
    edge at which wclk falls.
    """

    def __init__(self, params, data, seed=1, ripple=True, noise=True):
        self.params = params
        self.data = data
        self.rng = np.random.default_rng(seed)
        self.noise = noise
        self.shape = pulse(params, DATA_RATE_HZ)
        self.shape_rate = DATA_RATE_HZ
        self.responses = {False: params.response("narrow"), True: params.response("wide")}
        self.latency = lane.latency(params)
        self.offsets = np.asarray(params.sample_offsets_ui)
        self.step = params.trim_step_pct / 100.0

        # rail per bit, with the white noise drawn once
        rail = rail_ripple(RAIL_BITS, 1.0 / DATA_RATE_HZ, params.ripple_mvpp, seed) if ripple \
            else np.zeros(RAIL_BITS)
        if noise:
            rail = rail + self.rng.normal(0.0, params.supply_noise_mv, RAIL_BITS)
        self.push = 1.0 + params.pushing_pct_per_100mv / 100.0 * rail / 100.0
        self.delay = params.latency_per_volt_ui * rail / 1000.0

        self.running = False
        self.sack = 0
        self.latched_cycle = None
        self.time = 0.0
        self.bits = np.zeros(0, dtype=np.int8)
        self.blocks = {}

    # ------------------------------------------------------------------------
    # Data under the channel
    # ------------------------------------------------------------------------
    def _bit(self, n):
        """Bit n as sent, the line held at its last bit once the data stops."""
        data = self.data
        if n < 0:
            return 0
        if self.data_time(n) - data.origin_s >= data.stop_us * 1e-6:
            stop = self.stop_bit
            if stop is None:
                stop = self.stop_bit = n
            n = stop
        value = data._pattern_bit(n)
        return value ^ (1 if n in data._errors else 0)

    def _extend(self, last):
        if last < self.bits.size:
            return
        count = max(last + 1, self.bits.size + BLOCK_BITS)
        more = [self._bit(n) for n in range(self.bits.size, count)]
        self.bits = np.concatenate([self.bits, np.asarray(more, dtype=np.int8)])

    def _block(self, n):
        """Record, crossings and runs of the block that holds bit n."""
        index = n // BLOCK_BITS
        found = self.blocks.get(index)
        if found is not None:
            return found
        first = index * BLOCK_BITS - HISTORY
        last = (index + 1) * BLOCK_BITS + AHEAD
        self._extend(last)
        bits = np.zeros(last - first, dtype=np.int8)
        low = max(first, 0)
        bits[low - first:] = self.bits[low:last]
        record = self.shape.on(bits)
        crossing = np.nan_to_num(lane.crossings(self.shape, bits))
        runs = np.zeros(bits.size, dtype=int)
        change = np.nonzero(bits[1:] != bits[:-1])[0] + 1
        if change.size:
            runs[change[0]] = RUNS[-1]
            runs[change[1:]] = np.minimum(np.diff(change), RUNS[-1])
        found = (first, bits, record, crossing, runs)
        self.blocks = {key: value for key, value in self.blocks.items() if key >= index - 1}
        self.blocks[index] = found
        return found

    def replant(self):
        """Lay the channel again after errors were planted into the source."""
        keep = min(self.bits.size, max(self.n - HISTORY, 0))
        self.bits = self.bits[:keep]
        self.blocks = {}

    # ------------------------------------------------------------------------
    # Time
    # ------------------------------------------------------------------------
    def data_time(self, n):
        return self.reference_time + (n - self.reference_bit) / self.rate

    def _set_rate(self):
        time = self.data_time(self.n)
        self.reference_bit, self.reference_time = self.n, time
        self.rate = self.data.rate(time)

        # the channel's pulse follows the data rate in steps of RESHAPE
        if abs(self.rate / self.shape_rate - 1) > RESHAPE:
            self.shape = pulse(self.params, self.rate)
            self.shape_rate = self.rate
            self.blocks = {}

    # ------------------------------------------------------------------------
    # Start and stop
    # ------------------------------------------------------------------------
    def start(self, time_s):
        """Ring released at time_s, its first rising edge entering div 000."""
        self.running = True
        self.rate = self.data.rate(time_s)
        self.reference_bit = 0
        self.reference_time = self.data.origin_s
        self.stop_bit = None
        position = (time_s - self.data.origin_s) * self.rate
        self.n = 2 * math.floor(position / 2)
        self.x = position - self.n
        if self.x >= 1:
            self.n, self.x = self.n + 2, self.x - 2
        self._set_rate()
        self.time = time_s
        self.cycle = 0
        self.edges = [(0, time_s)]
        self.strobes = []
        self.pending_bits, self.pending_early, self.pending_late = [], 0, 0
        self.sync = self.sack = self.div = 0

    def stop(self):
        self.running = False
        self.strobes = []
        self.sync = self.sack = self.div = 0

    def strobe_toggled(self, time_s):
        self.strobes.append(time_s)

    @property
    def phase_ui(self):
        return self.x

    @property
    def ring(self):
        """Data bit under the ring's next edge."""
        return self.n

    # ------------------------------------------------------------------------
    # Ten bits
    # ------------------------------------------------------------------------
    def _advance(self, free_hz, inject, wide):
        """Run the phase over one word's bits, then take its samples; returns the rise time."""
        first, bits, record, crossing, runs = self._block(self.n)
        response = self.responses[wide]
        where = np.empty(WORD_BITS, dtype=int)
        centre = np.empty(WORD_BITS)
        parity = np.empty(WORD_BITS, dtype=int)
        rise = None
        for half in range(WORD_BITS):
            n = self.n
            local = n - first
            rail = n % RAIL_BITS
            step = self.rate / (2.0 * free_hz * self.push[rail]) - 1.0
            run = runs[local]
            if inject and run:
                step += response.pull(self.x - (n % 2) - crossing[local] - response.tau[run],
                                      run, bits[local])
            self.x += step
            where[half], parity[half] = local, n % 2
            centre[half] = self.latency + self.x + self.delay[rail]

            self.n += 1
            if self.x >= WRAP_UI:
                self.n, self.x = self.n + 2, self.x - 2.0
            elif self.x < -WRAP_UI:
                self.n, self.x = self.n - 2, self.x + 2.0
            self.time = self.data_time(self.n) + self.x / self.rate
            if half % 2:
                self.cycle += 1
                self.edges.append((self.cycle, self.time))
            if half == 3:
                rise = self.time

        # early, centre and late samples of the word
        outer = self.offsets[parity]
        positions = np.column_stack([centre + outer[:, 0], centre, centre + outer[:, 1]])
        levels = 1e3 * record.sample(np.repeat(where, 3), positions.ravel()).reshape(-1, 3)
        levels -= self.params.slicer_offset_nominal_mv
        if self.noise and self.params.slicer_noise_mv > 0:
            levels += self.rng.normal(0.0, self.params.slicer_noise_mv, levels.shape)
        decisions = levels > 0
        self.pending_bits = [int(value) for value in decisions[:, 1]]
        self.pending_early = int(np.any(decisions[:, 0] != decisions[:, 1]))
        self.pending_late = int(np.any(decisions[:, 2] != decisions[:, 1]))
        return rise

    # ------------------------------------------------------------------------
    # Strobe synchroniser
    # ------------------------------------------------------------------------
    def _present_strobe(self, fall_cycle):
        if not self.strobes:
            return
        toggle = self.strobes[0]
        taken = next((cycle for cycle, time in self.edges if time > toggle), None)
        if taken is None or taken + 1 >= fall_cycle:
            return
        self.strobes.pop(0)
        self.latched_cycle = taken + 1
        self.sync ^= 1
        self.sack = self.sync
        self.div = DIV_STATES[(taken + 1) % 5]

    # ------------------------------------------------------------------------
    # One word
    # ------------------------------------------------------------------------
    def free_running(self, code, trim, inject, wide):
        rings = self.params.ring_frequencies_hz
        if not 0 <= code < CODES or not 0 <= trim <= 3:
            raise ModelError(f"code {code} and trim {trim} are out of range")
        frequency = rings[code] * (1 + trim * self.step)
        if inject:
            frequency *= self.params.idle_factor("wide" if wide else "narrow")
        return frequency

    def next_word(self, code, trim, inject, wide):
        """Present the word at this wclk fall and run five ring cycles.

        The word holds the bits of the five cycles before the fall. Returns
        the fall time, the following rise time and what is presented.
        """
        if not self.running:
            raise ModelError("ring is held in reset")
        fall = self.time
        self._present_strobe(self.cycle)
        bits = tuple(self.pending_bits) if len(self.pending_bits) == WORD_BITS else (0,) * WORD_BITS
        early, late = self.pending_early, self.pending_late
        phase = self.x
        self.pending_bits, self.pending_early, self.pending_late = [], 0, 0

        self._set_rate()
        free_hz = self.free_running(code, trim, bool(inject), bool(wide))
        rise = self._advance(free_hz, bool(inject), bool(wide))
        self.edges = self.edges[-12:]
        return Word(fall, rise, bits, early, late, self.div, self.sack, phase, free_hz)
