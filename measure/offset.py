"""Input-referred offset from the triangle runs of the offset bench."""

from pathlib import Path

import numpy as np

from .eye import crossings
from .table import MeasureError, read, report, run

UNTRIMMED = (100e-9, 400e-9)
TRIMMED = (1200e-9, 1500e-9)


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


def main(arguments):
    if len(arguments) != 1:
        raise MeasureError("usage: python3 -m measure.offset RUN_FOLDER")
    table = read(Path(arguments[0]) / "offset.dat", 6, least_rows=100)
    report({"untrimmed_ua": abs(offset(*part(table, UNTRIMMED))) * 1e6,
            "residual_ua": abs(offset(*part(table, TRIMMED))) * 1e6})


if __name__ == "__main__":
    run(main)
