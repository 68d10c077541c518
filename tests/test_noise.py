from pathlib import Path

import numpy as np
import pytest

from measure import noise
from measure.table import MeasureError, read

CASES = Path(__file__).parent / "cases"


def test_white_noise_integrates_to_the_known_rms():
    frequency = np.logspace(3, np.log10(150e6), 400)
    rms = noise.integrate(frequency, np.full(frequency.shape, 10e-12), *noise.BAND)
    assert rms == pytest.approx(10e-12 * np.sqrt(150e6 - 1e3), rel=1e-3)


def test_band_edges_are_kept():
    frequency = np.logspace(2, 9, 701)
    density = np.where(frequency > 150e6 * 1.01, 1e-9, 10e-12)
    rms = noise.integrate(frequency, density, *noise.BAND)
    assert rms < 2 * 10e-12 * np.sqrt(150e6)


def test_grid_short_of_the_band_fails():
    frequency = np.logspace(4, 8, 50)
    with pytest.raises(MeasureError):
        noise.integrate(frequency, np.ones(50), *noise.BAND)


def test_sensitivity_formula():
    # 1 mV rms over 2 kOhm at 0.25 A/W and Q = 6 is 12 uW, -19.2 dBm
    assert noise.sensitivity_dbm(1e-3, 2e3) == pytest.approx(10 * np.log10(6 * 1e-3 / 2e3 / 0.25 / 1e-3), abs=1e-9)
    assert noise.sensitivity_dbm(2e-3, 2e3) == pytest.approx(noise.sensitivity_dbm(1e-3, 2e3) + 3.0103, abs=1e-3)


def test_short_table_fails():
    with pytest.raises(MeasureError):
        read(CASES / "short_noise.dat", 2)


def test_band_file_names_the_fast_band(tmp_path):
    (tmp_path / "band.txt").write_text("2.5E+08\n")
    assert noise.band(tmp_path) == noise.FAST_BAND


def test_missing_band_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        noise.band(tmp_path)


def test_unknown_band_fails(tmp_path):
    (tmp_path / "band.txt").write_text("2.0E+08\n")
    with pytest.raises(MeasureError):
        noise.band(tmp_path)
