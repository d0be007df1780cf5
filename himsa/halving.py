"""Step-halving check of the start-up transient's frequency: 50, 75, 150, 300 and 600 steps a period.

The trapezoidal rule reads low by about (w h)^2 / 12, so each halving of the step should cut the
raw error to a quarter, and the corrected frequency should not move. Richardson's estimate from
the two finest runs, f_h + (f_h - f_2h) / 3, gives the step-free frequency to hold them against.
"""
import math
import re
import subprocess
import sys
from pathlib import Path

from himsa import bench, measure, sensor, startup

PLATES = "721"
STEPS_PER_PERIOD = [50, 75, 150, 300, 600]
CENTRE = 44.7e6
# the corrected frequencies must agree with the step-free estimate to this
AGREEMENT_PPM = 20.0


def step_for(steps):
    return 1 / (CENTRE * steps)


def template_with_step(folder, step):
    """The start-up deck with its fixed step replaced."""
    text = startup.TRANSIENT.read_text()
    line = re.compile(r"(?m)^tran\s+\S+\s+(\S+)\s+(\S+)\s+\S+\s*$")
    if not line.search(text):
        raise measure.MeasureError(f"{startup.TRANSIENT}: no tran line with a fixed step")
    text = line.sub(lambda match: f"tran {step:.6g} {match[1]} {match[2]} {step:.6g}", text)
    path = Path(folder) / f"startup_{step * 1e12:.2f}ps.spice"
    path.write_text(text)
    return path


def settled_frequency(record):
    time, (out, _, _, _) = measure.read_real_probes(record, 4)
    end = time[-1]
    return measure.zero_crossing_frequency(time, out, end - startup.SETTLED_SPAN, end)


def richardson(fine, coarse):
    return fine + (fine - coarse) / 3


def figures(raw):
    """raw: steps a period -> (step, simulated frequency)."""
    corrected = {steps: measure.trapezoid_corrected(f, step) for steps, (step, f) in raw.items()}
    finest, second = STEPS_PER_PERIOD[-1], STEPS_PER_PERIOD[-2]
    limit = richardson(raw[finest][1], raw[second][1])
    lines = [f"f_extrapolated_mhz = {limit / 1e6:.7f}"]
    worst = 0.0
    for steps in STEPS_PER_PERIOD:
        step, simulated = raw[steps]
        raw_ppm = (simulated / limit - 1) * 1e6
        corrected_ppm = (corrected[steps] / limit - 1) * 1e6
        predicted_ppm = -((2 * math.pi * simulated * step) ** 2) / 12 * 1e6
        worst = max(worst, abs(corrected_ppm))
        lines += [f"f_raw_mhz_{steps} = {simulated / 1e6:.7f}",
                  f"raw_error_ppm_{steps} = {raw_ppm:.2f}",
                  f"predicted_error_ppm_{steps} = {predicted_ppm:.2f}",
                  f"corrected_error_ppm_{steps} = {corrected_ppm:.2f}"]
    lines.append(f"worst_corrected_error_ppm = {worst:.2f}")
    lines.append(f"agrees = {int(worst <= AGREEMENT_PPM)}")
    return lines


def main():
    header, netlist, folder = bench.environment("halving")
    if PLATES not in sensor.PLATES:
        sys.exit(f"halving: no sensor model of {PLATES} plates")
    raw = {}
    try:
        for steps in STEPS_PER_PERIOD:
            step = step_for(steps)
            run = folder / f"steps_{steps}"
            run.mkdir(parents=True, exist_ok=True)
            startup.run_deck(template_with_step(run, step), PLATES, header, netlist, run)
            raw[steps] = (step, settled_frequency(run / "startup.txt"))
        lines = figures(raw)
    except (measure.MeasureError, subprocess.TimeoutExpired) as error:
        sys.exit(f"halving: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
