"""Calibration logic testbenches in Icarus."""

import os
import re
import subprocess
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "rtl" / "cal_sar.sv"
MODEL = ROOT / "rtl" / "model"
PARAMETERS = MODEL / "params_tt.txt"

COUNT = re.compile(r"^(\w+) = (\d+)$")
FIGURE_LIKE = re.compile(r"^\s*[A-Za-z_][\w.]*\s*=")
TALLY = re.compile(r"(\d+) of (\d+) cases run")
RATE_STATES = re.compile(r"(\d+) (\w+) with RATE low and (\d+) with RATE high")

# The calibration cases run in this many processes side by side; the split does not change a result
PARTS = 4


class BenchError(Exception):
    """A testbench that did not compile, run or report."""


def model_sources():
    """The model's own files, without the testbenches that sit beside it."""
    sources = sorted(path for path in MODEL.glob("*.sv") if not path.name.endswith("_tb.sv"))
    if not any(path.name == "hubward_rx_model.sv" for path in sources):
        raise BenchError(f"{MODEL / 'hubward_rx_model.sv'}: no such file")
    return sources


def compile_bench(folder, top, sources):
    image = folder / f"{top}.vvp"
    image.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image)] + [str(path) for path in sources]
    print(f"logic: compiling {top}", flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = folder / f"{top}.compile.log"
    log.write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        sys.stderr.write(result.stdout + result.stderr)
        raise BenchError(f"iverilog failed on {top}; see {log}")
    warnings = sum(1 for line in (result.stdout + result.stderr).splitlines() if "warning" in line.lower())
    if warnings:
        print(f"logic: {top} compiled with {warnings} warning lines; see {log}", flush=True)
    return image


def run_image(folder, label, image, name, arguments, results, lock):
    """Run one image, pass its progress through, and store its count, case tally and RATE coverage in results."""
    command = ["vvp", "-n", str(image), *arguments]
    log = folder / f"{label}.log"
    counts, tallies, coverage, finished = [], [], [], False
    with open(log, "w") as record, subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE,
                                                    stderr=subprocess.STDOUT, text=True) as process:
        record.write(" ".join(command) + "\n")
        for line in process.stdout:
            record.write(line)
            line = line.rstrip("\n")
            match = COUNT.match(line)
            if match and match.group(1) == name:
                counts.append(int(match.group(2)))
                continue
            if "$finish called" in line:
                finished = True
            tally = TALLY.search(line)
            if tally:
                tallies.append((int(tally.group(1)), int(tally.group(2))))
            states = RATE_STATES.search(line)
            if states:
                coverage.append((states.group(2), int(states.group(1)), int(states.group(3))))

            # Keep the testbench's own lines from reading as figures
            with lock:
                print(f"  {line}" if not FIGURE_LIKE.match(line) else f"  ({line})", flush=True)
        code = process.wait()
    if code != 0:
        results[label] = BenchError(f"vvp exited with {code} on {label}; see {log}")
    elif not finished:
        results[label] = BenchError(f"{label} stopped without reaching $finish; see {log}")
    elif len(counts) != 1:
        results[label] = BenchError(f"{label} printed {len(counts)} lines '{name} = N', not one; see {log}")
    elif len(coverage) != 1:
        results[label] = BenchError(f"{label} printed {len(coverage)} lines on the RATE states, not one; see {log}")
    else:
        results[label] = (counts[0], tallies, coverage[0])


def run_bench(folder, top, image, name, arguments=(), parts=1):
    """Run an image in parts side by side, print the RATE states it covered, and return the sum of the counts."""
    print(f"logic: running {top}" + (f" in {parts} parts" if parts > 1 else ""), flush=True)
    results, lock, threads = {}, threading.Lock(), []
    for part in range(parts):
        label = f"{top}.part{part + 1}" if parts > 1 else top
        split = [f"+part={part}", f"+parts={parts}"] if parts > 1 else []
        thread = threading.Thread(target=run_image,
                                  args=(folder, label, image, name, [*arguments, *split], results, lock))
        thread.start()
        threads.append(thread)
    for thread in threads:
        thread.join()

    # Every part must report, and together they must cover every case
    problems = [result for result in results.values() if isinstance(result, BenchError)]
    if problems or len(results) != parts:
        raise BenchError("; ".join(str(problem) for problem in problems) or f"{top}: a part did not report")
    total = sum(count for count, _, _ in results.values())
    if parts > 1:
        tallies = [tally for _, part_tallies, _ in results.values() for tally in part_tallies]
        if len(tallies) != parts or len({whole for _, whole in tallies}) != 1 \
                or sum(run for run, _ in tallies) != tallies[0][1]:
            raise BenchError(f"{top}: the parts did not run every case once ({tallies})")

    # Check that both RATE states were covered
    units = {unit for _, _, (unit, _, _) in results.values()}
    if len(units) != 1:
        raise BenchError(f"{top}: the parts counted RATE states in {sorted(units)}")
    low = sum(low for _, _, (_, low, _) in results.values())
    high = sum(high for _, _, (_, _, high) in results.values())
    print(f"logic: {top} covered RATE low in {low} {units.pop()} and RATE high in {high}", flush=True)
    if low == 0 or high == 0:
        raise BenchError(f"{top}: RATE low in {low} and high in {high}, so a state went unchecked")
    return total


def main(arguments):
    if len(arguments) > 1:
        raise BenchError("usage: python3 benches/logic.py [OUTPUT_FOLDER]")
    if arguments:
        folder = Path(arguments[0])
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        raise BenchError("give an output folder or set SIGNOFF_DIR")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Check the model's parameter file before compiling
    if not PARAMETERS.is_file():
        raise BenchError(f"{PARAMETERS}: no such file")
    print(f"logic: model parameters from {PARAMETERS.relative_to(ROOT)}", flush=True)

    # Compile both testbenches
    calibration = compile_bench(folder, "cal_sar_tb",
                                [ROOT / "rtl" / "tb" / "cal_sar_tb.sv", *model_sources(), LOGIC])
    reset = compile_bench(folder, "cal_sar_reset_tb", [ROOT / "rtl" / "tb" / "cal_sar_reset_tb.sv", LOGIC])

    # Run them and print the counts
    failures = run_bench(folder, "cal_sar_tb", calibration, "failures", [f"+model_params={PARAMETERS}"], PARTS)
    unknown_outputs = run_bench(folder, "cal_sar_reset_tb", reset, "unknown_outputs")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
