from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from measure import loop
from measure.table import MeasureError

CASES = Path(__file__).parent / "cases"
FREQUENCY = np.logspace(4, 10, 241)


def probe_runs(gain, pole, rf=1e3, cin=1e-12):
    """v(x), v(y) and i(vprobe) of both runs for an amplifier -gain/(1 + s/pole) from x, Cin at x, Rf to y.

    Its loop gain is gain / ((1 + s/pole)(1 + s Rf Cin)).
    """
    s = 2j * np.pi * FREQUENCY
    amplifier = gain / (1 + s / (2 * np.pi * pole))
    forward = 1 / (1 + amplifier + s * rf * cin)
    voltage_run = [forward, forward - 1, -forward * s * cin]
    joined = 1 / (s * cin + (1 + amplifier) / rf)
    current_run = [joined, joined, joined * (1 + amplifier) / rf]
    return voltage_run, current_run


def expected_margin(gain, pole, rf=1e3, cin=1e-12):
    def magnitude(frequency):
        return gain / np.hypot(1, frequency / pole) / np.hypot(1, 2 * np.pi * frequency * rf * cin)
    crossing = brentq(lambda frequency: magnitude(frequency) - 1, 1e4, 1e11)
    phase = -np.degrees(np.arctan(crossing / pole) + np.arctan(2 * np.pi * crossing * rf * cin))
    return 180 + phase, crossing


def write_runs(folder, name, voltage_run, current_run, swap=False):
    for kind, columns in (("v", voltage_run), ("i", current_run)):
        if swap:
            columns = [columns[1], columns[0], columns[2]]
        with open(folder / f"tian_{kind}_{name}.dat", "w") as stream:
            stream.write("frequency v(x) v(x) v(y) v(y) i(vprobe) i(vprobe)\n")
            for row in zip(FREQUENCY, *columns):
                parts = [f"{row[0]:.9e}"] + [f"{value.real:.9e} {value.imag:.9e}" for value in row[1:]]
                stream.write(" ".join(parts) + "\n")


def printed_margin(capsys):
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("phase_margin_deg = ")]
    assert len(lines) == 1
    return float(lines[0].split(" = ")[1])


def test_two_pole_loop_gives_its_known_margin():
    margin, crossing = loop.phase_margin(FREQUENCY, loop.return_ratio(*probe_runs(10, 300e6)))
    known_margin, known_crossing = expected_margin(10, 300e6)
    assert margin == pytest.approx(known_margin, abs=0.3)
    assert crossing == pytest.approx(known_crossing, rel=0.01)


def test_double_gain_lowers_the_margin():
    low = loop.phase_margin(FREQUENCY, loop.return_ratio(*probe_runs(10, 300e6)))[0]
    high = loop.phase_margin(FREQUENCY, loop.return_ratio(*probe_runs(20, 300e6)))[0]
    assert high == pytest.approx(expected_margin(20, 300e6)[0], abs=0.3)
    assert low - high > 5


def test_voltage_injection_alone_is_not_the_loop_gain():
    voltage_run, _ = probe_runs(10, 300e6)
    # a current run in which all of the injected current returns makes the result the voltage ratio alone
    gain = loop.return_ratio(voltage_run, [None, None, np.full(FREQUENCY.shape, 1 - 1e-9 + 0j)])
    try:
        margin = loop.phase_margin(FREQUENCY, gain)[0]
    except MeasureError:
        return
    assert abs(margin - expected_margin(10, 300e6)[0]) > 5


def test_positive_feedback_fails():
    with pytest.raises(MeasureError):
        loop.phase_margin(FREQUENCY, loop.return_ratio(*probe_runs(-10, 300e6)))


def test_loop_below_unity_fails():
    with pytest.raises(MeasureError):
        loop.phase_margin(FREQUENCY, loop.return_ratio(*probe_runs(0.5, 300e6)))


@pytest.mark.parametrize("phases", [(-150, -60), (-60, -150)])
def test_lowest_of_two_crossings_is_taken(phases):
    decades = np.log10(FREQUENCY)
    magnitude = np.interp(decades, [4, 6, 7, 8, 10], [10, 0.5, 2, 0.1, 0.01])
    phase = np.interp(decades, [4, 5.5, 6.3, 6.8, 10], [-10, phases[0], phases[0], phases[1], phases[1]])
    assert loop.phase_margin(FREQUENCY, magnitude * np.exp(1j * np.radians(phase)))[0] == pytest.approx(30, abs=0.5)


@pytest.mark.parametrize("poles", [(300e6, 1e9), (1e9, 300e6)])
def test_worst_setting_is_reported_in_either_order(tmp_path, capsys, poles):
    for name, pole in zip(("0.5", "1.2"), poles):
        write_runs(tmp_path, name, *probe_runs(10, pole))
    loop.main([str(tmp_path), "2", "gate"])
    assert printed_margin(capsys) == pytest.approx(expected_margin(10, 300e6)[0], abs=0.3)


def test_swapped_columns_change_the_result(tmp_path, capsys):
    write_runs(tmp_path, "1", *probe_runs(10, 300e6), swap=True)
    try:
        loop.main([str(tmp_path), "1", "gate"])
    except MeasureError:
        return
    assert abs(printed_margin(capsys) - expected_margin(10, 300e6)[0]) > 5


def test_missing_current_run_fails(tmp_path):
    write_runs(tmp_path, "1", *probe_runs(10, 300e6))
    (tmp_path / "tian_i_1.dat").unlink()
    with pytest.raises(MeasureError):
        loop.main([str(tmp_path), "1", "gate"])


def test_missing_setting_fails(tmp_path):
    write_runs(tmp_path, "1", *probe_runs(10, 300e6))
    with pytest.raises(MeasureError):
        loop.main([str(tmp_path), "2", "gate"])


def test_garbled_table_fails(tmp_path):
    write_runs(tmp_path, "1", *probe_runs(10, 300e6))
    (tmp_path / "tian_v_1.dat").write_text((CASES / "garbled_tian.dat").read_text())
    with pytest.raises(MeasureError):
        loop.main([str(tmp_path), "1", "gate"])


def test_unengaged_setting_is_skipped(tmp_path, capsys):
    write_runs(tmp_path, "0.16", *probe_runs(0.05, 300e6))
    write_runs(tmp_path, "1.2", *probe_runs(10, 300e6))
    loop.main([str(tmp_path), "2", "light"])
    assert printed_margin(capsys) == pytest.approx(expected_margin(10, 300e6)[0], abs=0.3)


def test_loop_just_below_unity_still_fails(tmp_path):
    write_runs(tmp_path, "0.16", *probe_runs(0.8, 300e6))
    write_runs(tmp_path, "1.2", *probe_runs(10, 300e6))
    with pytest.raises(MeasureError):
        loop.main([str(tmp_path), "2", "light"])


def test_no_engaged_setting_fails(tmp_path):
    write_runs(tmp_path, "0.16", *probe_runs(0.05, 300e6))
    with pytest.raises(MeasureError):
        loop.main([str(tmp_path), "1", "light"])
