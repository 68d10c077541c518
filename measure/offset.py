"""Input-referred offset from the triangle runs of the offset bench."""

from pathlib import Path

import numpy as np

from .eye import crossings
from .table import MeasureError, read, report, run

UNTRIMMED = (100e-9, 300e-9)
TRIMMED = (1150e-9, 1350e-9)

# DAC step referred to the input, and the sign that a code above mid-code corrects
STEP = 0.25e-6
MID_CODE = 32
CORRECTS = -1

# columns of offset.dat: time, outp, outn, vtia, vref, test current, vdd, trim5 down to trim0
COLUMNS = 13


def offset(time, positive, negative, vtia, vref, current):
    """Mean of the rising and the falling readings of (vtia - vref) / Zt at the output crossings, in A."""
    if np.ptp(current) <= 0:
        raise MeasureError("the test current does not move")
    transimpedance = -np.polyfit(current, vtia, 1)[0]
    if transimpedance <= 0:
        raise MeasureError("vtia does not fall as the test current rises")
    edges, senses = crossings(time, positive - negative)
    readings = (np.interp(edges, time, vtia) - np.interp(edges, time, vref)) / transimpedance
    if not np.any(senses > 0) or not np.any(senses < 0):
        raise MeasureError("the output does not cross both ways")
    return (readings[senses > 0].mean() + readings[senses < 0].mean()) / 2


def part(table, span):
    keep = (table[0] >= span[0]) & (table[0] <= span[1])
    if table[0][0] > span[0] or table[0][-1] < span[1] * (1 - 1e-6):
        raise MeasureError(f"the data do not cover {span[0]:.3g} to {span[1]:.3g} s")
    return [column[keep] for column in table]


def final_code(table, at):
    """The trim code held at time at, from the supply and the six trim levels (MSB first)."""
    index = np.searchsorted(table[0], at)
    if index >= table[0].size:
        raise MeasureError(f"the data end before {at:.3g} s")
    supply = table[6][index]
    levels = np.array([column[index] for column in table[7:13]]) / supply
    if np.any((levels > 0.2) & (levels < 0.8)):
        raise MeasureError(f"a trim bit sits between the logic levels at {at:.3g} s")
    return int(sum(1 << (5 - bit) for bit, level in enumerate(levels) if level > 0.5))


def code_error(untrimmed, code):
    """Distance in steps between the untrimmed offset and the correction that the code applies."""
    return abs(untrimmed - CORRECTS * (code - MID_CODE) * STEP) / STEP


def main(arguments):
    """Offsets of the offset bench, or with a trimmed window of TRIMMED_FROM TRIMMED_TO only."""
    if len(arguments) not in (1, 3):
        raise MeasureError("usage: python3 -m measure.offset RUN_FOLDER [TRIMMED_FROM TRIMMED_TO]")
    window = None
    if len(arguments) == 3:
        try:
            window = (float(arguments[1]), float(arguments[2]))
        except ValueError:
            raise MeasureError(f"not a time window: {arguments[1]} {arguments[2]}") from None
    table = read(Path(arguments[0]) / "offset.dat", COLUMNS, least_rows=100)
    if window:
        residual = offset(*part(table, window)[:6])
        report({"residual_ua": abs(residual) * 1e6, "final_code": final_code(table, window[0])})
        return
    untrimmed = offset(*part(table, UNTRIMMED)[:6])
    residual = offset(*part(table, TRIMMED)[:6])
    code = final_code(table, TRIMMED[0])
    report({"untrimmed_ua": abs(untrimmed) * 1e6,
            "residual_ua": abs(residual) * 1e6,
            "final_code": code,
            "code_error_steps": code_error(untrimmed, code)})


if __name__ == "__main__":
    run(main)
