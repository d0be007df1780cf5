import math
import re
from pathlib import Path

import numpy as np
import pytest

from himsa import allan, measure, model, post_trim, sensor, startup

CASES = Path(__file__).parent / "cases"
FREQUENCY = np.linspace(44.3e6, 45.1e6, 401)
CENTRE = 44.72e6
Q = 150


# SYNTHETIC LOOP

def resonant_loop(gain, lead_deg, centre=CENTRE, frequency=FREQUENCY):
    """A flat gain with a phase lead ahead of a parallel resonance, and its known zero.

    The phase is lead - atan(Q x) with x = f/fc - fc/f, so the zero is at Q x = tan(lead)
    and |T| there is gain cos(lead).
    """
    x = frequency / centre - centre / frequency
    values = gain * np.exp(1j * math.radians(lead_deg)) / (1 + 1j * Q * x)
    x0 = math.tan(math.radians(lead_deg)) / Q
    return values, centre * (x0 + math.sqrt(x0 ** 2 + 4)) / 2, gain * math.cos(math.radians(lead_deg))


def known_nodes(lead_deg=4.0):
    """Probe voltages of a loop whose blocks are known; the drive holds the resonance."""
    tank, f0, _ = resonant_loop(0.3, 0.0)
    blocks = {
        "divider": 0.455 * np.exp(1j * math.radians(2.0)),
        "stage1": 7.65 * np.exp(-1j * math.radians(3.7)),
        "highpass": 0.853 * np.exp(1j * math.radians(16.7 + lead_deg)),
        "stage2": 7.69 * np.exp(-1j * math.radians(3.9)),
        "drive": tank * np.exp(-1j * math.radians(11.1)),
    }
    product = np.prod([np.broadcast_to(value, FREQUENCY.shape) for value in blocks.values()], axis=0)
    fwd = 1 / (1 - product)  # v(ret) = product v(fwd) and v(fwd) - v(ret) = 1
    v = {"fwd": fwd, "ret": fwd - 1}
    v["out1"] = blocks["stage1"] * fwd
    v["in2"] = blocks["highpass"] * v["out1"]
    v["out2"] = blocks["stage2"] * v["in2"]
    v["sns"] = blocks["drive"] * v["out2"]
    return v, blocks, product


def write_nodes(path, nodes_by_sensor):
    columns = []
    for v in nodes_by_sensor:
        for probe in model.PROBES:
            columns += [FREQUENCY, v[probe].real, v[probe].imag]
    np.savetxt(path, np.column_stack(columns))


# BLOCKS AND PRODUCT

def test_product_held_against_double_injection(monkeypatch):
    v, _, product = known_nodes(lead_deg=0.0)
    nodes = {"721": v}
    # a current run whose return ratio is the product itself: the two agree
    lines, _ = model.loop_figures(FREQUENCY, nodes, {"721": np.full_like(v["fwd"], 1e-12)}, sensors=["721"])
    figures = dict(line.split(" = ") for line in lines)
    assert float(figures["product_phase_error_deg"]) < 1e-3 and float(figures["product_gain_error_pct"]) < 1e-3

    # double injection that reads 3% low and 1 deg behind the product
    monkeypatch.setattr(model.measure, "loop_gain", lambda fwd, ret, i: ret / fwd * 0.97 * np.exp(-1j * math.radians(1.0)))
    lines, _ = model.loop_figures(FREQUENCY, nodes, {"721": np.full_like(v["fwd"], 1e-12)}, sensors=["721"])
    figures = dict(line.split(" = ") for line in lines)
    assert float(figures["product_phase_error_deg"]) == pytest.approx(1.0, abs=1e-3)
    assert float(figures["product_gain_error_pct"]) == pytest.approx(3.0, abs=1e-2)


def test_each_block_and_their_product():
    v, blocks, product = known_nodes()
    for block in model.BLOCKS:
        assert np.allclose(block(v), blocks[block.__name__], rtol=1e-9), block.__name__
    assert np.allclose(model.loop(v), product, rtol=1e-9)


@pytest.mark.parametrize("lead_deg", [0.0, 6.0, -6.0])
def test_barkhausen_solve_of_a_known_product(lead_deg):
    v, _, _ = known_nodes()
    # 7.9 deg of net lead outside the tank in known_nodes, so add the rest here
    values, f0, excess = resonant_loop(5.2, lead_deg)
    found, magnitude = model.barkhausen(FREQUENCY, values)
    assert found / f0 - 1 == pytest.approx(0, abs=0.05e-6)
    assert magnitude == pytest.approx(excess, rel=1e-4)


def test_product_of_the_record_solves_at_its_lead():
    v, blocks, product = known_nodes(lead_deg=0.0)
    lead = math.degrees(np.angle(blocks["divider"] * blocks["stage1"] * blocks["highpass"] * blocks["stage2"]
                                 * np.exp(-1j * math.radians(11.1))))
    _, f0, _ = resonant_loop(1.0, lead)
    assert model.barkhausen(FREQUENCY, model.loop(v))[0] / f0 - 1 == pytest.approx(0, abs=0.05e-6)


def test_a_factor_of_two_on_one_node_moves_two_blocks():
    v, blocks, _ = known_nodes()
    damaged = dict(v, out1=2 * v["out1"])
    assert not np.allclose(model.stage1(damaged), blocks["stage1"])
    assert not np.allclose(model.highpass(damaged), blocks["highpass"])


@pytest.mark.parametrize("first, second", [(44.5e6, 44.9e6), (44.9e6, 44.5e6)])
def test_nearest_falling_zero_in_either_order(first, second):
    # phase falls through zero at both frequencies and rises between them
    mhz = (FREQUENCY - first) / 1e6, (FREQUENCY - 44.7e6) / 1e6, (FREQUENCY - second) / 1e6
    phase = -10 * mhz[0] * mhz[1] * mhz[2]
    magnitude = np.where(np.abs(FREQUENCY - first) < 0.2e6, 2.0, 3.0)
    found, excess = model.barkhausen(FREQUENCY, magnitude * np.exp(1j * phase), near=first)
    assert found == pytest.approx(first, abs=1)
    assert excess == pytest.approx(2.0)
    found, excess = model.barkhausen(FREQUENCY, magnitude * np.exp(1j * phase), near=second)
    assert found == pytest.approx(second, abs=1)
    assert excess == pytest.approx(3.0)


def test_rising_zero_and_phase_wrap_are_not_zeros():
    values, _, _ = resonant_loop(2.0, 0.0)
    with pytest.raises(model.ModelError):
        model.barkhausen(FREQUENCY, np.conj(values))
    with pytest.raises(model.ModelError):
        model.barkhausen(FREQUENCY, -values)


def test_scan_must_rise():
    values, _, _ = resonant_loop(2.0, 0.0)
    with pytest.raises(model.ModelError):
        model.barkhausen(FREQUENCY[::-1], values[::-1])


def test_phase_slope_of_a_resonance():
    values, f0, _ = resonant_loop(2.0, 0.0)
    # d(phase)/d(f/f0) is -2Q at the centre, so -2Q 1e-4 rad per 100 ppm
    assert model.phase_slope(FREQUENCY, values, f0) == pytest.approx(-math.degrees(2 * Q * 1e-4), rel=1e-3)


# RECORDS

def test_record_of_two_loops_reads_back(tmp_path):
    v, _, _ = known_nodes()
    w, _, _ = known_nodes(lead_deg=-3.0)
    write_nodes(tmp_path / "loops_v.txt", [v, w])
    frequency, nodes = model.read_nodes(tmp_path / "loops_v.txt", ["631", "721"])
    assert np.allclose(frequency, FREQUENCY)
    assert np.allclose(nodes["721"]["out2"], w["out2"], rtol=1e-9)


def test_swapped_injection_sides_fail(tmp_path):
    v, _, _ = known_nodes()
    write_nodes(tmp_path / "loops_v.txt", [dict(v, fwd=v["ret"], ret=v["fwd"])])
    with pytest.raises(model.ModelError):
        model.read_nodes(tmp_path / "loops_v.txt", ["721"])


def test_truncated_record_fails():
    with pytest.raises(measure.MeasureError):
        model.read_nodes(CASES / "model_truncated_v.txt", ["721"])


@pytest.mark.parametrize("garble", [
    lambda lines: lines[:1],
    lambda lines: [lines[0].replace("e+07", "e+O7", 1)] + lines[1:],
    lambda lines: lines[:5] + [" ".join(lines[5].split()[:-2])] + lines[6:],
    lambda lines: [lines[0].replace(lines[0].split()[4], "nan", 1)] + lines[1:],
], ids=["one_row", "not_a_number", "short_row", "nan"])
def test_garbled_record_fails(tmp_path, garble):
    v, _, _ = known_nodes()
    path = tmp_path / "loops_v.txt"
    write_nodes(path, [v])
    path.write_text("\n".join(garble(path.read_text().splitlines())) + "\n")
    with pytest.raises(measure.MeasureError):
        model.read_nodes(path, ["721"])


def test_current_run_of_other_frequencies_fails(tmp_path):
    np.savetxt(tmp_path / "loops_i.txt", np.column_stack([FREQUENCY * 1.001, FREQUENCY * 0, FREQUENCY * 0 + 1]))
    with pytest.raises(model.ModelError):
        model.read_currents(tmp_path / "loops_i.txt", FREQUENCY, ["721"])


# NOISE TO ALLAN DEVIATION

def test_power_law_fit_recovers_its_terms():
    frequency = np.logspace(-1, 2, 31)
    assert allan.power_law_fit(frequency, 3e-17 + 2e-16 / frequency) == pytest.approx((3e-17, 2e-16), rel=1e-9)


def test_allan_floor_of_a_known_sum_node():
    # a sum node that reads 1 V per ppm, with h_-1 = 1e-16: sigma_y = sqrt(2 ln2 1e-16) = 1.1774e-8
    frequency = np.logspace(-1, 3, 41)
    density = np.sqrt(1e-16 / frequency) * 1e6
    floor, tau, h0, h_minus1, _ = model.allan_floor(*model.fractional_density(frequency, density, 1.0), 44.7e6)
    assert floor == pytest.approx(44.7e6 * 1.1774100225e-8, rel=1e-6)
    assert h_minus1 == pytest.approx(1e-16, rel=1e-6)
    assert h0 == pytest.approx(0, abs=1e-22)


def test_white_fm_sets_the_floor_at_the_shortest_tau():
    # h0 = 2e-16 and h_-1 = 1e-18: sqrt(1e-15 + 1.386e-18) at 0.1 s
    frequency = np.logspace(-1, 2, 31)
    floor, tau, *_ = model.allan_floor(frequency, 2e-16 + 1e-18 / frequency, 44.7e6)
    assert tau == pytest.approx(0.1)
    assert floor == pytest.approx(44.7e6 * math.sqrt(1e-15 + 2 * math.log(2) * 1e-18), rel=1e-6)


def test_node_sensitivity_enters_squared():
    frequency = np.logspace(-1, 2, 31)
    density = np.sqrt(1e-10 / frequency)  # V per root Hz
    one = model.allan_floor(*model.fractional_density(frequency, density, 1000.0), 44.7e6)[0]
    two = model.allan_floor(*model.fractional_density(frequency, density, -2000.0), 44.7e6)[0]
    assert two == pytest.approx(2 * one, rel=1e-9)
    # 1000 ppm/V: h_-1 = (1e-3)^2 1e-10
    assert one == pytest.approx(44.7e6 * math.sqrt(2 * math.log(2) * 1e-16), rel=1e-6)


def test_spectrum_off_the_power_law_fails():
    frequency = np.logspace(-1, 2, 31)
    with pytest.raises(model.ModelError):
        model.allan_floor(frequency, 1e-16 / frequency ** 2, 44.7e6)


def test_noise_scan_short_of_the_fit_band_fails():
    frequency = np.logspace(1, 3, 21)
    with pytest.raises(model.ModelError):
        model.fractional_density(frequency, np.ones_like(frequency), 1.0)


# TRANSIENT

def write_transient(path, frequency, ctrl, step=149e-12, stop=11e-6, growth=None, columns=5):
    time = np.arange(0, stop, step)
    amplitude = np.ones_like(time) if growth is None else 1 - np.exp(-time / growth)
    out = 0.6 + 0.25 * amplitude * np.sin(2 * math.pi * frequency * time)
    values = [out, np.full_like(time, 0.4), np.full_like(time, 1.2), np.full_like(time, -3e-3), ctrl(time)]
    table = np.column_stack([c for value in values[:columns] for c in (time, value)])
    np.savetxt(path, table)


def test_settled_transient_of_a_known_sine(tmp_path):
    write_transient(tmp_path / "startup.txt", 44.66e6, lambda t: 0.31 + 1e-3 * np.sin(2 * math.pi * 44.66e6 * t))
    figures = model.settled_transient(tmp_path / "startup.txt", 149e-12)
    corrected, simulated, amplitude, level, drift, frequency_drift = figures
    assert simulated == pytest.approx(44.66e6, rel=2e-6)
    assert corrected == pytest.approx(measure.trapezoid_corrected(simulated, 149e-12), rel=1e-12)
    assert corrected / simulated - 1 > 100e-6
    assert amplitude == pytest.approx(0.5, rel=2e-3)
    assert level == pytest.approx(0.31, abs=5e-5)
    assert abs(drift) < 1e-4
    assert abs(frequency_drift) < 0.05


def test_frequency_drift_across_the_settled_span(tmp_path):
    # 2 ppm higher in the second half of the last 3 us
    time = np.arange(0, 11e-6, 149e-12)
    frequency = np.where(time < 9.5e-6, 44.66e6, 44.66e6 * (1 + 2e-6))
    phase = 2 * math.pi * np.cumsum(frequency) * 149e-12
    values = [0.6 + 0.25 * np.sin(phase), np.full_like(time, 0.4), np.full_like(time, 1.2),
              np.full_like(time, -3e-3), np.full_like(time, 0.31)]
    np.savetxt(tmp_path / "startup.txt", np.column_stack([c for value in values for c in (time, value)]))
    assert model.settled_transient(tmp_path / "startup.txt", 149e-12)[5] == pytest.approx(2.0, abs=0.2)


def test_ctrl_level_is_the_mean_of_the_settled_span(tmp_path):
    write_transient(tmp_path / "startup.txt", 44.66e6, lambda t: 0.2 + 0.01 * t / 1e-6)
    _, _, _, level, drift, _ = model.settled_transient(tmp_path / "startup.txt", 149e-12)
    assert level == pytest.approx(0.2 + 0.01 * 9.5, abs=1e-4)
    assert drift == pytest.approx(0.015, rel=1e-2)


def test_unsettled_transient_fails(tmp_path):
    write_transient(tmp_path / "startup.txt", 44.66e6, lambda t: 0.31 + 0 * t, growth=6e-6)
    with pytest.raises(measure.MeasureError):
        model.settled_transient(tmp_path / "startup.txt", 149e-12)


def test_transient_without_ctrl_fails(tmp_path):
    write_transient(tmp_path / "startup.txt", 44.66e6, lambda t: 0.31 + 0 * t, columns=4)
    with pytest.raises(measure.MeasureError):
        model.settled_transient(tmp_path / "startup.txt", 149e-12)


# DECKS

def test_transient_deck_is_the_start_up_deck_with_ctrl_and_the_probe():
    deck = model.transient_deck("header.spice", "netlist.spice")
    original = startup.deck_for(startup.TRANSIENT, "721", "header.spice", "netlist.spice")
    added = f" v({model.CTRL_IN_TRANSIENT})"
    assert deck.count(added) == original.count(added) + 2
    step = startup.transient_step()
    run = re.search(r"(?m)^tran (\S+) (\S+) (\S+) (\S+)$", deck)
    assert sensor._number(run[1]) == pytest.approx(step) and sensor._number(run[4]) == pytest.approx(step)
    assert float(run[2]) == pytest.approx(model.STOP_AT)
    probe = [line for line in deck.splitlines() if line.startswith("Iprobe ")]
    assert probe == [f"Iprobe 0 {model.FILTER_IN_TRANSIENT} pwl(0 0 1.1e-05 0 1.101e-05 2e-07)"]
    # apart from the probe, the run's length and CTRL, the deck is the start-up bench's own
    kept = [line for line in deck.replace(added, "").splitlines()
            if not line.startswith(("Iprobe ", "* PROBE", "tran "))]
    assert kept == [line for line in original.replace(added, "").splitlines() if not line.startswith("tran ")]


def test_the_step_comes_from_the_deck_that_ran():
    deck = model.transient_deck("header.spice", "netlist.spice")
    assert startup.step_of(deck) == pytest.approx(startup.transient_step())
    assert startup.step_of(deck.replace("447p", "298p")) == pytest.approx(298e-12)
    with pytest.raises(measure.MeasureError):
        startup.step_of(deck.replace("tran ", "* tran "))


def test_transient_deck_without_a_tran_line_fails(monkeypatch, tmp_path):
    template = tmp_path / "startup.spice"
    template.write_text(startup.TRANSIENT.read_text().replace("tran ", "* tran "))
    monkeypatch.setattr(startup, "TRANSIENT", template)
    with pytest.raises(model.ModelError):
        model.transient_deck("header.spice", "netlist.spice")


def test_loop_circuit_keeps_only_the_chosen_sensors():
    lines = model.loop_circuit(["721"])
    text = "\n".join(lines)
    assert "Vinj721 fwd_721 ret_721" in text and "Xsen721 top_721 sensor_721" in text
    assert "631" not in text and "919" not in text
    with pytest.raises(model.ModelError):
        model.loop_circuit(["800"])


def test_nodeset_of_one_loop():
    operating = {"xdut721.pb": 0.67, "xdut631.pb": 0.66, "sns_721": 0.4, "vdd721": 1.2, "vdd_721": 1.2,
                 "xdut721.xlevel.developed": 0.31, "vsup721#branch": -2e-3}
    text = model.nodeset_text(operating, ["721"])
    assert ".nodeset v(xdut721.pb)=0.67" in text and ".nodeset v(vdd721)=1.2" in text
    assert "631" not in text and "#" not in text
    assert text.count(".nodeset") == 5


def test_hold_currents_need_ctrl_at_the_level(tmp_path):
    paths = dict(model.budget.BIAS_NODES, filter="xlevel.developed")
    (tmp_path / "operating.txt").write_text("xdut721.ctrl = 0.3104\n")
    (tmp_path / "hold.txt").write_text("i(vhold721) = -4.0e-06\n")
    (tmp_path / "hold_step.txt").write_text("i(vhold721) = -4.1e-06\n")
    _, currents, steps = model.hold_currents(tmp_path, ["721"], 0.3102, paths)
    assert currents["721"] == pytest.approx(-4.0e-6)
    assert steps["721"] == pytest.approx(-0.1e-6)
    with pytest.raises(model.ModelError):
        model.hold_currents(tmp_path, ["721"], 0.32, paths)


def schematic_netlist(tmp_path):
    path = tmp_path / "cells.spice"
    root = Path(model.ROOT)
    path.write_text("\n".join(p.read_text() for p in sorted((root / "cells").glob("*.spice")) if p.name != "himsa.spice"))
    return path


def test_steps_deck_steps_every_bias_node_once(tmp_path):
    netlist = schematic_netlist(tmp_path)
    deck = model.steps_deck("header.spice", netlist, {"721": -4e-6}, {"721": -1e-8}, tmp_path / "nodeset.spice")
    assert "Ihold721 xdut721.xlevel.developed 0 dc -4.00000000e-06" in deck
    for name in model.BIAS_NODES:
        assert f"> op_{name}.txt" in deck and f"wrdata {name}_v.txt" in deck
    assert deck.count("alter @istep_") == 2 * (len(model.BIAS_NODES) - 1)
    assert "alter @ihold721[dc] = -4.01000000e-06" in deck
    assert "Istep_sns xdut721.xservo.vsns 0 dc 0" in deck and "alter @istep_sns[dc] = 5e-09" in deck
    assert "iref_sns" not in deck
    assert "631" not in deck.split("* 721 PLATES")[1]


def test_noise_deck_sums_the_leaf_nodes(tmp_path):
    netlist = schematic_netlist(tmp_path)
    sensitivity = {name: -1.0 - k for k, name in enumerate(model.BIAS_NODES)}
    gain = {name: 0.01 for name in model.BIAS_NODES}
    sums = model.frequency_sums(sensitivity, gain, 100.0, -0.01)
    levels = {name: 0.5 for name in model.BIAS_NODES}
    deck = model.noise_deck("header.spice", netlist, {"721": -4e-6}, sums, levels, tmp_path / "nodeset.spice")
    free = next(line for line in deck.splitlines() if line.startswith("Bfrequency_free "))
    slaved = next(line for line in deck.splitlines() if line.startswith("Bfrequency_slaved "))
    # SNS is the bench's node of the pin, every other leaf sits in the core
    assert free.count("*(v(") == len(model.LEAF_NODES) and "v(xdut721.ctrl)" in free and "v(sns_721)" in free
    assert slaved.count("*(v(") == len(model.LEAF_NODES) - 1 and "ctrl" not in slaved and "v(sns_721)" in slaved
    closed = next(line for line in deck.splitlines() if line.startswith("Bfrequency_closed "))
    assert closed.count("*(v(") == len(model.LEAF_NODES) and "v(xdut721.ctrl)" in closed
    assert "noise v(sns_721) vinj721" in deck
    assert ".options sparse" in deck and "Vhold" not in deck
    assert "noise v(frequency_slaved) vinj721" in deck


def test_partial_sensitivities_undo_the_steps_coupling():
    # the CTRL step also moves SNS by half as much; SNS alone gives 2 ppm/mV, CTRL alone -4
    leaves = ["ctrl", "sns"]
    moves = {"ctrl": {"ctrl": 1.0, "sns": 0.5}, "sns": {"ctrl": 0.0, "sns": -1.0}}
    shifts = {"ctrl": -4.0 + 0.5 * 2.0, "sns": -2.0}
    partial = model.partial_sensitivities(moves, shifts, leaves)
    assert partial["ctrl"] == pytest.approx(-4.0) and partial["sns"] == pytest.approx(2.0)


def test_steps_that_move_the_nodes_together_fail():
    leaves = ["ctrl", "sns"]
    moves = {"ctrl": {"ctrl": 1.0, "sns": 1.0}, "sns": {"ctrl": 1.0, "sns": 1.0}}
    with pytest.raises(model.ModelError):
        model.partial_sensitivities(moves, {"ctrl": 1.0, "sns": 1.0}, leaves)


def test_slaved_ctrl_cancels_a_node_that_only_moves_the_gain():
    sensitivity = {name: 0.0 for name in model.BIAS_NODES}
    gain = {name: 0.0 for name in model.BIAS_NODES}
    sensitivity.update(ctrl=-4.0, tail1=-3.0, vcm=0.5)
    gain.update(ctrl=-2.0, tail1=1.0, pb=0.5)
    sums = model.frequency_sums(sensitivity, gain, 4.0, -0.02)
    # tail1 raises the gain, so CTRL rises by half as much and adds -4 ppm/mV of it
    assert sums["frequency_slaved"]["tail1"] == pytest.approx(-3.0 - 4.0 * 0.5)
    assert sums["frequency_slaved"]["pb"] == pytest.approx(-4.0 * 0.25)
    assert sums["frequency_slaved"]["vcm"] == pytest.approx(0.5)
    assert "ctrl" not in sums["frequency_slaved"] and sums["frequency_free"]["ctrl"] == -4.0
    # with a suppression of 4 the amplitude loop gives back three quarters of the slaved move
    assert sums["frequency_closed"]["tail1"] == pytest.approx(-3.0 - 0.75 * 4.0 * 0.5)
    assert sums["frequency_closed"]["ctrl"] == -0.02


def test_a_loop_that_does_not_regulate_gives_nothing_back():
    sensitivity = {name: 0.0 for name in model.BIAS_NODES}
    gain = {name: 0.0 for name in model.BIAS_NODES}
    sensitivity.update(ctrl=-4.0, tail1=-3.0)
    gain.update(ctrl=-2.0, tail1=1.0)
    sums = model.frequency_sums(sensitivity, gain, 0.99, -4.0)
    assert sums["frequency_closed"]["tail1"] == pytest.approx(-3.0)
    assert sums["frequency_closed"]["ctrl"] == -4.0
    with pytest.raises(model.ModelError):
        model.frequency_sums(sensitivity, gain, 0.0, -4.0)


# CLOSED AMPLITUDE LOOP

def write_probe_transient(path, f_before, f_after, ctrl_before, ctrl_after, wobble=0.0, step=298e-12):
    """A record whose frequency and CTRL change at the probe step.

    With a wobble, CTRL also rises by that much over the second half of each settled span
    against the first, about its own mean, so that the means do not move.
    """
    time = np.arange(0, model.STOP_AT, step)
    after = time >= model.STEP_AT
    phase = 2 * math.pi * np.where(after, f_before * model.STEP_AT + f_after * (time - model.STEP_AT), f_before * time)
    out = 0.6 + 0.25 * np.sin(phase)
    centre = np.where(after, model.STOP_AT - 1.5e-6, model.STEP_AT - 1.5e-6)
    ctrl = np.where(after, ctrl_after, ctrl_before) + wobble * (time - centre) / 1.5e-6
    values = [out, np.full_like(time, 0.4), np.full_like(time, 1.2), np.full_like(time, -3e-3), ctrl]
    np.savetxt(path, np.column_stack([c for value in values for c in (time, value)]))


def probe_figures(path, free_mv, step=298e-12):
    before = model.settled_transient(path, step, end=model.STEP_AT)
    after = model.settled_transient(path, step, span=model.STOP_AT - model.STEP_AT - model.SETTLE_AFTER)
    return model.closed_response(before, after, free_mv)


def test_closed_response_of_a_known_record(tmp_path):
    # 30 mV of free CTRL move CTRL by 0.1 mV and the frequency by -0.9 ppm
    write_probe_transient(tmp_path / "startup.txt", 44.66e6, 44.66e6 * (1 - 0.9e-6), 0.3400, 0.3401)
    suppression, ctrl_closed, lines = probe_figures(tmp_path / "startup.txt", 30.0)
    assert suppression == pytest.approx(300, rel=0.02)
    assert ctrl_closed == pytest.approx(-0.9 / 30, rel=0.05)
    assert "amplitude_loop_suppression_is_bound = 0" in lines


def test_closed_response_below_the_drift_is_a_bound(tmp_path):
    # CTRL does not move at the step, but drifts 0.02 mV over each span: the suppression is a bound
    write_probe_transient(tmp_path / "startup.txt", 44.66e6, 44.66e6, 0.34, 0.34, wobble=0.02e-3)
    suppression, ctrl_closed, lines = probe_figures(tmp_path / "startup.txt", 30.0)
    assert suppression == pytest.approx(30 / 0.02, rel=0.05)
    assert "amplitude_loop_suppression_is_bound = 1" in lines
    assert ctrl_closed != 0


def test_a_probe_that_moves_nothing_fails(tmp_path):
    write_probe_transient(tmp_path / "startup.txt", 44.66e6, 44.66e6, 0.34, 0.3401)
    with pytest.raises(model.ModelError):
        probe_figures(tmp_path / "startup.txt", 0.0)


def test_settled_span_outside_the_record_fails(tmp_path):
    write_probe_transient(tmp_path / "startup.txt", 44.66e6, 44.66e6, 0.34, 0.34)
    with pytest.raises(model.ModelError):
        model.settled_transient(tmp_path / "startup.txt", 298e-12, end=2e-6)



# TRIM PICK

def read_table_case(path, sensors=model.SENSORS):
    """A table in the model's trim_table.txt form; settings it leaves out are far below target."""
    tables = {s: {setting: (1.0, 0.1, 44.7e6) for setting in post_trim.SETTINGS} for s in sensors}
    for line in Path(path).read_text().splitlines()[1:]:
        s, divsel, code, excess, spurious, f0 = line.split()
        tables[s][int(divsel), int(code)] = (float(excess), float(spurious), float(f0) * 1e6)
    return tables


def test_pick_from_a_table_is_the_trim_benchs_pick():
    tables = read_table_case(CASES / "trim_table_small.txt")
    chosen = model.chosen_settings(CASES / "trim_settings_model.spice")
    figures = dict(line.split(" = ") for line in model.trim_lines(tables, chosen))
    table = {(s, d, c): entry[:2] for s in model.SENSORS for (d, c), entry in tables[s].items()}
    for s in model.SENSORS:
        divsel, code, reached = post_trim.choose(table, s)
        assert (int(figures[f"model_divsel_{s}"]), int(figures[f"model_code_{s}"])) == (divsel, code)
        assert int(figures[f"model_target_reached_{s}"]) == reached
        assert float(figures[f"model_excess_{s}"]) == pytest.approx(tables[s][divsel, code][0])
    # 631 keeps its code, 721 passes over a code whose spurious gain is too high, 919 falls short
    assert (figures["model_code_631"], figures["model_code_721"], figures["model_code_919"]) == ("9", "12", "15")
    assert figures["model_divsel_919"] == "1" and figures["model_target_reached_919"] == "0"
    assert figures["trim_pick_differs"] == "2"


def test_no_setting_within_the_spurious_limit_fails():
    tables = read_table_case(CASES / "trim_table_small.txt")
    tables["721"] = {setting: (6.0, 0.9, 44.7e6) for setting in post_trim.SETTINGS}
    with pytest.raises(model.ModelError, match="721 plates"):
        model.trim_lines(tables, model.chosen_settings(CASES / "trim_settings_model.spice"))


def test_chosen_settings_of_a_trim_include():
    assert model.chosen_settings(CASES / "trim_settings_model.spice") == {"631": (0, 9), "721": (0, 10), "919": (0, 11)}


@pytest.mark.parametrize("case, says", [
    ("trim_settings_no_919.spice", "no divsel_919"),
    ("trim_settings_code_16.spice", "code 16 of 721 plates is no setting"),
    ("trim_settings_not_a_number.spice", "721 plates is not a whole number"),
    ("trim_settings_absent.spice", "missing"),
])
def test_broken_trim_include_fails(case, says):
    with pytest.raises(model.ModelError, match=says):
        model.chosen_settings(CASES / case)


def test_trim_scans_are_the_trim_benchs():
    deck = (model.ROOT / "bench" / "trim.spice").read_text()
    found = re.findall(r"(?m)^\s*ac (dec|lin) (\d+) (\S+) (\S+)\s*\n\s*wrdata trim_(\w+?)_", deck)
    scans = {band: (kind, int(points), sensor._number(start), sensor._number(stop))
             for kind, points, start, stop, band in found}
    assert scans == model.TRIM_SCANS


def test_decade_scan_points_are_ngspices():
    # first two and last points of ngspice's ac dec 50 100k 2g
    points = model.scan_points(model.TRIM_SCANS["wide"])
    assert len(points) == 216
    assert points[1] == pytest.approx(1.0471400989e5, rel=1e-9) and points[-1] == pytest.approx(2e9, rel=1e-12)


def test_loading_form_is_double_injection():
    rng = np.random.default_rng(1)
    tv = rng.normal(size=20) + 1j * rng.normal(size=20)
    current = rng.normal(size=20) + 1j * rng.normal(size=20)
    fwd = 1 / (1 - tv)
    _, epsilon = model.divider_side({"ret": tv * fwd, "fwd": fwd}, {"injection": current})
    assert np.allclose((tv + epsilon) / (1 + epsilon), measure.loop_gain(fwd, tv * fwd, current), rtol=1e-12)


# A unilateral loop: the divider and drive give RET = D v(OUT2) unloaded and present the admittance
# y_out at RET, the stages give v(OUT2) = G v(FWD) and draw y_in v(FWD) at FWD.
def synthetic_divider(divsel, frequency):
    tank, _, _ = resonant_loop(0.2 * (1 + 0.4 * divsel), 3.0, frequency=frequency)
    return tank, (1 + 0.2j) * (1 + 0.5 * divsel)


def synthetic_stages(code):
    return 16 * 1.0556 ** (2 * code) * np.exp(-1j * math.radians(0.3 * code)), (0.6 - 0.1j) * (1 + 0.03 * code)


def synthetic_loop(divsel, code, frequency):
    (drive, y_out), (chain, y_in) = synthetic_divider(divsel, frequency), synthetic_stages(code)
    return drive * chain / (1 + y_in / y_out)


def write_synthetic_run(path, divsel, code, injection, scan):
    frequency = model.scan_points(scan)
    (drive, y_out), (chain, y_in) = synthetic_divider(divsel, frequency), synthetic_stages(code)
    tv = drive * chain - y_in / y_out
    fwd = 1 / (1 - tv) if injection == "v" else 1 / (y_out * (1 - tv))
    ret = tv * fwd if injection == "v" else fwd
    out2 = chain * fwd
    v = {"sns": out2 * 0.01, "ret": ret, "fwd": fwd, "out1": fwd * 4, "in2": fwd * 3.4, "out2": out2,
         "injection": -y_in * fwd}
    columns = [c for name in model.TRIM_VECTORS for c in (frequency, v[name].real, v[name].imag)]
    np.savetxt(path, np.column_stack(columns))


def write_synthetic_sensor(folder, chosen):
    divsel, code = chosen
    for d in (0, 1):
        for band, scan in model.TRIM_SCANS.items():
            for injection in "vi":
                write_synthetic_run(folder / f"divsel{d}_{band}_{injection}.txt", d, code, injection, scan)
    for c in model.CODES:
        write_synthetic_run(folder / f"code{c}_v.txt", divsel, c, "v", model.CODE_SCAN)
    for band, scan in model.TRIM_SCANS.items():
        for injection in "vi":
            write_synthetic_run(folder / f"check_{band}_{injection}.txt", *model.check_setting(chosen), injection, scan)


def settings_of(folder, chosen):
    return model.sensor_settings(folder, chosen, model.read_stages(folder))


def test_block_model_of_every_setting(tmp_path):
    write_synthetic_sensor(tmp_path, (0, 10))
    settings, modelled, check = settings_of(tmp_path, (0, 10))
    fine = model.scan_points(model.TRIM_SCANS["fine"])
    for d, c in post_trim.SETTINGS:
        f0, excess = model.barkhausen(fine, synthetic_loop(d, c, fine))
        assert settings[d, c][0] == pytest.approx(excess, rel=1e-9)
        assert settings[d, c][2] == pytest.approx(f0, rel=1e-12)
    # the check setting's own double injection gives its loop too
    assert modelled == settings[1, 6]
    assert check == pytest.approx(modelled, rel=1e-9)
    assert model.check_setting((0, 10)) == (1, 6) and model.check_setting((1, 2)) == (0, 6)
    # the voltage-injection product alone would read far high
    assert settings[0, 10][0] > 4 and abs(synthetic_loop(0, 10, fine)).max() < 0.8 * abs(
        synthetic_divider(0, fine)[0] * synthetic_stages(10)[0]).max()


def test_missing_trim_record_fails(tmp_path):
    write_synthetic_sensor(tmp_path, (0, 10))
    (tmp_path / "code7_v.txt").unlink()
    with pytest.raises(measure.MeasureError, match="code7_v.txt: missing"):
        settings_of(tmp_path, (0, 10))


@pytest.mark.parametrize("garble, says", [
    (lambda folder: (folder / "divsel1_series_i.txt").write_text((folder / "divsel1_series_v.txt").read_text()),
     "differ in the current-injection run"),
    (lambda folder: (folder / "check_fine_v.txt").write_text((folder / "check_fine_i.txt").read_text()),
     "not the 1 V injection"),
    (lambda folder: (folder / "code3_v.txt").write_text((folder / "divsel0_fine_v.txt").read_text()),
     "not the scan ac dec 50"),
    (lambda folder: (folder / "code3_v.txt").write_text(
        "\n".join(line.rsplit(" ", 2)[0] for line in (folder / "code3_v.txt").read_text().splitlines())),
     "fields, expected 21"),
], ids=["voltage_run_as_current", "current_run_as_voltage", "other_scan", "short_rows"])
def test_garbled_trim_record_fails(tmp_path, garble, says):
    write_synthetic_sensor(tmp_path, (0, 10))
    garble(tmp_path)
    with pytest.raises(measure.MeasureError, match=says):
        settings_of(tmp_path, (0, 10))


def test_check_setting_missed_fails():
    lines = model.check_lines("721", (5.20, 0.42, 44.66e6), (5.19, 0.42, 44.66e6))
    assert "trim_check_excess_error_pct_721 = 0.193" in lines
    with pytest.raises(model.ModelError, match="721 plates"):
        model.check_lines("721", (5.40, 0.42, 44.66e6), (5.19, 0.42, 44.66e6))
    with pytest.raises(model.ModelError, match="spurious gain by 5.00%"):
        model.check_lines("721", (5.19, 0.42, 44.66e6), (5.19, 0.40, 44.66e6))
    assert "trim_check_spurious_error_pct_721 = 0.000" in model.check_lines("721", (5.19, 0.0, 0.0), (5.19, 0.0, 0.0))
    with pytest.raises(model.ModelError, match="spurious gain by inf%"):
        model.check_lines("721", (5.19, 0.1, 44.66e6), (5.19, 0.0, 44.66e6))


def test_trim_deck_runs_one_loop_at_every_setting_it_needs(tmp_path):
    netlist = schematic_netlist(tmp_path)
    deck = model.trim_deck("header.spice", netlist, "919", (0, 11), tmp_path / "nodeset.spice", True)
    assert "Xdut919" in deck and "631" not in deck and "721" not in deck
    assert f'.include "{tmp_path / "nodeset.spice"}"' in deck
    assert "Vhold" not in deck and "Ihold" not in deck
    for c in model.CODES:
        assert deck.count(f"wrdata code{c}_v.txt") == 1
    for name in ["divsel0", "divsel1", "check"]:
        for band in model.TRIM_SCANS:
            assert deck.count(f"wrdata {name}_{band}_v.txt") == 1 and deck.count(f"wrdata {name}_{band}_i.txt") == 1
    # the check setting is DIVSEL 1 and code 7: bits 0, 1 and 2 high
    check = deck.split("wrdata divsel1_fine_i.txt")[1].split("wrdata check_wide_v.txt")[0]
    assert "alter @e.xpins919.ed[gain] = 1" in check and "alter @e.xpins919.et3[gain] = 0" in check
    assert all(f"alter @e.xpins919.et{bit}[gain] = 1" in check for bit in range(3))
    # the code sweep runs at the chosen DIVSEL, on the main sensor's loop alone
    sweep = deck.split("wrdata check_fine_i.txt")[1]
    assert "alter @e.xpins919.ed[gain] = 0" in sweep and "ed[gain] = 1" not in sweep
    other = model.trim_deck("header.spice", netlist, "919", (0, 11), tmp_path / "nodeset.spice", False)
    assert "wrdata code" not in other and other.count("wrdata check_") == 6


def test_trim_seeds_leave_out_what_differs_at_start_up_and_what_the_pins_set():
    operating = {"xdut919.pb": 0.67, "xdut919.xstage1.xtrim.select3": 1.2, "xdut919.xstage2.xtrim_high0_b": 0.0,
                 "xdut919.xstage1.xota.tail_bias": 0.5, "xdut919.xstage1.xota_tail": 0.9, "t3_919": 1.2,
                 "ds_919": 0.0, "xpins919.t0": 1.2, "sns_919": 0.31, "xdut919.ctrl": 0.34,
                 "xdut919.xlevel.developed": 0.34, "xdut919.xdrive.left": 0.29, "xdut919.xbias.xr1.dt": 0.0,
                 "xdut919.xbias.xc1.1": 0.4, "fwd_919": 0.4, "xdut721.pb": 0.66}
    text = model.trim_nodeset(operating, "919")
    assert text.count(".nodeset") == 4
    for name in ["xdut919.pb", "xdut919.xstage1.xota.tail_bias", "xdut919.xstage1.xota_tail", "fwd_919"]:
        assert f"v({name})" in text
