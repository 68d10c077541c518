"""Eye width and height, bit errors and pulse-width distortion of a link run."""

import numpy as np

from .prbs import END, FIRST_BIT, PERIOD, UNIT_INTERVAL, bit_count, prbs7, unit_interval_beside
from .table import MeasureError, read, report, run

LATENCY_BITS = 20
PHASES = 64


def crossings(time, signal):
    """Times of the zero crossings of signal, by linear interpolation, and +1 or -1 for rising or falling."""
    sign = signal > 0
    index = np.flatnonzero(sign[1:] != sign[:-1])
    fraction = signal[index] / (signal[index] - signal[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index]), np.where(sign[index + 1], 1, -1)


def mean_phase(times, unit_interval=UNIT_INTERVAL):
    """Circular mean of times modulo one unit interval, from the first bit."""
    angle = 2 * np.pi * ((times - FIRST_BIT) / unit_interval)
    return (np.angle(np.mean(np.exp(1j * angle))) / (2 * np.pi)) % 1 * unit_interval


def window_start(unit_interval=UNIT_INTERVAL):
    """Start of the last PRBS period of the run."""
    return END - PERIOD * unit_interval


def window(time, differential, unit_interval=UNIT_INTERVAL):
    start = window_start(unit_interval)
    if time[0] > start or time[-1] < END * (1 - 1e-6):
        raise MeasureError(f"the data run from {time[0]:.4g} s to {time[-1]:.4g} s and miss the eye window")
    keep = (time >= start) & (time <= END)
    return time[keep], differential[keep]


def measure(time, differential, unit=UNIT_INTERVAL):
    """The figures of the last PRBS period of one run."""
    start = window_start(unit)
    time, differential = window(time, differential, unit)
    edges, senses = crossings(time, differential)
    if edges.size < 8:
        raise MeasureError(f"only {edges.size} crossings in the eye window")

    # Crossing spread around its mean phase gives the width
    phase = mean_phase(edges, unit)
    offset = ((edges - FIRST_BIT - phase) / unit + 0.5) % 1 - 0.5
    eye_width = 1 - (offset.max() - offset.min())

    # Sample half a unit interval after the mean crossing, and align by the latency with fewest errors
    centre = phase + unit / 2
    first = int(np.ceil((start - FIRST_BIT - centre) / unit))
    last = int(np.floor((END - FIRST_BIT - centre) / unit))
    count = np.arange(first, last + 1)
    samples = FIRST_BIT + centre + count * unit
    decided = np.interp(samples, time, differential) > 0
    sent_all = prbs7(bit_count(unit) + 1)
    errors = []
    for latency in range(LATENCY_BITS):
        index = count - latency
        if index.min() < 0:
            break
        errors.append(int(np.sum(decided != sent_all[index].astype(bool))))
    latency = int(np.argmin(errors))
    sent = sent_all[count - latency].astype(bool)
    if sent.all() or not sent.any():
        raise MeasureError("the window holds one level only")

    # Height at the best phase across the unit interval
    heights = []
    for shift in (np.arange(PHASES) / PHASES - 0.5) * unit:
        level = np.interp(samples + shift, time, differential)
        heights.append(level[sent].min() - level[~sent].max())

    # Mean width error of high and of low pulses, between whole crossings
    widths = np.diff(edges)
    high = widths[senses[:-1] > 0]
    low = widths[senses[:-1] < 0]
    if high.size == 0 or low.size == 0:
        raise MeasureError("no whole high or low pulse in the eye window")
    high_error = np.mean(high - np.maximum(np.round(high / unit), 1) * unit) / unit
    low_error = np.mean(low - np.maximum(np.round(low / unit), 1) * unit) / unit

    return {"bit_errors": errors[latency], "eye_width_ui": eye_width, "eye_height_mv": max(heights) * 1e3,
            "pwd_ui": max(abs(high_error), abs(low_error)), "latency_ns": (centre - unit / 2 + latency * unit) * 1e9}


def main(arguments):
    if len(arguments) != 1:
        raise MeasureError("usage: python3 -m measure.eye LINK_DAT")
    unit_interval = unit_interval_beside(arguments[0])
    time, positive, negative = read(arguments[0], 3, least_rows=1000)
    report(measure(time, positive - negative, unit_interval))


if __name__ == "__main__":
    run(main)
