# ============================================================================
# phase.py    ring phase response per injection pulse
# ============================================================================
import math

import numpy as np

RUNS      = (1, 2, 4, 7)       # bits before the edge; the last stands for that many or more
PERIOD_UI = 2.0                # one ring period, over which the table runs
FINE      = 512                # lookup points over the period


class PhaseError(ValueError):
    pass


def trig_interpolate(table, points=FINE):
    """Values of the trigonometric interpolant of an even-length periodic table."""
    table = np.asarray(table, dtype=float)
    count = table.size
    if table.ndim != 1 or count < 4 or count % 2:
        raise PhaseError(f"a phase table needs an even number of points, four or more, not {count}")
    if not np.all(np.isfinite(table)):
        raise PhaseError("a phase table holds a value that is not finite")
    spectrum = np.fft.rfft(table)
    # on a finer grid the Nyquist term is split evenly between its two halves
    if points > count:
        spectrum[-1] *= 0.5
    padded = np.zeros(points // 2 + 1, dtype=complex)
    padded[:spectrum.size] = spectrum
    return np.fft.irfft(padded, n=points) * points / count


class Response:
    """P(phase, r) of one injection mode for rising and falling data edges, and tau(r).

    phase is where the ring's rising edge lies after the pulse arrives, in
    UI modulo two; P is how much later the ring's edges fall after the
    pulse, in UI. Run lengths between the tabulated ones are interpolated.
    """

    def __init__(self, runs, rising, falling, delays):
        runs = tuple(int(run) for run in runs)
        if runs != RUNS:
            raise PhaseError(f"run lengths must be {RUNS}, not {runs}")
        delays = np.asarray(delays, dtype=float)
        if delays.shape != (len(RUNS),) or not np.all(np.isfinite(delays)):
            raise PhaseError(f"the delays need one finite value for each of the runs {RUNS}")
        self.delays = delays
        self.tau = np.empty(RUNS[-1] + 1)
        for run in range(1, RUNS[-1] + 1):
            self.tau[run] = float(self._weights(run) @ delays)
        self.tau[0] = self.tau[1]
        # rows 0 to RUNS[-1] falling, then the same rising
        self.fine = np.empty((2, RUNS[-1] + 1, FINE + 1))
        for side, table in enumerate((falling, rising)):
            table = np.asarray(table, dtype=float)
            if table.ndim != 2 or table.shape[0] != len(RUNS):
                raise PhaseError(f"a table needs one row for each of the runs {RUNS}")
            fine = np.array([trig_interpolate(row) for row in table])
            for run in range(1, RUNS[-1] + 1):
                self.fine[side, run, :FINE] = self._weights(run) @ fine
            self.fine[side, 0] = self.fine[side, 1]
            self.fine[side, :, FINE] = self.fine[side, :, 0]

    @staticmethod
    def _weights(run):
        weights = np.zeros(len(RUNS))
        run = min(run, RUNS[-1])
        upper = int(np.searchsorted(RUNS, run))
        if RUNS[upper] == run:
            weights[upper] = 1.0
            return weights
        lower = upper - 1
        share = (run - RUNS[lower]) / (RUNS[upper] - RUNS[lower])
        weights[lower], weights[upper] = 1 - share, share
        return weights

    def pull(self, phase, run, rising):
        """P in UI for a pulse meeting the ring at phase (UI) after a run of run bits."""
        row = self.fine[1 if rising else 0, min(int(run), RUNS[-1])]
        where = (phase % PERIOD_UI) * (FINE / PERIOD_UI)
        cell = int(where)
        if cell >= FINE:
            cell = FINE - 1
        fraction = where - cell
        return row[cell] + fraction * (row[cell + 1] - row[cell])

    def delay(self, run):
        return float(self.tau[min(int(run), RUNS[-1])])

    def mean_pull(self, run=RUNS[-1]):
        """Mean P over the ring's phase and both polarities: pulses that meet the ring anywhere."""
        return float(np.mean(self.fine[:, min(int(run), RUNS[-1]), :FINE]))


def run_lengths(bits):
    """Bits since the previous transition for each bit that starts one, else 0.

    The first transition counts as a run of RUNS[-1] or more. A rising
    transition is the one whose bit is 1.
    """
    bits = np.asarray(bits)
    runs = np.zeros(len(bits), dtype=int)
    last = None
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            runs[index] = RUNS[-1] if last is None else index - last
            last = index
    return runs


def advance(phase, detuning, runs, crossing, bits, response, anchor, first=0, hysteresis=0.75):
    """Ring phase over the UIs given, from UI number first; returns phases, phase, anchor, slips.

    Each UI adds its detuning, and a UI that starts with a transition (runs
    above zero) adds the ring's response to that pulse. The pulse reaches
    the ring at the crossing plus the edge detector's delay for its run;
    the ring's rising edges lie at even UIs plus the phase.
    """
    phases = np.empty(len(detuning))
    slips = 0
    pull = response.pull
    tau = response.tau
    top = RUNS[-1]
    for n, (step, run, position, bit) in enumerate(zip(detuning.tolist(), runs.tolist(),
                                                       crossing.tolist(), bits.tolist())):
        if run:
            run = run if run < top else top
            step += pull(phase - (first + n) - position - tau[run], run, bit)
        phase += step
        if abs(phase - anchor) > hysteresis:
            shift = math.floor(phase - anchor + 0.5)
            anchor += shift
            slips += abs(shift)
        phases[n] = phase
    return phases, phase, anchor, slips


def ring_edges(phases, first=0):
    """Rising-edge times (UI) of the ring: even UIs plus the phase there."""
    phases = np.asarray(phases, dtype=float)
    index = np.arange(first, first + phases.size)
    even = index % 2 == 0
    return index[even] + phases[even]
