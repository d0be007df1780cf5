"""Start-up bench: one transistor transient a sensor, then t90, swing, frequency and power.

Each sensor also gets an AC run of its own open loop, so that the settled frequency can be held
against the zero of loop phase that the small-signal benches see.
"""
import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from himsa import bench, measure, sensor

ROOT = Path(__file__).resolve().parent.parent
TRANSIENT = ROOT / "bench" / "startup.spice"
ZERO = ROOT / "bench" / "zero.spice"
SETTLED_SPAN = 3e-6
SETTLE_TOLERANCE = 0.02
OUT2_RECORD = "startup_out2.txt"
# the servo's figures are taken once the supply ramp (1 us) is over
RAMP_END = 1.5e-6
RUN_LIMIT_S = 5400


def deck_for(template, plates, header, netlist):
    lines = template.read_text().split("\n")
    body = []
    for line in lines[1:]:
        include = re.match(r"\.include\s+(\S+)", line)
        if include and include[1] == "cells/himsa.spice":
            body += [f'.include "{header}"', f'.include "{netlist}"', f'.include "{ROOT / include[1]}"']
        elif include:
            body.append(f'.include "{ROOT / include[1]}"')
        else:
            body.append(re.sub(r"_721\b", f"_{plates}", line))
    title = lines[0].replace("721", plates)
    return "\n".join([title] + body) + "\n"


def step_of(text, name="the deck"):
    """Fixed step of a transient deck's tran line, which must also be its largest step."""
    match = re.search(r"(?m)^tran\s+(\S+)\s+\S+\s+\S+\s+(\S+)", text)
    if not match or match[1] != match[2]:
        raise measure.MeasureError(f"{name}: no tran line with its step as the largest step")
    return sensor._number(match[1])


def transient_step(template=TRANSIENT):
    return step_of(template.read_text(), template)


def run_deck(template, plates, header, netlist, run):
    run.mkdir(parents=True, exist_ok=True)
    (run / "deck.spice").write_text(deck_for(template, plates, header, netlist))
    with open(run / "ngspice.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=run, stdout=log, stderr=subprocess.STDOUT,
                              timeout=RUN_LIMIT_S)
    text = (run / "ngspice.log").read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?mi)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", text):
        raise measure.MeasureError(f"{plates} plates: ngspice failed, see {run / 'ngspice.log'}")


def simulate(plates, header, netlist, folder):
    transient = folder / f"startup_{plates}"
    zero = folder / f"zero_{plates}"
    run_deck(TRANSIENT, plates, header, netlist, transient)
    run_deck(ZERO, plates, header, netlist, zero)
    return transient / "startup.txt", zero


def loop_zero(folder, plates):
    frequency, voltage_run = measure.read_complex_probes(folder / "zero_v.txt", 3)
    _, current_run = measure.read_complex_probes(folder / "zero_i.txt", 3)
    gain = measure.loop_gain(voltage_run[0], voltage_run[1], current_run[2])
    return measure.oscillation_zero(frequency, gain, sensor.loaded_resonance(plates))[0]


def envelope_figures(time, out, period):
    """Settled amplitude, t90, settling time and the overshoot once the oscillation has grown."""
    centres, amplitudes = measure.envelope(time, out, period)
    final = measure.settled_amplitude(centres, amplitudes, SETTLED_SPAN)
    t90 = measure.time_to_fraction(centres, amplitudes, final)
    settle = measure.settle_time(centres, amplitudes, final, SETTLE_TOLERANCE)
    overshoot = measure.grown_overshoot(centres, amplitudes, final)
    return final, t90, settle, overshoot


def out2_figures(record, period):
    """Settled swing of OUT2 and its lowest point over the settled span."""
    time, (out2,) = measure.read_real_probes(record, 1)
    centres, amplitudes = measure.envelope(time, out2, period)
    swing = measure.settled_amplitude(centres, amplitudes, SETTLED_SPAN)
    _, settled = measure.window(time, out2, time[-1] - SETTLED_SPAN, time[-1])
    return swing, settled.min()


def figures(plates, record, zero, step):
    time, (out, _, supply, current) = measure.read_real_probes(record, 4)
    target = sensor.loaded_resonance(plates)
    period = 1 / target
    end = time[-1]
    final, t90, settle, overshoot = envelope_figures(time, out, period)
    out2_vpp, out2_trough = out2_figures(Path(record).parent / OUT2_RECORD, period)
    simulated = measure.zero_crossing_frequency(time, out, end - SETTLED_SPAN, end)
    frequency = measure.trapezoid_corrected(simulated, step)
    power = measure.average_power(time, supply * current, end - SETTLED_SPAN, end, 1 / frequency)
    return [
        f"t90_us = {t90 * 1e6:.4f}",
        f"settle_us = {settle * 1e6:.4f}",
        f"envelope_overshoot_pct = {overshoot * 100:.2f}",
        f"out_vpp = {final:.4f}",
        f"out2_vpp = {out2_vpp:.4f}",
        f"out2_trough_v = {out2_trough:.4f}",
        f"f_error_ppm = {abs(frequency / target - 1) * 1e6:.1f}",
        f"f_mhz_{plates} = {frequency / 1e6:.6f}",
        f"f_simulated_mhz_{plates} = {simulated / 1e6:.6f}",
        f"zero_mhz_{plates} = {zero / 1e6:.6f}",
        f"zero_offset_ppm = {abs(frequency / zero - 1) * 1e6:.1f}",
        f"p_mw = {power * 1e3:.4f}",
    ]


def servo_figures(plates, record):
    """SNS's DC (one-period mean) and TUNE after the supply ramp, and CTRL where it settles."""
    time, (sns, ctrl, tune, target) = measure.read_real_probes(record, 4)
    period = 1 / sensor.loaded_resonance(plates)
    grid = np.arange(RAMP_END, time[-1], period / 50)
    samples = np.interp(grid, time, sns)
    mean_sns = np.convolve(samples, np.ones(50) / 50, mode="valid")
    _, settled_sns = measure.window(grid[:len(mean_sns)], mean_sns, time[-1] - SETTLED_SPAN - period, time[-1])
    _, settled_ctrl = measure.window(time, ctrl, time[-1] - SETTLED_SPAN, time[-1])
    _, offset = measure.window(time, tune - target, RAMP_END, time[-1])
    _, settled_target = measure.window(time, target, time[-1] - SETTLED_SPAN, time[-1])
    return [
        f"ctrl_settled_v_{plates} = {settled_ctrl.mean():.4f}",
        f"sns_dc_min_v_{plates} = {mean_sns.min():.4f}",
        f"sns_dc_settled_v_{plates} = {settled_sns.mean():.4f}",
        f"sns_dc_error_mv_{plates} = {(settled_sns.mean() - settled_target.mean()) * 1e3:.2f}",
        f"tune_offset_min_mv_{plates} = {offset.min() * 1e3:.2f}",
        f"tune_offset_max_mv_{plates} = {offset.max() * 1e3:.2f}",
        f"tune_excursion_mv_{plates} = {(offset.max() - offset.min()) * 1e3:.2f}",
    ]


def main():
    header, netlist, folder = bench.environment("startup")
    # make run sets HIMSA_PLATES to one sensor; sign-off runs all three
    chosen = os.environ.get("HIMSA_PLATES", " ".join(sensor.PLATES)).split()
    unknown = [plates for plates in chosen if plates not in sensor.PLATES]
    if unknown:
        sys.exit(f"startup: no sensor model of {', '.join(unknown)} plates")
    failures = []
    try:
        step = transient_step()
    except measure.MeasureError as error:
        sys.exit(f"startup: {error}")
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(chosen)) as pool:
        runs = {plates: pool.submit(simulate, plates, header, netlist, folder) for plates in chosen}
        for plates, run in runs.items():
            try:
                record, zero_folder = run.result()
                print("\n".join(figures(plates, record, loop_zero(zero_folder, plates), step)))
                print("\n".join(servo_figures(plates, record.parent / "servo.txt")))
            except (measure.MeasureError, subprocess.TimeoutExpired) as error:
                failures.append(f"{plates} plates: {error}")
    if failures:
        sys.exit("startup: " + "; ".join(failures))


if __name__ == "__main__":
    main()
