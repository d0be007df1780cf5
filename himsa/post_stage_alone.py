"""Phase margin of the drawn gain stage alone from the stage_alone bench's records."""
import os
import sys
from pathlib import Path

from himsa import measure

SETTINGS = [(divsel, code) for divsel in (0, 1) for code in range(16)]


def return_ratio(folder, tag):
    frequency, voltage_run = measure.read_complex_probes(folder / f"stage_{tag}_v.txt", 3)
    _, current_run = measure.read_complex_probes(folder / f"stage_{tag}_i.txt", 3)
    # a negative-feedback loop: the return ratio is minus the loop gain
    return frequency, -measure.loop_gain(voltage_run[0], voltage_run[1], current_run[2])


def figures(folder):
    folder = Path(folder)
    lines = []
    for divsel, code in SETTINGS:
        tag = f"d{divsel}c{code}"
        frequency, ratio = return_ratio(folder, tag)
        margin = measure.phase_margin(frequency, ratio)
        lines.append(f"pm_deg = {margin:.3f}")
        lines.append(f"pm_{tag} = {margin:.3f}")
        lines.append(f"crossover_mhz_{tag} = {measure.crossover(frequency, ratio) / 1e6:.1f}")
    return lines


def main():
    try:
        lines = figures(os.environ.get("SIGNOFF_DIR", "."))
    except measure.MeasureError as error:
        sys.exit(f"stage_alone: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
