"""Allan deviation of a power-law frequency noise S_y(f) = h0 + h_-1/f."""
import math

import numpy as np

TAUS = np.logspace(-1, 1, 41)


def power_law_adev(h0, h_minus1, tau):
    """sigma_y(tau) of white FM (h0) and flicker FM (h_-1)."""
    tau = np.asarray(tau, dtype=float)
    return np.sqrt(h0 / (2 * tau) + 2 * math.log(2) * h_minus1)


def floor_hz(h0, h_minus1, carrier_hz, taus=None):
    """Largest sigma_y times the carrier over tau 0.1 to 10 s, and the tau where it is."""
    taus = TAUS if taus is None else np.asarray(taus, dtype=float)
    sigma = power_law_adev(h0, h_minus1, taus) * carrier_hz
    worst = int(np.argmax(sigma))
    return float(sigma[worst]), float(taus[worst])


def power_law_fit(frequency, s_y):
    """h0 and h_-1 of S_y(f) by least squares on the relative error of each point."""
    frequency = np.asarray(frequency, dtype=float)
    s_y = np.asarray(s_y, dtype=float)
    if frequency.shape != s_y.shape or len(frequency) < 2:
        raise ValueError("the fit needs two or more points of frequency and density")
    if np.any(frequency <= 0) or np.any(s_y <= 0) or not np.all(np.isfinite(s_y)):
        raise ValueError("frequency and density must be positive and finite")
    basis = np.column_stack([np.ones_like(frequency), 1 / frequency]) / s_y[:, None]
    (h0, h_minus1), *_ = np.linalg.lstsq(basis, np.ones_like(frequency), rcond=None)
    return float(h0), float(h_minus1)
