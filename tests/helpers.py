"""Synthetic waveforms with known answers."""

from pathlib import Path

import numpy as np

from measure.prbs import END, FIRST_BIT, UNIT_INTERVAL, bit_count, prbs7


def link_table(path, latency=3.3e-9, amplitude=0.15, high_stretch=0.0, jitter=0.0, flip=None, edge=0.3e-9,
               unit=UNIT_INTERVAL):
    """Write a link.dat of PRBS7 through a delay, with straight edges.

    high_stretch (UI) moves every falling edge later; jitter (UI) moves every third edge, alternately early and late.
    flip is a bit index whose level is inverted in the output.
    """
    bits = prbs7(bit_count(unit)).copy()
    if flip is not None:
        bits[flip] ^= 1
    time = np.arange(0, END + 1e-12, 20e-12)
    level = np.full(time.shape, -amplitude)
    previous = 0
    count = 0
    for index, bit in enumerate(bits):
        if bit == previous:
            continue
        at = FIRST_BIT + index * unit + latency
        if bit == 0:
            at += high_stretch * unit
        count += 1
        if jitter and count % 3 == 0:
            at += jitter * unit * (1 if count % 2 else -1)
        ramp = np.clip((time - at) / edge + 0.5, 0, 1)
        level += (2 * bit - 1) * 2 * amplitude * ramp
        previous = bit
    with open(path, "w") as stream:
        stream.write("time v(outp) v(outn)\n")
        for moment, value in zip(time, level):
            stream.write(f"{moment:.6e} {0.9 + value / 2:.6e} {0.9 - value / 2:.6e}\n")
    (Path(path).parent / "bitrate.txt").write_text(f"{1 / unit:.6g}\n")
    return path
