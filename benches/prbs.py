# PRBS patterns
import numpy as np


def prbs(order, count, seed=0x7F):
    """Bits of PRBS7 (x^7 + x^6 + 1) or PRBS31 (x^31 + x^28 + 1), oldest first."""
    taps = {7: (7, 6), 31: (31, 28)}
    if order not in taps:
        raise ValueError(f"no PRBS of order {order}")
    first, second = taps[order]
    mask = (1 << order) - 1
    state = seed & mask
    if state == 0:
        raise ValueError("a PRBS register seeded with zero stays at zero")
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        bit = ((state >> (first - 1)) ^ (state >> (second - 1))) & 1
        state = ((state << 1) | bit) & mask
        bits[index] = bit
    return bits
