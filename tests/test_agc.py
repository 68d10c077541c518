from pathlib import Path

import numpy as np
import pytest

from measure import agc
from measure.prbs import FIRST_BIT, UNIT_INTERVAL, prbs7
from measure.table import MeasureError

CASES = Path(__file__).parent / "cases"
END = 2.0e-6
STEP_AT = 0.2e-6


def light(time, unit=UNIT_INTERVAL):
    """PRBS7 light from the first bit, 0 to 1 with 1 ns edges."""
    bits = prbs7(int((END - FIRST_BIT) / unit) + 1)
    level = np.zeros(time.shape)
    previous = 0
    for index, bit in enumerate(bits):
        if bit != previous:
            start = FIRST_BIT + index * unit
            level += (bit - previous) * np.clip((time - start) / 1e-9, 0, 1)
            previous = bit
    return level


def write_table(path, first=0.45, final=0.15, sign=1, tail_level=0.17, unit=UNIT_INTERVAL):
    """vtia falls from 0.6 V with light by a swing of first, then final from STEP_AT after the first light."""
    time = np.arange(0, END + 1e-12, 0.2e-9)
    swing = np.where(time < FIRST_BIT + STEP_AT, first, final)
    vtia = 0.6 - sign * swing * light(time, unit)
    (Path(path).parent / "bitrate.txt").write_text(f"{1 / unit:.6g}\n")
    tail = np.full(time.shape, tail_level)
    tail[time > END - 0.1e-6] -= 0.02
    gate = np.full(time.shape, 0.25)
    with open(path, "w") as stream:
        stream.write("time v(vtia) v(mf_gate) v(vdd)-v(xagc.tail)\n")
        for row in zip(time, vtia, gate, tail):
            stream.write(" ".join(f"{value:.6e}" for value in row) + "\n")
    return path


def figures(capsys):
    lines = capsys.readouterr().out.splitlines()
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines if " = " in line}


def test_swing_step_gives_its_known_time_and_headroom(tmp_path, capsys):
    agc.main([str(write_table(tmp_path / "agc_acquire.dat"))])
    found = figures(capsys)
    # the trailing window can only report the step up to WINDOW bits late
    assert STEP_AT * 1e6 <= found["acquire_us"] <= (STEP_AT + (agc.WINDOW + 1) * UNIT_INTERVAL) * 1e6
    assert found["swing_mv"] == pytest.approx(150, abs=1)
    assert found["tail_vds_mv"] == pytest.approx(150, abs=0.5)


def test_settled_from_the_start_reads_near_zero(tmp_path, capsys):
    agc.main([str(write_table(tmp_path / "agc_acquire.dat", first=0.15))])
    assert figures(capsys)["acquire_us"] < (agc.WINDOW + 4) * UNIT_INTERVAL * 1e6


def test_lowest_tail_is_taken(tmp_path, capsys):
    agc.main([str(write_table(tmp_path / "agc_acquire.dat", tail_level=0.34))])
    assert figures(capsys)["tail_vds_mv"] == pytest.approx(320, abs=0.5)


def run_span_us():
    return (END - FIRST_BIT) * 1e6


def test_swing_of_the_wrong_sign_reads_as_never_settled(tmp_path, capsys):
    agc.main([str(write_table(tmp_path / "agc_acquire.dat", sign=-1))])
    found = figures(capsys)
    assert found["swing_mv"] < 0
    assert found["acquire_us"] == pytest.approx(run_span_us(), abs=0.02)


def test_swing_that_never_settles_reads_the_whole_run(tmp_path, capsys):
    path = write_table(tmp_path / "agc_acquire.dat", first=0.15, final=0.15)
    lines = path.read_text().splitlines()
    # double the swing over the last 0.2 us
    cut = len(lines) - 1000
    doubled = []
    for line in lines[cut:]:
        time, vtia, gate, tail = (float(word) for word in line.split())
        doubled.append(f"{time:.6e} {0.6 - 2 * (0.6 - vtia):.6e} {gate:.6e} {tail:.6e}")
    path.write_text("\n".join(lines[:cut] + doubled) + "\n")
    agc.main([str(path)])
    assert figures(capsys)["acquire_us"] == pytest.approx(run_span_us(), abs=0.02)


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        agc.main([str(tmp_path / "agc_acquire.dat")])


def test_garbled_table_fails():
    with pytest.raises(MeasureError):
        agc.main([str(CASES / "garbled_agc.dat")])


def test_fast_step_gives_its_known_time(tmp_path, capsys):
    agc.main([str(write_table(tmp_path / "agc_acquire.dat", unit=4e-9))])
    found = figures(capsys)
    assert STEP_AT * 1e6 <= found["acquire_us"] <= (STEP_AT + (agc.WINDOW + 1) * 4e-9) * 1e6
    assert found["swing_mv"] == pytest.approx(150, abs=1)


def test_missing_bit_rate_fails(tmp_path):
    path = write_table(tmp_path / "agc_acquire.dat")
    (tmp_path / "bitrate.txt").unlink()
    with pytest.raises(MeasureError):
        agc.main([str(path)])
