import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts/rule_check.py"

METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)


def write(tmp_path, shapes, name="case.gds"):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("case")
    for layer, (x0, y0, x1, y1) in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), *layer))
    path = tmp_path / name
    library.write_gds(str(path))
    return path


def run(path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def nmos_with_tie(distance):
    """An N+ Activ whose far end lies `distance` um from a substrate tie."""
    return [(ACTIV, (0, 0, 2, 1)),
            (ACTIV, (distance, 0, 1 + distance, 1)),
            (PSD, (distance - 0.1, -0.1, 1.1 + distance, 1.1))]


# DRAWN CASES THAT PASS

def test_clean_case_passes(tmp_path):
    shapes = [
        (METAL1, (0, 0, 10, 1)), (METAL1, (0, 1.22, 10, 1.38)),
        (METAL2, (0, 0, 10, 1)), (METAL2, (0, 1.24, 10, 1.44)),
        (METAL3, (0, 0, 20, 12)), (METAL3, (0, 12.6, 20, 24)),
        (TOPMETAL2, (0, 0, 60, 6)), (TOPMETAL2, (0, 11, 60, 17)),
        *nmos_with_tie(19.0),
    ]
    code, output = run(write(tmp_path, shapes))
    assert code == 0, output
    assert "clean" in output


def test_short_parallel_run_is_exempt(tmp_path):
    code, output = run(write(tmp_path, [(METAL1, (0, 0, 10, 1)), (METAL1, (0, 1.2, 0.9, 1.36))]))
    assert code == 0, output


def test_well_tie_is_no_nplus(tmp_path):
    shapes = [(ACTIV, (0, 0, 1, 1)), (NWELL, (-0.5, -0.5, 1.5, 1.5))]
    code, output = run(write(tmp_path, shapes))
    assert code == 0, output


# CASES JUST INSIDE EACH RULE

@pytest.mark.parametrize("rule, shapes", [
    ("M1.e", [(METAL1, (0, 0, 10, 0.4)), (METAL1, (0, 0.615, 10, 0.775))]),
    ("M2.e", [(METAL2, (0, 0, 10, 0.5)), (METAL2, (0, 0.735, 10, 0.935))]),
    ("M3.f", [(METAL3, (0, 0, 20, 12)), (METAL3, (0, 12.595, 20, 24))]),
    ("M1.f", [(METAL1, (0, 0, 12, 20)), (METAL1, (12.595, 0, 24, 20))]),
    ("TM2.bR", [(TOPMETAL2, (0, 0, 60, 6)), (TOPMETAL2, (0, 10.995, 60, 17))]),
    ("LU.b", nmos_with_tie(20.05)),
])
def test_violation_fails(tmp_path, rule, shapes):
    code, output = run(write(tmp_path, shapes))
    assert code == 1, output
    assert rule + ":" in output


def test_notch_in_one_shape_counts(tmp_path):
    # a wide rail and a strip on the same net still need the space between them
    shapes = [(METAL1, (0, 0, 10, 0.4)), (METAL1, (0, 0.6, 10, 0.76)), (METAL1, (9.8, 0, 10, 0.76))]
    code, output = run(write(tmp_path, shapes))
    assert code == 1 and "M1.e:" in output, output


# INPUTS IT CANNOT READ

def test_missing_gds_fails(tmp_path):
    code, output = run(tmp_path / "missing.gds")
    assert code != 0 and "no such file" in output


def test_unreadable_gds_fails(tmp_path):
    path = tmp_path / "broken.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 10)
    code, output = run(path)
    assert code != 0 and "rule_check:" in output
