"""Allan deviation of the loop's frequency: power-law model, zero-crossing frequency, records."""
import math

import allantools
import numpy as np

from himsa.measure import MeasureError, rising_crossings

FLOOR_TAUS = np.logspace(-1, 1, 41)  # s, the span of the floor requirement
MIN_PERIODS = 10                     # whole periods a record must hold
PERIOD_JUMP = 1.25                   # largest ratio of a period to its neighbours' median
NEIGHBOURS = 4                       # periods each side in that median
MIN_FIT_POINTS = 3
RECORD_FRACTION = 4                  # tau at most this fraction of the record


# POWER LAW

def power_law_adev(h0, h_minus1, tau):
    """Fractional Allan deviation for the one-sided S_y(f) = h0 + h_minus1 / f."""
    if not (math.isfinite(h0) and math.isfinite(h_minus1)) or h0 < 0 or h_minus1 < 0:
        raise MeasureError(f"power-law coefficients must be finite and non-negative: {h0}, {h_minus1}")
    tau = np.asarray(tau, dtype=float)
    if not np.all(np.isfinite(tau)) or np.any(tau <= 0):
        raise MeasureError("tau must be positive")
    return np.sqrt(h0 / (2 * tau) + 2 * math.log(2) * h_minus1)


def floor_hz(h0, h_minus1, carrier_hz, taus=None):
    """Largest Allan deviation in Hz over taus (0.1 s to 10 s by default) and the tau where it falls."""
    if not math.isfinite(carrier_hz) or carrier_hz <= 0:
        raise MeasureError(f"carrier must be positive: {carrier_hz}")
    taus = FLOOR_TAUS if taus is None else np.atleast_1d(np.asarray(taus, dtype=float))
    deviation = power_law_adev(h0, h_minus1, taus) * carrier_hz
    worst = int(np.argmax(deviation))
    return float(deviation[worst]), float(taus[worst])


def power_law_fit(frequency, s_y):
    """Least-squares h0 and h_minus1, both non-negative, of a one-sided S_y on a frequency grid.

    The residuals are taken relative to s_y, so that every point of a spectrum spanning
    decades counts alike.
    """
    frequency = np.asarray(frequency, dtype=float)
    s_y = np.asarray(s_y, dtype=float)
    if frequency.ndim != 1 or frequency.shape != s_y.shape:
        raise MeasureError("frequency and density must be one-dimensional and of one length")
    if len(frequency) < MIN_FIT_POINTS:
        raise MeasureError(f"fewer than {MIN_FIT_POINTS} points to fit")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(s_y))):
        raise MeasureError("non-finite frequency or density")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must be positive and rising")
    if np.any(s_y <= 0):
        raise MeasureError("density must be positive")

    basis = np.column_stack((1 / s_y, 1 / (frequency * s_y)))
    target = np.ones_like(s_y)

    # With two unknowns the non-negative optimum is the free fit or one term alone
    candidates = []
    free = np.linalg.lstsq(basis, target, rcond=None)[0]
    if np.all(free >= 0):
        candidates.append(free)
    for column in (0, 1):
        part = basis[:, column]
        coefficient = max(float(part @ target / (part @ part)), 0.0)
        single = np.zeros(2)
        single[column] = coefficient
        candidates.append(single)
    best = min(candidates, key=lambda c: float(np.sum((basis @ c - target) ** 2)))
    return float(best[0]), float(best[1])


# ZERO CROSSINGS

def crossing_frequencies(time, value, level=None):
    """Frequency of each whole period between interpolated rising crossings, at the period's middle.

    level defaults to the middle of the record's range. A record that is not finite, whose
    time does not rise, that holds fewer than MIN_PERIODS periods, or in which a period
    differs from its neighbours by more than PERIOD_JUMP (a lost or doubled crossing) is
    refused.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError("time and value must be one-dimensional and of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("record holds a non-finite sample")
    if np.any(np.diff(time) <= 0):
        bad = int(np.argmax(np.diff(time) <= 0))
        raise MeasureError(f"time does not rise after sample {bad} ({time[bad]:.6g} s)")

    if level is None:
        level = 0.5 * (value.max() + value.min())
    crossings = rising_crossings(time, value, level)
    periods = np.diff(crossings)
    if len(periods) < MIN_PERIODS:
        raise MeasureError(f"{len(periods)} whole periods, fewer than {MIN_PERIODS}")

    padded = np.pad(periods, NEIGHBOURS, mode="reflect")
    windows = np.lib.stride_tricks.sliding_window_view(padded, 2 * NEIGHBOURS + 1)
    local = np.median(np.delete(windows, NEIGHBOURS, axis=1), axis=1)
    ratio = periods / local
    jumps = np.nonzero((ratio > PERIOD_JUMP) | (ratio < 1 / PERIOD_JUMP))[0]
    if len(jumps):
        first = jumps[0]
        raise MeasureError(f"period at {crossings[first]:.6g} s is {ratio[first]:.3g} times its neighbours'")

    return 0.5 * (crossings[:-1] + crossings[1:]), 1 / periods


def fractional_frequency(time, value, level=None):
    """Per-period fractional frequency about the record's mean and its rate (one sample a period)."""
    _, frequencies = crossing_frequencies(time, value, level)
    rate_hz = len(frequencies) / np.sum(1 / frequencies)
    return frequencies / rate_hz - 1, float(rate_hz)


# RECORDS

def record_adev(frequencies, rate_hz, taus):
    """Overlapping Allan deviation of an evenly sampled fractional-frequency record at each tau.

    Every tau must be a whole number of samples and at most a quarter of the record.
    """
    record = np.asarray(frequencies, dtype=float)
    if record.ndim != 1 or not np.all(np.isfinite(record)):
        raise MeasureError("record must be one-dimensional and finite")
    if not math.isfinite(rate_hz) or rate_hz <= 0:
        raise MeasureError(f"rate must be positive: {rate_hz}")
    taus = np.asarray(taus, dtype=float)
    if not np.all(np.isfinite(taus)) or np.any(taus <= 0):
        raise MeasureError("tau must be positive")

    samples = taus * rate_hz
    counts = np.rint(samples)
    if np.any(np.abs(samples - counts) > 1e-6 * np.maximum(counts, 1)):
        raise MeasureError("tau is not a whole number of samples")
    if np.any(counts * RECORD_FRACTION > len(record)):
        raise MeasureError(f"tau longer than 1/{RECORD_FRACTION} of a {len(record)}-sample record")

    # allantools rounds taus to whole samples and returns them sorted and unique, so map back by count
    used, deviation, _, _ = allantools.oadev(record, rate=rate_hz, data_type="freq", taus=counts / rate_hz)
    by_count = dict(zip(np.rint(used * rate_hz).astype(int).tolist(), deviation.tolist()))
    return np.array([by_count[int(count)] for count in counts.ravel()]).reshape(taus.shape)
