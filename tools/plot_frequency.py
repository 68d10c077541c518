"""Transimpedance and input noise density of noise runs."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def table(path):
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != 2 or data.shape[0] < 10:
        sys.exit(f"{path}: not a two-column table")
    return data[:, 0], data[:, 1]


def bandwidth(frequency, magnitude):
    """The -3 dB frequency against the value at 10 MHz, on the last fall."""
    level_db = 20 * np.log10(magnitude)
    edge = np.interp(np.log(10e6), np.log(frequency), level_db) - 3
    above = np.flatnonzero(level_db >= edge)
    last = above[-1]
    if last + 1 >= frequency.size:
        sys.exit("the transimpedance does not fall 3 dB inside the grid")
    fraction = (level_db[last] - edge) / (level_db[last] - level_db[last + 1])
    return np.exp(np.log(frequency[last]) + fraction * np.log(frequency[last + 1] / frequency[last]))


def main(kind, image_path, caption, runs):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for label, folder in runs:
        print(f"plot_frequency: reading {folder}")
        if kind == "zt":
            frequency, magnitude = table(f"{folder}/zt.dat")
            edge = bandwidth(frequency, magnitude)
            axes.semilogx(frequency, 20 * np.log10(magnitude), label=f"{label}, -3 dB at {edge / 1e6:.0f} MHz")
            axes.set_ylabel("OUTP - OUTN over photocurrent (dB ohm)")
        else:
            frequency, density = table(f"{folder}/noise_in.dat")
            keep = frequency <= 150e6
            axes.loglog(frequency[keep], density[keep] * 1e12, label=label)
            axes.set_ylabel("input noise density (pA/rtHz)")
    axes.set_xlabel("frequency (Hz)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.text(0.5, 0.01, caption, ha="center", fontsize=7, color="0.3")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(image_path)
    print(f"wrote {image_path}")


if __name__ == "__main__":
    if len(sys.argv) < 5 or sys.argv[1] not in ("zt", "noise") or any("=" not in item for item in sys.argv[4:]):
        sys.exit("usage: plot_frequency.py zt|noise IMAGE_PNG CAPTION LABEL=RUN_FOLDER ...")
    main(sys.argv[1], sys.argv[2], sys.argv[3], [tuple(item.split("=", 1)) for item in sys.argv[4:]])
