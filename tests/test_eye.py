import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from helpers import link_table
from measure import eye
from measure.table import MeasureError, read

CASES = Path(__file__).parent / "cases"


def figures(path):
    time, positive, negative = read(path, 3, least_rows=1000)
    return eye.measure(time, positive - negative)


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return figures(link_table(tmp_path_factory.mktemp("eye") / "link.dat"))


def test_clean_eye_is_open(clean):
    print("clean eye:", clean)
    assert clean["bit_errors"] == 0
    assert clean["eye_width_ui"] > 0.98
    assert clean["pwd_ui"] < 0.01


def test_height_is_peak_to_peak_differential(clean):
    assert clean["eye_height_mv"] == pytest.approx(300, rel=0.02)


def test_latency_is_found(clean):
    assert clean["latency_ns"] == pytest.approx(3.3, abs=0.4)


def test_jitter_narrows_the_eye(tmp_path):
    found = figures(link_table(tmp_path / "link.dat", jitter=0.1))
    assert found["eye_width_ui"] == pytest.approx(0.8, abs=0.02)


@pytest.mark.parametrize("stretch", [0.1, -0.1])
def test_pwd_either_way(tmp_path, stretch):
    found = figures(link_table(tmp_path / "link.dat", high_stretch=stretch))
    assert found["pwd_ui"] == pytest.approx(0.1, abs=0.01)


def test_pwd_takes_the_worse_of_high_and_low(tmp_path):
    # Long highs shorten the lows by as much, so both means move; a lone late edge moves one pulse of each
    found = figures(link_table(tmp_path / "link.dat", high_stretch=0.15))
    assert found["pwd_ui"] == pytest.approx(0.15, abs=0.01)


def test_a_flipped_bit_is_an_error(tmp_path):
    found = figures(link_table(tmp_path / "link.dat", flip=180))
    assert found["bit_errors"] == 1


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read(tmp_path / "absent.dat", 3)


def test_garbled_file_fails():
    with pytest.raises(MeasureError):
        read(CASES / "garbled_link.dat", 3, least_rows=1)


def test_short_run_fails(tmp_path):
    path = link_table(tmp_path / "link.dat")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(MeasureError):
        figures(path)


def test_command_line_fails_without_file(tmp_path):
    done = subprocess.run([sys.executable, "-m", "measure.eye", str(tmp_path / "absent.dat")],
                          capture_output=True, text=True, cwd=Path(__file__).parent.parent)
    assert done.returncode == 1 and "no such file" in done.stderr


def test_window_is_the_last_period():
    assert eye.END - eye.window_start() == pytest.approx(127 / 150e6)
    assert eye.window_start() == pytest.approx(1.65333e-6, abs=1e-11)
    assert np.isclose(eye.UNIT_INTERVAL, 6.6667e-9, rtol=1e-4)


def test_fast_window_is_its_last_period():
    assert eye.window_start(1 / 250e6) == pytest.approx(1.992e-6, abs=1e-12)


def test_fast_eye_is_open_at_its_own_rate(tmp_path):
    path = link_table(tmp_path / "link.dat", latency=2.1e-9, unit=4e-9)
    time, positive, negative = read(path, 3, least_rows=1000)
    found = eye.measure(time, positive - negative, 4e-9)
    assert found["bit_errors"] == 0
    assert found["eye_width_ui"] > 0.9
    assert found["latency_ns"] == pytest.approx(2.1, abs=0.1)


def test_fast_run_read_at_the_slow_rate_fails(tmp_path):
    path = link_table(tmp_path / "link.dat", unit=4e-9)
    time, positive, negative = read(path, 3, least_rows=1000)
    found = eye.measure(time, positive - negative)
    assert found["bit_errors"] > 10 or found["eye_width_ui"] < 0.5


def test_command_line_reads_the_bit_rate(tmp_path):
    path = link_table(tmp_path / "link.dat", unit=4e-9)
    done = subprocess.run([sys.executable, "-m", "measure.eye", str(path)],
                          capture_output=True, text=True, cwd=Path(__file__).parent.parent)
    assert done.returncode == 0 and "bit_errors = 0" in done.stdout


def test_command_line_fails_without_the_bit_rate(tmp_path):
    path = link_table(tmp_path / "link.dat")
    (tmp_path / "bitrate.txt").unlink()
    done = subprocess.run([sys.executable, "-m", "measure.eye", str(path)],
                          capture_output=True, text=True, cwd=Path(__file__).parent.parent)
    assert done.returncode == 1 and "bitrate.txt" in done.stderr


def test_unknown_bit_rate_fails(tmp_path):
    path = link_table(tmp_path / "link.dat")
    (tmp_path / "bitrate.txt").write_text("200e6\n")
    with pytest.raises(MeasureError):
        eye.unit_interval_beside(path)
