"""Eye diagram of a link run."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

UNIT_INTERVAL = 1 / 150e6
END = 2.5e-6
START = END - 127 * UNIT_INTERVAL


def main(data_path, image_path):
    # Read the differential output over the last PRBS period
    table = np.loadtxt(data_path, skiprows=1)
    time, differential = table[:, 0], table[:, 1] - table[:, 2]
    keep = (time >= START) & (time <= END)
    time, differential = time[keep], differential[keep]
    if time.size < 1000:
        sys.exit(f"{data_path}: too few points in the eye window")

    # Fold into two unit intervals, one trace per interval
    phase = (time - START) % (2 * UNIT_INTERVAL)
    breaks = np.flatnonzero(np.diff(phase) < 0) + 1
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for piece_time, piece_value in zip(np.split(phase, breaks), np.split(differential, breaks)):
        axes.plot(piece_time / UNIT_INTERVAL, piece_value * 1e3, color="tab:blue", linewidth=0.5, alpha=0.6)
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("OUTP - OUTN (mV)")
    axes.set_title("hubward-rx eye, 20 uA peak-to-peak PRBS7, tt")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(image_path)
    print(f"wrote {image_path}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_eye.py LINK_DAT IMAGE_PNG")
    main(sys.argv[1], sys.argv[2])
