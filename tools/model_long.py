"""Long PRBS runs of the receiver model."""

import argparse
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.eye import LATENCY_BITS, PHASES, crossings, mean_phase, window_start  # noqa: E402
from measure.prbs import BIT_RATE, FAST_BIT_RATE, FIRST_BIT  # noqa: E402
from measure.table import MeasureError  # noqa: E402

MODEL = ROOT / "rtl" / "model"
PARAMETERS = MODEL / "params_tt.txt"
BENCH = MODEL / "prbs_run_tb.sv"
LOGIC = ROOT / "rtl" / "cal_sar.sv"

BITS = 10100
ROW_PS = 100
RATES = [0, 1]
RUNS = [(7, 20e-6), (7, 300e-6), (15, 20e-6), (15, 300e-6)]
JOBS = 3

# Eye limits of the specification, held on every row
WIDTH_UI = 0.5
HEIGHT_MV = 200
STARTED = time.monotonic()
PRINTING = threading.Lock()


def unit_interval(rate):
    return 1 / (FAST_BIT_RATE if rate else BIT_RATE)


def settle(rate):
    """Light before the sign-off eye window of the mode, which the long runs allow as well."""
    return window_start(unit_interval(rate)) - FIRST_BIT


def progress(text):
    with PRINTING:
        print(f"model runs [{time.monotonic() - STARTED:6.1f} s]: {text}", flush=True)


def prbs(order, count):
    """count bits of x^7 + x^6 + 1 or x^15 + x^14 + 1 from a register of all ones, as measure/prbs.py shifts."""
    taps = {7: (6, 5), 15: (14, 13)}[order]
    mask = (1 << order) - 1
    register, bits = mask, np.zeros(count, dtype=int)
    for index in range(count):
        new = ((register >> taps[0]) ^ (register >> taps[1])) & 1
        bits[index] = new
        register = ((register << 1) | new) & mask
    return bits


def parameter_origin():
    """The header line of the parameter file, which names the run that made it."""
    first = PARAMETERS.read_text().splitlines()[0] if PARAMETERS.is_file() else ""
    if not first.startswith("#"):
        raise MeasureError(f"{PARAMETERS}: no header line naming its run")
    return first.lstrip("#").strip()


def model_sources():
    sources = sorted(path for path in MODEL.glob("*.sv") if not path.name.endswith("_tb.sv"))
    if not any(path.name == "hubward_rx_model.sv" for path in sources):
        raise MeasureError(f"{MODEL / 'hubward_rx_model.sv'}: no such file")
    return sources


def compile_model(folder):
    """Build the PRBS testbench with the model once, and return its image."""
    if not PARAMETERS.is_file():
        raise MeasureError(f"{PARAMETERS}: no such file")
    image = folder / "prbs_run_tb.vvp"
    image.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-Wall", "-s", "prbs_run_tb", "-o", str(image),
               str(BENCH), *map(str, model_sources()), str(LOGIC)]
    progress("compiling the model with prbs_run_tb")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / "prbs_run_tb.compile.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        sys.stderr.write(result.stdout + result.stderr)
        raise MeasureError("iverilog failed on prbs_run_tb")
    return image


def run_model(folder, image, name, arguments):
    """Run one case, and return its table and its run time in seconds."""
    table = folder / f"{name}.dat"
    table.unlink(missing_ok=True)
    command = ["vvp", "-n", str(image), f"+model_params={PARAMETERS}", f"+out={table}", *arguments]
    progress(f"{name}: started")
    began = time.monotonic()
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    seconds = time.monotonic() - began
    (folder / f"{name}.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0 or "$finish called" not in result.stdout + result.stderr:
        raise MeasureError(f"vvp failed on {name}; see {folder / (name + '.log')}")
    progress(f"{name}: simulated in {seconds:.0f} s")
    return table, seconds


def read_run(table):
    """Columns time, v_out, v_ref, agc_gain, and the transimpedance from the header."""
    with open(table) as lines:
        header = lines.readline().split()
    if header[:2] != ["#", "tia_zt_ohm"]:
        raise MeasureError(f"{table}: no transimpedance line")
    data = np.loadtxt(table, skiprows=2, ndmin=2)
    if data.shape[1] != 4 or data.shape[0] < 1000:
        raise MeasureError(f"{table}: {data.shape[0]} rows of {data.shape[1]} columns")
    return *data.T, float(header[2])


def measure_long(time_s, differential, reference, gain, transimpedance, order, bits, rate=0):
    """Eye, errors and reference wander over the whole run after the settling time."""
    unit = unit_interval(rate)
    start, end = FIRST_BIT + settle(rate), FIRST_BIT + bits * unit
    if time_s[0] > start or time_s[-1] < end * (1 - 1e-9):
        raise MeasureError(f"the data run from {time_s[0]:.4g} s to {time_s[-1]:.4g} s")
    keep = (time_s >= start) & (time_s <= end)
    time_s, differential, reference, gain = time_s[keep], differential[keep], reference[keep], gain[keep]

    # Crossing spread around its mean phase gives the width
    edges, _ = crossings(time_s, differential)
    if edges.size < 8:
        raise MeasureError(f"only {edges.size} crossings")
    phase = mean_phase(edges, unit)
    offset = ((edges - FIRST_BIT - phase) / unit + 0.5) % 1 - 0.5
    width = 1 - np.ptp(offset)

    # Decide at the eye centre and align by the latency with fewest errors
    centre = phase + unit / 2
    count = np.arange(int(np.ceil((start - FIRST_BIT - centre) / unit)),
                      int(np.floor((end - FIRST_BIT - centre) / unit)) + 1)
    samples = FIRST_BIT + centre + count * unit
    decided = np.interp(samples, time_s, differential) > 0
    sent_all = prbs(order, bits).astype(bool)
    errors = [int(np.sum(decided != sent_all[count - latency])) for latency in range(LATENCY_BITS)
              if (count - latency).min() >= 0]
    latency = int(np.argmin(errors))
    sent = sent_all[count - latency]

    # Height at the best phase across the unit interval
    heights = []
    for shift in (np.arange(PHASES) / PHASES - 0.5) * unit:
        level = np.interp(samples + shift, time_s, differential)
        heights.append(level[sent].min() - level[~sent].max())

    # Reference wander about its mean, and referred to the input through the AGC-scaled transimpedance
    wander = np.ptp(reference - reference.mean())
    scaled = transimpedance * gain.mean()
    return {"bit_errors": errors[latency], "decisions": int(count.size), "eye_width_ui": width,
            "eye_height_mv": max(heights) * 1e3, "wander_mv": wander * 1e3, "wander_ua": wander / scaled * 1e6,
            "transimpedance_ohm": scaled}


def one_run(folder, image, rate, order, ipp):
    name = f"prbs{order}_{ipp * 1e6:.0f}ua" + ("_fast" if rate else "")
    row = {"rate": rate, "order": order, "ipp": ipp, "name": name}
    try:
        table, row["seconds"] = run_model(folder, image, name,
                                          [f"+rate={rate}", f"+order={order}", f"+bits={BITS}", f"+ipp={ipp:g}",
                                           f"+row_ps={ROW_PS}"])
        time_s, differential, reference, gain, transimpedance = read_run(table)
        row.update(measure_long(time_s, differential, reference, gain, transimpedance, order, BITS, rate))
        misses = []
        if row["bit_errors"] != 0:
            misses.append(f"{row['bit_errors']} bit errors")
        if row["eye_width_ui"] < WIDTH_UI:
            misses.append(f"width under {WIDTH_UI} UI")
        if row["eye_height_mv"] < HEIGHT_MV:
            misses.append(f"height under {HEIGHT_MV} mV")
        row["result"] = "miss: " + ", ".join(misses) if misses else "met"
        progress(f"{name}: {row['bit_errors']} errors in {row['decisions']} bits, width {row['eye_width_ui']:.3f} UI, "
                 f"height {row['eye_height_mv']:.0f} mV, wander {row['wander_mv']:.2f} mV")
    except (MeasureError, OSError, ValueError) as error:
        row["result"] = f"failed: {error}"
        progress(f"{name}: {error}")
    return row


def table_lines(rows):
    lines = ["| Pattern | Input (uA p-p) | Bits decided | Bit errors | Eye width (UI) | Eye height (mV) "
             "| vref wander (mV p-p) | vref wander, input (uA p-p) | Run time (s) | Result |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        if "eye_width_ui" in row:
            lines.append(f"| PRBS{row['order']} | {row['ipp'] * 1e6:.0f} | {row['decisions']} | {row['bit_errors']} "
                         f"| {row['eye_width_ui']:.3f} | {row['eye_height_mv']:.0f} | {row['wander_mv']:.2f} "
                         f"| {row['wander_ua']:.3f} | {row['seconds']:.0f} | {row['result']} |")
        else:
            seconds = f"{row['seconds']:.0f}" if "seconds" in row else "-"
            lines.append(f"| PRBS{row['order']} | {row['ipp'] * 1e6:.0f} | - | - | - | - | - | - | {seconds} "
                         f"| {row['result']} |")
    return lines


def document(rows, path, command, target, jobs, origin):
    lines = [
        "# Long PRBS runs",
        "",
        "These runs hold the receiver model on PRBS7 and PRBS15 for far longer than the 2.5 us sign-off transient, "
        "so that baseline wander of the reference RC and rare bit errors can show. "
        "They are model runs at tt with the tt parameter file (rtl/model/params_tt.txt), which carries both feedback "
        f"ranges, made by `{command}` (make {target}). The header of the parameter file reads \"{origin}\".",
        "",
        "Each run releases RST_N at 0.1 us with RATE already set, calibrates in the dark with the AGC on and noise "
        f"off, and sends {BITS} bits with 1 ns edges from 1.0 us. "
        "The figures are taken over every bit after the settling time that the sign-off eye allows in that mode, "
        "from the first bit to the start of the last PRBS period of the 2.5 us run. Eye width, eye height and bit "
        "errors follow the definitions of the architecture's Measurements section. The reference wander is the "
        "peak-to-peak of vref less its mean over the same span, and it is referred to the input through the "
        "transimpedance of the range in use as the AGC scales it.",
        "",
    ]
    for rate, title in ((0, "150 Mb/s mode"), (1, "250 Mb/s mode")):
        mode_rows = [row for row in rows if row["rate"] == rate]
        if not mode_rows:
            continue
        lines += [
            f"## {title}",
            "",
            f"RATE is {'high' if rate else 'low'}, and the figures are taken after the first "
            f"{settle(rate) * 1e9:.0f} ns of light.",
            "",
            *table_lines(mode_rows),
            "",
        ]
    lines += [
        f"A row is met when it has no bit error and an eye of at least {WIDTH_UI} UI and {HEIGHT_MV} mV, the "
        "specification's eye limits at 20 uA, which are held here at 300 uA as well. Run time is the wall-clock "
        f"time of one Icarus run on one core, with {jobs} runs side by side. You can rerun them with "
        "`make prbs-long`, and the tables of every run stay in build/model_long.",
        "",
    ]
    path.write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/model_long", help="folder for the runs")
    parser.add_argument("--doc", default="doc/prbs_long.md", help="table to write")
    parser.add_argument("--jobs", type=int, default=JOBS, help="runs side by side")
    arguments = parser.parse_args()
    folder = (ROOT / arguments.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        origin = parameter_origin()
        image = compile_model(folder)
    except MeasureError as error:
        print(f"model runs: {error}", file=sys.stderr)
        return 1

    # Run every case in both modes, a few side by side
    cases = [(rate, order, ipp) for rate in RATES for order, ipp in RUNS]
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        rows = list(pool.map(lambda case: one_run(folder, image, *case), cases))

    document(rows, ROOT / arguments.doc, "python3 tools/model_long.py", "prbs-long", arguments.jobs, origin)
    progress(f"wrote {arguments.doc}")
    failed = [row["name"] for row in rows if row["result"].startswith("failed")]
    if failed:
        print(f"model runs: no figures from {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
