"""Input sweep of the receiver model on the sign-off PRBS7 timeline."""

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from model_long import (ROOT, MeasureError, compile_model, parameter_origin, progress, read_run,  # noqa: E402
                        run_model, unit_interval)

from measure import eye  # noqa: E402
from measure.prbs import END, bit_count  # noqa: E402

INPUTS_UA = [4, 8, 20, 50, 100, 200, 300]
NOISE = [(0, 0), (1, 1)]
RATES = [0, 1]
MODES = {0: "150 Mb/s mode", 1: "250 Mb/s mode"}
ROW_PS = 50
JOBS = 3

# Eye limits of the specification, held on every row
WIDTH_UI = 0.5
HEIGHT_MV = 200
PWD_UI = 0.2


def one_run(folder, image, rate, ipp_ua, noise_on, seed):
    name = f"sweep_{ipp_ua}ua" + (f"_noise{seed}" if noise_on else "") + ("_fast" if rate else "")
    row = {"rate": rate, "ipp_ua": ipp_ua, "noise_on": noise_on, "seed": seed, "name": name}
    unit = unit_interval(rate)
    try:
        # Run one bit past the window, so that the light is defined up to its end
        table, row["seconds"] = run_model(folder, image, name,
                                          [f"+rate={rate}", "+order=7", f"+bits={bit_count(unit) + 1}",
                                           f"+ipp={ipp_ua * 1e-6:g}", f"+row_ps={ROW_PS}", f"+end_ns={END * 1e9:g}",
                                           f"+noise_on={noise_on}", f"+seed={seed}"])
        time_s, differential, *_ = read_run(table)
        row.update(eye.measure(time_s, differential, unit))
        misses = []
        if row["bit_errors"] != 0:
            misses.append(f"{row['bit_errors']} bit errors")
        if row["eye_width_ui"] < WIDTH_UI:
            misses.append(f"width under {WIDTH_UI} UI")
        if row["eye_height_mv"] < HEIGHT_MV:
            misses.append(f"height under {HEIGHT_MV} mV")
        if row["pwd_ui"] > PWD_UI:
            misses.append(f"PWD over {PWD_UI} UI")
        row["result"] = "miss: " + ", ".join(misses) if misses else "met"
        progress(f"{name}: width {row['eye_width_ui']:.3f} UI, height {row['eye_height_mv']:.0f} mV, "
                 f"PWD {row['pwd_ui']:.3f} UI, {row['bit_errors']} errors")
    except (MeasureError, OSError, ValueError) as error:
        row["result"] = f"failed: {error}"
        progress(f"{name}: {error}")
    return row


def table_lines(rows):
    lines = ["| Input (uA p-p) | Eye width (UI) | Eye height (mV) | PWD (UI) | Bit errors | Result |",
             "|---|---|---|---|---|---|"]
    for row in rows:
        if "eye_width_ui" in row:
            lines.append(f"| {row['ipp_ua']} | {row['eye_width_ui']:.3f} | {row['eye_height_mv']:.0f} "
                         f"| {row['pwd_ui']:.3f} | {row['bit_errors']} | {row['result']} |")
        else:
            lines.append(f"| {row['ipp_ua']} | - | - | - | - | {row['result']} |")
    return lines


def document(rows, path, plot_path, command, target, jobs, origin):
    seconds = [row["seconds"] for row in rows if "seconds" in row]
    seeds = sorted({row["seed"] for row in rows if row["noise_on"]})
    lines = [
        "# Input sweep",
        "",
        "The receiver model runs the sign-off timeline at each peak-to-peak input from 4 to 300 uA, in both modes: "
        "RST_N released at 0.1 us with RATE already set, calibration in the dark, then PRBS7 with 1 ns edges from "
        "1.0 us to 2.5 us, with the AGC on. The eye is measured over the last PRBS period by measure/eye.py at the "
        "mode's unit interval. These are model runs at tt with the tt parameter file (rtl/model/params_tt.txt), "
        f"which carries both feedback ranges, made by `{command}` (make {target}). The header of the parameter "
        f"file reads \"{origin}\". The runs with noise use the "
        f"model's input noise of the range in use, with seed {', '.join(map(str, seeds)) or '-'}.",
        "",
    ]
    for rate in RATES:
        for noise_on, title in ((0, "noise off"), (1, "noise on")):
            chosen = [row for row in rows if row["rate"] == rate and row["noise_on"] == noise_on]
            if chosen:
                lines += [f"## {MODES[rate]}, {title}", "", *table_lines(chosen), ""]
    lines += [
        f"A row is met when it has no bit error, an eye of at least {WIDTH_UI} UI and {HEIGHT_MV} mV and a PWD of at "
        f"most {PWD_UI} UI. The specification sets the eye limits at 20 uA and the PWD limit at 300 uA only, and "
        "they are held at every input and in both modes here.",
        "",
        f"![Eye width, eye height and PWD against input in both modes]({plot_path.name})",
        "",
    ]
    if seconds:
        lines.append(f"You can rerun the sweep with `make sweep`. Each run took {min(seconds):.0f} to "
                     f"{max(seconds):.0f} s of one core, with {jobs} runs side by side.")
        lines.append("")
    path.write_text("\n".join(lines))


def plot(rows, path):
    figure, axes_list = plt.subplots(1, 3, figsize=(9.6, 3.2), dpi=100)
    panels = [("eye_width_ui", "eye width (UI)", WIDTH_UI, 1.0), ("eye_height_mv", "eye height (mV)", HEIGHT_MV, 400),
              ("pwd_ui", "PWD (UI)", PWD_UI, 0.25)]
    colours = {0: "tab:blue", 1: "tab:orange"}
    for axes, (key, label, limit, top) in zip(axes_list, panels):
        axes.axhline(limit, color="gray", linestyle=":", linewidth=1)
        for rate in RATES:
            for noise_on, style in ((0, "o-"), (1, "s--")):
                points = [(row["ipp_ua"], row[key]) for row in rows
                          if row["rate"] == rate and row["noise_on"] == noise_on and key in row]
                if points:
                    axes.plot(*zip(*points), style, color=colours[rate], markersize=3, linewidth=1,
                              label=f"{MODES[rate].split(' mode')[0]}, noise {'on' if noise_on else 'off'}")
        axes.set_ylim(0, top)
        axes.set_xscale("log")
        axes.set_xlabel("input (uA p-p)")
        axes.set_ylabel(label)
        axes.grid(True, linewidth=0.3)
    axes_list[0].legend(fontsize=7)
    figure.suptitle("Model sweep at tt in both modes, PRBS7, generated by tools/model_sweep.py from the real-number "
                    "model", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/model_sweep", help="folder for the runs")
    parser.add_argument("--doc", default="doc/sweep.md", help="table to write")
    parser.add_argument("--plot", default="doc/sweep.png", help="plot to write")
    parser.add_argument("--jobs", type=int, default=JOBS, help="runs side by side")
    arguments = parser.parse_args()
    folder = (ROOT / arguments.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        origin = parameter_origin()
        image = compile_model(folder)
    except MeasureError as error:
        print(f"model sweep: {error}", file=sys.stderr)
        return 1

    # Run every input in both modes with noise off and on, a few side by side
    cases = [(rate, ipp_ua, noise_on, seed) for rate in RATES for noise_on, seed in NOISE for ipp_ua in INPUTS_UA]
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        rows = list(pool.map(lambda case: one_run(folder, image, *case), cases))

    plot_path = ROOT / arguments.plot
    plot(rows, plot_path)
    document(rows, ROOT / arguments.doc, plot_path, "python3 tools/model_sweep.py", "sweep", arguments.jobs, origin)
    progress(f"wrote {arguments.doc} and {arguments.plot}")
    failed = [row["name"] for row in rows if row["result"].startswith("failed")]
    if failed:
        print(f"model sweep: no figures from {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    started = time.monotonic()
    code = main()
    progress(f"finished in {time.monotonic() - started:.0f} s")
    sys.exit(code)
