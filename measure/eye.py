"""Eye width and height, bit errors and pulse-width distortion of a link run."""

import numpy as np

from .prbs import END, FIRST_BIT, PERIOD, UNIT_INTERVAL, bit_count, prbs7
from .table import MeasureError, read, report, run

START = END - PERIOD * UNIT_INTERVAL
LATENCY_BITS = 20
PHASES = 64


def crossings(time, signal):
    """Times of the zero crossings of signal, by linear interpolation, and +1 or -1 for rising or falling."""
    sign = signal > 0
    index = np.flatnonzero(sign[1:] != sign[:-1])
    fraction = signal[index] / (signal[index] - signal[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index]), np.where(sign[index + 1], 1, -1)


def mean_phase(times):
    """Circular mean of times modulo one unit interval, from the first bit."""
    angle = 2 * np.pi * ((times - FIRST_BIT) / UNIT_INTERVAL)
    return (np.angle(np.mean(np.exp(1j * angle))) / (2 * np.pi)) % 1 * UNIT_INTERVAL


def window(time, differential):
    if time[0] > START or time[-1] < END * (1 - 1e-6):
        raise MeasureError(f"the data run from {time[0]:.4g} s to {time[-1]:.4g} s and miss the eye window")
    keep = (time >= START) & (time <= END)
    return time[keep], differential[keep]


def measure(time, differential):
    """The figures of the last PRBS period of one run."""
    time, differential = window(time, differential)
    edges, senses = crossings(time, differential)
    if edges.size < 8:
        raise MeasureError(f"only {edges.size} crossings in the eye window")

    # Crossing spread around its mean phase gives the width
    phase = mean_phase(edges)
    offset = ((edges - FIRST_BIT - phase) / UNIT_INTERVAL + 0.5) % 1 - 0.5
    eye_width = 1 - (offset.max() - offset.min())

    # Sample half a unit interval after the mean crossing, and align by the latency with fewest errors
    centre = phase + UNIT_INTERVAL / 2
    first = int(np.ceil((START - FIRST_BIT - centre) / UNIT_INTERVAL))
    last = int(np.floor((END - FIRST_BIT - centre) / UNIT_INTERVAL))
    count = np.arange(first, last + 1)
    samples = FIRST_BIT + centre + count * UNIT_INTERVAL
    decided = np.interp(samples, time, differential) > 0
    sent_all = prbs7(bit_count() + 1)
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
    for shift in (np.arange(PHASES) / PHASES - 0.5) * UNIT_INTERVAL:
        level = np.interp(samples + shift, time, differential)
        heights.append(level[sent].min() - level[~sent].max())

    # Mean width error of high and of low pulses, between whole crossings
    widths = np.diff(edges)
    high = widths[senses[:-1] > 0]
    low = widths[senses[:-1] < 0]
    if high.size == 0 or low.size == 0:
        raise MeasureError("no whole high or low pulse in the eye window")
    high_error = np.mean(high - np.maximum(np.round(high / UNIT_INTERVAL), 1) * UNIT_INTERVAL) / UNIT_INTERVAL
    low_error = np.mean(low - np.maximum(np.round(low / UNIT_INTERVAL), 1) * UNIT_INTERVAL) / UNIT_INTERVAL

    return {"bit_errors": errors[latency], "eye_width_ui": eye_width, "eye_height_mv": max(heights) * 1e3,
            "pwd_ui": max(abs(high_error), abs(low_error)), "latency_ns": (centre - UNIT_INTERVAL / 2 + latency * UNIT_INTERVAL) * 1e9}


def main(arguments):
    if len(arguments) != 1:
        raise MeasureError("usage: python3 -m measure.eye LINK_DAT")
    time, positive, negative = read(arguments[0], 3, least_rows=1000)
    report(measure(time, positive - negative))


if __name__ == "__main__":
    run(main)
