"""PRBS7 of the link benches."""

from pathlib import Path

import numpy as np

BIT_RATE = 150e6
FAST_BIT_RATE = 250e6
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


def bit_count(unit_interval=UNIT_INTERVAL):
    """The bits that start before the end of the run."""
    return int(np.ceil((END - FIRST_BIT) / unit_interval - 1e-9))


def unit_interval_beside(path):
    """The unit interval of the run whose table is path, from the bitrate.txt that its deck writes beside it."""
    from .table import MeasureError

    rate_file = Path(path).parent / "bitrate.txt"
    if not rate_file.is_file():
        raise MeasureError(f"{rate_file}: no such file; the deck writes its bit rate there")
    text = rate_file.read_text().strip()
    try:
        rate = float(text)
    except ValueError:
        raise MeasureError(f"{rate_file}: not a bit rate: {text!r}") from None
    for known in (BIT_RATE, FAST_BIT_RATE):
        if abs(rate - known) <= 1e-6 * known:
            return 1 / known
    raise MeasureError(f"{rate_file}: {rate:.6g} b/s is neither mode's rate")


def fast_mode(text):
    """Whether a rate setting (SIGNOFF_RATE, or a +rate argument) selects the 250 Mb/s mode; None means 0."""
    from .table import MeasureError

    if text is None:
        return False
    try:
        rate = float(text)
    except ValueError:
        raise MeasureError(f"rate {text!r} is not a number") from None
    if rate not in (0.0, 1.0):
        raise MeasureError(f"rate {text!r} is neither 0 nor 1")
    return rate == 1.0
