"""Calibration results when the chain's noise corrupts the search's decisions."""

import numpy as np

from model.search import sar
from model.slicer import Comparator


def calibration_spread(params, sigma_mv, trials=10000, seed=1):
    """Runs the search `trials` times on one noisy comparator with the input shorted; its OUT (and so
    its hysteresis) carries from each decision into the next, across trials too. Returns the codes
    and the residuals thr(code) in mV at the chain's input."""
    comparator = Comparator(params, 0.0, sigma_mv, np.random.default_rng(seed))
    codes = np.empty(trials, dtype=int)
    for k in range(trials):
        codes[k] = sar(lambda code: comparator.decide(0.0, code))
    return codes, comparator.thr[codes]


def summary(residuals_mv, limit_mv=0.3):
    """Mean, sigma, the worst (largest magnitude, with its sign) and the share beyond +-limit."""
    r = np.asarray(residuals_mv, dtype=float)
    if r.size == 0:
        raise ValueError("no residuals")
    return {
        "mean_mv": float(np.mean(r)),
        "sigma_mv": float(np.std(r)),
        "worst_mv": float(r[np.argmax(np.abs(r))]),
        "share_over": float(np.mean(np.abs(r) > limit_mv)),
    }
