"""Datasheet curves from the records of a sign-off run: loop gain around fp and the zero over temperature."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from himsa import measure  # noqa: E402
from himsa.post_loop import SENSORS, TEMPERATURES_C, sensor_gains  # noqa: E402

CORNERS = ["typ", "slow", "slow_cold", "fast"]
SENSOR = "721"


def corner_folders(spec, bench):
    folders = {corner: spec / bench / corner for corner in CORNERS}
    missing = [str(folder) for folder in folders.values() if not folder.is_dir()]
    if missing:
        raise SystemExit(f"no records in {', '.join(missing)}")
    return folders


def plot_loop(spec, out, run):
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    for corner, folder in corner_folders(spec, "loop").items():
        frequency, gains = sensor_gains(folder, "loop_fine_0")
        gain = gains[SENSOR]
        magnitude.plot(frequency / 1e6, np.abs(gain), label=corner)
        phase.plot(frequency / 1e6, np.degrees(np.angle(gain)), label=corner)
    magnitude.set_ylabel("|T| (V/V)")
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (MHz)")
    phase.axhline(0, color="grey", linewidth=0.5)
    magnitude.legend(fontsize=8)
    magnitude.set_title(f"Open-loop gain at IN1, {SENSOR} plates, chosen trim ({run})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def plot_tempco(spec, out, run):
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for corner, folder in corner_folders(spec, "tempco").items():
        zeros = []
        for k in range(len(TEMPERATURES_C)):
            frequency, gains = sensor_gains(folder, f"tempco_{k}")
            zeros.append(measure.oscillation_zero(frequency, gains[SENSOR], 44.7e6)[0])
        zeros = np.array(zeros)
        axis.plot(TEMPERATURES_C, (zeros / zeros.mean() - 1) * 1e6, marker="o", label=corner)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("zero of loop phase (ppm of mean)")
    axis.legend(fontsize=8)
    axis.set_title(f"Circuit's own drift, sensor model fixed, {SENSOR} plates ({run})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="spec folder of a sign-off run, e.g. build/signoff/himsa/spec")
    parser.add_argument("--run", required=True, help="name of the run for the titles")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    spec, out = Path(args.spec), Path(args.out)
    if SENSOR not in SENSORS:
        raise SystemExit(f"no sensor {SENSOR}")
    plot_loop(spec, out / "loop_gain.png", args.run)
    plot_tempco(spec, out / "tempco.png", args.run)


if __name__ == "__main__":
    main()
