import numpy as np
import pytest

from measure import offset
from measure.table import MeasureError


def triangle_run(offset_amps, delay=3e-9, transimpedance=1.8e3, drift=0.0):
    """Triangle of +-12 uA through a TIA and a limiter with an input offset and a delay."""
    time = np.arange(0, 300e-9, 50e-12)
    phase = (time % 100e-9) / 100e-9
    current = 12e-6 * np.where(phase < 0.25, 4 * phase, np.where(phase < 0.75, 2 - 4 * phase, 4 * phase - 4))
    vtia = 0.6 - transimpedance * current
    vref = np.full(time.shape, 0.6) + drift * time
    delayed = np.interp(time - delay, time, vref - vtia + offset_amps * transimpedance)
    positive, negative = 0.9 + 20 * delayed, 0.9 - 20 * delayed
    return time, np.tanh(positive), np.tanh(negative), vtia, vref, current


@pytest.mark.parametrize("amps", [2e-6, -2e-6, 0.2e-6])
def test_offset_is_read_with_its_sign(amps):
    assert offset.offset(*triangle_run(amps)) == pytest.approx(amps, abs=0.02e-6)


def test_delay_drops_out():
    quick = offset.offset(*triangle_run(1e-6, delay=0.5e-9))
    slow = offset.offset(*triangle_run(1e-6, delay=5e-9))
    assert quick == pytest.approx(slow, abs=0.02e-6)


def test_slow_reference_drift_drops_out():
    assert offset.offset(*triangle_run(1e-6, drift=2e3)) == pytest.approx(1e-6, abs=0.05e-6)


def test_no_crossing_fails():
    with pytest.raises(MeasureError):
        offset.offset(*triangle_run(20e-6))


def test_window_not_covered_fails():
    table = [np.linspace(0, 1e-6, 200)] * 6
    with pytest.raises(MeasureError):
        offset.part(table, offset.TRIMMED)


def trim_table(code, supply=1.2, level_low=0.0):
    """Offset table whose trim columns hold one code throughout."""
    time = np.linspace(0, 1.6e-6, 400)
    columns = [time] + [np.zeros_like(time)] * 5 + [np.full(time.shape, supply)]
    for bit in range(5, -1, -1):
        columns.append(np.full(time.shape, supply if (code >> bit) & 1 else level_low))
    return columns


@pytest.mark.parametrize("code", [0, 1, 24, 32, 45, 63])
def test_final_code_reads_every_bit(code):
    assert offset.final_code(trim_table(code), 1.2e-6) == code


def test_final_code_scales_with_the_supply():
    assert offset.final_code(trim_table(37, supply=1.08), 1.2e-6) == 37


def test_bit_between_levels_fails():
    with pytest.raises(MeasureError):
        offset.final_code(trim_table(40, level_low=0.6), 1.2e-6)


def test_code_past_the_data_fails():
    with pytest.raises(MeasureError):
        offset.final_code(trim_table(40), 2e-6)


def test_code_error_is_zero_for_a_matching_code():
    amps = offset.CORRECTS * 7 * offset.STEP
    assert offset.code_error(amps, offset.MID_CODE + 7) == pytest.approx(0)


def test_code_error_catches_the_wrong_sign_and_double_size():
    amps = offset.CORRECTS * 4 * offset.STEP
    assert offset.code_error(amps, offset.MID_CODE - 4) == pytest.approx(8)
    assert offset.code_error(amps, offset.MID_CODE + 8) == pytest.approx(4)


def test_bad_window_fails(tmp_path):
    with pytest.raises(MeasureError, match="not a time window"):
        offset.main([str(tmp_path), "soon", "later"])
