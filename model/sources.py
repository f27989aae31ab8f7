# ============================================================================
# sources.py    PRBS7 and neighbouring-lane currents
# ============================================================================
import numbers
import random

PACKAGE_R = 0.5          # ohm, shared rail to the ideal supply
PACKAGE_L = 1e-9         # H
NEIGHBOUR_LOW = 3e-3     # A, each neighbour between bursts
NEIGHBOUR_HIGH = 7e-3    # A, each neighbour in a burst
NEIGHBOUR_RATE = 125e6   # Hz, slots in which a neighbour may change state
NEIGHBOUR_EDGES = (100e-12, 200e-12)


def _integer(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise TypeError(f"{name} must be an integer, not {value!r}")
    return int(value)


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise TypeError(f"{name} must be a number, not {value!r}")
    if not value > 0:
        raise ValueError(f"{name} must be positive, not {value!r}")
    return float(value)


# ----------------------------------------------------------------------------
# PRBS7
# ----------------------------------------------------------------------------
def prbs7(n_bits, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1) bits, each b[n] = b[n-6] xor b[n-7].

    seed holds the seven bits before the first output, b[-1] in bit 0 and
    b[-7] in bit 6, and must be 1 to 127. Seed 0x7F starts 0000001 0000011.
    """
    n_bits = _integer("n_bits", n_bits)
    seed = _integer("seed", seed)
    if n_bits <= 0:
        raise ValueError(f"n_bits must be positive, not {n_bits}")
    if not 1 <= seed <= 0x7F:
        raise ValueError(f"seed must be a nonzero 7-bit state (1..127), not {seed}")

    state = seed
    bits = []
    for _ in range(n_bits):
        bit = ((state >> 5) ^ (state >> 6)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


# ----------------------------------------------------------------------------
# Neighbouring lanes on the shared rail
# ----------------------------------------------------------------------------
def neighbour_currents(duration, seed, n_sources=3, low=NEIGHBOUR_LOW, high=NEIGHBOUR_HIGH,
                       rate=NEIGHBOUR_RATE, edges=NEIGHBOUR_EDGES):
    """Seeded PWL currents (A) of neighbouring lanes, one point list each.

    Each neighbour draws low or high in slots of 1/rate, starting at a random
    phase, and redraws its state with even odds at every slot boundary. Every
    change is a ramp whose 0-100 % time is drawn from edges.
    """
    duration = _positive("duration", duration)
    seed = _integer("seed", seed)
    n_sources = _integer("n_sources", n_sources)
    if n_sources <= 0:
        raise ValueError(f"n_sources must be positive, not {n_sources}")
    rate = _positive("rate", rate)
    if not 0 <= low < high:
        raise ValueError(f"need 0 <= low < high, not low={low!r} high={high!r}")
    fastest, slowest = edges
    slot = 1 / rate
    if not 0 < fastest <= slowest < slot / 2:
        raise ValueError(f"edges {edges!r} must satisfy 0 < min <= max < half a slot")

    generator = random.Random(seed)
    waveforms = []
    for _ in range(n_sources):
        state = generator.random() < 0.5
        points = [(0.0, high if state else low)]
        boundary = generator.uniform(0, slot)
        while boundary < duration:
            new_state = generator.random() < 0.5
            ramp = generator.uniform(fastest, slowest)
            if new_state != state and boundary + ramp < duration:
                points.append((boundary, high if state else low))
                points.append((boundary + ramp, high if new_state else low))
                state = new_state
            boundary += slot
        points.append((duration, high if state else low))
        if points[0][0] == points[1][0]:
            points.pop(0)
        waveforms.append(points)
    return waveforms
