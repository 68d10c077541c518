"""PRBS7 of the link benches."""

import numpy as np

BIT_RATE = 150e6
UNIT_INTERVAL = 1 / BIT_RATE
FIRST_BIT = 1.0e-6
END = 2.5e-6
PERIOD = 127


def prbs7(count):
    """count bits of x^7 + x^6 + 1 from a register of all ones."""
    register, bits = 0x7F, []
    for _ in range(count):
        new = ((register >> 6) ^ (register >> 5)) & 1
        bits.append(new)
        register = ((register << 1) | new) & 0x7F
    return np.array(bits, dtype=int)


def bit_count():
    """The bits that start before the end of the run."""
    return int(np.ceil((END - FIRST_BIT) / UNIT_INTERVAL - 1e-9))
