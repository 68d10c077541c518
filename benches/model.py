"""Real-number model against the transistors."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

ROOT = Path.cwd()
BENCHES = ROOT / "benches"
sys.path.insert(0, str(ROOT))

from measure import eye  # noqa: E402
from measure.agc import swing_envelope  # noqa: E402
from measure.noise import BAND, FAST_BAND, integrate  # noqa: E402
from measure.prbs import FAST_BIT_RATE, UNIT_INTERVAL, fast_mode, prbs7, unit_interval_beside  # noqa: E402
from measure.table import MeasureError, read, report  # noqa: E402

MODEL_SOURCES = ["rtl/model/model_blocks.sv", "rtl/model/hubward_rx_model.sv", "rtl/model/link_tb.sv", "rtl/cal_sar.sv"]
IPP = 20e-6
# photocurrent per volt of the light node (1 V = 1 mW)
RESPONSIVITY = 0.25e-3
AGC_LARGEST = 300e-6
# Light starts 0.9 us after the run is released, as on the link timeline, once the gate has come down from VDD
# to its rest
AGC_FIRST_BIT = 1.0e-6
AGC_SETTLED = 0.35e-6
AGC_STOP = 1.55e-6
# The law's line is fitted over steady light from half the largest peak up, where the AGC holds the swing under
# ENGAGED times the unregulated one. The fast range engages near 190 uA at ss_hot, inside the upper half.
LAW_FROM = 0.5
ENGAGED = 0.8
MID_CODE = 32
CODE_STEP = 8
# Parameters that the feedback range sets, written with _fast in the 250 Mb/s mode
RANGE_PARAMETERS = ["tia_dark_v", "tia_zt_ohm", "tia_f0_hz", "tia_q", "noise_a", "noise_band_hz", "systematic_offset_a",
                    "dac_step_a", "dac_half_a", "agc_engage_a", "agc_slope_ohm", "agc_tau_s"]
STARTED = time.monotonic()


def progress(text):
    print(f"model [{time.monotonic() - STARTED:6.1f} s]: {text}", flush=True)


def inlined(text, folder=BENCHES):
    """Deck text with its .include lines replaced by the files they name, relative to folder."""
    lines = []
    for line in text.splitlines():
        match = re.match(r"\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            path = (folder / match.group(1)).resolve()
            lines.append(inlined(path.read_text(), path.parent))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines)


def head(title):
    return "\n".join([
        title,
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".param vdd={os.environ['SIGNOFF_VDD']} vpd={os.environ['SIGNOFF_VPD']}",
    ])


def simulate(folder, name, text, outputs):
    """Run one deck in its own folder, failing on any ngspice error or missing output."""
    work = folder / name
    work.mkdir(exist_ok=True)
    for output in outputs:
        (work / output).unlink(missing_ok=True)
    (work / f"{name}.sp").write_text(text)
    progress(f"ngspice {name}")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (work / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        raise MeasureError(f"ngspice failed on {name}; see {work / (name + '.log')}")
    for output in outputs:
        if not (work / output).is_file():
            raise MeasureError(f"ngspice wrote no {output} in {work}")
    return work


# Small signal of the whole receiver, AGC off
SMALL_SIGNAL = """.include rx_board.spice
.include trim_fixed.spice
.param reset_pulse=0 agc_level=0 rate=@RATE@
.options sparse

* 4 mW of light per volt of ac is 1 mA of photocurrent
vlight light 0 dc 0 ac 4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata op.dat v(xdut.xcore.vtia) v(outp) v(outn)
ac dec 40 100k 10g
let vtia = v(xdut.xcore.vtia)
let vref = v(xdut.xcore.vref)
let lim1 = v(xdut.xcore.lim1p) - v(xdut.xcore.lim1n)
let lim2 = v(xdut.xcore.lim2p) - v(xdut.xcore.lim2n)
let lim3 = v(xdut.xcore.lim3p) - v(xdut.xcore.lim3n)
let out = v(outp) - v(outn)
wrdata ac.dat vtia vref lim1 lim2 lim3 out
noise v(xdut.xcore.vtia) vlight dec 40 1k @NOISE_TOP@
setplot previous
let inoise_a = inoise_spectrum * 0.25m
wrdata noise_in.dat inoise_a
.endc
.end
"""


# Limiter, DAC and buffer at DC, from the TIA's dark level
LIMITER = """.param dark={dark}

* supply, bench bias, logic levels
vsupply vdd 0 {{vdd}}
iref 0 iref 20u
vrst_n rst_n 0 {{vdd}}
vagc_en agc_en 0 0
vcclk cclk_logic 0 0
vrate_reg rate_reg 0 {rate_level}
vhalf half_src 0 0
rhalf half_src half 50
vtrim5 trim5_src 0 {{vdd}}
vtrim4 trim4_src 0 0
vtrim3 trim3_src 0 0
vtrim2 trim2_src 0 0
vtrim1 trim1_src 0 0
vtrim0 trim0_src 0 0
rtrim5 trim5_src trim5 50
rtrim4 trim4_src trim4 50
rtrim3 trim3_src trim3 50
rtrim2 trim2_src trim2 50
rtrim1 trim1_src trim1 50
rtrim0 trim0_src trim0 50

* limiter inputs: vref at the dark level, vtia swept, each through the TIA's 1 kOhm
vref vref_src 0 {{dark}}
vtia vtia_src 0 {{dark}}
rref vref_src vref 1k
rtia_out vtia_src vtia 1k

xbias iref ibp_tia ibp_rep ib_agc ib_lim1 ib_lim2 ib_lim3 ib_dac ib_cml fast vdd 0 bias
xlim1 vref vtia lim1p lim1n ib_lim1 rstb vdd 0 limiter_first
xdac lim1p lim1n d0 d0b d1 d1b d2 d2b d3 d3b d4 d4b d5 d5b hs hsb ib_dac vdd 0 offset_dac
xlim2 lim1p lim1n lim2p lim2n ib_lim2 vdd 0 limiter_stage
xlim3 lim2p lim2n lim3p lim3n ib_lim3 vdd 0 limiter_stage
xbuf lim3p lim3n outp outn ib_cml vdd 0 cml_buffer
xcmp outp outn cclk compq compqb vdd 0 strongarm
xio rst_n agc_en trim0 trim1 trim2 trim3 trim4 trim5 half cclk_logic compq rate_reg d0 d0b d1 d1b d2 d2b d3 d3b
+ d4 d4b d5 d5b hs hsb cclk rst rstb run runb comp fast fastb vdd 0 logic_io

* loads on the bias outputs of the blocks left out, and the output load
rtia ibp_tia vdd 10k
rrep ibp_rep vdd 10k
ragc ib_agc 0 10k
rload outp outn 100
cpadp outp 0 0.3p
cpadn outn 0 0.3p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* wide sweep for the clipping, mid-code, half step off
dc vtia {low} {high} 0.5m
let vin = v(vref) - v(vtia)
let lim1 = v(lim1p) - v(lim1n)
let lim2 = v(lim2p) - v(lim2n)
let lim3 = v(lim3p) - v(lim3n)
let out = v(outp) - v(outn)
let common = (v(outp) + v(outn)) / 2
wrdata wide.dat vin lim1 lim2 lim3 out common

* narrow sweeps for the offset, the DAC step and the half step
dc vtia {narrow_low} {narrow_high} 20u
let vin = v(vref) - v(vtia)
let lim1 = v(lim1p) - v(lim1n)
let out = v(outp) - v(outn)
wrdata mid.dat vin lim1 out
alter vtrim3 dc={vdd}
dc vtia {narrow_low} {narrow_high} 20u
let vin = v(vref) - v(vtia)
let lim1 = v(lim1p) - v(lim1n)
let out = v(outp) - v(outn)
wrdata code.dat vin lim1 out
alter vtrim3 dc=0
alter vhalf dc={vdd}
dc vtia {narrow_low} {narrow_high} 20u
let vin = v(vref) - v(vtia)
let lim1 = v(lim1p) - v(lim1n)
let out = v(outp) - v(outn)
wrdata half.dat vin lim1 out
.endc
.end
"""


# AGC on the bias, both cores and the reference, as the acquisition bench
AGC = """.include photodiode.spice
{light}
* supply and bench bias
vsupply vdd 0 {{vdd}}
vpd_src vpd_node 0 {{vpd}}
rpd_src vpd_node cathode 10
iref 0 iref 20u
vfast fast 0 @FAST@
vfastb fastb 0 @FASTB@
xpd pda cathode light photodiode
{run}
xbias iref ibp_tia ibp_rep ib_agc ib_lim1 ib_lim2 ib_lim3 ib_dac ib_cml fast vdd 0 bias
xtia pda pda vtia mf_gate ibp_tia fastb vdd 0 tia_core
xrep rep_in rep_in vrep mf_gate ibp_rep fastb vdd 0 tia_core
xrrep rep_in rep_pd 0 rppd w=10u l=1.65u b=0
xcrep rep_pd 0 cap_cmim w=54.2u l=54.2u
xref vtia vref vrep runb run vdd 0 ref_filter
xagc vtia vrep mf_gate run runb ib_agc fast vdd 0 agc

* loads on the bias outputs of the blocks left out
rlim1 ib_lim1 0 10k
rlim2 ib_lim2 0 10k
rlim3 ib_lim3 0 10k
rdac ib_dac 0 10k
rcml ib_cml 0 10k

* wire
cw_vtia vtia 0 20f
cw_vrep vrep 0 10f
cw_mf_gate mf_gate 0 15f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{analysis}
.endc
.end
"""

# Steady light up to the largest peak, loop running
AGC_LAW = AGC.format(light="vlight light 0 0", run="vrun run_src 0 {vdd}\nrrun run_src run 50\nvrunb runb_src 0 0\nrrunb runb_src runb 50", analysis=f"""\
dc vlight 0 {AGC_LARGEST / RESPONSIVITY:g} {AGC_LARGEST / RESPONSIVITY / 60:g}
let swing = v(vrep) - v(vtia)
wrdata law.dat swing v(mf_gate)""")

# PRBS7 light at the largest peak from AGC_FIRST_BIT, run released at 0.1 us through real edges
AGC_ACQUIRE = AGC.format(light=f"@LIGHT@\nelight light 0 prbs 0 {AGC_LARGEST / RESPONSIVITY:g}", run="""\
vrun run_src 0 pwl(0 0 100n 0 100.2n {vdd})
rrun run_src run 50
vrunb runb_src 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
rrunb runb_src runb 50""", analysis=f"""\
save v(vtia) v(vrep) v(mf_gate)
tran 500p {AGC_STOP:g}
wrdata agc.dat v(vtia) v(vrep) v(mf_gate)""")


def light_source(first_bit, stop, unit):
    """PRBS7 light from first_bit at one unit interval, 0 to 1, 1 ns edges, as tools/prbs_pwl.py writes it."""
    count = int(np.ceil((stop - first_bit) / unit))
    points, level = [(0.0, 0)], 0
    for index, bit in enumerate(prbs7(count)):
        start = first_bit + index * unit
        if bit != level:
            points += [(start, level), (start + 1e-9, bit)]
            level = bit
    pairs = [f"{moment:.6e} {value}" for moment, value in points]
    return "vprbs prbs 0 pwl(\n" + "\n".join("+ " + " ".join(pairs[start:start + 4]) for start in range(0, len(pairs), 4)) + "\n+ )"



def complex_columns(table, count):
    return [table[1 + 2 * index] + 1j * table[2 + 2 * index] for index in range(count)]


def at(frequency, values, where):
    return values[np.argmin(np.abs(frequency - where))]


def corner_frequency(frequency, response, reference=10e6):
    """-3 dB frequency of a low-pass response against its level at the reference frequency."""
    magnitude = np.abs(response) / abs(at(frequency, response, reference))
    below = np.flatnonzero((frequency > reference) & (magnitude < 1 / np.sqrt(2)))
    if below.size == 0:
        raise MeasureError(f"no -3 dB point below {frequency[-1]:.3g} Hz")
    index = below[0]
    return float(np.exp(np.interp(-1 / np.sqrt(2), -magnitude[index - 1:index + 1], np.log(frequency[index - 1:index + 1]))))


def fitted(residual, start, what):
    result = least_squares(residual, start)
    if not result.success:
        raise MeasureError(f"the fit of {what} did not converge: {result.message}")
    return result.x, float(np.sqrt(np.mean(result.fun ** 2)))


def small_signal(work, fast):
    """TIA, reference and stage responses, and the integrated input noise, in one feedback range."""
    parameters, figures = {}, {}
    op = read(work / "op.dat", 4, least_rows=1)
    parameters["tia_dark_v"] = float(op[1][0])
    table = read(work / "ac.dat", 13, least_rows=100)
    frequency = table[0]
    vtia, vref, stage1, stage2, stage3, out = complex_columns(table, 6)

    # Fit two poles to the transimpedance from 1 MHz to twice the bit rate
    transimpedance = -vtia / 1e-3
    keep = (frequency >= 1e6) & (frequency <= (500e6 if fast else 300e6))

    def tia_error(values):
        zt, f0, q = values
        ratio = 1j * frequency[keep] / f0
        error = (zt / (1 + ratio / q + ratio * ratio) - transimpedance[keep]) / np.abs(transimpedance[keep])
        return np.r_[error.real, error.imag]

    start = [800.0, 250e6, 0.6] if fast else [1800.0, 150e6, 0.6]
    (zt, f0, q), error = fitted(tia_error, start, "the transimpedance")
    parameters.update(tia_zt_ohm=zt, tia_f0_hz=f0, tia_q=q)
    figures.update(tia_fit_error_pct=error * 100, tia_bandwidth_mhz=corner_frequency(frequency, transimpedance, 1e6) / 1e6)

    # Fit one pole to vref over vtia up to 3 MHz
    keep = frequency <= 3e6
    ratio = vref[keep] / vtia[keep]

    def reference_error(values):
        error = 1 / (1 + 2j * np.pi * frequency[keep] * values[0] * 1e-9) - ratio
        return np.r_[error.real, error.imag]

    (tau_ns,), error = fitted(reference_error, [150.0], "the reference RC")
    parameters["ref_tau_s"] = tau_ns * 1e-9
    figures["ref_fit_error_pct"] = error * 100

    # Stage poles, in place
    parameters["lim1_pole_hz"] = corner_frequency(frequency, stage1 / (vref - vtia))
    parameters["lim2_pole_hz"] = corner_frequency(frequency, stage2 / stage1)
    parameters["lim3_pole_hz"] = corner_frequency(frequency, stage3 / stage2)
    parameters["buffer_pole_hz"] = corner_frequency(frequency, out / stage3)

    # Input noise over the specification's band
    frequency, density = read(work / "noise_in.dat", 2, least_rows=100)
    band = FAST_BAND if fast else BAND
    parameters["noise_a"] = integrate(frequency, density, *band)
    parameters["noise_band_hz"] = band[1] - band[0]
    return parameters, figures


def sorted_columns(path, count):
    table = read(path, count, least_rows=100)
    order = np.argsort(table[1])
    return [column[order] for column in table[1:]]


def zero_crossing(vin, signal):
    """Input at which a rising signal crosses zero."""
    index = np.flatnonzero((signal[:-1] <= 0) & (signal[1:] > 0))
    if index.size != 1:
        raise MeasureError(f"{index.size} zero crossings in a DC sweep, not one")
    index = index[0]
    return float(np.interp(0.0, signal[index:index + 2], vin[index:index + 2]))


def limiter(work, zt):
    """Gain and clipping of each stage, the buffer's swing, the DAC step and the offset."""
    parameters, figures = {}, {}
    vin, stage1, stage2, stage3, out, common = sorted_columns(work / "wide.dat", 7)
    parameters["buffer_cm_v"] = float(np.interp(0.0, vin, common))

    # Fit a tanh to each stage against its own input
    for name, given, taken in [("lim1", vin, stage1), ("lim2", stage1, stage2), ("lim3", stage2, stage3),
                               ("buffer", stage3, out)]:
        def stage_error(values):
            gain, clip, shift = values
            return clip * np.tanh(gain * (given - shift) / clip) - taken

        (gain, clip, shift), error = fitted(stage_error, [3.0, float(np.max(np.abs(taken))), 0.0], f"stage {name}")
        parameters[f"{name}_gain"] = gain
        if name == "buffer":
            parameters["buffer_swing_v"] = 2 * clip
        else:
            parameters[f"{name}_clip_v"] = clip
        figures[f"{name}_fit_error_mv"] = error * 1e3

    # Crossings at mid-code, at mid-code plus CODE_STEP and with the half step on
    crossing = {}
    for name in ["mid", "code", "half"]:
        vin, stage1, out = sorted_columns(work / f"{name}.dat", 4)
        crossing[name] = zero_crossing(vin, out)
    parameters["systematic_offset_a"] = -crossing["mid"] / zt
    parameters["dac_step_a"] = (crossing["mid"] - crossing["code"]) / CODE_STEP / zt
    parameters["dac_half_a"] = (crossing["half"] - crossing["mid"]) / zt
    return parameters, figures


def agc(law, acquire, zt, unit):
    """Swing law from steady light, scaled to the swing with data, and the acquisition time constant."""
    light, swing = read(law / "law.dat", 3, least_rows=20)[:2]
    current = light * RESPONSIVITY
    keep = (current >= LAW_FROM * AGC_LARGEST) & (swing < ENGAGED * zt * current)
    if keep.sum() < 5:
        raise MeasureError(f"the AGC holds the swing at only {keep.sum()} steps of light")
    slope, intercept = np.polyfit(current[keep], swing[keep], 1)
    if intercept <= 0 or slope >= zt / 10:
        raise MeasureError(f"the AGC swing does not level off ({intercept * 1e3:.3g} mV + {slope:.3g} ohm x ipp)")

    # Settled swing with data at the largest peak, from the ones that repeat a one
    moment, vtia = read(acquire / "agc.dat", 4, least_rows=100)[:2]
    count = int(np.floor((moment[-1] - AGC_FIRST_BIT - 1.5e-9) / unit - 0.5))
    centres = AGC_FIRST_BIT + (np.arange(count) + 0.5) * unit + 1.5e-9
    bits = prbs7(count)
    ones = np.r_[False, (bits[1:] == 1) & (bits[:-1] == 1)]
    since = centres[ones] - AGC_FIRST_BIT
    level = float(np.interp(AGC_FIRST_BIT, moment, vtia)) - np.interp(centres[ones], moment, vtia)
    settled = since > AGC_SETTLED
    if settled.sum() < 5:
        raise MeasureError("too few ones after the AGC has settled")
    final = float(np.median(level[settled]))

    # Time constant of a first-order settling from the unregulated swing that is within 10% as late
    outside = np.flatnonzero(np.abs(level - final) > 0.1 * final)
    if outside.size and since[outside[-1]] > AGC_SETTLED:
        raise MeasureError("the swing at the largest peak does not settle within the run")
    within = since[outside[-1] + 1] if outside.size else since[0]
    start = zt * AGC_LARGEST
    if start <= 1.1 * final:
        raise MeasureError("the largest peak does not engage the AGC")
    # PRBS7 from all ones opens with six zeros, so the loop starts at the first one
    first_one = np.flatnonzero(bits)[0] * unit
    tau = (within - first_one) / np.log((start - final) / (0.1 * final))

    # Scale the steady law to the swing with data
    scale = final / (intercept + slope * AGC_LARGEST)
    parameters = {"agc_engage_a": scale * intercept / (zt - scale * slope), "agc_slope_ohm": scale * slope,
                  "agc_tau_s": tau}
    figures = {"agc_steady_swing_mv": (intercept + slope * AGC_LARGEST) * 1e3, "agc_data_swing_mv": final * 1e3,
               "agc_within_ns": within * 1e9}
    return parameters, figures


def write_parameters(path, parameters, corner, fast):
    mode = "250 Mb/s mode" if fast else "150 Mb/s mode"
    lines = [f"# Generated by benches/model.py at corner {corner} in the {mode}, from ngspice runs of the transistors"]
    for name, value in parameters.items():
        if fast and name in RANGE_PARAMETERS:
            name += "_fast"
        lines.append(f"{name} {value:.6g}")
    path.write_text("\n".join(lines) + "\n")


def run_model(folder, parameters_path, name, extra, unit):
    """Compile the model with link_tb once, run it, and measure its eye."""
    image = folder / "link_tb.vvp"
    if not image.is_file():
        progress("iverilog link_tb")
        result = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "link_tb", "-o", str(image)] + MODEL_SOURCES,
                                capture_output=True, text=True)
        (folder / "iverilog.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or not image.is_file():
            raise MeasureError(f"iverilog failed; see {folder / 'iverilog.log'}")
    table = folder / f"{name}.dat"
    table.unlink(missing_ok=True)
    progress(f"vvp {name}")
    result = subprocess.run(["vvp", "-n", str(image), f"+model_params={parameters_path}", f"+out={table}"] + extra,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"fatal|error", log, re.IGNORECASE):
        raise MeasureError(f"the model run {name} failed; see {folder / (name + '.log')}")
    return measured_eye(table, unit)


def measured_eye(path, unit):
    moment, positive, negative = read(path, 3, least_rows=1000)
    return eye.measure(moment, positive - negative, unit)


def transistor_link(folder, fast, unit):
    """benches/link.sp itself on the corner's header and cells, in the mode's range and bit rate."""
    lines = (BENCHES / "link.sp").read_text().splitlines()
    body = []
    for line in lines[1:]:
        if re.match(r"\.param\s+vdd\s*=", line, re.IGNORECASE):
            continue

        # Set the mode after the board's default of rate=0, since the last .param wins
        if re.match(r"\.csparam\s+rate\s*=", line, re.IGNORECASE):
            body.append(f".param rate={int(fast)}")
        body.append(line)
    text = head("hubward-rx link at 20 uA peak-to-peak") + "\n" + inlined("\n".join(body))
    work = simulate(folder, "link", text, ["link.dat", "bitrate.txt"])
    if abs(unit_interval_beside(work / "link.dat") - unit) > 1e-6 * unit:
        raise MeasureError(f"the link deck ran at the other mode's bit rate; see {work / 'bitrate.txt'}")
    return measured_eye(work / "link.dat", unit)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    fast = fast_mode(os.environ.get("SIGNOFF_RATE"))
    unit = 1 / FAST_BIT_RATE if fast else UNIT_INTERVAL
    progress(f"{'250' if fast else '150'} Mb/s mode at {corner}")

    # Characterise the blocks in the mode's feedback range
    text = SMALL_SIGNAL.replace("@RATE@", str(int(fast))).replace("@NOISE_TOP@", "260meg" if fast else "160meg")
    work = simulate(folder, "small_signal", head("Receiver small signal, AGC off") + "\n" + inlined(text),
                    ["op.dat", "ac.dat", "noise_in.dat"])
    parameters, figures = small_signal(work, fast)
    zt, dark = parameters["tia_zt_ohm"], parameters["tia_dark_v"]

    text = LIMITER.format(dark=dark, vdd=vdd, low=dark - 0.15, high=dark + 0.15, narrow_low=dark - 0.006,
                          narrow_high=dark + 0.006, rate_level=vdd if fast else 0)
    work = simulate(folder, "limiter", head("Limiter, DAC and buffer at DC") + "\n" + text,
                    ["wide.dat", "mid.dat", "code.dat", "half.dat"])
    found, more = limiter(work, zt)
    parameters.update(found)
    figures.update(more)

    def in_range(deck):
        return deck.replace("@FAST@", f"{vdd if fast else 0:g}").replace("@FASTB@", f"{0 if fast else vdd:g}")

    law = simulate(folder, "agc_law", head("AGC under steady light") + "\n" + inlined(in_range(AGC_LAW)), ["law.dat"])
    text = inlined(in_range(AGC_ACQUIRE).replace("@LIGHT@", light_source(AGC_FIRST_BIT, AGC_STOP, unit)))
    acquire = simulate(folder, "agc_acquire", head("AGC acquisition with data") + "\n" + text, ["agc.dat"])
    found, more = agc(law, acquire, zt, unit)
    parameters.update(found)
    figures.update(more)

    progress("fit quality: " + ", ".join(f"{name} {value:.4g}" for name, value in figures.items()))
    parameters_path = folder / "params.txt"
    write_parameters(parameters_path, parameters, corner, fast)
    progress(f"wrote {parameters_path}")

    # Run the model, quiet and then with noise
    rate = f"+rate={int(fast)}"
    model = run_model(folder, parameters_path, "model", [f"+ipp={IPP:g}", rate], unit)
    noisy = run_model(folder, parameters_path, "model_noisy", [f"+ipp={IPP:g}", "+noise_on=1", "+seed=1", rate], unit)
    progress(f"model eye {model['eye_width_ui']:.4f} UI, with noise {noisy['eye_width_ui']:.4f} UI")

    # Run the transistors on the same timeline
    transistors = transistor_link(folder, fast, unit)
    progress(f"transistor eye {transistors['eye_width_ui']:.4f} UI")

    report({"eye_width_error_ui": abs(model["eye_width_ui"] - transistors["eye_width_ui"]),
            "model_eye_width_ui": model["eye_width_ui"],
            "transistor_eye_width_ui": transistors["eye_width_ui"],
            "model_noisy_eye_width_ui": noisy["eye_width_ui"],
            "model_eye_height_mv": model["eye_height_mv"],
            "transistor_eye_height_mv": transistors["eye_height_mv"],
            "model_pwd_ui": model["pwd_ui"],
            "transistor_pwd_ui": transistors["pwd_ui"],
            "model_bit_errors": model["bit_errors"],
            "zt_kohm": zt / 1e3,
            "tia_f0_mhz": parameters["tia_f0_hz"] / 1e6,
            "tia_q": parameters["tia_q"],
            "tia_bandwidth_mhz": figures["tia_bandwidth_mhz"],
            "ref_tau_ns": parameters["ref_tau_s"] * 1e9,
            "lim1_gain": parameters["lim1_gain"],
            "lim2_gain": parameters["lim2_gain"],
            "lim3_gain": parameters["lim3_gain"],
            "lim1_pole_mhz": parameters["lim1_pole_hz"] / 1e6,
            "lim2_pole_mhz": parameters["lim2_pole_hz"] / 1e6,
            "lim3_pole_mhz": parameters["lim3_pole_hz"] / 1e6,
            "buffer_swing_mv": parameters["buffer_swing_v"] * 1e3,
            "buffer_pole_mhz": parameters["buffer_pole_hz"] / 1e6,
            "dac_step_ua": parameters["dac_step_a"] * 1e6,
            "dac_half_ua": parameters["dac_half_a"] * 1e6,
            "systematic_offset_ua": parameters["systematic_offset_a"] * 1e6,
            "input_noise_na": parameters["noise_a"] * 1e9,
            "agc_engage_ua": parameters["agc_engage_a"] * 1e6,
            "agc_slope_ohm": parameters["agc_slope_ohm"],
            "agc_tau_ns": parameters["agc_tau_s"] * 1e9})


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
