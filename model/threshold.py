"""THR in the model: the decision level above the calibrated zero, OUT's false toggles with no
carrier and the bit error rate of an OOK envelope, against THR."""

import numpy as np

from model import ber, chain, crossings
from model.search import THR_BITS, threshold_word
from model.slicer import hysteresis_in_mv, thresholds_mv

THR_VALUES = np.arange(1 << THR_BITS)


def levels_mv(params, code):
    """The input-referred decision level at each THR after a search that ended on `code`: the
    threshold at the word that the logic holds, code + THR held at the top code."""
    thr = thresholds_mv(params)
    return np.array([thr[threshold_word(code, int(k))[0]] for k in THR_VALUES])


def toggle_rates_hz(params, levels):
    """OUT's edges per second on the chain's noise alone at each level, from the noise that reaches
    the comparator's first stage."""
    f = chain.grid_hz(params)
    psd = chain.decision_psd(params, f)
    zero_rate = crossings.upcrossing_rate(f, psd)
    sigma = float(np.sqrt(np.trapezoid(psd, f))) * 1e3
    hyst = hysteresis_in_mv(params)
    delay = params.delay_us * 1e-6
    return np.array([crossings.toggle_rate(zero_rate, sigma, u, hyst, delay) for u in levels])


def log10_ook_ber(params, levels, on_mv):
    """log10 of the OOK bit error rate (0 mV off, on_mv on) at each level."""
    sigma = chain.noise_sigma_mv(params)
    return ber.log_ber_ook(on_mv, sigma, np.asarray(levels), hysteresis_in_mv(params)) / np.log(10)


def packet_shift_mv(levels_mv_each_chip, chip_s, highpass_hz):
    """The baseline that the stage's high-pass has taken from an OOK packet at its end (mV at the
    input, positive toward the packet's mean): the off level then sits this far below zero."""
    return float(chain.highpass_baseline(levels_mv_each_chip, chip_s, highpass_hz)[-1])
