"""Integrated input noise and optical sensitivity from .noise and .ac tables."""

from pathlib import Path

import numpy as np

from .table import MeasureError, read, report, run

BAND = (1e3, 150e6)
FAST_BAND = (1e3, 250e6)
MID_FREQUENCY = 10e6
Q = 6
RESPONSIVITY = 0.25


def integrate(frequency, density, low=None, high=None):
    """rms of a noise density over [low, high], trapezoid on the given grid."""
    low = frequency[0] if low is None else low
    high = frequency[-1] if high is None else high
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise MeasureError(f"the grid {frequency[0]:.4g} to {frequency[-1]:.4g} Hz does not cover {low:.4g} to {high:.4g} Hz")
    keep = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    return float(np.sqrt(np.trapezoid(density[keep] ** 2, frequency[keep])))


def sensitivity_dbm(output_rms, mid_transimpedance):
    """Average optical power at Q = 6 with infinite extinction, in dBm."""
    if mid_transimpedance <= 0 or output_rms <= 0:
        raise MeasureError("transimpedance and output noise must be positive")
    return 10 * np.log10(Q * output_rms / (mid_transimpedance * RESPONSIVITY) / 1e-3)


def band(folder):
    """The band that the deck names in band.txt: 150 MHz, or 250 MHz in the fast range."""
    path = folder / "band.txt"
    if not path.is_file():
        raise MeasureError(f"{path}: no such file; the noise deck writes the top of its band there")
    text = path.read_text().strip()
    try:
        high = float(text)
    except ValueError:
        raise MeasureError(f"{path}: not a frequency: {text!r}") from None
    for known in (BAND, FAST_BAND):
        if abs(high - known[1]) <= 1e-6 * known[1]:
            return known
    raise MeasureError(f"{path}: {high:.6g} Hz is neither band's top")


def main(arguments):
    if len(arguments) != 1:
        raise MeasureError("usage: python3 -m measure.noise RUN_FOLDER")
    folder = Path(arguments[0])
    frequency, input_density = read(folder / "noise_in.dat", 2)
    input_rms = integrate(frequency, input_density, *band(folder))
    frequency, output_density = read(folder / "noise_out.dat", 2)
    output_rms = integrate(frequency, output_density)
    frequency, transimpedance = read(folder / "zt.dat", 2)
    if not frequency[0] <= MID_FREQUENCY <= frequency[-1]:
        raise MeasureError("zt.dat does not reach 10 MHz")
    mid = float(np.exp(np.interp(np.log(MID_FREQUENCY), np.log(frequency), np.log(transimpedance))))
    report({"input_noise_na": input_rms * 1e9, "output_noise_mv": output_rms * 1e3, "zt_mid_kohm": mid / 1e3,
            "sensitivity_dbm": sensitivity_dbm(output_rms, mid)})


if __name__ == "__main__":
    run(main)
