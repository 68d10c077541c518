"""Calibration logic through the OpenROAD flow."""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
SCRIPT = ROOT / "flow" / "run.sh"
CORNERS = ("slow", "fast")
STAGE = ("ihp-sg13g2", "cal_sar", "base")

TIMING_NAMES = [f"{kind}_slack_{corner}_ns" for corner in CORNERS for kind in ("setup", "hold")]
LAYOUT_NAMES = ["final_drc_violations", "final_antenna_nets"]

# Both readings of the worst slack are rounded, the metric to 1e-5 ns and ours to 1e-4 ns
SLACK_AGREEMENT_NS = 1e-3


class FlowError(Exception):
    pass


def run_flow(work, log_path):
    """Run the flow script into work, with one progress line per step."""
    environment = dict(os.environ, NUM_CORES="2")
    step_pattern = re.compile(r"^Running \S+, stage (\w+)|/logs/\S+/(\d_\w+)\.log\s*$")
    seen = set()
    with open(log_path, "w") as log:
        process = subprocess.Popen(
            ["bash", str(SCRIPT), str(work), "finish"],
            cwd=ROOT, env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            match = step_pattern.search(line)
            step = match and (match.group(1) or match.group(2))
            if step and step not in seen:
                seen.add(step)
                print(f"flow: {step}", flush=True)
        code = process.wait()
    if code != 0:
        raise FlowError(f"flow failed with exit code {code}, see {log_path}")


def metrics(path, keys):
    """Values of the given keys in one of the flow's metric files."""
    if not path.is_file():
        raise FlowError(f"missing metrics {path}")
    data = json.loads(path.read_text())
    missing = [key for key in keys if key not in data]
    if missing:
        raise FlowError(f"{path.name} lacks {', '.join(missing)}")
    return {key: float(data[key]) for key in keys}


def name_values(path, names):
    """The name and value lines that final_layout.tcl or final_timing.tcl writes."""
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    values = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"(\w+) (-?\d+(?:\.\d+)?)", line.strip())
        if not match:
            raise FlowError(f"unparsed line in {path.name}: {line!r}")
        values[match.group(1)] = float(match.group(2))
    if sorted(values) != sorted(names):
        raise FlowError(f"{path.name} holds {sorted(values)}, expected {sorted(names)}")
    return values


def route_drc_entries(path):
    """Violations listed in the detailed router's report, empty when clean."""
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return sum(1 for line in path.read_text().splitlines() if line.startswith("violation type:"))


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise FlowError("SIGNOFF_DIR is not set")
    run_dir = Path(os.environ["SIGNOFF_DIR"]).resolve()
    work = run_dir / "flow"

    # Build from source every time
    if work.exists():
        shutil.rmtree(work)
    run_flow(work, run_dir / "flow.log")

    logs = work.joinpath("logs", *STAGE)
    reports = work.joinpath("reports", *STAGE)

    # Read the flow's reports
    final = name_values(reports / "6_final_timing.rpt", TIMING_NAMES)
    final.update(name_values(reports / "6_final_layout.rpt", LAYOUT_NAMES))
    finish = metrics(logs / "6_report.json", [
        "finish__timing__setup__ws", "finish__timing__hold__ws", "finish__design__instance__count__stdcell"])
    route = metrics(logs / "5_2_route.json", [
        "detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"])
    listed = route_drc_entries(reports / "5_route_drc.rpt")
    if listed != route["detailedroute__route__drc_errors"]:
        raise FlowError(f"5_route_drc.rpt lists {listed} violations, the route metrics give "
                        f"{route['detailedroute__route__drc_errors']:.0f}")

    # Combine the corners
    setup = min(final[f"setup_slack_{corner}_ns"] for corner in CORNERS)
    hold = min(final[f"hold_slack_{corner}_ns"] for corner in CORNERS)
    for name, ours, metric in (("setup", setup, finish["finish__timing__setup__ws"]),
                               ("hold", hold, finish["finish__timing__hold__ws"])):
        if abs(ours - metric) > SLACK_AGREEMENT_NS:
            raise FlowError(f"worst {name} slack {ours:.4f} ns differs from the flow's metric {metric:.4f} ns")

    # Count violations after the final step
    # The last check of the final layout covers the fill cells as well as the
    # routing, so the larger of the two DRC counts is taken.
    drc = max(final["final_drc_violations"], route["detailedroute__route__drc_errors"])
    antennas = max(final["final_antenna_nets"], route["detailedroute__antenna__violating__nets"])

    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {final[f'setup_slack_{corner}_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {final[f'hold_slack_{corner}_ns']:.4f}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_drc_violations = {route['detailedroute__route__drc_errors']:.0f}")
    print(f"final_drc_violations = {final['final_drc_violations']:.0f}")
    print(f"antenna_nets = {antennas:.0f}")
    print(f"violations = {drc + antennas:.0f}")
    print(f"cells = {finish['finish__design__instance__count__stdcell']:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, ValueError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        sys.exit(1)
