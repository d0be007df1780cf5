"""Datasheet curves from the records of a sign-off run: loop gain around fp, the zero over temperature, Allan deviation."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from himsa import allan, measure, model  # noqa: E402
from himsa import phase_budget as budget  # noqa: E402
from himsa.post_loop import SENSORS, TEMPERATURES_C, sensor_gains  # noqa: E402

CORNERS = ["typ", "slow", "slow_cold", "fast"]
SENSOR = model.MAIN_SENSOR
NODE_LABELS = {"sns": "SNS", "tune": "servo TUNE", "vcm": "VCM", "tail1": "stage 1 tail_bias", "tail2": "stage 2 tail_bias",
               "load1": "stage 1 load_bias", "load2": "stage 2 load_bias", "ctrl": "CTRL", "pb": "PB"}
SHOWN_HZ = 0.5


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


def allan_curve(state, name, ppm_per_volt, carrier, taus):
    frequency, density = budget.read_density(state, name)
    h0, h_minus1 = allan.power_law_fit(*model.fractional_density(frequency, density, ppm_per_volt))
    return allan.power_law_adev(h0, h_minus1, taus) * carrier


def plot_allan(spec, out, run):
    """The model's closed sum at typ and every node alone that reaches SHOWN_HZ."""
    folder = spec / "model" / "typ"
    values = budget.read_printed(folder / "command.log")
    try:
        carrier = values[f"f_model_mhz_{SENSOR}"] * 1e6
    except KeyError:
        raise SystemExit(f"{folder / 'command.log'}: no model frequency; the run did not finish")
    taus = np.logspace(-1, 1, 41)
    figure, axis = plt.subplots(figsize=(6, 4))
    # a sum node reads 1 V per ppm
    axis.loglog(taus, allan_curve(folder / "state", "frequency_closed", 1.0, carrier, taus), color="black",
                linewidth=2, label="all nodes, correlated")
    for name in model.LEAF_NODES:
        curve = allan_curve(folder / "state", name, values[f"weight_ppm_per_mv_{name}"] * 1e3, carrier, taus)
        if curve.max() >= SHOWN_HZ:
            axis.loglog(taus, curve, label=NODE_LABELS.get(name, name))
    axis.axhline(10, color="red", linewidth=0.8, linestyle="--", label="limit, 10 Hz")
    axis.axhline(3, color="grey", linewidth=0.8, linestyle=":", label="stretch, 3 Hz")
    axis.set_xlabel("tau (s)")
    axis.set_ylabel("Allan deviation (Hz)")
    axis.set_title(f"Model estimate at typ, {SENSOR} plates, amplitude loop closed ({run})", fontsize=9)
    axis.legend(fontsize=7, loc="center right")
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
    plot_allan(spec, out / f"allan_{SENSOR}.png", args.run)


if __name__ == "__main__":
    main()
