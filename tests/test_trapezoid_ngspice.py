import math
import shutil
import subprocess
from pathlib import Path

import pytest

from himsa import measure

CASE = Path(__file__).parent / "cases" / "lc_tank.spice"
STEP = 149e-12


def test_step_correction_on_an_ideal_tank(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed"
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    deck = tmp_path / "case.spice"
    deck.write_text(CASE.read_text())
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, check=True, capture_output=True, timeout=60)
    time, (voltage,) = measure.read_real_probes(tmp_path / "lc_tank.txt", 1)
    exact = 1 / (2 * math.pi * math.sqrt(1e-6 * 12.6777e-12))
    simulated = measure.zero_crossing_frequency(time, voltage, 0.1e-6, 1e-6)
    # the raw figure reads low by about (w h)^2/12, some 140 ppm here
    assert simulated / exact - 1 == pytest.approx(-(2 * math.pi * exact * STEP) ** 2 / 12, rel=0.1)
    assert measure.trapezoid_corrected(simulated, STEP) / exact - 1 == pytest.approx(0, abs=5e-6)
