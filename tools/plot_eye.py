"""Eye diagrams of link runs."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.prbs import END, PERIOD, unit_interval_beside  # noqa: E402


def folded(data_path, unit):
    """The differential output of the last PRBS period, cut into traces of two unit intervals."""
    start = END - PERIOD * unit
    table = np.loadtxt(data_path, skiprows=1)
    time, differential = table[:, 0], table[:, 1] - table[:, 2]
    keep = (time >= start) & (time <= END)
    time, differential = time[keep], differential[keep]
    if time.size < 1000:
        sys.exit(f"{data_path}: too few points in the eye window")
    phase = (time - start) % (2 * unit)
    breaks = np.flatnonzero(np.diff(phase) < 0) + 1
    return zip(np.split(phase, breaks), np.split(differential, breaks))


def main(image_path, runs, caption):
    # Plot one panel per run, on one scale
    figure, axes_list = plt.subplots(1, len(runs), figsize=(4.2 * len(runs), 3.6), dpi=100, sharey=True,
                                     squeeze=False)
    for axes, (label, data_path) in zip(axes_list[0], runs):
        print(f"plot_eye: folding {data_path}")
        unit = unit_interval_beside(data_path)
        for phase, value in folded(data_path, unit):
            axes.plot(phase / unit, value * 1e3, color="tab:blue", linewidth=0.5, alpha=0.6)
        axes.set_title(label, fontsize=10)
        axes.set_xlabel("time (UI)")
        axes.grid(True, linewidth=0.3)
    axes_list[0][0].set_ylabel("OUTP - OUTN (mV)")

    # Say where the picture comes from
    figure.text(0.5, 0.01, caption, ha="center", fontsize=7, color="0.3")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(image_path)
    print(f"wrote {image_path}")


if __name__ == "__main__":
    if len(sys.argv) < 4 or any("=" not in argument for argument in sys.argv[3:]):
        sys.exit("usage: plot_eye.py IMAGE_PNG CAPTION LABEL=LINK_DAT ...")
    main(sys.argv[1], [tuple(argument.split("=", 1)) for argument in sys.argv[3:]], sys.argv[2])
