"""Model bench: the loop as the product of its block transfers, its Barkhausen solve, the Allan floor of bias-node noise and the trim pick."""
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from himsa import allan, measure, post_trim, sensor, startup
from himsa import phase_budget as budget
from himsa.post_loop import FINELY_SCANNED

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
# SNS and the servo's TUNE are bias nodes of the phase budget, stepped by fixed bench currents
# (budget.FIXED_STEPS). Without TUNE, the sign-off run of 9b4c728 rebuilt NB's step from the other
# nodes to only 0.89 at slow, because NB's sink in the servo moves the drive's mirror with SNS held.
FIXED_STEPS = budget.FIXED_STEPS
BIAS_NODES = list(budget.BIAS_NODES)
LEAF_NODES = list(budget.LEAF_NODES)
LEVEL_FILTER = "xlevel.developed"
CORE_IN_TRANSIENT = "xdut.xcore"
CTRL_IN_TRANSIENT = f"{CORE_IN_TRANSIENT}.ctrl"
FILTER_IN_TRANSIENT = f"{CORE_IN_TRANSIENT}.{LEVEL_FILTER}"
# The transient runs past the start-up bench's 11 us: at STEP_AT a bench current of PROBE_CURRENT
# enters the level filter node, as a current noise of the level block would, and the span after
# SETTLE_AFTER shows how far the closed amplitude loop lets CTRL and the frequency follow it.
STEP_AT = 11e-6
STEP_EDGE = 10e-9
STOP_AT = 16e-6
SETTLE_AFTER = 2e-6
PROBE_CURRENT = 0.2e-6
# The trim pick takes the trim bench's own scans. The code sweep reuses the wide one, and its
# points near fp are interpolated, because the stages and the high-pass are smooth there.
TRIM_SETTINGS = ROOT / "bench" / "trim_settings.spice"
TRIM_SCANS = {"wide": ("dec", 50, 100e3, 2e9), "series": ("lin", 221, 42e6, 44.2e6),
              "fine": ("lin", 401, 44.2e6, 45.2e6)}
CODE_SCAN = TRIM_SCANS["wide"]
CODES = range(16)
TRIM_VECTORS = PROBES + ("injection",)
CHECK_CODE_STEP = 4
CHECK_TOLERANCE = 0.02
# Nodes of the regulated operating point that do not seed the trim decks: those that differ
# from the start-up state (CTRL, SNS, the drive and the level block, which keep the loop
# circuit's own nodesets), those that the pins set, and device-internal ones. Each nodeset
# costs time at every operating point: the trim deck at 631 plates and typ took about 14 s with
# these seeds and 18 s with every node but those the pins set.
NOT_SEEDS = re.compile(r"\.xlevel\.|\.xdrive\.|\.ctrl$|^sns_|^(t[0-3]|ds)_\d+$|^xpins|\.xtrim[._]|\.(dt|\d+)$")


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


def settled_transient(record, step, plates=MAIN_SENSOR, span=startup.SETTLED_SPAN, end=None):
    """Figures of the settled span, which ends at `end` or at the end of the record.

    Returns the corrected and raw frequency, the amplitude, CTRL's mean, and the drift from the
    span's first half to its second of CTRL (V) and of the corrected frequency (ppm).
    """
    time_axis, (out, _, _, _, ctrl) = measure.read_real_probes(record, 5)
    if end is not None:
        if not time_axis[0] < end - span < end <= time_axis[-1]:
            raise ModelError(f"{record}: no settled span of {span * 1e6:g} us ending at {end * 1e6:g} us")
        keep = time_axis <= end
        time_axis, out, ctrl = time_axis[keep], out[keep], ctrl[keep]
    end = time_axis[-1]
    middle = end - span / 2
    centres, amplitudes = measure.envelope(time_axis, out, 1 / sensor.loaded_resonance(plates))
    amplitude = measure.settled_amplitude(centres, amplitudes, span)
    simulated = measure.zero_crossing_frequency(time_axis, out, end - span, end)
    halves = [measure.zero_crossing_frequency(time_axis, out, end - span, middle),
              measure.zero_crossing_frequency(time_axis, out, middle, end)]
    corrected = [measure.trapezoid_corrected(half, step) for half in halves]
    frequency_drift = (corrected[1] / corrected[0] - 1) * 1e6
    _, early = measure.window(time_axis, ctrl, end - span, middle)
    _, late = measure.window(time_axis, ctrl, middle, end)
    level = 0.5 * (early.mean() + late.mean())
    return (measure.trapezoid_corrected(simulated, step), simulated, amplitude, level, late.mean() - early.mean(),
            frequency_drift)


def closed_response(before, after, free_mv):
    """How the closed amplitude loop passes a current on the level filter node to CTRL and f.

    before and after are settled_transient's figures on each side of the probe step, and free_mv
    is how far the step moves CTRL with the amplitude loop open (the node's own resistance). A
    move smaller than the spans' own drift is taken at that drift, so that the figures are
    bounds and never zero.
    Returns the suppression 1 + L, the frequency sensitivity in ppm per mV of free CTRL, and
    the printed lines.
    """
    if free_mv <= 0:
        raise ModelError("the probe current does not move the free CTRL")
    ctrl_mv = (after[3] - before[3]) * 1e3
    ctrl_floor = max(abs(before[4]), abs(after[4])) * 1e3
    drift = max(abs(before[5]), abs(after[5]))
    shift_ppm = (after[0] / before[0] - 1) * 1e6
    suppression = free_mv / max(abs(ctrl_mv), ctrl_floor)
    shift_bound = math.copysign(max(abs(shift_ppm), abs(drift)), shift_ppm)
    lines = [f"probe_free_ctrl_mv = {free_mv:.4g}", f"probe_closed_ctrl_mv = {ctrl_mv:.4g}",
             f"probe_ctrl_drift_mv = {ctrl_floor:.3g}", f"probe_shift_ppm = {shift_ppm:.4g}",
             f"probe_frequency_drift_ppm = {drift:.3g}",
             f"probe_vpp_change_pct = {(after[2] / before[2] - 1) * 100:.4g}",
             f"amplitude_loop_suppression = {suppression:.4g}",
             f"amplitude_loop_suppression_is_bound = {int(abs(ctrl_mv) < ctrl_floor)}",
             f"sens_ppm_per_mv_ctrl_closed = {shift_bound / free_mv:.4g}"]
    return suppression, shift_bound / free_mv, lines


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


# SNS is the bench's own node of the pin; SNS and TUNE are stepped through the servo
node = budget.bias_node
step_node = budget.step_node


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

    A node with a reference current loses 1% of it to VSS, the servo's target and the mirror node
    lose their FIXED_STEPS current, and CTRL is raised by about 1 mV through the current on its
    filter node.
    """
    subckts, paths = netlist_paths(netlist)
    stepped = [name for name in BIAS_NODES if name != "ctrl"]
    lines = deck_lines(f"Bias steps of the open loop at {s} plates in the regulated state, chosen trim",
                       header, netlist, [s], nodeset)
    lines += hold_lines(paths, [s], currents=currents)
    lines += ["", "* BIAS STEPS"] + [f"Istep_{name} {step_node(name, s, paths)} 0 dc 0" for name in stepped]
    sweep = f"ac lin {scan[2]} {scan[0]:g} {scan[1]:g}"
    probes = " ".join(f"v({budget.probe_node(p, s)})" for p in PROBES)
    levels = " ".join(f"v({node(name, s, paths)})" for name in BIAS_NODES)

    # const keeps the reference currents of the nominal point for every later step
    control = ["", ".control", "op", "setplot const"]
    referenced = [name for name in stepped if name not in FIXED_STEPS]
    control += [f"let iref_{name} = abs({budget.reference_vector(subckts, name, s)})" for name in referenced]
    control.append("print " + " ".join(f"iref_{name}" for name in referenced) + " > references.txt")
    for tag in ["nominal"] + BIAS_NODES:
        control.append(f"* {tag.upper()}")
        if tag == "ctrl":
            control.append(f"alter @ihold{s}[dc] = {currents[s] + ctrl_step[s]:.8e}")
        elif tag in FIXED_STEPS:
            control.append(f"alter @istep_{tag}[dc] = {FIXED_STEPS[tag][1]:g}")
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
    """The start-up bench's own transient, with CTRL saved, run on to STOP_AT with the probe step.

    The probe is a bench current source into the level filter node, at zero until STEP_AT.
    """
    text = startup.deck_for(startup.TRANSIENT, plates, header, netlist)
    text, saves = re.subn(r"(?m)^(\.save .*)$", rf"\1 v({CTRL_IN_TRANSIENT})", text)
    text, writes = re.subn(r"(?m)^(wrdata startup\.txt .*)$", rf"\1 v({CTRL_IN_TRANSIENT})", text)
    text, runs = re.subn(r"(?m)^tran\s+(\S+)\s+\S+\s+(\S+)\s+(\S+)\s*$",
                         lambda m: f"tran {m[1]} {STOP_AT:g} {m[2]} {m[3]}", text)
    if saves != 1 or writes != 1 or runs != 1:
        raise ModelError(f"{startup.TRANSIENT}: expected one .save, one tran and one wrdata startup.txt line")
    probe = (f"* PROBE: a bench current into the level filter node from {STEP_AT * 1e6:g} us\n"
             f"Iprobe 0 {FILTER_IN_TRANSIENT} pwl(0 0 {STEP_AT:g} 0 {STEP_AT + STEP_EDGE:g} {PROBE_CURRENT:g})\n")
    return text.replace(".control\n", probe + ".control\n", 1)


# FIGURES

def loop_figures(frequency, nodes, currents, sensors=SENSORS):
    """Barkhausen solve of the block product of each loop, held against double injection."""
    lines = []
    solved = {}
    phase_error, gain_error = 0.0, 0.0
    for s in sensors:
        product = loop(nodes[s])
        f0, excess = barkhausen(frequency, product)
        injected = measure.loop_gain(nodes[s]["fwd"], nodes[s]["ret"], currents[s])
        f_injection, excess_injection = barkhausen(frequency, injected)
        loading = at(frequency, injected, f0) / at(frequency, product, f0)
        solved[s] = f0
        phase_error = max(phase_error, abs(math.degrees(np.angle(loading))))
        gain_error = max(gain_error, abs(abs(loading) - 1) * 100)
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
    # the product against double injection at each f0, worst of the sensors
    lines += [f"product_phase_error_deg = {phase_error:.4f}", f"product_gain_error_pct = {gain_error:.3f}"]
    return lines, solved


def partial_sensitivities(moves, shifts, leaves):
    """Each leaf node's own ppm per mV, from steps that each move several leaf nodes.

    moves[i][j] is how far step i moved node j (mV), shifts[i] what step i did to the figure.
    """
    matrix = np.array([[moves[i][j] for j in leaves] for i in leaves])
    if np.linalg.cond(matrix) > 1e6:
        raise ModelError("the bias steps do not move the leaf nodes independently")
    return dict(zip(leaves, np.linalg.solve(matrix, np.array([shifts[i] for i in leaves]))))


def sensitivity_figures(folder, paths, s=MAIN_SENSOR):
    """ppm per mV of each bias node, from the Barkhausen solve at the stepped bias.

    A step moves other leaf nodes as well (CTRL moves SNS, VCM moves SNS), so the leaf nodes'
    own sensitivities come from solving all steps at once. NB is not a leaf: its step is
    rebuilt from the leaf nodes it moves, and must match within budget.CHAIN_TOLERANCE.
    """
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
    moves, shifts, gains = {}, {}, {}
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
        gains[name] = math.log(excess_stepped / excess_nominal) * 100
        lines += [f"step_mv_{name} = {moves[name][name]:.5g}", f"shift_ppm_{name} = {shifts[name]:.5g}"]
    sensitivity = partial_sensitivities(moves, shifts, LEAF_NODES)
    gain = partial_sensitivities(moves, gains, LEAF_NODES)
    sensitivity["nb"] = shifts["nb"] / moves["nb"]["nb"]
    gain["nb"] = gains["nb"] / moves["nb"]["nb"]
    for name in BIAS_NODES:
        lines += [f"sens_ppm_per_mv_{name} = {sensitivity[name]:.5g}", f"gain_pct_per_mv_{name} = {gain[name]:.5g}"]

    # the NB step rebuilt from the leaf nodes it moved must match the NB step itself
    chain = sum(sensitivity[leaf] * moves["nb"][leaf] for leaf in LEAF_NODES)
    ratio = chain / shifts["nb"]
    lines.append(f"chain_ratio_nb = {ratio:.4f}")
    if abs(ratio - 1) > budget.CHAIN_TOLERANCE:
        raise ModelError(f"NB moves the zero other than through {', '.join(LEAF_NODES)} "
                         f"(chain {chain:.3g} ppm against {shifts['nb']:.3g} ppm)")
    return lines, sensitivity, gain, levels


def frequency_sums(sensitivity, gain, suppression, ctrl_closed):
    """ppm per mV of the leaf nodes with the amplitude loop closed, and in its two limits.

    closed: a node that moves the small-signal gain makes CTRL move back by the share
    L / (1 + L) of what would hold the gain, where 1 + L is the amplitude loop's suppression
    measured in the transient; CTRL's own noise, that of the level block with the loop open,
    reaches the frequency by ctrl_closed, the transient's ppm per mV of free CTRL.
    free: CTRL keeps the noise it has with the amplitude loop open (L = 0).
    slaved: CTRL follows every node that moves the gain and has no noise of its own (L infinite).
    """
    if not suppression > 0:
        raise ModelError(f"amplitude loop suppression {suppression:.3g}")
    # a loop that clips instead of regulating passes the probe as it is: no node is given back
    share = max(0.0, 1 - 1 / suppression)
    back = {leaf: sensitivity["ctrl"] * gain[leaf] / gain["ctrl"] for leaf in LEAF_NODES if leaf != "ctrl"}
    closed = {leaf: sensitivity[leaf] - share * back[leaf] for leaf in back}
    closed["ctrl"] = ctrl_closed
    free = {leaf: sensitivity[leaf] for leaf in LEAF_NODES}
    slaved = {leaf: sensitivity[leaf] - back[leaf] for leaf in back}
    fixed = {leaf: sensitivity[leaf] for leaf in back}
    return {"frequency_closed": closed, "frequency_free": free, "frequency_slaved": slaved,
            "frequency_fixed": fixed}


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
    """Allan floor of each correlated sum and of each node alone; the closed sum is the estimate.

    A leaf node alone is weighted as in the closed sum; NB, which reaches the loop through
    the leaf nodes, by its own sensitivity.
    """
    lines = noise_checks(folder, kelvin)
    weights = dict(sensitivity, **sums["frequency_closed"])
    floors = {}
    for name in BIAS_NODES:
        frequency, density = budget.read_density(folder, name)
        lines.append(f"noise_uv_1hz_{name} = {np.interp(0, np.log(frequency), density) * 1e6:.5g}")
        lines.append(f"weight_ppm_per_mv_{name} = {weights[name]:.4g}")
        floors[name] = allan_floor(*fractional_density(frequency, density, weights[name] * 1e3), carrier)[0]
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
    lines += ["allan_floor_is_estimate = 1", f"allan_floor_hz = {floors['closed']:.4g}"]
    return lines


# TRIM PICK

def chosen_settings(path=TRIM_SETTINGS, sensors=SENSORS):
    """DIVSEL and code of each sensor in the trim include."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: missing")
    values = {}
    for line in path.read_text().splitlines():
        if line.lower().startswith(".param"):
            values.update(re.findall(r"(\w+)\s*=\s*(\S+)", line))
    settings = {}
    for s in sensors:
        try:
            setting = (int(values[f"divsel_{s}"]), int(values[f"code_{s}"]))
        except KeyError as missing:
            raise ModelError(f"{path}: no {missing.args[0]}") from None
        except ValueError:
            raise ModelError(f"{path}: the setting of {s} plates is not a whole number") from None
        if setting not in post_trim.SETTINGS:
            raise ModelError(f"{path}: DIVSEL {setting[0]}, code {setting[1]} of {s} plates is no setting")
        settings[s] = setting
    return settings


def check_setting(chosen):
    """The other DIVSEL, CHECK_CODE_STEP codes from the chosen one: it needs every part of the block model."""
    divsel, code = chosen
    return 1 - divsel, code - CHECK_CODE_STEP if code >= CHECK_CODE_STEP else code + CHECK_CODE_STEP


def scan_points(scan):
    kind, points, start, stop = scan
    if kind == "lin":
        return np.linspace(start, stop, points)
    # ngspice spreads whole steps over the decades so that the last point is the stop frequency
    return np.geomspace(start, stop, math.floor(math.log10(stop / start) * points + 1e-9) + 1)


def sweep_line(scan):
    kind, points, start, stop = scan
    return f"ac {kind} {points} {start:g} {stop:g}"


def pin_lines(s, divsel, code):
    lines = [f"alter @e.xpins{s}.et{bit}[gain] = {code >> bit & 1}" for bit in range(4)]
    return lines + [f"alter @e.xpins{s}.ed[gain] = {divsel}"]


def injection_lines(s, injection):
    return [f"alter @vinj{s}[acmag] = {int(injection == 'v')}", f"alter @iinj{s}[acmag] = {int(injection == 'i')}"]


def trim_nodeset(operating, s):
    """.nodeset of one loop's seeds from the regulated operating point.

    CTRL is free in the trim decks, so the seeds only shorten Newton and each operating point is
    still the start-up one.
    """
    return nodeset_text({name: value for name, value in operating.items() if not NOT_SEEDS.search(name)}, [s])


def trim_deck(header, netlist, s, chosen, nodeset, codes):
    """One open loop in the start-up state: both injections at each DIVSEL with the chosen code,
    both at the check setting and, with codes, voltage injection at every code with the chosen
    DIVSEL.

    A loop a deck, because each operating point of three loops takes several times as long as
    three of one loop.
    """
    divsel, code = chosen
    lines = deck_lines(f"Trim settings of the open loop at {s} plates in the start-up state",
                       header, netlist, [s], nodeset)
    vectors = " ".join(f"v({budget.probe_node(p, s)})" for p in PROBES) + f" i(vinj{s})"
    control = ["", ".control"]

    def both_injections(prefix):
        lines = []
        for injection in "vi":
            lines += injection_lines(s, injection)
            for band, scan in TRIM_SCANS.items():
                lines += [sweep_line(scan), f"wrdata {prefix}_{band}_{injection}.txt {vectors}", "destroy all"]
        return lines

    # divider and drive at each DIVSEL
    for d in (0, 1):
        control += pin_lines(s, d, code) + both_injections(f"divsel{d}")

    # check setting
    control += pin_lines(s, *check_setting(chosen)) + both_injections("check")

    # stages and high-pass at each code
    if codes:
        control += injection_lines(s, "v")
        for c in CODES:
            control += pin_lines(s, divsel, c)
            control += [sweep_line(CODE_SCAN), f"wrdata code{c}_v.txt {vectors}", "destroy all"]
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


def read_trim_record(path, injection, scan):
    """Probe voltages and the series source's current of one run; v(fwd) - v(ret) must be the injection."""
    frequency, values = measure.read_complex_probes(path, len(TRIM_VECTORS))
    expected = scan_points(scan)
    if len(frequency) != len(expected) or np.abs(frequency / expected - 1).max() > 1e-6:
        raise ModelError(f"{path}: not the scan {sweep_line(scan)}")
    v = dict(zip(TRIM_VECTORS, values))
    gap = v["fwd"] - v["ret"]
    if injection == "v" and np.abs(gap - 1).max() > 1e-6:
        raise ModelError(f"{path}: v(fwd) - v(ret) is not the 1 V injection")
    if injection == "i" and np.abs(gap).max() > 1e-6 * np.abs(v["ret"]).max():
        raise ModelError(f"{path}: v(fwd) and v(ret) differ in the current-injection run")
    return frequency, v


def read_injections(folder, prefix, band, scan):
    """Both injection runs of one setting over one scan."""
    frequency, voltage = read_trim_record(Path(folder) / f"{prefix}_{band}_v.txt", "v", scan)
    _, current = read_trim_record(Path(folder) / f"{prefix}_{band}_i.txt", "i", scan)
    return frequency, voltage, current


def divider_side(voltage, current):
    """Voltage-injection gain Tv and the stage-1 input's loading eps of one DIVSEL.

    Double injection gives T = (Tv + eps) / (1 + eps), where eps = i_c (Tv - 1) is the stage-1
    input admittance over the admittance that the divider presents at RET, and i_c is the
    series source's current with 1 A injected into RET.
    """
    tv = voltage["ret"] / voltage["fwd"]
    return tv, current["injection"] * (tv - 1)


def stage_side(voltage):
    """Chain G = v(OUT2)/v(FWD) of stage 1, high-pass and stage 2, and the stage-1 input admittance."""
    return voltage["out2"] / voltage["fwd"], voltage["injection"] / voltage["fwd"]


def setting_loop(tv, epsilon, chain_ratio, admittance_ratio):
    """Loop of a setting from its DIVSEL's divider side and its code's chain and input admittance,
    each over that of the chosen code: T = (Tv + eps) G/G0 / (1 + eps Y/Y0)."""
    return (tv + epsilon) * chain_ratio / (1 + epsilon * admittance_ratio)


def interpolated(frequency, values, points):
    if points[0] < frequency[0] * (1 - 1e-9) or points[-1] > frequency[-1] * (1 + 1e-9):
        raise ModelError("the code sweep does not cover the trim scans")
    return np.interp(points, frequency, values.real) + 1j * np.interp(points, frequency, values.imag)


def loop_figures_of(loops):
    """Excess gain at the oscillation zero and the largest gain at any other zero, as the trim bench takes them."""
    f0, excess = barkhausen(*loops["fine"])
    spurious = max(measure.spurious_gain(*loops["fine"], f0), measure.spurious_gain(*loops["series"], f0),
                   measure.spurious_gain(*loops["wide"], f0, scanned=FINELY_SCANNED))
    return excess, spurious, f0


def read_stages(folder):
    """Chain and stage-1 input admittance at every code, over the code sweep."""
    stages = {}
    for c in CODES:
        frequency, voltage = read_trim_record(Path(folder) / f"code{c}_v.txt", "v", CODE_SCAN)
        stages[c] = stage_side(voltage)
    return frequency, stages


def sensor_settings(folder, chosen, stages):
    """Excess gain, spurious gain and f0 of one loop at every setting from its blocks, and the same
    of the check setting from the block model and from its own double injection.

    stages is read_stages' sweep, which may come from another loop: the stages see no sensor.
    Returns {(divsel, code): (excess, spurious, f0)} and the check's two (excess, spurious, f0).
    """
    folder = Path(folder)
    code_frequency, stage = stages
    chain0, admittance0 = stage[chosen[1]]
    sides = {}
    for d in (0, 1):
        for band, scan in TRIM_SCANS.items():
            frequency, voltage, current = read_injections(folder, f"divsel{d}", band, scan)
            sides[d, band] = (frequency, *divider_side(voltage, current))

    def loops_at(d, c):
        loops = {}
        for band in TRIM_SCANS:
            points, tv, epsilon = sides[d, band]
            chain = interpolated(code_frequency, stage[c][0] / chain0, points)
            admittance = interpolated(code_frequency, stage[c][1] / admittance0, points)
            loops[band] = (points, setting_loop(tv, epsilon, chain, admittance))
        return loops

    settings = {}
    for d, c in post_trim.SETTINGS:
        try:
            settings[d, c] = loop_figures_of(loops_at(d, c))
        except ModelError as error:
            raise ModelError(f"DIVSEL {d}, code {c}: {error}") from None

    # check setting by its own double injection
    loops = {}
    for band, scan in TRIM_SCANS.items():
        points, voltage, current = read_injections(folder, "check", band, scan)
        loops[band] = (points, measure.loop_gain(voltage["fwd"], voltage["ret"], current["injection"]))
    return settings, settings[check_setting(chosen)], loop_figures_of(loops)


def trim_lines(tables, chosen, sensors=SENSORS):
    """The pick of each sensor by the trim bench's rule, from the model's table of every setting."""
    table = {(s, d, c): entry[:2] for s in sensors for (d, c), entry in tables[s].items()}
    lines = []
    differs = 0
    for s in sensors:
        try:
            divsel, code, reached = post_trim.choose(table, s)
        except measure.MeasureError as error:
            raise ModelError(f"trim pick: {error}") from None
        excess, spurious, f0 = tables[s][divsel, code]
        differs += (divsel, code) != chosen[s]
        lines += [f"model_divsel_{s} = {divsel}", f"model_code_{s} = {code}", f"model_excess_{s} = {excess:.4f}",
                  f"model_spurious_{s} = {spurious:.4f}", f"model_target_reached_{s} = {int(reached)}",
                  f"model_zero_mhz_{s} = {f0 / 1e6:.6f}"]
    return lines + [f"trim_pick_differs = {differs}"]


def table_text(tables, sensors=SENSORS):
    rows = ["sensor divsel code excess spurious f0_mhz"]
    rows += [f"{s} {d} {c} {excess:.4f} {spurious:.4f} {f0 / 1e6:.6f}"
             for s in sensors for (d, c), (excess, spurious, f0) in sorted(tables[s].items())]
    return "\n".join(rows) + "\n"


def check_lines(s, modelled, injected):
    """The check setting's figures from the block model against its own double injection."""
    # a loop without any other zero has no spurious gain in either
    errors = [0.0 if modelled[k] == injected[k] else (modelled[k] / injected[k] - 1) * 100 if injected[k] else math.inf
              for k in range(2)]
    if max(map(abs, errors)) > CHECK_TOLERANCE * 100:
        raise ModelError(f"{s} plates: the block model misses the check setting's excess gain by {errors[0]:.2f}% "
                         f"and its spurious gain by {errors[1]:.2f}%")
    return [f"trim_check_excess_{s} = {injected[0]:.4f}", f"trim_check_excess_error_pct_{s} = {errors[0]:.3f}",
            f"trim_check_spurious_{s} = {injected[1]:.4f}", f"trim_check_spurious_error_pct_{s} = {errors[1]:.3f}"]


def trim_pick(header, netlist, folder, operating, sensors=SENSORS):
    """Every setting of every loop from block transfers, picked by the trim bench's rule.

    The main sensor's loop runs the code sweep, and every loop takes its stages from there.
    """
    folder = Path(folder)
    chosen = chosen_settings(sensors=sensors)
    for s in sensors:
        run = folder / s
        run.mkdir(parents=True, exist_ok=True)
        nodeset = (run / "nodeset.spice").resolve()
        nodeset.write_text(trim_nodeset(operating, s))
        budget.run_deck(trim_deck(header, netlist, s, chosen[s], nodeset, s == MAIN_SENSOR), run, "trim")
    stages = read_stages(folder / MAIN_SENSOR)
    tables, lines = {}, []
    for s in sensors:
        tables[s], modelled, injected = sensor_settings(folder / s, chosen[s], stages)
        lines += check_lines(s, modelled, injected)
    (folder / "trim_table.txt").write_text(table_text(tables, sensors))
    return trim_lines(tables, chosen, sensors) + lines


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
    # the step of the deck that ran, not of the template, which may change under a long run
    record, step = folder / "transient" / "startup.txt", startup.step_of(text, "the model's transient deck")
    before = settled_transient(record, step, end=STEP_AT)
    after = settled_transient(record, step, span=STOP_AT - STEP_AT - SETTLE_AFTER)
    f_transient, f_simulated, amplitude, level, drift, _ = before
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

    # the amplitude loop, closed in the transient
    suppression, ctrl_closed, probe_lines = closed_response(
        before, after, PROBE_CURRENT / abs(ctrl_step[MAIN_SENSOR]))
    lines += probe_lines

    # sensitivities
    budget.run_deck(steps_deck(header, netlist, currents, ctrl_step, main), state, "steps")
    step_lines, sensitivity, gain, levels = sensitivity_figures(state, paths)
    lines += step_lines

    # noise
    sums = frequency_sums(sensitivity, gain, suppression, ctrl_closed)
    budget.run_deck(noise_deck(header, netlist, currents, sums, levels, main), state, "noise")
    lines += noise_figures(state, sensitivity, sums, solved[MAIN_SENSOR], kelvin)

    # trim pick
    start = time.monotonic()
    lines += trim_pick(header, netlist, folder / "trim", operating)
    print(f"model: trim pick {time.monotonic() - start:.0f} s wall", file=sys.stderr)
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
