# ============================================================================
# patterns.py    PRBS7, PRBS31 and clock patterns
# ============================================================================
import numpy as np

from .sources import prbs7 as _prbs7_bits

PRBS7_PERIOD = 127


def prbs7(count, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1) as the lane bench sends it, one period tiled."""
    if count <= 0:
        raise ValueError(f"count must be positive, not {count!r}")
    period = np.array(_prbs7_bits(PRBS7_PERIOD, seed), dtype=np.int8)
    return np.resize(period, count)


def prbs31(count, seed=0x7FFFFFFF, lead=0):
    """PRBS31 (x^31 + x^28 + 1), each b[n] = b[n-28] xor b[n-31].

    seed holds the 31 bits before the first output, b[-1] in bit 0. The
    output starts lead bits early, at b[-lead], so that the seed's own bits
    and those before it can be sent.
    """
    if count <= 0:
        raise ValueError(f"count must be positive, not {count!r}")
    if not 1 <= seed < 2 ** 31:
        raise ValueError(f"seed must be a nonzero 31-bit state, not {seed!r}")
    if isinstance(lead, bool) or not isinstance(lead, (int, np.integer)) or lead < 0:
        raise ValueError(f"lead must be a whole number of zero or more, not {lead!r}")
    history = np.array([(seed >> (30 - k)) & 1 for k in range(31)], dtype=np.int8)

    # forward from the seed
    ahead = max(count - lead, 0)
    bits = np.concatenate([history, np.zeros(ahead + 28, dtype=np.int8)])
    for start in range(31, 31 + ahead, 28):
        bits[start:start + 28] = bits[start - 28:start] ^ bits[start - 31:start - 3]
    if lead <= 31:
        return bits[31 - lead:31 - lead + count]

    # backward from the seed, newest first, each b[n-31] = b[n] xor b[n-28]
    back = np.zeros(lead + 3, dtype=np.int8)
    back[:31] = history[::-1]
    for start in range(31, lead, 3):
        back[start:start + 3] = back[start - 31:start - 28] ^ back[start - 3:start]
    return np.concatenate([back[31:lead][::-1], bits[:31 + ahead]])[:count]


def longest_run(bits, value=None):
    """Length of the longest run of equal bits, or of bits equal to value only."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be a 1-D list of one or more 0s and 1s")
    if value not in (None, 0, 1):
        raise ValueError(f"value must be 0, 1 or None, not {value!r}")
    edges = np.r_[0, np.nonzero(bits[1:] != bits[:-1])[0] + 1, bits.size]
    lengths = np.diff(edges)
    if value is not None:
        lengths = lengths[bits[edges[:-1]] == value]
    return int(lengths.max()) if lengths.size else 0


def clock_pattern(count):
    """1010 pattern starting with a one."""
    return (np.arange(count) % 2 == 0).astype(np.int8)


def transition_density(bits):
    bits = np.asarray(bits)
    return float(np.mean(bits[1:] != bits[:-1]))
