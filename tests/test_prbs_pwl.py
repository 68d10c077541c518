import re
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.prbs import prbs7

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import prbs_pwl  # noqa: E402


def points(path):
    """The PWL source's (time, level) pairs of a file written with fixed times."""
    body = " ".join(line[1:] for line in path.read_text().splitlines() if line.startswith("+"))
    values = [float(value) for value in body.replace(")", "").split()]
    return np.array(values).reshape(-1, 2)


def test_fixed_rate_pattern_and_end(tmp_path):
    output = tmp_path / "light.spice"
    prbs_pwl.main(output, 1.0e-6, 1.5e-6, 150e6, "prbs_slow")
    text = output.read_text()
    assert re.search(r"^vprbs_slow prbs_slow 0 pwl\(", text, re.M)
    pairs = points(output)
    unit = 1 / 150e6

    # Read each bit at its centre and compare with PRBS7
    times, levels = pairs[:, 0], pairs[:, 1]
    count = int(round(0.5e-6 / unit))
    centres = 1.0e-6 + (np.arange(count) + 0.5) * unit
    assert np.array_equal(np.interp(centres, times, levels), prbs7(count))

    # Dark before the first bit and after the end
    assert np.interp(0.99e-6, times, levels) == 0
    assert levels[-1] == 0 and times[-1] <= 1.5e-6 + 1.1e-9


def test_deck_rate_form_keeps_the_link_light(tmp_path):
    output = tmp_path / "light.spice"
    prbs_pwl.main(output)
    text = output.read_text()
    assert ".param prbs_ui={1/(1.5e+08+rate*1e+08)}" in text
    assert "{1e-06+6*prbs_ui}" in text


@pytest.mark.parametrize("arguments", [(1.5e-6, 1.0e-6), (1.0e-6, 1.5e-6, 200e6, "x")])
def test_bad_window_or_rate_fails(tmp_path, arguments):
    with pytest.raises(SystemExit):
        prbs_pwl.main(tmp_path / "light.spice", *arguments)
