import sys
from pathlib import Path

import numpy as np
import pytest

from measure.prbs import FIRST_BIT
from measure.table import MeasureError

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
from model_long import measure_long, prbs, unit_interval  # noqa: E402

BITS = 600


def long_run(rate, latency=2e-9, flip=None, stop_bits=BITS):
    """A clean differential of PRBS7 with straight 0.3 ns edges, a flat reference and a flat AGC gain."""
    unit = unit_interval(rate)
    bits = prbs(7, BITS).astype(float)
    if flip is not None:
        bits[flip] = 1 - bits[flip]
    time_s = np.arange(0, FIRST_BIT + stop_bits * unit + 1e-12, 20e-12)
    index = np.clip(np.floor((time_s - FIRST_BIT - latency) / unit).astype(int), 0, BITS - 1)
    level = np.where(time_s < FIRST_BIT + latency, 0.0, bits[index])
    differential = 0.3 * (2 * level - 1)
    return time_s, differential, np.full(time_s.shape, 0.6), np.ones(time_s.shape), 900.0


@pytest.mark.parametrize("rate", [0, 1])
def test_clean_run_in_either_mode(rate):
    found = measure_long(*long_run(rate), 7, BITS, rate)
    print(f"rate {rate}:", found)
    assert found["bit_errors"] == 0
    assert found["eye_width_ui"] > 0.98
    assert found["eye_height_mv"] == pytest.approx(600, rel=0.01)
    assert found["wander_mv"] == pytest.approx(0, abs=1e-9)


def test_fast_run_read_at_the_slow_rate_has_errors():
    found = measure_long(*long_run(1), 7, int(BITS * 150 / 250), 0)
    assert found["bit_errors"] > 0


def test_a_flipped_bit_is_an_error():
    found = measure_long(*long_run(1, flip=400), 7, BITS, 1)
    assert found["bit_errors"] == 1


def test_short_run_fails():
    with pytest.raises(MeasureError):
        measure_long(*long_run(1, stop_bits=BITS // 2), 7, BITS, 1)
