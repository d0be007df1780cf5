"""Model bench: the loop as the product of its block transfers, its Barkhausen solve and the Allan floor of bias-node noise."""
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from himsa import allan, measure, sensor, startup
from himsa import phase_budget as budget

ROOT = Path(__file__).resolve().parent.parent
LOOPS = ROOT / "bench" / "open_loop_circuit.spice"
INCLUDES = ["bench/sensor_models.spice", "bench/fixtures.spice", "bench/trim_settings.spice"]
SENSORS = ["631", "721", "919"]
MAIN_SENSOR = "721"
BAND_CENTRE = 44.7e6
SCAN = (44.3e6, 45.1e6, 401)  # 2 kHz a point, 45 ppm
NOISE_SCAN = (0.1, 1000, 10)  # Hz, Hz, points a decade
FIT_BAND = (0.1, 100)
FIT_TOLERANCE = 0.25
HOLD_TOLERANCE = 0.5e-3
STEP_MV = 1.0
PROBES = budget.PROBES
BIAS_NODES = list(budget.BIAS_NODES)
LEAF_NODES = budget.LEAF_NODES
LEVEL_FILTER = "xlevel.developed"
CTRL_IN_TRANSIENT = "xdut.xcore.ctrl"


class ModelError(measure.MeasureError):
    pass


# BLOCK TRANSFERS
# Each takes the probe voltages of one loop in the voltage-injection run.

def divider(v):
    return v["ret"] / v["sns"]


def stage1(v):
    return v["out1"] / v["fwd"]


def highpass(v):
    return v["in2"] / v["out1"]


def stage2(v):
    return v["out2"] / v["in2"]


def drive(v):
    """v(SNS)/v(OUT2): the drive's current into the sensor and its fixture."""
    return v["sns"] / v["out2"]


BLOCKS = [divider, stage1, highpass, stage2, drive]


def loop(v):
    gain = np.ones_like(v["fwd"])
    for block in BLOCKS:
        gain = gain * block(v)
    return gain


# BARKHAUSEN

def barkhausen(frequency, gain, near=BAND_CENTRE):
    """Frequency where the loop phase falls through zero, nearest `near`, and |T| there.

    Phase is interpolated linearly between points and magnitude on a log scale. A jump of
    the wrapped phase from +180 to -180 degrees is not a zero.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise ModelError("the scan must hold two or more rising frequencies")
    phase = np.angle(gain)
    magnitude = np.log(np.abs(gain))
    zeros = []
    for k in range(len(frequency) - 1):
        a, b = phase[k], phase[k + 1]
        if a > 0 >= b and a - b < math.pi:
            share = a / (a - b)
            f = frequency[k] + share * (frequency[k + 1] - frequency[k])
            zeros.append((f, math.exp(magnitude[k] + share * (magnitude[k + 1] - magnitude[k]))))
    if not zeros:
        raise ModelError("no falling zero of loop phase in the scan")
    return min(zeros, key=lambda z: abs(z[0] - near))


def at(frequency, values, f0):
    """A complex transfer interpolated at f0."""
    if not frequency[0] <= f0 <= frequency[-1]:
        raise ModelError(f"{f0:g} Hz is outside the scan")
    return np.interp(f0, frequency, values.real) + 1j * np.interp(f0, frequency, values.imag)


def phase_slope(frequency, gain, f0):
    """Slope of the loop phase at f0 in degrees per 100 ppm."""
    phase = np.unwrap(np.angle(gain))
    return math.degrees(np.interp(f0, frequency, np.gradient(phase, frequency))) * f0 * 1e-4


# NOISE TO ALLAN DEVIATION

def fractional_density(frequency, density, ppm_per_volt, band=FIT_BAND):
    """S_y(f) of a node's voltage density (V per root Hz) through its sensitivity, over the fit band."""
    frequency = np.asarray(frequency)
    keep = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if frequency[0] > band[0] * (1 + 1e-9) or frequency[-1] < band[1] * (1 - 1e-9) or keep.sum() < 4:
        raise ModelError(f"the noise scan does not cover {band[0]:g} to {band[1]:g} Hz")
    return frequency[keep], (ppm_per_volt * 1e-6) ** 2 * np.asarray(density)[keep] ** 2


def allan_floor(frequency, s_y, carrier, tolerance=FIT_TOLERANCE):
    """Allan floor in Hz of S_y(f) fitted to h0 + h_-1/f; a spectrum that the fit misses fails."""
    h0, h_minus1 = allan.power_law_fit(frequency, s_y)
    if h_minus1 < 0:
        raise ModelError(f"the fit gives a negative flicker term ({h_minus1:.3g})")
    # a pure flicker spectrum may fit to a slightly negative white term, which is no noise
    h0 = max(h0, 0.0)
    miss = np.abs((h0 + h_minus1 / frequency) / s_y - 1).max()
    if miss > tolerance:
        raise ModelError(f"h0 + h_-1/f misses the spectrum by {miss * 100:.0f}%")
    floor, tau = allan.floor_hz(h0, h_minus1, carrier)
    return floor, tau, h0, h_minus1, miss


# RECORDS

def read_nodes(path, sensors):
    """Probe voltages of each loop in a voltage-injection run."""
    frequency, values = measure.read_complex_probes(path, len(PROBES) * len(sensors))
    if np.any(np.diff(frequency) <= 0):
        raise ModelError(f"{path}: frequency does not rise")
    nodes = {}
    for k, s in enumerate(sensors):
        v = dict(zip(PROBES, values[len(PROBES) * k:len(PROBES) * (k + 1)]))
        # the series source holds fwd exactly 1 V above ret; anything else is a garbled record
        if np.abs(v["fwd"] - v["ret"] - 1).max() > 1e-6:
            raise ModelError(f"{path}, {s} plates: v(fwd) - v(ret) is not the 1 V injection")
        nodes[s] = v
    return frequency, nodes


def read_currents(path, frequency, sensors):
    """Current through each series source in the current-injection run."""
    current_frequency, values = measure.read_complex_probes(path, len(sensors))
    if len(current_frequency) != len(frequency) or np.abs(current_frequency - frequency).max() > 1e-6 * frequency.max():
        raise ModelError(f"{path}: not the frequencies of the voltage-injection run")
    return dict(zip(sensors, values))


def settled_transient(record, step, plates=MAIN_SENSOR, span=startup.SETTLED_SPAN):
    """Corrected frequency, raw frequency, amplitude, and CTRL's mean and drift over the settled span."""
    time_axis, (out, _, _, _, ctrl) = measure.read_real_probes(record, 5)
    end = time_axis[-1]
    centres, amplitudes = measure.envelope(time_axis, out, 1 / sensor.loaded_resonance(plates))
    amplitude = measure.settled_amplitude(centres, amplitudes, span)
    simulated = measure.zero_crossing_frequency(time_axis, out, end - span, end)
    _, early = measure.window(time_axis, ctrl, end - span, end - span / 2)
    _, late = measure.window(time_axis, ctrl, end - span / 2, end)
    level = 0.5 * (early.mean() + late.mean())
    return measure.trapezoid_corrected(simulated, step), simulated, amplitude, level, late.mean() - early.mean()


# DECKS

def loop_circuit(sensors, path=LOOPS):
    """The open loops of the chosen sensors, cut from the three-loop bench circuit."""
    parts = re.split(r"(?m)^\* (\d+) PLATES\n", Path(path).read_text())
    sections = dict(zip(parts[1::2], parts[2::2]))
    missing = [s for s in sensors if s not in sections]
    if missing:
        raise ModelError(f"{path}: no loop of {', '.join(missing)} plates")
    return [line for s in sensors for line in [f"* {s} PLATES"] + sections[s].rstrip().splitlines()]


def netlist_paths(netlist):
    subckts = budget.read_subckts(Path(netlist).read_text(), (ROOT / "cells/himsa.spice").read_text())
    paths = budget.node_paths(subckts)
    _, instances, node = budget.resolve(subckts, LEVEL_FILTER)
    paths["filter"] = ".".join(instances + [node])
    return subckts, paths


def node(name, s, paths):
    return budget.bias_node(name, s, paths)


def deck_lines(title, header, netlist, sensors, nodeset=None):
    lines = [title, f'.include "{header}"', f'.include "{netlist}"', f'.include "{ROOT / "cells/himsa.spice"}"']
    lines += [f'.include "{ROOT / name}"' for name in INCLUDES]
    if nodeset:
        lines.append(f'.include "{nodeset}"')
    return lines + [""] + loop_circuit(sensors)


def hold_lines(paths, sensors, level=None, currents=None):
    """Bench sources on each loop's level filter node, which hold CTRL at the regulated level.

    The operating deck holds the node with a voltage source. Later decks feed the current
    that source drew from a current source, so CTRL stays free and keeps its own noise.
    """
    lines = ["", "* REGULATED STATE"]
    for s in sensors:
        target = node("filter", s, paths)
        if currents is None:
            lines.append(f"Vhold{s} {target} 0 dc {level:.6g}")
        else:
            lines.append(f"Ihold{s} {target} 0 dc {currents[s]:.8e}")
    return lines


def operating_deck(header, netlist, level, sensors=SENSORS):
    """Each loop with its filter node held at the level, then 1 mV above it."""
    _, paths = netlist_paths(netlist)
    lines = deck_lines("Operating point of the open loops in the regulated state, chosen trim",
                       header, netlist, sensors)
    lines += hold_lines(paths, sensors, level=level)
    currents = " ".join(f"i(vhold{s})" for s in sensors)
    control = ["", ".control", "op", "print all > operating.txt", f"print {currents} > hold.txt"]
    control += [f"alter @vhold{s}[dc] = {level + STEP_MV * 1e-3:.6g}" for s in sensors]
    control += ["op", f"print {currents} > hold_step.txt", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def nodeset_text(operating, sensors):
    """.nodeset of the node voltages of the chosen loops."""
    pattern = re.compile(r"^(xdut|xpins|xfix|xsen)(" + "|".join(sensors) + r")\.|_(" + "|".join(sensors)
                         + r")$|^vdd(" + "|".join(sensors) + r")$")
    chosen = {name: value for name, value in operating.items() if pattern.search(name)}
    return budget.nodeset_text(chosen)


def loops_deck(header, netlist, currents, nodeset, sensors=SENSORS, scan=SCAN):
    """Both injections on every loop in the regulated state."""
    _, paths = netlist_paths(netlist)
    lines = deck_lines("Double injection of the open loops in the regulated state, chosen trim",
                       header, netlist, sensors, nodeset)
    lines += hold_lines(paths, sensors, currents=currents)
    sweep = f"ac lin {scan[2]} {scan[0]:g} {scan[1]:g}"
    probes = " ".join(f"v({budget.probe_node(p, s)})" for s in sensors for p in PROBES)
    control = ["", ".control", "op", "print " + " ".join(f"v({node('ctrl', s, paths)})" for s in sensors) + " > ctrl.txt"]
    control += [sweep, f"wrdata loops_v.txt {probes}"]
    control += [f"alter @vinj{s}[acmag] = 0" for s in sensors] + [f"alter @iinj{s}[acmag] = 1" for s in sensors]
    control += [sweep, "wrdata loops_i.txt " + " ".join(f"i(vinj{s})" for s in sensors), ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def steps_deck(header, netlist, currents, ctrl_step, nodeset, s=MAIN_SENSOR, scan=SCAN):
    """One loop's voltage injection at nominal and with each bias node stepped.

    A node with a reference current loses 1% of it to VSS. CTRL is raised by about 1 mV
    through the current on its filter node.
    """
    subckts, paths = netlist_paths(netlist)
    stepped = [name for name in BIAS_NODES if name != "ctrl"]
    lines = deck_lines(f"Bias steps of the open loop at {s} plates in the regulated state, chosen trim",
                       header, netlist, [s], nodeset)
    lines += hold_lines(paths, [s], currents=currents)
    lines += ["", "* BIAS STEPS"] + [f"Istep_{name} {node(name, s, paths)} 0 dc 0" for name in stepped]
    sweep = f"ac lin {scan[2]} {scan[0]:g} {scan[1]:g}"
    probes = " ".join(f"v({budget.probe_node(p, s)})" for p in PROBES)
    levels = " ".join(f"v({node(name, s, paths)})" for name in BIAS_NODES)

    # const keeps the reference currents of the nominal point for every later step
    control = ["", ".control", "op", "setplot const"]
    control += [f"let iref_{name} = abs({budget.reference_vector(subckts, name, s)})" for name in stepped]
    control.append("print " + " ".join(f"iref_{name}" for name in stepped) + " > references.txt")
    for tag in ["nominal"] + BIAS_NODES:
        control.append(f"* {tag.upper()}")
        if tag == "ctrl":
            control.append(f"alter @ihold{s}[dc] = {currents[s] + ctrl_step[s]:.8e}")
        elif tag != "nominal":
            control += [f"let step = {budget.BIAS_STEP} * iref_{tag}", f"alter @istep_{tag}[dc] = step"]
        control += ["op", f"print {levels} > op_{tag}.txt", sweep, f"wrdata {tag}_v.txt {probes}"]
        if tag == "ctrl":
            control.append(f"alter @ihold{s}[dc] = {currents[s]:.8e}")
        elif tag != "nominal":
            control.append(f"alter @istep_{tag}[dc] = 0")
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


def noise_deck(header, netlist, currents, sums, levels, nodeset, s=MAIN_SENSOR, scan=NOISE_SCAN):
    """.noise at every bias node and at sums of the nodes weighted by their sensitivities.

    sums maps each sum's name to ppm per mV of the nodes it holds. A sum node reads 1 V for
    1 ppm of frequency and so keeps the correlation between the nodes.
    """
    _, paths = netlist_paths(netlist)
    lines = deck_lines(f"Bias-node noise with flicker at {s} plates in the regulated state, chosen trim",
                       header, netlist, [s], nodeset)
    lines += hold_lines(paths, [s], currents=currents)
    lines += ["", "* KLU breaks .noise", ".options sparse", ""]

    lines.append("* FREQUENCY SUMS")
    for name, weights in sums.items():
        terms = " + ".join(f"({weight * 1e3:.8g})*(v({node(leaf, s, paths)}) - ({levels[leaf]:.10g}))"
                           for leaf, weight in weights.items())
        lines.append(f"B{name} {name} 0 v = {terms}")
    lines.append("")
    lines += ["* NOISE CHECK", f"Rcheck noise_check 0 {budget.CHECK_RESISTOR:g}",
              "Xrppd_check rppd_check 0 0 rppd w=1e-6 l=20e-6", ""]
    outputs = [(name, node(name, s, paths)) for name in BIAS_NODES]
    outputs += [(name, name) for name in sums] + [("resistor", "noise_check"), ("rppd", "rppd_check")]
    sweep = f"dec {scan[2]} {scan[0]:g} {scan[1]:g}"
    control = [".control"]
    # the input source only names the analysis; its AC value does not touch output noise
    for k, (name, target) in enumerate(outputs):
        control += [f"noise v({target}) vinj{s} {sweep}", f"wrdata noise_{name}.txt noise{2 * k + 1}.onoise_spectrum"]
    control += ["op", "print @n.xrppd_check.nr1[r_dc] > rppd_check.txt", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def transient_deck(header, netlist, plates=MAIN_SENSOR):
    """The start-up bench's own transient, with CTRL saved as well."""
    text = startup.deck_for(startup.TRANSIENT, plates, header, netlist)
    text, saves = re.subn(r"(?m)^(\.save .*)$", rf"\1 v({CTRL_IN_TRANSIENT})", text)
    text, writes = re.subn(r"(?m)^(wrdata startup\.txt .*)$", rf"\1 v({CTRL_IN_TRANSIENT})", text)
    if saves != 1 or writes != 1:
        raise ModelError(f"{startup.TRANSIENT}: expected one .save and one wrdata startup.txt line")
    return text


# FIGURES

def loop_figures(frequency, nodes, currents, sensors=SENSORS):
    """Barkhausen solve of the block product of each loop, held against double injection."""
    lines = []
    solved = {}
    for s in sensors:
        product = loop(nodes[s])
        f0, excess = barkhausen(frequency, product)
        injected = measure.loop_gain(nodes[s]["fwd"], nodes[s]["ret"], currents[s])
        f_injection, excess_injection = barkhausen(frequency, injected)
        loading = at(frequency, injected, f0) / at(frequency, product, f0)
        solved[s] = f0
        lines += [f"f_model_mhz_{s} = {f0 / 1e6:.7f}",
                  f"excess_gain_model_{s} = {excess:.5g}",
                  f"slope_deg_per_100ppm_{s} = {phase_slope(frequency, product, f0):.5g}",
                  f"f_injection_mhz_{s} = {f_injection / 1e6:.7f}",
                  f"excess_gain_injection_{s} = {excess_injection:.5g}",
                  f"product_offset_ppm_{s} = {(f0 / f_injection - 1) * 1e6:.4g}",
                  f"loading_ratio_{s} = {abs(loading):.5f}",
                  f"loading_deg_{s} = {math.degrees(np.angle(loading)):.4f}"]
        if s == MAIN_SENSOR:
            for block in BLOCKS:
                value = at(frequency, block(nodes[s]), f0)
                lines += [f"gain_{block.__name__}_{s} = {abs(value):.5g}",
                          f"phase_deg_{block.__name__}_{s} = {math.degrees(np.angle(value)):.4f}"]
    return lines, solved


def sensitivity_figures(folder, paths, s=MAIN_SENSOR):
    """ppm per mV of each bias node, from the Barkhausen solve at the stepped bias."""
    folder = Path(folder)
    operating = {tag: budget.read_printed(folder / f"op_{tag}.txt") for tag in ["nominal"] + BIAS_NODES}
    voltage = {name: f"v({node(name, s, paths)})" for name in BIAS_NODES}
    try:
        levels = {name: operating["nominal"][voltage[name]] for name in BIAS_NODES}
    except KeyError as missing:
        raise ModelError(f"op_nominal.txt: no {missing}") from None
    frequency, nominal = read_nodes(folder / "nominal_v.txt", [s])
    f_nominal, excess_nominal = barkhausen(frequency, loop(nominal[s]))
    lines = []
    sensitivity, gain, moves, shifts = {}, {}, {}, {}
    for name in BIAS_NODES:
        try:
            moves[name] = {other: (operating[name][voltage[other]] - levels[other]) * 1e3 for other in BIAS_NODES}
        except KeyError as missing:
            raise ModelError(f"op_{name}.txt: no {missing}") from None
        if moves[name][name] == 0:
            raise ModelError(f"bias node {name}: the step did not move the node")
        step_frequency, stepped = read_nodes(folder / f"{name}_v.txt", [s])
        if len(step_frequency) != len(frequency) or np.abs(step_frequency - frequency).max() > 1:
            raise ModelError(f"{name}_v.txt: not the nominal scan")
        f_stepped, excess_stepped = barkhausen(frequency, loop(stepped[s]))
        shifts[name] = (f_stepped / f_nominal - 1) * 1e6
        sensitivity[name] = shifts[name] / moves[name][name]
        gain[name] = math.log(excess_stepped / excess_nominal) * 100 / moves[name][name]
        lines += [f"step_mv_{name} = {moves[name][name]:.5g}", f"sens_ppm_per_mv_{name} = {sensitivity[name]:.5g}",
                  f"gain_pct_per_mv_{name} = {gain[name]:.5g}"]

    # the NB step rebuilt from the leaf nodes it moved must match the NB step itself
    chain = sum(sensitivity[leaf] * moves["nb"][leaf] for leaf in LEAF_NODES)
    ratio = chain / shifts["nb"]
    lines.append(f"chain_ratio_nb = {ratio:.4f}")
    if abs(ratio - 1) > budget.CHAIN_TOLERANCE:
        raise ModelError(f"NB moves the zero other than through {', '.join(LEAF_NODES)} "
                         f"(chain {chain:.3g} ppm against {shifts['nb']:.3g} ppm)")
    return lines, sensitivity, gain, levels


def frequency_sums(sensitivity, gain):
    """ppm per mV of the leaf nodes in the two limits of the amplitude loop's gain at low frequency.

    free: CTRL keeps the noise it has with the amplitude loop open. slaved: the amplitude loop
    holds the excess gain, so CTRL follows every node that moves the gain, with no noise of its
    own. The loop gain is taken to move the regulated amplitude's gain in proportion.
    """
    free = {leaf: sensitivity[leaf] for leaf in LEAF_NODES}
    slaved = {leaf: sensitivity[leaf] - sensitivity["ctrl"] * gain[leaf] / gain["ctrl"]
              for leaf in LEAF_NODES if leaf != "ctrl"}
    fixed = {leaf: sensitivity[leaf] for leaf in LEAF_NODES if leaf != "ctrl"}
    return {"frequency_free": free, "frequency_slaved": slaved, "frequency_fixed": fixed}


def noise_checks(folder, kelvin):
    """A lone resistor must give its 4kTR, and an rppd must make noise at all."""
    _, check = budget.read_density(folder, "resistor")
    ratio = check[0] ** 2 / (4 * budget.BOLTZMANN * kelvin * budget.CHECK_RESISTOR)
    if abs(ratio - 1) > 0.01:
        raise ModelError(f"a lone {budget.CHECK_RESISTOR:g} ohm resistor gives {ratio:.3f} of 4kTR")
    _, poly = budget.read_density(folder, "rppd")
    resistance = next(iter(budget.read_printed(Path(folder) / "rppd_check.txt").values()))
    poly_ratio = poly[0] ** 2 / (4 * budget.BOLTZMANN * kelvin * resistance)
    if poly_ratio < 0.5:
        raise ModelError(f"an rppd gives only {poly_ratio:.3f} of 4kTR in .noise")
    return [f"noise_check_ratio = {ratio:.5f}", f"noise_check_rppd_ratio = {poly_ratio:.5f}"]


def noise_figures(folder, sensitivity, sums, carrier, kelvin):
    """Allan floor of each correlated sum and of each node alone; the larger limit is the estimate."""
    lines = noise_checks(folder, kelvin)
    floors = {}
    for name in BIAS_NODES:
        frequency, density = budget.read_density(folder, name)
        lines.append(f"noise_uv_1hz_{name} = {np.interp(0, np.log(frequency), density) * 1e6:.5g}")
        floors[name] = allan_floor(*fractional_density(frequency, density, sensitivity[name] * 1e3), carrier)[0]
        lines.append(f"floor_hz_{name} = {floors[name]:.4g}")
    total = sum(floors[name] ** 2 for name in LEAF_NODES)
    lines += [f"share_pct_{name} = {floors[name] ** 2 / total * 100:.3g}" for name in LEAF_NODES]
    lines.append(f"allan_floor_power_sum_hz = {math.sqrt(total):.4g}")

    # each sum node reads 1 V per ppm
    floors = {}
    for name in sums:
        frequency, density = budget.read_density(folder, name)
        floor, tau, h0, h_minus1, miss = allan_floor(*fractional_density(frequency, density, 1.0), carrier)
        label = name.removeprefix("frequency_")
        floors[label] = floor
        lines += [f"h0_{label} = {h0:.4g}", f"h_minus1_{label} = {h_minus1:.4g}",
                  f"fit_miss_pct_{label} = {miss * 100:.3g}", f"allan_floor_tau_s_{label} = {tau:.3g}",
                  f"allan_floor_{label}_hz = {floor:.4g}"]
    lines += ["allan_floor_is_estimate = 1", f"allan_floor_hz = {max(floors['free'], floors['slaved']):.4g}"]
    return lines


# BENCH

def hold_currents(folder, sensors, level, paths):
    """Current that each held filter node drew, and its change for 1 mV more."""
    folder = Path(folder)
    operating = budget.read_printed(folder / "operating.txt")
    held = budget.read_printed(folder / "hold.txt")
    stepped = budget.read_printed(folder / "hold_step.txt")
    currents, steps = {}, {}
    for s in sensors:
        ctrl = node("ctrl", s, paths)
        if ctrl not in operating or abs(operating[ctrl] - level) > HOLD_TOLERANCE:
            raise ModelError(f"{s} plates: CTRL is not at the held level in the operating point")
        key = f"i(vhold{s})"
        if key not in held or key not in stepped:
            raise ModelError(f"{s} plates: no current of the held filter node")
        currents[s], steps[s] = held[key], stepped[key] - held[key]
    return operating, currents, steps


def simulate(header, netlist, folder, kelvin):
    folder = Path(folder)
    lines = []

    # transient
    text = transient_deck(header, netlist)
    budget.run_deck(text, folder / "transient", "startup")
    f_transient, f_simulated, amplitude, level, drift = settled_transient(
        folder / "transient" / "startup.txt", startup.transient_step())
    lines += [f"f_transient_mhz_{MAIN_SENSOR} = {f_transient / 1e6:.7f}",
              f"f_simulated_mhz_{MAIN_SENSOR} = {f_simulated / 1e6:.7f}",
              f"out_vpp_{MAIN_SENSOR} = {amplitude:.4f}",
              f"ctrl_v = {level:.5f}", f"ctrl_drift_mv = {drift * 1e3:.3g}"]

    # regulated operating point
    _, paths = netlist_paths(netlist)
    state = folder / "state"
    budget.run_deck(operating_deck(header, netlist, level), state, "operating")
    operating, currents, ctrl_step = hold_currents(state, SENSORS, level, paths)
    every = state / "nodeset.spice"
    every.write_text(nodeset_text(operating, SENSORS))
    main = state / f"nodeset_{MAIN_SENSOR}.spice"
    main.write_text(nodeset_text(operating, [MAIN_SENSOR]))

    # loops
    budget.run_deck(loops_deck(header, netlist, currents, every), state, "loops")
    held = budget.read_printed(state / "ctrl.txt")
    for s in SENSORS:
        if abs(held.get(f"v({node('ctrl', s, paths)})", math.inf) - level) > HOLD_TOLERANCE:
            raise ModelError(f"{s} plates: CTRL left the held level in the loops deck")
    frequency, nodes = read_nodes(state / "loops_v.txt", SENSORS)
    loop_lines, solved = loop_figures(frequency, nodes, read_currents(state / "loops_i.txt", frequency, SENSORS))
    lines += loop_lines
    lines.append(f"agreement_ppm = {abs(solved[MAIN_SENSOR] / f_transient - 1) * 1e6:.1f}")

    # sensitivities
    budget.run_deck(steps_deck(header, netlist, currents, ctrl_step, main), state, "steps")
    step_lines, sensitivity, gain, levels = sensitivity_figures(state, paths)
    lines += step_lines

    # noise
    sums = frequency_sums(sensitivity, gain)
    budget.run_deck(noise_deck(header, netlist, currents, sums, levels, main), state, "noise")
    lines += noise_figures(state, sensitivity, sums, solved[MAIN_SENSOR], kelvin)
    return lines


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        sys.exit(f"model: {missing} is not set; run it as a bench of signoff")
    start = time.monotonic()
    try:
        lines = simulate(header, netlist, folder, temperature + 273.15)
    except (measure.MeasureError, subprocess.TimeoutExpired, ValueError) as error:
        sys.exit(f"model: {error}")
    print("\n".join(lines))
    print(f"model: {time.monotonic() - start:.0f} s wall", file=sys.stderr)


if __name__ == "__main__":
    main()
