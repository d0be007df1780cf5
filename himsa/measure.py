"""Measurements on ngspice output: loop gain, oscillation frequency, envelope, power."""
import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# FILES

def read_table(path, columns):
    """Reads a whitespace table of exactly `columns` numbers a row; anything else is an error."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {columns}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: not finite")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    return np.array(rows)


def read_complex_probes(path, probes):
    """wrdata of complex vectors: each probe writes scale, real, imaginary."""
    table = read_table(path, 3 * probes)
    frequency = table[:, 0]
    values = [table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2] for k in range(probes)]
    return frequency, values


def read_real_probes(path, probes):
    """wrdata of real vectors: each probe writes scale, value."""
    table = read_table(path, 2 * probes)
    scale = table[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise MeasureError(f"{path}: scale does not rise")
    return scale, [table[:, 2 * k + 1] for k in range(probes)]


# LOOP GAIN

def loop_gain(fwd_v, ret_v, injection_current_i):
    """Loop gain of a positive-feedback loop opened by double injection.

    fwd_v and ret_v are the node voltages on the amplifier side and the return side
    of the series source in the voltage-injection run. injection_current_i is the
    current into the series source's positive (amplifier-side) terminal in the
    current-injection run, with 1 A injected into the return side.
    """
    tv = -ret_v / fwd_v
    ti = -(1 + injection_current_i) / injection_current_i
    return_ratio = (tv * ti - 1) / (tv + ti + 2)
    return -return_ratio


def phase_zeros(frequency, gain):
    """Frequencies where the loop phase crosses zero (real part positive), with |gain| there.

    Returns (frequency, magnitude, falling) a crossing; falling is True where the phase
    goes from positive to negative as frequency rises, as at a parallel resonance.
    """
    frequency = np.asarray(frequency)
    gain = np.asarray(gain)
    crossings = []
    for k in range(len(frequency) - 1):
        a, b = gain[k].imag, gain[k + 1].imag
        if a == 0 and gain[k].real > 0:
            crossings.append((frequency[k], abs(gain[k]), gain[k + 1].imag < 0))
            continue
        if a * b >= 0:
            continue
        share = a / (a - b)
        real = gain[k].real + share * (gain[k + 1].real - gain[k].real)
        if real <= 0:
            continue
        f = frequency[k] + share * (frequency[k + 1] - frequency[k])
        magnitude = abs(gain[k]) + share * (abs(gain[k + 1]) - abs(gain[k]))
        crossings.append((f, magnitude, a > 0))
    return crossings


def oscillation_zero(frequency, gain, near):
    """The falling phase zero nearest `near`: the frequency and excess gain of the loop."""
    falling = [c for c in phase_zeros(frequency, gain) if c[2]]
    if not falling:
        raise MeasureError("no falling zero of loop phase in the scan")
    return min(falling, key=lambda c: abs(c[0] - near))


def spurious_gain(frequency, gain, main_frequency, guard=0.002, scanned=None):
    """Largest |gain| at any zero of loop phase other than the main one (0 if none).

    scanned is a band (low, high) that a finer scan covers: a crossing bracketed by
    points that reach into it is left to that scan.
    """
    frequency = np.asarray(frequency)
    others = []
    for f, magnitude, _ in phase_zeros(frequency, gain):
        if abs(f / main_frequency - 1) <= guard:
            continue
        if scanned is not None:
            below = frequency[frequency <= f]
            above = frequency[frequency >= f]
            low = below[-1] if len(below) else f
            high = above[0] if len(above) else f
            if high >= scanned[0] and low <= scanned[1]:
                continue
        others.append(magnitude)
    return max(others, default=0.0)


# TRANSIENT

def rising_crossings(time, value, level):
    """Interpolated times where value rises through level."""
    time = np.asarray(time)
    value = np.asarray(value) - level
    index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    share = -value[index] / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def window(time, value, start, stop):
    time = np.asarray(time)
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 4:
        raise MeasureError(f"fewer than four samples between {start} and {stop}")
    return time[keep], np.asarray(value)[keep]


def zero_crossing_frequency(time, value, start, stop):
    """Mean frequency over whole periods from interpolated crossings of the window's mean."""
    time, value = window(time, value, start, stop)
    crossings = rising_crossings(time, value, 0.5 * (value.max() + value.min()))
    if len(crossings) < 3:
        raise MeasureError("fewer than three rising crossings")
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def envelope(time, value, period):
    """Peak-to-peak in consecutive windows of one period: window centres and amplitudes."""
    time = np.asarray(time)
    value = np.asarray(value)
    if period <= 0 or time[-1] - time[0] < 2 * period:
        raise MeasureError("record shorter than two periods")
    edges = np.arange(time[0], time[-1] - period + 1e-18, period)
    centres, amplitudes = [], []
    for start in edges:
        keep = (time >= start) & (time < start + period)
        if keep.sum() < 2:
            raise MeasureError("fewer than two samples in a period")
        part = value[keep]
        centres.append(start + period / 2)
        amplitudes.append(part.max() - part.min())
    return np.array(centres), np.array(amplitudes)


def settled_amplitude(centres, amplitudes, span, flatness=0.02):
    """Mean envelope over the last `span`; fails unless it is flat within `flatness`."""
    keep = centres >= centres[-1] - span
    if keep.sum() < 3:
        raise MeasureError("too few envelope points in the settled span")
    part = amplitudes[keep]
    final = part.mean()
    if final <= 0:
        raise MeasureError("no amplitude")
    if (part.max() - part.min()) / final > flatness:
        raise MeasureError(f"envelope not settled: moves {100 * (part.max() - part.min()) / final:.1f}%")
    return final


def time_to_fraction(centres, amplitudes, final, fraction=0.9):
    """Time after which the envelope stays at or above fraction of final."""
    below = np.nonzero(amplitudes < fraction * final)[0]
    if len(below) == 0:
        return centres[0]
    last = below[-1]
    if last == len(amplitudes) - 1:
        raise MeasureError("envelope ends below the fraction")
    a, b = amplitudes[last], amplitudes[last + 1]
    share = (fraction * final - a) / (b - a)
    return centres[last] + share * (centres[last + 1] - centres[last])


def settle_time(centres, amplitudes, final, tolerance=0.02):
    """Time after which the envelope stays within tolerance of final."""
    if final <= 0:
        raise MeasureError("no final amplitude")
    outside = np.nonzero(np.abs(amplitudes / final - 1) > tolerance)[0]
    if len(outside) == 0:
        return centres[0]
    last = outside[-1]
    if last == len(amplitudes) - 1:
        raise MeasureError("envelope ends outside the tolerance")
    return centres[last + 1]


def grown_overshoot(centres, amplitudes, final, fraction=0.5):
    """Peak of the envelope over final, less one, after its last rise through fraction of final.

    The rise through half the final amplitude marks the oscillation's growth. A blip at OUT while
    the supply ramps comes before it and decays, so it is not counted.
    """
    if final <= 0:
        raise MeasureError("no final amplitude")
    below = np.nonzero(amplitudes < fraction * final)[0]
    if len(below) == 0:
        raise MeasureError("the envelope never grows through the fraction: no start-up in the record")
    last = below[-1]
    if last >= len(amplitudes) - 2:
        raise MeasureError("envelope ends below the fraction")
    return amplitudes[last + 1:].max() / final - 1


def trapezoid_corrected(frequency, step):
    """Frequency of a sinusoid whose trapezoidal-rule simulation at a fixed step reads `frequency`.

    The trapezoidal rule turns a phase advance of w h a step into 2 atan(w h / 2), so a
    simulated oscillator runs low by about (w h)^2 / 12.
    """
    if step <= 0 or frequency <= 0 or frequency * step >= 0.5:
        raise MeasureError("step too long for the frequency")
    return math.tan(math.pi * frequency * step) / (math.pi * step)


def average_power(time, power, start, stop, period):
    """Mean of power over the whole periods from start, up to stop."""
    whole = math.floor((stop - start) / period + 1e-9)
    if whole < 1:
        raise MeasureError("window shorter than one period")
    stop = start + whole * period
    time = np.asarray(time)
    power = np.asarray(power)
    if start < time[0] or stop > time[-1]:
        raise MeasureError("power window outside the record")
    inner = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inner], [stop]))
    values = np.interp(grid, time, power)
    return np.trapezoid(values, grid) / (stop - start)


# STABILITY

def phase_margin(frequency, return_ratio):
    """Worst phase margin of a negative-feedback loop over its unity-gain crossings, in degrees.

    The phase at each crossing is taken in (-360, 0], not unwrapped from the lowest
    frequency: an outer loop closed around the stage can turn the phase by whole
    cycles far below the crossover.
    """
    frequency = np.asarray(frequency)
    return_ratio = np.asarray(return_ratio)
    magnitude = np.abs(return_ratio)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below 1 at the lowest frequency")
    margins = []
    for k in range(len(frequency) - 1):
        a, b = magnitude[k], magnitude[k + 1]
        if (a - 1) * (b - 1) < 0 or a == 1:
            share = np.log(a) / (np.log(a) - np.log(b)) if a != b else 0.0
            ratio = return_ratio[k] * (return_ratio[k + 1] / return_ratio[k]) ** share
            phase = np.degrees(np.angle(ratio))
            if phase > 0:
                phase -= 360
            margins.append(180 + phase)
    if not margins:
        raise MeasureError("loop gain never crosses 1 in the scan")
    return min(margins)


def crossover(frequency, return_ratio):
    """First frequency where the loop gain falls through 1."""
    frequency = np.asarray(frequency)
    magnitude = np.abs(np.asarray(return_ratio))
    for k in range(len(frequency) - 1):
        if magnitude[k] >= 1 > magnitude[k + 1]:
            share = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
            return frequency[k] * (frequency[k + 1] / frequency[k]) ** share
    raise MeasureError("loop gain never falls through 1 in the scan")
