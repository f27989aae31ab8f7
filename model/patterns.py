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


def prbs31(count, seed=0x7FFFFFFF):
    """PRBS31 (x^31 + x^28 + 1), each b[n] = b[n-28] xor b[n-31].

    seed holds the 31 bits before the first output, b[-1] in bit 0.
    """
    if count <= 0:
        raise ValueError(f"count must be positive, not {count!r}")
    if not 1 <= seed < 2 ** 31:
        raise ValueError(f"seed must be a nonzero 31-bit state, not {seed!r}")
    history = np.array([(seed >> (30 - k)) & 1 for k in range(31)], dtype=np.int8)
    bits = np.concatenate([history, np.zeros(count + 28, dtype=np.int8)])
    for start in range(31, 31 + count, 28):
        bits[start:start + 28] = bits[start - 28:start] ^ bits[start - 31:start - 3]
    return bits[31:31 + count]


def clock_pattern(count):
    """1010 pattern starting with a one."""
    return (np.arange(count) % 2 == 0).astype(np.int8)


def transition_density(bits):
    bits = np.asarray(bits)
    return float(np.mean(bits[1:] != bits[:-1]))
