"""Allan deviation against tau from a model run: the closed sum and each node alone."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from himsa import allan, model  # noqa: E402
from himsa import phase_budget as budget  # noqa: E402

LABELS = {"sns": "SNS", "vcm": "VCM", "tail1": "stage 1 tail_bias", "tail2": "stage 2 tail_bias",
          "load1": "stage 1 load_bias", "load2": "stage 2 load_bias", "ctrl": "CTRL", "pb": "PB"}
SHOWN_HZ = 0.5


def figures(run):
    text = (run / "command.log").read_text()
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            values[name.strip()] = float(value)
    return values


def deviation(state, name, ppm_per_volt, carrier, taus):
    frequency, density = budget.read_density(state, name)
    h0, h_minus1 = allan.power_law_fit(*model.fractional_density(frequency, density, ppm_per_volt))
    return allan.power_law_adev(h0, h_minus1, taus) * carrier


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of one model run, e.g. build/.../spec/model/typ")
    parser.add_argument("--run-name", required=True, help="name of the run for the title")
    parser.add_argument("--out", default="doc/allan_721.png")
    args = parser.parse_args()
    run = Path(args.run)
    values = figures(run)
    try:
        carrier = values[f"f_model_mhz_{model.MAIN_SENSOR}"] * 1e6
    except KeyError:
        raise SystemExit(f"{run / 'command.log'}: no model frequency; the run did not finish")
    taus = np.logspace(-1, 1, 41)
    figure, axis = plt.subplots(figsize=(6, 4))
    # a sum node reads 1 V per ppm
    axis.loglog(taus, deviation(run / "state", "frequency_closed", 1.0, carrier, taus), color="black",
                linewidth=2, label="all nodes, correlated")
    for name in model.LEAF_NODES:
        curve = deviation(run / "state", name, values[f"weight_ppm_per_mv_{name}"] * 1e3, carrier, taus)
        if curve.max() >= SHOWN_HZ:
            axis.loglog(taus, curve, label=LABELS.get(name, name))
    axis.axhline(10, color="red", linewidth=0.8, linestyle="--", label="limit, 10 Hz")
    axis.axhline(3, color="grey", linewidth=0.8, linestyle=":", label="stretch, 3 Hz")
    axis.set_xlabel("tau (s)")
    axis.set_ylabel("Allan deviation (Hz)")
    axis.set_title(f"Model estimate, {model.MAIN_SENSOR} plates, amplitude loop closed ({args.run_name})", fontsize=9)
    axis.legend(fontsize=7, loc="center right")
    figure.tight_layout()
    figure.savefig(args.out, dpi=90)


if __name__ == "__main__":
    main()
