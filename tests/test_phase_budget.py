import math
from pathlib import Path

import numpy as np
import pytest

from himsa import measure
from himsa import phase_budget as budget

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = np.linspace(44.2e6, 45.2e6, 401)
CENTRE = 44.72e6
LOADING = 0.2 - 0.03j  # divider output impedance over stage-1 input impedance


# SYNTHETIC RECORDS

def known_blocks(shift_deg=None):
    """Block transfers near fp: flat stages and couplings, a resonant drive."""
    x = 150 * (FREQUENCY / CENTRE - CENTRE / FREQUENCY)
    blocks = {
        "divider": 0.455 * np.exp(1j * math.radians(2.0)) * np.ones_like(FREQUENCY),
        "stage1": 7.65 * np.exp(-1j * math.radians(3.7)) * np.ones_like(FREQUENCY),
        "highpass": 0.853 * np.exp(1j * math.radians(16.7)) * np.ones_like(FREQUENCY),
        "stage2": 7.69 * np.exp(-1j * math.radians(3.9)) * np.ones_like(FREQUENCY),
        "drive": 0.3 / (1 + 1j * x),
    }
    for name, degrees in (shift_deg or {}).items():
        blocks[name] = blocks[name] * np.exp(1j * math.radians(degrees))
    return blocks


def node_voltages(blocks):
    """What the two injection runs read on a loop with these blocks and LOADING at its opening."""
    product = np.prod(list(blocks.values()), axis=0)
    forward_gain = product + LOADING  # so that v(ret)/v(fwd) is the block product
    z_in = 1e4
    z_out = LOADING * z_in
    fwd = 1 / (1 - forward_gain + z_out / z_in)
    node = 1 / (1 / z_in + (1 - forward_gain) / z_out)
    nodes = {"fwd": fwd, "ret": fwd - 1}
    nodes["out1"] = blocks["stage1"] * fwd
    nodes["in2"] = blocks["highpass"] * nodes["out1"]
    nodes["out2"] = blocks["stage2"] * nodes["in2"]
    nodes["sns"] = blocks["drive"] * nodes["out2"]
    expected_gain = forward_gain / (1 + LOADING)
    return nodes, -node / z_in, expected_gain


def complex_columns(values):
    columns = []
    for value in values:
        columns += [FREQUENCY, value.real, value.imag]
    return np.column_stack(columns)


def write_variant(folder, tag, blocks_by_sensor, damage=None):
    voltage_run, current_run = [], []
    for sensor in budget.SENSORS:
        nodes, injection, _ = node_voltages(blocks_by_sensor[sensor])
        if damage:
            nodes = damage(dict(nodes))
        voltage_run += [nodes[probe] for probe in budget.PROBES] + [np.zeros_like(FREQUENCY)]
        current_run.append(injection)
    np.savetxt(folder / f"{tag}_v.txt", complex_columns(voltage_run))
    np.savetxt(folder / f"{tag}_i.txt", complex_columns(current_run))


def check_known(records, blocks_by_sensor):
    for sensor, blocks in blocks_by_sensor.items():
        for name, transfer in blocks.items():
            assert np.allclose(records[sensor].transfers[name], transfer, rtol=1e-9, atol=0), name


def same_for_all(blocks):
    return {sensor: blocks for sensor in budget.SENSORS}


# TRANSFERS

def test_known_transfers_and_loop_gain(tmp_path):
    blocks = same_for_all(known_blocks())
    write_variant(tmp_path, "nominal", blocks)
    records = budget.read_variant(tmp_path, "nominal")
    check_known(records, blocks)
    _, _, expected_gain = node_voltages(blocks["721"])
    assert np.allclose(records["721"].gain, expected_gain, rtol=1e-9)
    assert np.allclose(records["721"].voltage_ratio, np.prod(list(blocks["721"].values()), axis=0), rtol=1e-9)


@pytest.mark.parametrize("damage", [
    lambda nodes: dict(nodes, out1=2 * nodes["out1"]),
    lambda nodes: dict(nodes, in2=-nodes["in2"]),
    lambda nodes: dict(nodes, sns=-nodes["sns"]),
], ids=["factor_of_two", "swapped_sign", "swapped_sign_sns"])
def test_known_answer_catches_a_damaged_record(tmp_path, damage):
    blocks = same_for_all(known_blocks())
    write_variant(tmp_path, "nominal", blocks, damage)
    records = budget.read_variant(tmp_path, "nominal")
    with pytest.raises(AssertionError):
        check_known(records, blocks)


@pytest.mark.parametrize("damage", [
    lambda nodes: dict(nodes, fwd=2 * nodes["fwd"]),
    lambda nodes: dict(nodes, fwd=nodes["ret"], ret=nodes["fwd"]),
], ids=["factor_of_two", "swapped_sides"])
def test_injection_side_damage_fails_to_read(tmp_path, damage):
    write_variant(tmp_path, "nominal", same_for_all(known_blocks()), damage)
    with pytest.raises(budget.BudgetError):
        budget.read_variant(tmp_path, "nominal")


def test_transfers_at_given_frequencies(tmp_path):
    blocks = same_for_all(known_blocks())
    write_variant(tmp_path, "nominal", blocks)
    wanted = np.array([44.5e6, CENTRE, 45.0e6])
    values = budget.transfers(tmp_path, "nominal", "631", wanted)
    stage = 7.65 * np.exp(-1j * math.radians(3.7))
    assert np.allclose(values["stage1"], stage, rtol=1e-9)
    drive = 0.3 / (1 + 1j * 150 * (wanted / CENTRE - CENTRE / wanted))
    assert np.allclose(values["drive"], drive, rtol=1e-3)
    with pytest.raises(budget.BudgetError):
        budget.transfers(tmp_path, "nominal", "631", [46e6])


# DAMAGED FILES

def test_missing_record_fails(tmp_path):
    write_variant(tmp_path, "nominal", same_for_all(known_blocks()))
    (tmp_path / "nominal_i.txt").unlink()
    with pytest.raises(measure.MeasureError):
        budget.read_variant(tmp_path, "nominal")


@pytest.mark.parametrize("garble", [
    lambda lines: lines[:1],
    lambda lines: [lines[0].replace("e+07", "e+O7", 1)] + lines[1:],
    lambda lines: [" ".join(lines[0].split()[:-1])] + lines[1:],
    lambda lines: [lines[0].replace(lines[0].split()[1], "nan", 1)] + lines[1:],
], ids=["one_row", "not_a_number", "short_row", "nan"])
def test_garbled_record_fails(tmp_path, garble):
    write_variant(tmp_path, "nominal", same_for_all(known_blocks()))
    path = tmp_path / "nominal_v.txt"
    path.write_text("\n".join(garble(path.read_text().splitlines())) + "\n")
    with pytest.raises(measure.MeasureError):
        budget.read_variant(tmp_path, "nominal")


def test_scans_of_different_frequencies_fail(tmp_path):
    write_variant(tmp_path, "nominal", same_for_all(known_blocks()))
    path = tmp_path / "nominal_i.txt"
    table = np.loadtxt(path)
    table[:, 0::3] *= 1.001
    np.savetxt(path, table)
    with pytest.raises(budget.BudgetError):
        budget.read_variant(tmp_path, "nominal")


def test_printed_values(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("v(xdut721.nb) = 3.0996073749e-01\ni(vsup721) = -2.5e-03\n")
    assert budget.read_printed(path) == {"v(xdut721.nb)": 0.30996073749, "i(vsup721)": -2.5e-3}
    path.write_text("v(xdut721.nb) = 3.09x6e-01\n")
    with pytest.raises(budget.BudgetError):
        budget.read_printed(path)
    path.write_text("nothing printed\n")
    with pytest.raises(budget.BudgetError):
        budget.read_printed(path)
    with pytest.raises(budget.BudgetError):
        budget.read_printed(tmp_path / "absent.txt")


# FIGURES

NOMINAL_LEVELS = {"pb": 0.67, "nb": 0.31, "vcm": 0.40, "tail1": 0.766, "load1": 0.581, "tail2": 0.766,
                  "load2": 0.581, "ctrl": 0.041, "sns": 0.30, "tune": 0.33}
# mV that each step moves each node; the NB step moves the tail and load nodes through the mirrors
# and TUNE through the servo's sink
STEP_MOVES = {
    "pb": {"pb": -0.96},
    "nb": {"nb": -0.71, "tail1": 0.59, "load1": 1.13, "tail2": 0.59, "load2": 1.13, "ctrl": 0.02,
           "sns": -0.1, "tune": 4.1},
    "vcm": {"vcm": -2.66}, "tail1": {"tail1": -0.59}, "load1": {"load1": -1.17},
    "tail2": {"tail2": -0.59}, "load2": {"load2": -1.17}, "ctrl": {"ctrl": 0.98},
    "sns": {"sns": -1.48, "tune": -1.47}, "tune": {"tune": -4.5, "sns": 0.11},
}
# phase that each step adds to stage 1, in degrees; the NB step is the sum of what it moves
STEP_PHASE = {"pb": 0.0, "vcm": 0.002, "tail1": -0.06, "load1": -0.02, "tail2": -0.06, "load2": -0.02,
              "ctrl": 0.03, "sns": -0.004, "tune": 0.01}
LEAF_MATRIX = np.array([[STEP_MOVES[step].get(leaf, 0.0) for leaf in budget.LEAF_NODES]
                        for step in budget.LEAF_NODES])
LEAF_DEG_PER_MV = np.linalg.solve(LEAF_MATRIX, [STEP_PHASE[leaf] for leaf in budget.LEAF_NODES])
STEP_PHASE["nb"] = float(sum(LEAF_DEG_PER_MV[k] * STEP_MOVES["nb"].get(leaf, 0.0)
                             for k, leaf in enumerate(budget.LEAF_NODES)))


def write_operating(folder, tag, moves, paths=budget.BIAS_NODES):
    lines = []
    for sensor in budget.SENSORS:
        for node, level in NOMINAL_LEVELS.items():
            lines.append(f"v({budget.bias_node(node, sensor, paths)}) = {level + moves.get(node, 0) * 1e-3:.10e}")
        lines.append(f"i(vsup{sensor}) = -2.5e-03")
    (folder / f"op_{tag}.txt").write_text("\n".join(lines) + "\n")


def write_budget_folder(folder, paths=budget.BIAS_NODES):
    shifts = {"nominal": {}, "nominal_a": {}, "supply_low": {"stage1": -0.5}, "supply_high": {"stage1": 0.5},
              "cold": {"stage2": -0.6, "divider": -0.25}, "hot": {"stage2": 0.6, "divider": 0.25}}
    for node in budget.BIAS_NODES:
        shifts[f"bias_{node}"] = {"stage1": STEP_PHASE[node]}
    for tag, shift in shifts.items():
        write_variant(folder, tag, same_for_all(known_blocks(shift)))
        write_operating(folder, tag, STEP_MOVES.get(tag.removeprefix("bias_"), {}) if tag.startswith("bias_") else {},
                        paths)
    references = [f"iref_{node}_{s} = 5.0e-05" for node in budget.BIAS_NODES
                  if node not in budget.VOLTAGE_STEPPED and node not in budget.FIXED_STEPS for s in budget.SENSORS]
    (folder / "references.txt").write_text("\n".join(references) + "\n")


def figures(lines):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in lines)}


def test_budget_figures_on_known_moves(tmp_path):
    write_budget_folder(tmp_path)
    result = budget.budget_figures(tmp_path)
    values = figures(result.lines)
    slope = values["slope_deg_per_ppm_721"]
    assert slope < 0

    # each block's phase at the zero, and the loading, close the loop
    total = sum(values[f"phase_deg_{name}_721"] for name in budget.BUDGET_TERMS)
    assert total == pytest.approx(0, abs=1e-3)
    assert values["phase_deg_stage1_721"] == pytest.approx(-3.7, abs=1e-4)
    assert values["gain_highpass_721"] == pytest.approx(0.853, rel=1e-6)

    # block moves are read at the nominal zero, and only the moved block moves
    assert values["drift_deg_stage2_721"] == pytest.approx(1.2, abs=1e-4)
    assert values["drift_deg_divider_721"] == pytest.approx(0.5, abs=1e-4)
    assert values["drift_deg_stage1_721"] == pytest.approx(0, abs=1e-9)
    # the loading term follows the block product, so it moves as well
    moved = sum(values[f"drift_deg_{name}_721"] for name in budget.BUDGET_TERMS)
    assert values["drift_ppm_linear_721"] == pytest.approx(-moved / slope, rel=1e-3)
    assert values["drift_ppm_721"] == pytest.approx(values["drift_ppm_linear_721"], rel=0.01)
    assert values["supply_deg_stage1_721"] == pytest.approx(1.0, abs=1e-4)

    step = values["sens_ppm_per_pct_tail1_721"]
    assert step == pytest.approx(values["sens_ppm_per_pct_tail1_linear_721"], rel=0.01)
    assert values["sens_ppm_per_mv_tail1_721"] == pytest.approx(step / -0.59, rel=1e-4)
    assert values["sens_deg_per_pct_tail1_stage1_721"] == pytest.approx(-0.06, abs=1e-4)
    assert values["chain_ratio_nb_721"] == pytest.approx(1, abs=0.01)
    assert values["repeat_ppm_721"] == 0
    assert result.sensitivity[("tail1", "721")] == pytest.approx(step / -0.59, rel=1e-4)

    # CTRL is stepped in volts, and its figures are scaled to exactly 1 mV of move
    assert "iref_ua_ctrl_721" not in values
    assert values["sens_deg_per_step_ctrl_stage1_721"] == pytest.approx(0.03 / 0.98, abs=1e-4)
    assert values["sens_ppm_per_step_ctrl_721"] == pytest.approx(values["sens_ppm_per_mv_ctrl_721"], rel=1e-4)


def test_budget_figures_on_flat_paths(tmp_path):
    paths = dict(budget.BIAS_NODES, tail1="xstage1.xota_tail_bias", load2="xstage2.xota_load_bias")
    write_budget_folder(tmp_path, paths)
    values = figures(budget.budget_figures(tmp_path, paths=paths).lines)
    assert values["step_mv_tail1_721"] == pytest.approx(-0.59, rel=1e-6)
    with pytest.raises(budget.BudgetError):
        budget.budget_figures(tmp_path)


def test_nb_acting_on_its_own_fails(tmp_path):
    write_budget_folder(tmp_path)
    write_variant(tmp_path, "bias_nb", same_for_all(known_blocks({"stage1": 3 * STEP_PHASE["nb"]})))
    with pytest.raises(budget.BudgetError):
        budget.budget_figures(tmp_path)


def test_missing_variant_fails(tmp_path):
    write_budget_folder(tmp_path)
    (tmp_path / "hot_v.txt").unlink()
    with pytest.raises(measure.MeasureError):
        budget.budget_figures(tmp_path)


# FLICKER

def test_flicker_coefficient_of_a_one_over_f_density():
    frequency = np.logspace(0, 3, 31)
    density = np.sqrt(4e-11 / frequency)
    for at in (1, 10):
        assert budget.flicker_coefficient(frequency, density, at) == pytest.approx(4e-11, rel=1e-9)
    with pytest.raises(budget.BudgetError):
        budget.flicker_coefficient(frequency, density, 0.1)


def test_allan_floor_of_flicker_fm():
    # sigma_y = sqrt(2 ln2 h_-1): 1e-18 gives 1.177e-9, 52.6 mHz at 44.7 MHz
    assert budget.allan_flicker_floor(1e-18, 44.7e6) == pytest.approx(44.7e6 * 1.1774100225e-9, rel=1e-9)


# NETLIST

def cells_text():
    return "\n".join(path.read_text() for path in sorted((ROOT / "cells").glob("*.spice")))


def test_every_bias_node_has_one_reference_device():
    subckts = budget.read_subckts(cells_text())
    for name in set(budget.BIAS_NODES) - budget.VOLTAGE_STEPPED - set(budget.FIXED_STEPS):
        vector = budget.reference_vector(subckts, name, "721")
        assert vector.startswith("@n.xdut721.")
        assert vector.endswith("[ids]") or vector.endswith("[ibody]")


def test_reference_device_of_a_small_netlist():
    text = """
.subckt bias VDD VSS PB NB VCM
xmp5 PB PB VDD VDD sg13_lv_pmos w=20u l=0.5u
xmn5 NB NB VSS VSS sg13_lv_nmos w=40u l=2u
xr6 VCM VSS VSS rppd w=0.5e-6 l=77e-6
xr5 mid VCM VSS rppd w=0.5e-6 l=77e-6
.ends
.subckt himsa_core VDD VSS
Xbias VDD VSS PB NB VCM bias
.ends
"""
    subckts = budget.read_subckts(text)
    assert budget.reference_vector(subckts, "pb", "631") == "@n.xdut631.xbias.xmp5.nsg13_lv_pmos[ids]"
    assert budget.reference_vector(subckts, "nb", "631") == "@n.xdut631.xbias.xmn5.nsg13_lv_nmos[ids]"
    assert budget.reference_vector(subckts, "vcm", "631") == "@n.xdut631.xbias.xr6.nr1[ibody]"
    with pytest.raises(budget.BudgetError):
        budget.reference_vector(subckts, "tail1", "631")


# Extracted gain stage: flat inner nodes, the tail reference in two fingers (one with drain and
# source swapped), a dummy shorted on the tail and the load reference in one finger
FLAT_STAGE = """
.subckt gain_stage INP INN OUT FB TRIM0 TRIM1 TRIM2 TRIM3 PB NB VDD VSS
X3 xota_tail_bias NB VSS VSS sg13_lv_nmos w=5.6u l=2u
X4 VDD xota_tail_bias xota_tail VDD sg13_lv_pmos w=10u l=0.5u
X26 xota_tail xota_tail xota_tail xota_tail sg13_lv_pmos w=10u l=0.13u
X28 xota_load_bias xota_load_bias VDD VDD sg13_lv_pmos w=4u l=0.2u
X229 xota_tail_bias xota_tail_bias VDD VDD sg13_lv_pmos w=10u l=0.5u
X264 VDD xota_tail_bias xota_tail_bias VDD sg13_lv_pmos w=10u l=0.5u
Cw99 NB xota_tail_bias 7.7e-16
.ends gain_stage
.subckt himsa_core VDD VSS
Xstage1 FWD INN1 OUT1 FB1 T0 T1 T2 T3 PB NB VDD VSS gain_stage
.ends
"""


def test_flat_stage_sums_its_reference_fingers():
    subckts = budget.read_subckts(FLAT_STAGE)
    assert budget.resolve(subckts, "xstage1.xota.tail_bias") == ("gain_stage", ["xstage1"], "xota_tail_bias")
    vector = budget.reference_vector(subckts, "tail1", "721")
    assert vector == ("abs(@n.xdut721.xstage1.x229.nsg13_lv_pmos[ids])"
                      " + abs(@n.xdut721.xstage1.x264.nsg13_lv_pmos[ids])")
    assert budget.reference_vector(subckts, "load1", "721") == "@n.xdut721.xstage1.x28.nsg13_lv_pmos[ids]"
    with pytest.raises(budget.BudgetError):
        budget.resolve(subckts, "xstage1.xota.mirror")
    with pytest.raises(budget.BudgetError):
        budget.resolve(subckts, "xstage2.xota.tail_bias")


def test_schematic_paths_are_kept():
    assert budget.node_paths(budget.read_subckts(cells_text())) == budget.BIAS_NODES


def test_ctrl_step_current_from_the_trial():
    paths = budget.BIAS_NODES
    operating = {f"xdut{s}.ctrl": 0.041 for s in budget.SENSORS}
    trial = {f"v(xdut{s}.ctrl)": 0.041 - 1.12e-3 for s in budget.SENSORS}
    currents = budget.ctrl_currents(operating, trial, paths)
    # 112 kohm, so 8.9 nA into the node for 1 mV
    assert currents["721"] == pytest.approx(-1e-3 / 112e3, rel=1e-6)
    with pytest.raises(budget.BudgetError):
        budget.ctrl_currents(operating, {f"v(xdut{s}.ctrl)": 0.042 for s in budget.SENSORS}, paths)


def test_deck_steps_every_node_and_keeps_temperature_last(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(cells_text())
    bias, moves = budget.variants()
    assert len(bias) == len(moves)
    assert {v.bias for v in bias + moves} - {None} == set(budget.BIAS_NODES)
    currents = {s: -8.9e-9 for s in budget.SENSORS}
    text = budget.budget_deck(tmp_path / "header.spice", netlist, bias, ctrl_current=currents)
    assert text.splitlines()[0] and not text.startswith("*")
    for node in budget.BIAS_NODES:
        for sensor in budget.SENSORS:
            assert f"Istep_{node}_{sensor} {budget.step_node(node, sensor)} 0 dc 0" in text
    assert "Istep_tune_721 xdut721.corr 0 dc 0" in text and "Istep_sns_721 xdut721.xservo.vsns 0 dc 0" in text
    assert "option temp" not in text and "Vhold" not in text
    moved = budget.budget_deck(tmp_path / "header.spice", netlist, moves, ctrl_current=currents)
    assert "option temp = 70" in moved
    assert "alter @istep_ctrl_721[dc] = -8.900000e-09" in moved
    assert "alter @istep_tune_721[dc] = 1e-07" in moved and "alter @istep_sns_721[dc] = 5e-09" in moved
    with pytest.raises(budget.BudgetError):
        budget.budget_deck(tmp_path / "header.spice", netlist, moves[::-1], ctrl_current=currents)
    with pytest.raises(budget.BudgetError):
        budget.budget_deck(tmp_path / "header.spice", netlist, moves)


def test_held_ctrl_is_stepped_through_its_source(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(cells_text())
    moves = budget.variants()[1]
    text = budget.budget_deck(tmp_path / "header.spice", netlist, moves, hold=0.31)
    assert "Vhold721 xdut721.ctrl 0 dc 0.31" in text
    assert "alter @vhold721[dc] = 0.311" in text and "alter @vhold721[dc] = 0.31\n" in text
    noise = budget.noise_deck(tmp_path / "header.spice", netlist, {n: 1.0 for n in budget.LEAF_NODES},
                              NOMINAL_LEVELS, hold=0.31)
    assert "noise v(xdut721.ctrl)" not in noise and "noise v(xdut721.pb)" in noise
    operating = budget.operating_deck(tmp_path / "header.spice", netlist, hold=0.31)
    assert "Vhold631 xdut631.ctrl 0 dc 0.31" in operating and "Itrial" not in operating
