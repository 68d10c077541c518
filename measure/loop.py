"""Loop gain and phase margin by Tian's method from two .ac runs at one break point."""

import re
from pathlib import Path

import numpy as np

from .table import MeasureError, read, report, run

# columns of each table: frequency, then real and imaginary parts of v(x), v(y) and i(vprobe)
COLUMNS = 7
NAME = re.compile(r"tian_v_(.+)\.dat$")
# Largest loop gain of a setting that counts as not engaged: 6 dB of gain margin
UNENGAGED = 0.5


def return_ratio(voltage_run, current_run):
    """Loop gain T from the two injections.

    Each run holds v(x), v(y) and i(vprobe) as complex arrays, where x is the forward side of the break,
    y the return side, vprobe the source from x to y and iprobe the current source into x. T is
    positive at low frequency for negative feedback.
    """
    forward, returned, _ = voltage_run
    _, _, probe = current_run
    if np.any(forward == 0) or np.any(probe == 1):
        raise MeasureError("a probe reading is degenerate")
    voltage_ratio = -returned / forward
    current_ratio = probe / (1 - probe)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(frequency, gain):
    """Lowest phase margin over the unity-gain crossings from above, in degrees, and its frequency in Hz."""
    magnitude = np.abs(gain)
    if magnitude[0] >= 1 and gain[0].real <= 0:
        raise MeasureError("the loop gain is not negative feedback at the lowest frequency")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.round(phase[0] / 360)
    falls = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if falls.size == 0:
        raise MeasureError(f"no unity-gain crossing from above (loop gain {magnitude.max():.3g} at most)")
    worst = None
    for index in falls:
        span = np.log(magnitude[index:index + 2])
        share = span[0] / (span[0] - span[1])
        at = np.exp(np.log(frequency[index]) + share * np.log(frequency[index + 1] / frequency[index]))
        margin = 180 + phase[index] + share * (phase[index + 1] - phase[index])
        if worst is None or margin < worst[0]:
            worst = (margin, at)
    return worst


def complex_columns(table):
    return table[0], [table[1 + 2 * k] + 1j * table[2 + 2 * k] for k in range(3)]


def setting(folder, name):
    """Loop gain of one setting from tian_v_NAME.dat and tian_i_NAME.dat."""
    frequency, voltage_run = complex_columns(read(folder / f"tian_v_{name}.dat", COLUMNS))
    other, current_run = complex_columns(read(folder / f"tian_i_{name}.dat", COLUMNS))
    if other.shape != frequency.shape or not np.allclose(other, frequency):
        raise MeasureError(f"the two runs of setting {name} are on different grids")
    return frequency, return_ratio(voltage_run, current_run)


def main(arguments):
    if len(arguments) != 3:
        raise MeasureError("usage: python3 -m measure.loop RUN_FOLDER SETTINGS LABEL")
    folder, expected, label = Path(arguments[0]), int(arguments[1]), arguments[2]
    names = sorted((NAME.match(path.name).group(1) for path in folder.glob("tian_v_*.dat")), key=float, reverse=True)
    if len(names) != expected:
        raise MeasureError(f"{len(names)} settings found in {folder}, not {expected}")
    margins, missed = [], []
    for name in names:
        frequency, gain = setting(folder, name)
        low = 20 * np.log10(abs(gain[0]))
        peak = np.abs(gain).max()

        # Skip a loop that stays below unity gain with margin, such as an AGC that has not engaged: it cannot
        # oscillate, and it has no phase margin to take.
        if peak <= UNENGAGED:
            print(f"{label} {name}: {low:.1f} dB at {frequency[0] / 1e3:.4g} kHz, below unity gain at every "
                  f"frequency (gain margin {-20 * np.log10(peak):.1f} dB), not engaged")
            continue
        try:
            margin, at = phase_margin(frequency, gain)
        except MeasureError as error:
            print(f"{label} {name}: {low:.1f} dB at {frequency[0] / 1e3:.4g} kHz, {error}")
            missed.append(name)
            continue
        print(f"{label} {name}: {low:.1f} dB at {frequency[0] / 1e3:.4g} kHz, unity gain at {at / 1e6:.4g} MHz, "
              f"phase margin {margin:.1f} deg")
        margins.append((margin, at))
    if missed:
        raise MeasureError(f"no phase margin at {label} {', '.join(missed)}")
    if not margins:
        raise MeasureError("no setting has a unity-gain crossing")
    margin, at = min(margins)
    report({"phase_margin_deg": margin, "crossover_mhz": at / 1e6})


if __name__ == "__main__":
    run(main)
