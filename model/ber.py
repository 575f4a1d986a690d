"""Bit error rate of the slicer at a differential step, with the chain's Gaussian noise."""

import numpy as np
from scipy.special import log_ndtr, logsumexp, ndtr


def q(x):
    """Gaussian tail Q(x) = P(n > x sigma)."""
    return ndtr(-np.asarray(x, dtype=float))


def log_ber(step_mv, sigma_mv, residual_mv=0.0, hyst_mv=0.0):
    """ln BER for levels +-s/2 about the input's zero, threshold at the residual r, hysteresis h and
    noise sigma (all at the chain's input), one independent noise sample a decision, ones and zeros
    alike:

        BER = [Q((s/2 - r - h/2) / sigma) + Q((s/2 + r - h/2) / sigma)] / 2

    OUT rises only above r + h/2 and falls only below r - h/2. Taken in logs: at 1 mV the BER lies
    far below the smallest double."""
    if not sigma_mv > 0:
        raise ValueError(f"sigma must be positive: {sigma_mv!r}")
    half = np.asarray(step_mv, dtype=float) / 2
    ones = log_ndtr(-(half - residual_mv - hyst_mv / 2) / sigma_mv)
    zeros = log_ndtr(-(half + residual_mv - hyst_mv / 2) / sigma_mv)
    return np.logaddexp(ones, zeros) - np.log(2)


def ber(step_mv, sigma_mv, residual_mv=0.0, hyst_mv=0.0):
    return np.exp(log_ber(step_mv, sigma_mv, residual_mv, hyst_mv))


def log_ber_over_spread(step_mv, sigma_mv, residuals_mv, hyst_mv=0.0):
    """ln of the BER averaged over calibration results: mean_k BER(s, r_k)."""
    residuals = np.asarray(residuals_mv, dtype=float)
    if residuals.size == 0:
        raise ValueError("no calibration results to average over")
    steps = np.atleast_1d(np.asarray(step_mv, dtype=float))
    values = np.array([logsumexp(log_ber(s, sigma_mv, residuals, hyst_mv)) - np.log(residuals.size)
                       for s in steps])
    return values if np.ndim(step_mv) else float(values[0])


def ber_over_spread(step_mv, sigma_mv, residuals_mv, hyst_mv=0.0):
    return np.exp(log_ber_over_spread(step_mv, sigma_mv, residuals_mv, hyst_mv))


def log_ber_ook(on_mv, sigma_mv, level_mv, hyst_mv=0.0):
    """ln BER for an OOK envelope of 0 (carrier off) and on_mv (on), decision level u above the
    calibrated zero, hysteresis h and noise sigma (all at the chain's input), ones and zeros alike:

        BER = [Q((u + h/2) / sigma) + Q((V - u + h/2) / sigma)] / 2

    An off chip reads 1 once the noise passes u + h/2; an on chip reads 0 below u - h/2."""
    if not sigma_mv > 0:
        raise ValueError(f"sigma must be positive: {sigma_mv!r}")
    level = np.asarray(level_mv, dtype=float)
    off = log_ndtr(-(level + hyst_mv / 2) / sigma_mv)
    on = log_ndtr(-(on_mv - level + hyst_mv / 2) / sigma_mv)
    return np.logaddexp(off, on) - np.log(2)
