import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASE = Path(__file__).parent / "cases" / "fingers.spice"


def run_merge(tmp_path, text=None):
    source = CASE
    if text is not None:
        source = tmp_path / "in.spice"
        source.write_text(text)
    target = tmp_path / "out.spice"
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "merge_fingers.py"), str(source), str(target)],
                            capture_output=True, text=True)
    return result, target


def devices(path):
    return [line for line in path.read_text().splitlines() if re.search(r"sg13_lv_[np]mos", line)]


def test_fingers_become_one_device_times_m(tmp_path):
    result, target = run_merge(tmp_path)
    assert result.returncode == 0, result.stderr
    found = devices(target)
    assert len(found) == 2
    nmos = next(line for line in found if "nmos" in line)
    assert " w=5u " in nmos and " l=0.13u " in nmos and " m=3 " in nmos and " ng=" not in nmos


def test_junction_geometry_keeps_its_totals(tmp_path):
    _, target = run_merge(tmp_path)
    nmos = next(line for line in devices(target) if "nmos" in line)
    values = dict(item.split("=") for item in nmos.split()[6:])
    total_area = 3 * (float(values["ad"]) + float(values["as"]))
    assert abs(total_area - (1.7 + 0.95 * 4 + 1.7) * 1e-12) < 1e-18


def test_wiring_and_ends_are_kept(tmp_path):
    _, target = run_merge(tmp_path)
    text = target.read_text()
    assert "Cw0 a vss 1e-15" in text
    assert text.rstrip().endswith(".ends cell")
    assert text.index("m=3") < text.index(".ends cell")


def test_a_device_with_ng_is_refused(tmp_path):
    result, _ = run_merge(tmp_path, CASE.read_text().replace("w=1.5u", "w=1.5u ng=2"))
    assert result.returncode != 0
