"""Reading of the tables that ngspice's wrdata writes."""

import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A table or a signal that a figure cannot be taken from."""


def read(path, columns, least_rows=10):
    """The numeric table of a wrdata file with one header line of vector names, as columns of floats."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < least_rows + 1:
        raise MeasureError(f"{path}: {max(len(lines) - 1, 0)} rows, fewer than {least_rows}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != columns:
            raise MeasureError(f"{path}:{number}: {len(words)} columns, not {columns}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: NaN or infinite value")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: the first column does not rise")
    return table.T


def report(figures):
    """Print each figure as the sign-off reads it."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run(main):
    """Call main, turning a MeasureError into a message and exit code 1."""
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        sys.exit(1)
