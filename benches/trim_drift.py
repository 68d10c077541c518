"""Trim held from -40 C to 85 C."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
BENCHES = ROOT / "benches"
sys.path.insert(0, str(ROOT))

from measure import offset  # noqa: E402
from measure.table import MeasureError, read, report  # noqa: E402

COLD, HOT = -40, 85
TRIMMED_COLD = (0.9e-6, 1.2e-6)
TRIMMED_HOT = (0.3e-6, 0.6e-6)

# Triangle of +-12 uA, 100 ns period, from the given start
TRIANGLE = "vtri tri 0 pwl(0 0 {t0}n 0 {t1}n 12 {t2}n -12 {t3}n 12 {t4}n -12 {t5}n 12 {t6}n -12 {t7}n 0)\n"

BENCH = """* dark photodiode and the test current into PDA
vlight light 0 0
{triangle}gtest 0 pda tri 0 1u
rtest pda 0 10meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(xdut.xcore.vtia) v(xdut.xcore.vref) v(tri) v(vdd) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 250p {stop}u
let i_test = v(tri) * 1u
wrdata offset.dat v(outp) v(outn) v(xdut.xcore.vtia) v(xdut.xcore.vref) i_test v(vdd) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc
.end
"""


def inlined(path):
    """A bench file with its .include lines replaced by the files they name."""
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            lines.append(inlined((path.parent / match.group(1)).resolve()))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines)


def rate():
    """The mode, 0 or 1, from the parameter rate of the row; absent is the 150 Mb/s mode."""
    text = os.environ.get("SIGNOFF_RATE", "0")
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_RATE is not a number: {text!r}") from None
    if value not in (0.0, 1.0):
        raise MeasureError(f"SIGNOFF_RATE must be 0 or 1, not {text}")
    return int(value)


def deck(title, temperature, parameters, start_ns, stop_us):
    corners = [0, 25, 75, 125, 175, 225, 275, 300]
    triangle = TRIANGLE.format(**{f"t{k}": start_ns + value for k, value in enumerate(corners)})
    return "\n".join([
        title,
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".temp {temperature}",
        f".param vdd={os.environ['SIGNOFF_VDD']} vpd={os.environ['SIGNOFF_VPD']}",
        inlined(BENCHES / "rx_board.spice"),
        inlined(BENCHES / "cal_logic.spice"),
        f".param agc_level=0 rate={rate()} {parameters}",
        BENCH.format(triangle=triangle, stop=stop_us),
    ])


def simulate(folder, name, text):
    """Run one deck in its own folder and return its offset table."""
    work = folder / name
    work.mkdir(exist_ok=True)
    (work / f"{name}.sp").write_text(text)
    print(f"trim_drift: running {name}", flush=True)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, capture_output=True, text=True)
    (work / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (work / "offset.dat").is_file():
        raise MeasureError(f"ngspice failed on {name}; see {work / (name + '.log')}")
    return read(work / "offset.dat", offset.COLUMNS, least_rows=100)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])

    # Calibrate cold
    cold = simulate(folder, "cold", deck("Trim calibrated at -40 C", COLD, "", 900, 1.2))
    code = offset.final_code(cold, TRIMMED_COLD[0])
    residual_cold = offset.offset(*offset.part(cold, TRIMMED_COLD)[:6])

    # Hold the code through TRIM_OVERRIDE and measure hot
    bits = " ".join(f"trim_in_bit{bit}={(code >> bit) & 1}" for bit in range(6))
    hot = simulate(folder, "hot", deck("Trim held at 85 C", HOT, f"ovr=1 {bits}", 300, 0.6))
    if offset.final_code(hot, TRIMMED_HOT[0]) != code:
        raise MeasureError("the override did not hold the cold code")
    residual_hot = offset.offset(*offset.part(hot, TRIMMED_HOT)[:6])

    report({"cold_code": code, "cold_residual_ua": abs(residual_cold) * 1e6,
            "hot_residual_ua": abs(residual_hot) * 1e6})


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"trim_drift: {error}", file=sys.stderr)
        sys.exit(1)
