"""Phase budget bench: each block's transfer at the loop-phase zero, its moves, and bias-node flicker."""
import concurrent.futures
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from himsa import bench, measure

ROOT = Path(__file__).resolve().parent.parent
SENSORS = ["631", "721", "919"]
BAND_CENTRE = 44.7e6
SCAN = (44.2e6, 45.2e6, 2001)
SUPPLY_RANGE = (1.08, 1.32)
TEMPERATURES_C = (0, 70)
BIAS_STEP = 0.01
NOISE_SENSOR = "721"
NOISE_SCAN = (1, 1000, 10)  # Hz, Hz, points a decade
FLICKER_AT_HZ = (1, 10)
CHECK_RESISTOR = 10e3
BOLTZMANN = 1.380649e-23
RUN_LIMIT_S = 1800
WORKERS = 2

# BLOCKS
# Each block's transfer is v(output)/v(input) in the voltage-injection run. Bench nodes carry
# the sensor as a suffix, core nodes sit under the instance xdut<sensor>.
BLOCKS = [
    ("divider", "ret", "sns"),
    ("stage1", "out1", "fwd"),
    ("highpass", "in2", "out1"),
    ("stage2", "out2", "in2"),
    ("drive", "sns", "out2"),
]
BENCH_NODES = ("sns", "ret", "fwd")
CORE_NODES = ("out1", "in2", "out2")
PROBES = BENCH_NODES + CORE_NODES

# BIAS NODES
# Schematic paths below himsa_core. An extracted cell is flat, so xstage1.xota.tail_bias is
# found there as node xota_tail_bias of xstage1. Each node is perturbed by drawing 1% of its
# reference current to VSS, except CTRL, which has no reference and is raised by 1 mV, and the
# servo's two nodes, which are stepped by a fixed bench current (FIXED_STEPS).
BIAS_NODES = {
    "pb": "pb",
    "nb": "nb",
    "vcm": "vcm",
    "tail1": "xstage1.xota.tail_bias",
    "load1": "xstage1.xota.load_bias",
    "tail2": "xstage2.xota.tail_bias",
    "load2": "xstage2.xota.load_bias",
    "ctrl": "ctrl",
    "sns": "sns",
    "tune": "xservo.tune",
}
VOLTAGE_STEPPED = {"ctrl"}
# SNS is the bench's own node of the pin. The servo holds it at its target, so a current into
# SNS would be cancelled, and its step is drawn from the VSNS tap (about 1 mV), which SNS follows.
# A current into the drive's mirror node, such as NB's sink in the servo, is taken up by the
# servo with SNS held and shows only at TUNE, so TUNE is stepped by 1% of that 10 uA sink drawn
# from the mirror node.
FIXED_STEPS = {"sns": ("xservo.vsns", 5e-9), "tune": ("corr", 1e-7)}
STEP_MV = 1.0
TRIAL_CURRENT = 1e-8
# NB reaches the loop only through the tail and load mirrors, the level loop's sink on CTRL and
# the servo's sink, so the correlated sum leaves it out
LEAF_NODES = ["pb", "vcm", "tail1", "load1", "tail2", "load2", "ctrl", "sns", "tune"]

# STATES
# The open loop's own operating point has CTRL near VSS, as at start-up. The regulated state
# holds CTRL at its settled level from the typ transient on 721 plates, at every corner and
# sensor, with an ideal source on the internal node.
STATES = {"startup": None, "regulated": 0.31}
CHAIN_TOLERANCE = 0.1
MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
RESISTOR_MODELS = {"rppd", "rhigh", "rsil"}
INCLUDES = ["bench/sensor_models.spice", "bench/fixtures.spice", "bench/trim_settings.spice",
            "bench/open_loop_circuit.spice"]


class BudgetError(measure.MeasureError):
    pass


def probe_node(node, sensor):
    return f"xdut{sensor}.{node}" if node in CORE_NODES else f"{node}_{sensor}"


def bias_node(name, sensor, paths=BIAS_NODES):
    return f"sns_{sensor}" if name == "sns" else f"xdut{sensor}.{paths[name]}"


def step_node(name, sensor, paths=BIAS_NODES):
    """Where a bias node's step current is drawn."""
    return f"xdut{sensor}.{FIXED_STEPS[name][0]}" if name in FIXED_STEPS else bias_node(name, sensor, paths)


def step_unit(node):
    return "step" if node in VOLTAGE_STEPPED or node in FIXED_STEPS else "pct"


# NETLIST

def read_subckts(*texts):
    """Every subcircuit of the texts: name -> (ports, [(instance, nodes, model)]), all lower case."""
    subckts = {}
    current = None
    for text in texts:
        lines = []
        for line in text.splitlines():
            line = line.split("$")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        for line in lines:
            fields = line.lower().split()
            if not fields or fields[0].startswith("*"):
                continue
            if fields[0] == ".subckt":
                ports = [f for f in fields[2:] if "=" not in f]
                current = subckts[fields[1]] = (ports, [])
            elif fields[0] == ".ends":
                current = None
            elif current is not None and fields[0][0] in "xmrcli":
                positional = [f for f in fields[1:] if "=" not in f]
                current[1].append((fields[0], positional[:-1], positional[-1]))
    return subckts


def has_node(subckts, cell, node):
    ports, elements = subckts[cell]
    return node in ports or any(node in e[1] for e in elements)


def resolve(subckts, path, top="himsa_core"):
    """The subcircuit that owns the last node of path, with the instance names that lead to it.

    Where an instance is missing, the rest of the path is taken as one flat node name joined
    by underscores, as an extracted netlist names the inner nodes of its subcircuits.
    """
    *instances, node = path.lower().split(".")
    cell = top
    for depth, instance in enumerate(instances):
        found = [e for e in subckts[cell][1] if e[0] == instance]
        if found and found[0][2] in subckts:
            cell = found[0][2]
            continue
        flat = "_".join(instances[depth:] + [node])
        if has_node(subckts, cell, flat):
            return cell, instances[:depth], flat
        raise BudgetError(f"{path}: no instance {instance} and no node {flat} in {cell}")
    if not has_node(subckts, cell, node):
        raise BudgetError(f"{path}: no node {node} in {cell}")
    return cell, instances, node


def node_paths(subckts):
    """Each bias node's path below himsa_core as the netlist names it."""
    paths = {}
    for name, path in BIAS_NODES.items():
        if name == "sns":
            paths[name] = path
            continue
        _, instances, node = resolve(subckts, path)
        paths[name] = ".".join(instances + [node])
    return paths


def is_diode(nodes, node):
    """A MOS with its gate and one channel end on node; extraction may swap drain and source."""
    drain, gate, source = nodes[:3]
    return gate == node and node in (drain, source) and drain != source


def reference_devices(subckts, cell, node, prefix):
    """Diode-connected MOS on node, else a resistor from node to VSS, searched down the hierarchy."""
    ports, elements = subckts[cell]
    diodes = [(prefix + [name], model) for name, nodes, model in elements
              if model in MOS_MODELS and is_diode(nodes, node)]
    resistors = [(prefix + [name], model) for name, nodes, model in elements
                 if model in RESISTOR_MODELS and set(nodes[:2]) == {node, "vss"}]
    found = diodes or resistors
    for name, nodes, model in elements:
        if model in subckts and node in nodes:
            child_ports = subckts[model][0]
            if len(child_ports) == len(nodes):
                found = found + reference_devices(subckts, model, child_ports[nodes.index(node)], prefix + [name])
    return found


def reference_vector(subckts, name, sensor):
    """ngspice expression of the DC current that sets the bias node's level.

    Parallel diode fingers add up. Extraction may swap a finger's drain and source, which
    turns the sign of its ids, so each finger's current is taken as a magnitude.
    """
    cell, instances, node = resolve(subckts, BIAS_NODES[name])
    devices = reference_devices(subckts, cell, node, instances)
    diodes = [d for d in devices if d[1] in MOS_MODELS]
    if len({model for _, model in diodes}) > 1:
        raise BudgetError(f"bias node {name}: diodes of more than one model")
    if diodes:
        vectors = [f"@n.{'.'.join([f'xdut{sensor}'] + path)}.n{model}[ids]" for path, model in diodes]
        return vectors[0] if len(vectors) == 1 else " + ".join(f"abs({v})" for v in vectors)
    if len(devices) != 1:
        raise BudgetError(f"bias node {name}: {len(devices)} reference devices, expected one")
    path, _ = devices[0]
    return f"@n.{'.'.join([f'xdut{sensor}'] + path)}.nr1[ibody]"


# VARIANTS

@dataclass
class Variant:
    tag: str
    supply: float = None
    temperature: float = None
    bias: str = None


def variants():
    """Two decks of eight variants that run side by side.

    Every step is set back before the next, and the repeat of nominal in the second deck
    checks that the two decks agree, so the last three bias steps balance the decks.
    """
    steps = [Variant(f"bias_{name}", bias=name) for name in BIAS_NODES]
    bias = [Variant("nominal")] + steps[:-3]
    moves = [Variant("nominal_a"),
             Variant("supply_low", supply=SUPPLY_RANGE[0]), Variant("supply_high", supply=SUPPLY_RANGE[1])]
    moves += steps[-3:] + [Variant("cold", temperature=TEMPERATURES_C[0]),
                           Variant("hot", temperature=TEMPERATURES_C[1])]
    return [bias, moves]


# DECKS

def include_lines(header, netlist, nodeset=None):
    lines = [f'.include "{header}"', f'.include "{netlist}"', f'.include "{ROOT / "cells/himsa.spice"}"']
    lines += [f'.include "{ROOT / name}"' for name in INCLUDES]
    if nodeset:
        lines.append(f'.include "{nodeset}"')
    return lines


def netlist_paths(netlist):
    return node_paths(read_subckts(Path(netlist).read_text(), (ROOT / "cells/himsa.spice").read_text()))


def hold_lines(hold, paths, sensors=SENSORS):
    """Ideal sources that hold CTRL of every loop at the regulated level; none at start-up."""
    if hold is None:
        return []
    lines = ["", "* CTRL HELD AT THE REGULATED LEVEL"]
    return lines + [f"Vhold{s} {bias_node('ctrl', s, paths)} 0 dc {hold:g}" for s in sensors]


def operating_deck(header, netlist, hold=None, sensors=SENSORS):
    """The three open loops' operating point, from which every later deck takes its nodesets.

    With CTRL free, a trial current drawn from CTRL then gives its DC resistance, which sizes
    the 1 mV step.
    """
    paths = netlist_paths(netlist)
    lines = ["Operating point of the three open loops, chosen trim"] + include_lines(header, netlist)
    lines += hold_lines(hold, paths, sensors)
    control = ["", ".control", "op", "print all > operating.txt"]
    if hold is None:
        lines += ["", "* CTRL TRIAL"] + [f"Itrial{s} {bias_node('ctrl', s, paths)} 0 dc 0" for s in sensors]
        control += [f"alter @itrial{s}[dc] = {TRIAL_CURRENT:g}" for s in sensors]
        control += ["op", "print " + " ".join(f"v({bias_node('ctrl', s, paths)})" for s in sensors)
                    + " > ctrl_trial.txt"]
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


def ctrl_currents(operating, trial, paths, sensors=SENSORS):
    """Current into CTRL of each loop that raises it by STEP_MV, from the trial's move."""
    currents = {}
    for s in sensors:
        node = bias_node("ctrl", s, paths)
        try:
            moved = trial[f"v({node})"] - operating[node]
        except KeyError:
            raise BudgetError(f"the CTRL trial or the operating point holds no {node}") from None
        if moved >= 0:
            raise BudgetError(f"{s} plates: drawing current from CTRL did not lower it")
        currents[s] = STEP_MV * 1e-3 * TRIAL_CURRENT / moved
    return currents


def nodeset_text(operating):
    """.nodeset of every node voltage in a printed operating point; device-internal nodes are left out."""
    nodes = {name: value for name, value in operating.items() if "#" not in name and "(" not in name}
    if not nodes:
        raise BudgetError("the operating point holds no node voltages")
    return "".join(f".nodeset v({name})={value:.10g}\n" for name, value in sorted(nodes.items()))


def budget_deck(header, netlist, chosen, sensors=SENSORS, scan=SCAN, nodeset=None, hold=None, ctrl_current=None):
    """ngspice deck that writes, per variant, op_<tag>.txt, <tag>_v.txt and <tag>_i.txt.

    CTRL is stepped through its holding source when held, else by ctrl_current (amperes into
    the node, per sensor).
    """
    subckts = read_subckts(Path(netlist).read_text(), (ROOT / "cells/himsa.spice").read_text())
    paths = node_paths(subckts)
    references = {(name, s): reference_vector(subckts, name, s)
                  for name in BIAS_NODES if name not in VOLTAGE_STEPPED and name not in FIXED_STEPS for s in sensors}
    if hold is None and any(name in VOLTAGE_STEPPED for name in (v.bias for v in chosen)) and ctrl_current is None:
        raise BudgetError("a free CTRL needs its step current")

    lines = [f"Phase budget of the loop opened at IN1, {len(chosen)} variants, chosen trim"]
    lines += include_lines(header, netlist, nodeset)
    lines += hold_lines(hold, paths, sensors)
    lines.append("")
    lines.append("* BIAS STEPS")
    for s in sensors:
        for name in BIAS_NODES:
            lines.append(f"Istep_{name}_{s} {step_node(name, s, paths)} 0 dc 0")

    voltage_probes = " ".join(
        " ".join(f"v({probe_node(p, s)})" for p in PROBES) + f" i(vinj{s})" for s in sensors)
    current_probes = " ".join(f"i(vinj{s})" for s in sensors)
    op_probes = " ".join(
        " ".join(f"v({bias_node(name, s, paths)})" for name in BIAS_NODES) + f" i(vsup{s})" for s in sensors)
    sweep = f"ac lin {scan[2]} {scan[0]:g} {scan[1]:g}"

    # option temp is never set back, so the temperature steps close the deck
    heated = [v.temperature is not None for v in chosen]
    if heated != sorted(heated):
        raise BudgetError("temperature variants must come last in their deck")
    # const keeps the nominal figures visible from every later analysis
    control = [".control", "op", "setplot const"]
    control += [f"let vnominal_{s} = @vsup{s}[dc]" for s in sensors]
    for (name, s), vector in references.items():
        control.append(f"let iref_{name}_{s} = abs({vector})")
    control.append("print " + " ".join(f"iref_{name}_{s}" for name, s in references) + " > references.txt")
    for variant in chosen:
        control.append(f"* {variant.tag.upper()}")
        if variant.supply is not None:
            control += [f"alter @vsup{s}[dc] = {variant.supply}" for s in sensors]
        if variant.temperature is not None:
            control.append(f"option temp = {variant.temperature}")
        if variant.bias in VOLTAGE_STEPPED and hold is not None:
            control += [f"alter @vhold{s}[dc] = {hold + STEP_MV * 1e-3:g}" for s in sensors]
        elif variant.bias in VOLTAGE_STEPPED:
            control += [f"alter @istep_{variant.bias}_{s}[dc] = {ctrl_current[s]:.6e}" for s in sensors]
        elif variant.bias in FIXED_STEPS:
            control += [f"alter @istep_{variant.bias}_{s}[dc] = {FIXED_STEPS[variant.bias][1]:g}" for s in sensors]
        elif variant.bias is not None:
            for s in sensors:
                control.append(f"let step = {BIAS_STEP} * iref_{variant.bias}_{s}")
                control.append(f"alter @istep_{variant.bias}_{s}[dc] = step")
        control.append("op")
        control.append(f"print {op_probes} > op_{variant.tag}.txt")
        control += [f"alter @vinj{s}[acmag] = 1" for s in sensors]
        control += [f"alter @iinj{s}[acmag] = 0" for s in sensors]
        control += [sweep, f"wrdata {variant.tag}_v.txt {voltage_probes}"]
        control += [f"alter @vinj{s}[acmag] = 0" for s in sensors]
        control += [f"alter @iinj{s}[acmag] = 1" for s in sensors]
        control += [sweep, f"wrdata {variant.tag}_i.txt {current_probes}"]
        if variant.supply is not None:
            control += [f"alter @vsup{s}[dc] = vnominal_{s}" for s in sensors]
        if variant.bias in VOLTAGE_STEPPED and hold is not None:
            control += [f"alter @vhold{s}[dc] = {hold:g}" for s in sensors]
        elif variant.bias is not None:
            control += [f"alter @istep_{variant.bias}_{s}[dc] = 0" for s in sensors]
    control += [".endc", ".end"]
    return "\n".join(lines + [""] + control) + "\n"


def noise_deck(header, netlist, weights, levels, sensor=NOISE_SENSOR, scan=NOISE_SCAN, nodeset=None, hold=None):
    """.noise at every free bias node of one sensor's loop and at their sum weighted by the zero's sensitivity.

    weights are ppm per mV of each node in LEAF_NODES, levels the nodes' nominal voltages. The
    sum node reads 1 V for 1 ppm of frequency, so that its noise keeps the nodes' correlation.
    A held CTRL has no noise of its own and gets no output.
    """
    paths = netlist_paths(netlist)
    lines = [f"Bias-node noise with flicker, {sensor} plates, chosen trim"]
    lines += include_lines(header, netlist, nodeset)
    lines += hold_lines(hold, paths, [sensor])
    lines += ["", "* KLU breaks .noise", ".options sparse", ""]
    terms = " + ".join(f"({weights[node] * 1e3:.8g})*(v({bias_node(node, sensor, paths)}) - ({levels[node]:.10g}))"
                       for node in LEAF_NODES)
    lines += ["* FREQUENCY SUM", f"Bfrequency frequency_sum 0 v = {terms}", ""]
    lines += ["* NOISE CHECK", f"Rcheck noise_check 0 {CHECK_RESISTOR:g}",
              "Xrppd_check rppd_check 0 0 rppd w=1e-6 l=20e-6", ""]
    sweep = f"dec {scan[2]} {scan[0]:g} {scan[1]:g}"
    control = [".control"]
    outputs = [(name, bias_node(name, sensor, paths)) for name in noisy_nodes(hold)]
    outputs += [("frequency", "frequency_sum"), ("resistor", "noise_check"), ("rppd", "rppd_check")]
    # the input source only names the analysis; its AC value does not touch output noise
    for k, (name, node) in enumerate(outputs):
        control.append(f"noise v({node}) vinj{sensor} {sweep}")
        control.append(f"wrdata noise_{name}.txt noise{2 * k + 1}.onoise_spectrum")
    control += ["op", "print @n.xrppd_check.nr1[r_dc] > rppd_check.txt", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def noisy_nodes(hold):
    return [name for name in BIAS_NODES if hold is None or name not in VOLTAGE_STEPPED]


# RUNS

def run_deck(text, folder, name):
    """Runs one deck in folder with ngspice in batch mode; any error voids the run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.spice").write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", f"{name}.spice"], cwd=folder, stdout=out,
                              stderr=subprocess.STDOUT, timeout=RUN_LIMIT_S)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or re.search(
            r"(?mi)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|warning from checkvalid"
            r"|transient op started", text):
        raise BudgetError(f"{name}: ngspice failed, see {log}")
    return folder


# RECORDS

def read_printed(path):
    """Scalars that ngspice's print wrote as 'name = value'."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path}: missing")
    values = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise BudgetError(f"{path}: not a number: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise BudgetError(f"{path}: {match[1]} is not finite")
        values[match[1].lower()] = value
    if not values:
        raise BudgetError(f"{path}: no values")
    return values


@dataclass
class Record:
    """One sensor's loop in one variant: the scan, the loop gain and every block's transfer."""
    frequency: np.ndarray
    gain: np.ndarray
    voltage_ratio: np.ndarray
    transfers: dict = field(default_factory=dict)

    def at(self, frequencies):
        """Each block's complex transfer, and the loop gain, at the given frequencies."""
        frequencies = np.atleast_1d(frequencies)
        if frequencies.min() < self.frequency[0] or frequencies.max() > self.frequency[-1]:
            raise BudgetError("frequency outside the scan")
        values = dict(self.transfers, loop=self.gain, voltage_loop=self.voltage_ratio)
        return {name: np.interp(frequencies, self.frequency, h.real) + 1j * np.interp(frequencies, self.frequency, h.imag)
                for name, h in values.items()}


def read_variant(folder, tag, sensors=SENSORS):
    """Records of every sensor in one variant, from its two injection runs."""
    folder = Path(folder)
    width = len(PROBES) + 1
    frequency, voltage_run = measure.read_complex_probes(folder / f"{tag}_v.txt", width * len(sensors))
    current_frequency, current_run = measure.read_complex_probes(folder / f"{tag}_i.txt", len(sensors))
    if len(current_frequency) != len(frequency) or np.abs(current_frequency - frequency).max() > 1e-6 * frequency.max():
        raise BudgetError(f"{tag}: the two injection runs have different frequencies")
    if np.any(np.diff(frequency) <= 0):
        raise BudgetError(f"{tag}: frequency does not rise")
    records = {}
    for k, sensor in enumerate(sensors):
        node = dict(zip(PROBES, voltage_run[width * k:width * k + len(PROBES)]))
        # the series source holds fwd exactly 1 V above ret; anything else is a garbled record
        if np.abs(node["fwd"] - node["ret"] - 1).max() > 1e-6:
            raise BudgetError(f"{tag}, {sensor} plates: v(fwd) - v(ret) is not the 1 V injection")
        gain = measure.loop_gain(node["fwd"], node["ret"], current_run[k])
        transfers = {name: node[output] / node[source] for name, output, source in BLOCKS}
        records[sensor] = Record(frequency, gain, node["ret"] / node["fwd"], transfers)
    return records


def transfers(folder, tag, sensor, frequencies):
    """Each block's complex transfer, the loop gain and the voltage loop of one run at the given frequencies."""
    return read_variant(folder, tag)[sensor].at(frequencies)


def loop_slope(record, f0):
    """Slope of the loop phase at f0, in degrees per ppm of frequency."""
    phase = np.unwrap(np.angle(record.gain))
    slope = np.interp(f0, record.frequency, np.gradient(phase, record.frequency))
    return math.degrees(slope) * f0 * 1e-6


@dataclass
class Point:
    """The loop at one frequency: loop-gain magnitude, phase slope and every block's transfer."""
    frequency: float
    excess: float
    slope: float
    transfers: dict

    def phase(self, name):
        return math.degrees(np.angle(self.transfers[name]))


def point_at(record, frequency):
    """The loop at a given frequency: excess gain and slope there, every block's transfer."""
    values = {name: h[0] for name, h in record.at(frequency).items()}
    # loading: what the block product (the voltage loop) misses against the double-injection loop gain
    values["loading"] = values["loop"] / values["voltage_loop"]
    return Point(frequency, abs(values["loop"]), loop_slope(record, frequency), values)


def zero_point(record, near=BAND_CENTRE):
    f0, _, _ = measure.oscillation_zero(record.frequency, record.gain, near)
    return point_at(record, f0)


def wrapped(degrees):
    return (degrees + 180) % 360 - 180


# FIGURES

BUDGET_TERMS = [name for name, _, _ in BLOCKS] + ["loading"]


@dataclass
class Budget:
    lines: list
    points: dict  # sensor -> Point at nominal
    sensitivity: dict  # (node, sensor) -> ppm per mV
    levels: dict  # sensor -> {node: nominal volts}


def move_lines(prefix, sensor, nominal, before, after, scale=1.0):
    """A move from one variant to another: the zero's shift, and each term's phase shift at the nominal zero.

    Block phases are compared at a fixed frequency, so that they add up to the loop's own phase
    shift there, and that sum over the slope predicts the zero's shift (the _linear figure).
    """
    fixed_before, fixed_after = point_at(before, nominal.frequency), point_at(after, nominal.frequency)
    shift = (zero_point(after).frequency - zero_point(before).frequency) / nominal.frequency * 1e6
    lines = [f"{prefix}_ppm_{sensor} = {shift * scale:.5g}"]
    total = 0.0
    for name in BUDGET_TERMS:
        moved = wrapped(fixed_after.phase(name) - fixed_before.phase(name))
        total += moved
        lines.append(f"{prefix}_deg_{name}_{sensor} = {moved * scale:.5g}")
    lines.append(f"{prefix}_ppm_linear_{sensor} = {-total / nominal.slope * scale:.5g}")
    return lines, shift


def node_moves(operating, tag, sensor, paths=BIAS_NODES):
    """mV that each bias node moved in a variant against nominal."""
    moves = {}
    for node in BIAS_NODES:
        voltage = f"v({bias_node(node, sensor, paths)})"
        try:
            moves[node] = (operating[tag][voltage] - operating["nominal"][voltage]) * 1e3
        except KeyError:
            raise BudgetError(f"op_{tag}.txt: no {voltage}") from None
    return moves


def budget_figures(folder, sensors=SENSORS, paths=BIAS_NODES):
    folder = Path(folder)
    steps = [f"bias_{node}" for node in BIAS_NODES]
    tags = ["nominal", "nominal_a", "supply_low", "supply_high", "cold", "hot"] + steps
    records = {tag: read_variant(folder, tag, sensors) for tag in tags}
    operating = {tag: read_printed(folder / f"op_{tag}.txt") for tag in tags}
    references = read_printed(folder / "references.txt")

    lines = []
    points = {}
    sensitivity = {}
    levels = {}
    for s in sensors:
        nominal = points[s] = zero_point(records["nominal"][s])
        try:
            levels[s] = {node: operating["nominal"][f"v({bias_node(node, s, paths)})"] for node in BIAS_NODES}
        except KeyError as missing:
            raise BudgetError(f"op_nominal.txt: no {missing}") from None
        lines.append(f"zero_mhz_{s} = {nominal.frequency / 1e6:.7f}")
        lines.append(f"excess_gain_{s} = {nominal.excess:.5g}")
        lines.append(f"slope_deg_per_ppm_{s} = {nominal.slope:.5g}")
        repeat = zero_point(records["nominal_a"][s]).frequency / nominal.frequency - 1
        lines.append(f"repeat_ppm_{s} = {repeat * 1e6:.3g}")
        for name in BUDGET_TERMS:
            lines.append(f"phase_deg_{name}_{s} = {nominal.phase(name):.5g}")
            lines.append(f"gain_{name}_{s} = {abs(nominal.transfers[name]):.5g}")
        lines += move_lines("drift", s, nominal, records["cold"][s], records["hot"][s])[0]
        lines += move_lines("supply", s, nominal, records["supply_low"][s], records["supply_high"][s])[0]

        shifts = {}
        moves = {}
        for node in BIAS_NODES:
            moves[node] = node_moves(operating, f"bias_{node}", s, paths)
            moved = moves[node][node]
            if moved == 0:
                raise BudgetError(f"bias node {node}, {s} plates: the step did not move the node")
            # a voltage step is scaled to exactly STEP_MV of move, a reference step to 1%, a fixed
            # step is taken as it is
            unit = step_unit(node)
            if node in VOLTAGE_STEPPED:
                scale = STEP_MV / moved
            elif node in FIXED_STEPS:
                scale = 1.0
            else:
                scale = 1 / (100 * BIAS_STEP)
            step_lines, shifts[node] = move_lines(f"sens_{node}", s, nominal, records["nominal"][s],
                                                  records[f"bias_{node}"][s], scale)
            sensitivity[(node, s)] = shifts[node] / moved
            if node not in VOLTAGE_STEPPED and node not in FIXED_STEPS:
                lines.append(f"iref_ua_{node}_{s} = {references[f'iref_{node}_{s}'] * 1e6:.5g}")
            lines.append(f"step_mv_{node}_{s} = {moved:.5g}")
            lines.append(f"sens_ppm_per_mv_{node}_{s} = {sensitivity[(node, s)]:.5g}")
            lines += [line.replace(f"sens_{node}_ppm", f"sens_ppm_per_{unit}_{node}", 1)
                      .replace(f"sens_{node}_deg", f"sens_deg_per_{unit}_{node}", 1) for line in step_lines]

        # the NB step rebuilt from the leaf nodes it moved must match the NB step itself
        chain = sum(sensitivity[(leaf, s)] * moves["nb"][leaf] for leaf in LEAF_NODES)
        ratio = chain / shifts["nb"]
        lines.append(f"chain_ratio_nb_{s} = {ratio:.4f}")
        if abs(ratio - 1) > CHAIN_TOLERANCE:
            raise BudgetError(f"{s} plates: NB moves the zero other than through {', '.join(LEAF_NODES)} "
                              f"(chain {chain:.3g} ppm against {shifts['nb']:.3g} ppm)")
    return Budget(lines, points, sensitivity, levels)


# FLICKER

def flicker_coefficient(frequency, density, at):
    """f S(f) at `at` Hz from a noise density given per sqrt(Hz), log-interpolated."""
    if at < frequency[0] or at > frequency[-1]:
        raise BudgetError(f"{at} Hz is outside the noise scan")
    power = np.exp(np.interp(math.log(at), np.log(frequency), np.log(density ** 2)))
    return at * power


def allan_flicker_floor(h_minus1, carrier):
    """Flicker-FM floor of the Allan deviation in Hz, for S_y(f) = h_-1/f."""
    return carrier * math.sqrt(2 * math.log(2) * h_minus1)


def read_density(folder, name):
    frequency, (density,) = measure.read_real_probes(Path(folder) / f"noise_{name}.txt", 1)
    if np.any(density <= 0):
        raise BudgetError(f"noise_{name}.txt: density is not positive")
    return frequency, density


def coefficient(folder, name):
    """Flicker coefficient f S(f), the larger of its values at FLICKER_AT_HZ, so a white floor can only raise it."""
    frequency, density = read_density(folder, name)
    values = [flicker_coefficient(frequency, density, at) for at in FLICKER_AT_HZ]
    return max(values), values


def flicker_figures(folder, budget, temperature_c, sensor=NOISE_SENSOR, hold=None):
    folder = Path(folder)
    carrier = budget.points[sensor].frequency
    kelvin = temperature_c + 273.15
    lines = []

    _, check = read_density(folder, "resistor")
    ratio = check[0] ** 2 / (4 * BOLTZMANN * kelvin * CHECK_RESISTOR)
    lines.append(f"noise_check_ratio = {ratio:.5f}")
    if abs(ratio - 1) > 0.01:
        raise BudgetError(f"a lone {CHECK_RESISTOR:g} ohm resistor gives {ratio:.3f} of 4kTR")
    _, poly = read_density(folder, "rppd")
    resistance = next(iter(read_printed(folder / "rppd_check.txt").values()))
    poly_ratio = poly[0] ** 2 / (4 * BOLTZMANN * kelvin * resistance)
    lines.append(f"noise_check_rppd_ratio = {poly_ratio:.5f}")
    if poly_ratio < 0.5:
        raise BudgetError(f"an rppd gives only {poly_ratio:.3f} of 4kTR in .noise")

    power_sum = 0.0
    for node in noisy_nodes(hold):
        chosen, values = coefficient(folder, node)
        per_volt = budget.sensitivity[(node, sensor)] * 1e-3
        floor = allan_flicker_floor(per_volt ** 2 * chosen, carrier)
        power_sum += floor ** 2
        for at, value in zip(FLICKER_AT_HZ, values):
            lines.append(f"noise_uv_{at}hz_{node} = {math.sqrt(value / at) * 1e6:.5g}")
        lines.append(f"flicker_hz_{node} = {floor:.5g}")
    lines.append(f"flicker_hz_power_sum = {math.sqrt(power_sum):.5g}")

    # the sum node reads ppm, so its coefficient is h_-1 in ppm squared
    chosen, values = coefficient(folder, "frequency")
    for at, value in zip(FLICKER_AT_HZ, values):
        lines.append(f"frequency_noise_ppm_{at}hz = {math.sqrt(value / at):.5g}")
    lines.append(f"flicker_hz_total = {allan_flicker_floor(chosen * 1e-12, carrier):.5g}")
    return lines


# BENCH

def simulate_state(header, netlist, folder, temperature_c, hold):
    """Both budget decks side by side, then the noise deck, which needs the sensitivities."""
    # Every op after an alter starts from scratch, and at slow_cold one fell back to a transient
    # op. Nodesets from one nominal op let each converge directly.
    folder = Path(folder)
    paths = netlist_paths(netlist)
    run_deck(operating_deck(header, netlist, hold), folder, "operating")
    operating = read_printed(folder / "operating.txt")
    nodeset = folder / "nodeset.spice"
    nodeset.write_text(nodeset_text(operating))
    currents = None if hold is not None else ctrl_currents(operating, read_printed(folder / "ctrl_trial.txt"), paths)

    decks = [(f"budget_{k}", budget_deck(header, netlist, chosen, nodeset=nodeset, hold=hold, ctrl_current=currents))
             for k, chosen in enumerate(variants())]
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for run in [pool.submit(run_deck, text, folder, name) for name, text in decks]:
            run.result()
    budget = budget_figures(folder, paths=paths)
    weights = {node: budget.sensitivity[(node, NOISE_SENSOR)] for node in LEAF_NODES}
    run_deck(noise_deck(header, netlist, weights, budget.levels[NOISE_SENSOR], nodeset=nodeset, hold=hold),
             folder, "noise")
    lines = budget.lines + flicker_figures(folder, budget, temperature_c, hold=hold)
    if hold is not None:
        lines.append(f"hold_v = {hold:g}")
    return lines


def simulate(header, netlist, folder, temperature_c):
    """Every state in a folder of its own; lines of any state but the first carry its name."""
    lines = []
    for k, (state, hold) in enumerate(STATES.items()):
        state_lines = simulate_state(header, netlist, Path(folder) / state, temperature_c, hold)
        lines += state_lines if k == 0 else [f"{state}_{line}" for line in state_lines]
    return lines


def main():
    header, netlist, folder = bench.environment("budget")
    if "SIGNOFF_TEMP" not in os.environ:
        sys.exit("budget: SIGNOFF_TEMP is not set; run it as a bench of signoff")
    temperature = float(os.environ["SIGNOFF_TEMP"])
    start = time.monotonic()
    try:
        lines = simulate(header, netlist, folder, temperature)
    except (measure.MeasureError, subprocess.TimeoutExpired) as error:
        sys.exit(f"budget: {error}")
    print("\n".join(lines))
    print(f"budget: {time.monotonic() - start:.0f} s wall", file=sys.stderr)


if __name__ == "__main__":
    main()
