"""OUT's toggle rate on noise alone (no carrier): Rice's level-crossing rate."""

import numpy as np


def upcrossing_rate(freq_hz, psd, level=0.0):
    """Rice: up-crossings of the level u per second by a stationary Gaussian process of one-sided
    spectrum S(f),

        nu(u) = sqrt(m2 / m0) exp(-u^2 / (2 m0)),  m0 = int S(f) df,  m2 = int f^2 S(f) df

    (u in the unit whose square S is given in, per Hz)."""
    f = np.asarray(freq_hz, dtype=float)
    s = np.asarray(psd, dtype=float)
    if f.shape != s.shape or f.size < 2 or np.any(np.diff(f) <= 0) or np.any(s < 0):
        raise ValueError("the spectrum needs rising frequencies and non-negative values")
    m0 = np.trapezoid(s, f)
    m2 = np.trapezoid(f ** 2 * s, f)
    if not m0 > 0:
        raise ValueError("the spectrum carries no power")
    return float(np.sqrt(m2 / m0) * np.exp(-level ** 2 / (2 * m0)))


def toggle_rate(zero_rate, sigma, residual=0.0, hyst=0.0, delay=0.0):
    """OUT's edges per second on noise of standard deviation sigma whose zero up-crossing rate is
    nu0, threshold r and hysteresis h (one unit for sigma, r and h), comparator delay d (s):

        f_rice = 2 nu0 exp(-(|r| + h/2)^2 / (2 sigma^2)),   f_toggle = f_rice / (1 + f_rice d)

    Each cycle of OUT takes one crossing of the farther of r + h/2 and r - h/2, so f_rice bounds the
    rate from above (close when h is small against sigma). After each edge the comparator needs its
    delay before it can flip again, a dead time that removes the crossings falling inside it and caps
    the rate at 1 / d."""
    if not sigma > 0:
        raise ValueError(f"sigma must be positive: {sigma!r}")
    far = abs(residual) + hyst / 2
    rice = float(2 * zero_rate * np.exp(-far ** 2 / (2 * sigma ** 2)))
    return rice / (1 + rice * delay) if delay > 0 else rice
