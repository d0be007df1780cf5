"""Writes doc/phase_budget.rst from the budget bench's logs of make budget."""
import re
import sys
from pathlib import Path

from himsa.phase_budget import BIAS_NODES, BUDGET_TERMS, NOISE_SENSOR, SENSORS, STATES, VOLTAGE_STEPPED, step_unit

CORNERS = ["typ", "slow", "slow_cold", "fast"]
COMMAND = "signoff sim signoff/sweeps/himsa_sweeps.toml budget --corner CORNER"
TERM_NAMES = {"divider": "divider", "stage1": "stage 1", "highpass": "high-pass", "stage2": "stage 2",
              "drive": "drive and sensor", "loading": "loading"}
NODE_NAMES = {"pb": "PB", "nb": "NB", "vcm": "VCM", "tail1": "tail 1", "load1": "load 1",
              "tail2": "tail 2", "load2": "load 2", "ctrl": "CTRL", "sns": "SNS", "tune": "TUNE"}
FIXED_STEP_NAMES = {"sns": "5 nA from VSNS", "tune": "0.1 uA from CORR"}
STATE_NAMES = {"startup": "start-up", "regulated": "regulated"}
REQUIRED = ["zero_mhz_721", "flicker_hz_total"]


class DocError(Exception):
    pass


def read_figures(path):
    """'name = number' lines of one corner's log, and the bench's wall time in seconds."""
    path = Path(path)
    if not path.is_file():
        raise DocError(f"{path}: missing")
    figures = {}
    seconds = "not recorded"
    for line in path.read_text(errors="replace").splitlines():
        wall = re.match(r"^budget: (\d+) s wall$", line.strip())
        if wall:
            seconds = wall[1]
        match = re.match(r"^([a-z][a-z0-9_]*) = (\S+)$", line.strip())
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise DocError(f"{path}: not a number: {line.strip()!r}") from None
    for state in STATES:
        if any(name not in state_figures(figures, state) for name in REQUIRED):
            raise DocError(f"{path}: not a complete budget run ({STATE_NAMES[state]} state)")
    return figures, seconds


def state_figures(figures, state):
    """The figures of one state; the first state's names carry no prefix."""
    if state == next(iter(STATES)):
        return figures
    prefix = f"{state}_"
    return {name[len(prefix):]: value for name, value in figures.items() if name.startswith(prefix)}


def step_name(node):
    if node in FIXED_STEP_NAMES:
        return f"{NODE_NAMES[node]} ({FIXED_STEP_NAMES[node]})"
    return f"1 mV {NODE_NAMES[node]}" if node in VOLTAGE_STEPPED else f"1% {NODE_NAMES[node]}"


def number(value, digits=3):
    if value == 0:
        return "0"
    if abs(value) >= 10 ** digits or abs(value) < 1e-3:
        return f"{value:.{digits - 1}e}"
    return f"{value:.{digits}g}"


def table(title, header, rows, widths=None):
    lines = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(w) for w in widths)}")
    lines.append("")
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def zero_table(runs, state):
    header = ["corner", "plates", "zero (MHz)", "excess gain", "slope (deg per 100 ppm)",
              "0 to 70 C (ppm)", "1.08 to 1.32 V (ppm)", "repeat (ppm)"]
    rows = []
    for corner, figures in runs.items():
        for s in SENSORS:
            rows.append([corner, s, f"{figures[f'zero_mhz_{s}']:.4f}", number(figures[f"excess_gain_{s}"]),
                         number(100 * figures[f"slope_deg_per_ppm_{s}"]), number(figures[f"drift_ppm_{s}"]),
                         number(figures[f"supply_ppm_{s}"]), number(figures[f"repeat_ppm_{s}"])])
    return table(f"Loop-phase zero and its moves, {STATE_NAMES[state]} state", header, rows)


def bias_table(runs, state):
    header = ["corner", "plates"] + [step_name(n) for n in BIAS_NODES]
    rows = [[corner, s] + [number(figures[f"sens_ppm_per_{step_unit(n)}_{n}_{s}"]) for n in BIAS_NODES]
            for corner, figures in runs.items() for s in SENSORS]
    return table(f"Shift of the zero in ppm for each bias step, {STATE_NAMES[state]} state", header, rows)


def block_tables(corner, figures, state):
    header = ["term"] + [f"{s} gain" for s in SENSORS] + [f"{s} phase (deg)" for s in SENSORS]
    rows = [[TERM_NAMES[t]] + [number(figures[f"gain_{t}_{s}"]) for s in SENSORS]
            + [number(figures[f"phase_deg_{t}_{s}"]) for s in SENSORS] for t in BUDGET_TERMS]
    lines = table(f"Block transfers at the zero, {corner}, {STATE_NAMES[state]} state", header, rows)

    s = NOISE_SENSOR
    header = ["term", "0 to 70 C", "1.08 to 1.32 V"] + [step_name(n) for n in BIAS_NODES]
    rows = []
    for t in BUDGET_TERMS:
        rows.append([TERM_NAMES[t], f"{figures[f'drift_deg_{t}_{s}']:.3f}", f"{figures[f'supply_deg_{t}_{s}']:.3f}"]
                    + [f"{figures[f'sens_deg_per_{step_unit(n)}_{n}_{t}_{s}']:.4f}" for n in BIAS_NODES])
    rows.append(["zero, from the phases (ppm)", number(figures[f"drift_ppm_linear_{s}"]),
                 number(figures[f"supply_ppm_linear_{s}"])]
                + [number(figures[f"sens_ppm_per_{step_unit(n)}_{n}_linear_{s}"]) for n in BIAS_NODES])
    rows.append(["zero, found (ppm)", number(figures[f"drift_ppm_{s}"]), number(figures[f"supply_ppm_{s}"])]
                + [number(figures[f"sens_ppm_per_{step_unit(n)}_{n}_{s}"]) for n in BIAS_NODES])
    lines += table(f"Phase moves at the nominal zero in degrees, {corner}, {s} plates, {STATE_NAMES[state]} state",
                   header, rows)
    return lines


def held(figures, name, node):
    """A figure of a node, or "held" where the state holds the node and it has no noise."""
    return number(figures[name]) if name in figures or node not in VOLTAGE_STEPPED else "held"


def flicker_table(runs, state):
    header = ["corner"] + [NODE_NAMES[n] for n in BIAS_NODES] + ["power sum", "correlated"]
    rows = [[corner] + [held(figures, f"flicker_hz_{n}", n) for n in BIAS_NODES]
            + [number(figures["flicker_hz_power_sum"]), number(figures["flicker_hz_total"])]
            for corner, figures in runs.items()]
    return table(f"Flicker-FM floor of the Allan deviation in Hz, {NOISE_SENSOR} plates, "
                 f"{STATE_NAMES[state]} state (estimate)", header, rows)


def noise_table(runs, state):
    header = ["corner"] + [f"{NODE_NAMES[n]} (uV, ppm/mV)" for n in BIAS_NODES]
    rows = [[corner] + [f"{held(figures, f'noise_uv_1hz_{n}', n)}, "
                        f"{number(figures[f'sens_ppm_per_mv_{n}_{NOISE_SENSOR}'])}"
                        for n in BIAS_NODES] for corner, figures in runs.items()]
    return table(f"Node noise at 1 Hz per root hertz, and the zero's sensitivity to the node, "
                 f"{STATE_NAMES[state]} state", header, rows)


def check_table(runs, seconds):
    header = ["corner", "wall time (s)", "4kTR of 10 kohm", "4kTR of an rppd"] + \
        [f"NB chain, {STATE_NAMES[state]}, {s}" for state in STATES for s in SENSORS]
    rows = [[corner, seconds[corner], f"{figures['noise_check_ratio']:.4f}",
             f"{figures['noise_check_rppd_ratio']:.4f}"]
            + [f"{state_figures(figures, state)[f'chain_ratio_nb_{s}']:.4f}" for state in STATES for s in SENSORS]
            for corner, figures in runs.items()]
    return table("Checks of each run", header, rows)


def document(runs, seconds, source):
    lines = [f".. Generated by make budget, which runs {COMMAND} for {', '.join(runs)}; do not edit.", "",
             "Phase budget", "============", ""]
    lines += [
        "Each corner is one run of the ``budget`` bench by the command that ``make budget`` uses, all",
        f"at commit {source}. The gain stages are the extracted netlist of the drawn layout (with",
        "parasitic capacitance), and every other cell is its schematic. The loop is opened at IN1",
        "with every block's real load and the chosen trim. Each block's transfer is read from node",
        "voltages of the voltage-injection run at the falling zero of loop phase near fp, which",
        "double injection finds. Loading is the double-injection loop gain over the product of the",
        "block transfers, so the six phases of a sensor add up to zero. It stands for the divider",
        "output driving the stage-1 input. The drive term is v(SNS)/v(OUT2), so it holds the sensor.",
        "",
        "Every run covers two states of the amplitude loop. In the start-up state CTRL is left at",
        "the open loop's own operating point, near VSS, so the drive steers its whole current to",
        "SNS. In the regulated state an ideal source in the bench holds the internal node CTRL at",
        f"{STATES['regulated']:g} V, the settled level of the typ transient on 721 plates, at every corner and",
        "sensor. The source is a bench device for the budget only, and the cells are unchanged.",
        "Where the held level leaves the excess gain below one, the running loop would settle",
        "at a lower CTRL, so that corner's regulated figures are for a state it does not reach.",
        "",
        "Moves are the phase changes of each term at the nominal zero frequency, from 0 to 70 C,",
        "from 1.08 to 1.32 V, and for each bias step. Their sum over the loop-phase slope predicts",
        "the zero's shift, which is given beside the shift found. A bias step draws 1% of the",
        "node's reference current (the sum of its diode fingers, or its resistor to VSS) from the",
        "node to VSS, so it raises the current of the PMOS mirrors and lowers that of the NB",
        "mirrors. CTRL has no reference current, so it is raised by 1 mV instead, through its",
        "source when held and by a current sized from its DC resistance when free. The servo holds",
        "SNS, so SNS is stepped by 5 nA drawn from its target tap VSNS, and TUNE by 0.1 uA drawn",
        "from the drive's mirror node, which the servo takes up. Every figure here is small-signal.",
        "The gain stages do not clip, so the running loop sits near this small-signal zero (the",
        "start-up bench's zero_offset row).",
        "",
    ]
    for state in STATES:
        view = {corner: state_figures(figures, state) for corner, figures in runs.items()}
        lines += zero_table(view, state) + bias_table(view, state)
    for corner, figures in runs.items():
        for state in STATES:
            lines += block_tables(corner, state_figures(figures, state), state)
    lines += [
        "Flicker",
        "-------",
        "",
        "Each node's flicker coefficient (``f S_v`` at 1 Hz and 10 Hz, the larger) times the square of",
        "the zero's sensitivity to that node gives ``h_-1`` and the floor ``f0 sqrt(2 ln2 h_-1)``. The power",
        "sum over the nodes counts NB twice, because its noise reaches the loop through the tail and",
        "load nodes and CTRL. The correlated figure is .noise at one node that sums the leaf nodes",
        "(all but NB) weighted by their sensitivities, which keeps the correlation. A held CTRL has",
        "no noise, so the regulated state counts every node but CTRL.",
        "",
    ]
    for state in STATES:
        view = {corner: state_figures(figures, state) for corner, figures in runs.items()}
        lines += flicker_table(view, state) + noise_table(view, state)
    lines += check_table(runs, seconds)
    return "\n".join(lines).rstrip() + "\n"


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m himsa.budget_doc RUN_FOLDER OUTPUT")
    folder, output = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        logs = {corner: read_figures(folder / f"{corner}.log") for corner in CORNERS}
    except DocError as error:
        sys.exit(f"budget_doc: {error}")
    runs = {corner: figures for corner, (figures, _) in logs.items()}
    seconds = {corner: wall for corner, (_, wall) in logs.items()}
    source_path = folder / "source.txt"
    source = source_path.read_text().strip() if source_path.is_file() else "not recorded"
    output.write_text(document(runs, seconds, source))


if __name__ == "__main__":
    main()
