"""The chain's response and noise: real poles fitted to its .ac, the .noise density shaped by them."""

import numpy as np
from scipy.optimize import least_squares

from model.params import ParamError


def response(gain, poles_hz, freq_hz, highpass_hz=0.0):
    """H(f) = A / prod_i (1 + j f / p_i), times (j f / f_h) / (1 + j f / f_h) when f_h > 0 (the
    stage's high-pass: Cf with the feedback's DC resistance)."""
    f = np.asarray(freq_hz, dtype=float)
    h = np.full(f.shape, complex(gain))
    for pole in poles_hz:
        h = h / (1 + 1j * f / pole)
    if highpass_hz > 0:
        h = h * (1j * f / highpass_hz) / (1 + 1j * f / highpass_hz)
    return h


def f3db_hz(freq_hz, magnitude):
    """Where |H| first falls to 1/sqrt(2) of its first point (log-linear interpolation)."""
    f = np.asarray(freq_hz, dtype=float)
    m = np.asarray(magnitude, dtype=float)
    below = np.nonzero(m < m[0] / np.sqrt(2))[0]
    if len(below) == 0 or below[0] == 0:
        raise ParamError("the response does not fall through -3 dB inside the sweep")
    k = below[0]
    target = m[0] / np.sqrt(2)
    frac = (m[k - 1] - target) / (m[k - 1] - m[k])
    return float(np.exp(np.log(f[k - 1]) + frac * (np.log(f[k]) - np.log(f[k - 1]))))


def _fit(f, h, count, highpass, floor, tolerance):
    """Least-squares fit of the complex log error (log magnitude and phase in radians) from the
    first point up to where |H| first falls below floor times its peak, above the peak; a fit whose
    worst log-magnitude error there exceeds tolerance fails. Returns the gain, the poles and f_h
    (0 without a high-pass)."""
    if f.shape != h.shape or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ParamError("pole fit: frequencies must be positive and rise, one a point")
    magnitude = np.abs(h)
    peak = int(np.argmax(magnitude)) if highpass else 0
    if abs(np.angle(h[peak])) > np.pi / 4:
        raise ParamError(f"pole fit: the phase at {f[peak]:g} Hz is {np.degrees(np.angle(h[peak])):.1f} deg, "
                         "not near 0")
    keep = np.ones(f.shape, dtype=bool)
    keep[peak:] = magnitude[peak:] >= floor * magnitude[peak]
    keep[peak:] &= np.cumprod(keep[peak:]).astype(bool)
    f, h, magnitude = f[keep], h[keep], magnitude[keep]
    if len(f) < 2 * (count + highpass) + 2:
        raise ParamError("pole fit: too few points")
    phase = np.unwrap(np.angle(h))
    phase += 2 * np.pi * np.round((np.angle(h[peak]) - phase[peak]) / (2 * np.pi))
    first = f3db_hz(f[peak:], magnitude[peak:])
    start = [np.log(magnitude[peak])] + [np.log(first * 10.0 ** k) for k in range(count)]
    if highpass:
        below = np.nonzero(magnitude[:peak] < magnitude[peak] / np.sqrt(2))[0]
        start.append(np.log(f[below[-1]] if len(below) else f[0]))

    def unpack(x):
        poles = np.exp(x[1:count + 1])
        return np.exp(x[0]), poles, (float(np.exp(x[count + 1])) if highpass else 0.0)

    def error(x):
        gain, poles, highpass_hz = unpack(x)
        model = response(gain, poles, f, highpass_hz)
        return np.concatenate((np.log(np.abs(model)) - np.log(magnitude),
                               np.unwrap(np.angle(model)) - phase))

    result = least_squares(error, np.array(start), method="lm", xtol=1e-12, ftol=1e-12)
    worst = float(np.max(np.abs(error(result.x)[:len(f)])))
    if not result.success or worst > tolerance:
        raise ParamError(f"pole fit: worst log-magnitude error {worst:.3g} (limit {tolerance})")
    gain, poles, highpass_hz = unpack(result.x)
    return float(gain), sorted(float(p) for p in poles), highpass_hz


def fit_poles(freq_hz, h, count=3, f_low=100.0, floor=0.2, tolerance=0.05):
    """Gain A and real poles p_i that fit H(f) = A / prod (1 + j f / p_i) to complex data from f_low
    up (see _fit). Below f_low lies the stage's high-pass, which this fit leaves out."""
    f = np.asarray(freq_hz, dtype=float)
    h = np.asarray(h, dtype=complex)
    if f.shape != h.shape:
        raise ParamError("pole fit: frequencies and values differ in length")
    gain, poles, _ = _fit(f[f >= f_low], h[f >= f_low], count, False, floor, tolerance)
    return gain, poles


def fit_chain(freq_hz, h, count=3, floor=0.2, tolerance=0.05):
    """Gain, real poles and the stage's high-pass f_h fitted to the whole sweep:
    H(f) = A (j f / f_h) / (1 + j f / f_h) / prod (1 + j f / p_i) (see _fit)."""
    f = np.asarray(freq_hz, dtype=float)
    h = np.asarray(h, dtype=complex)
    if f.shape != h.shape:
        raise ParamError("pole fit: frequencies and values differ in length")
    return _fit(f, h, count, True, floor, tolerance)


def density_v_rthz(params, freq_hz):
    """Input-referred density e_n(f), interpolated log-log between the .noise points (flat beyond
    them)."""
    f0 = np.log(np.asarray(params.noise_freq_hz))
    e0 = np.log(np.asarray(params.noise_v_rthz))
    return np.exp(np.interp(np.log(np.asarray(freq_hz, dtype=float)), f0, e0))


def shaped_psd(params, freq_hz):
    """Input-referred noise at the slicing point: S(f) = e_n(f)^2 |H(f) / A|^2 (V^2/Hz)."""
    shape = np.abs(response(1.0, params.poles_hz, freq_hz, params.highpass_hz)) ** 2
    return density_v_rthz(params, freq_hz) ** 2 * shape


def decision_psd(params, freq_hz):
    """The noise that decides OUT's edges: S(f) through the comparator's first stage,
    S(f) / (1 + (f / f_c)^2). Its second stage is a limiter (its linear range at its input is about
    1 % of the first stage's swing), so only the first stage's pole filters the crossings."""
    return shaped_psd(params, freq_hz) / (1 + (np.asarray(freq_hz, dtype=float) / params.cmp_pole_hz) ** 2)


def grid_hz(params, f_low=100.0, points=4000):
    """A log grid from f_low to the last .noise frequency."""
    f_high = params.noise_freq_hz[-1]
    if not f_high > f_low:
        raise ParamError(f"noise data end at {f_high:g} Hz, below {f_low:g} Hz")
    return np.geomspace(f_low, f_high, points)


def noise_sigma_mv(params, f_low=100.0):
    """sigma^2 = integral from f_low of e_n(f)^2 |H(f) / A|^2 df, in mV at the chain's input.

    Below f_low the noise counts as a slow drift of the threshold, which the stage ahead removes with
    the envelope's mean."""
    f = grid_hz(params, f_low)
    return float(np.sqrt(np.trapezoid(shaped_psd(params, f), f))) * 1e3


def band_noise_uv(params, f_low=100.0, f_high=100e3):
    """The unshaped density integrated over a band, as the noise bench's vn_in_uv."""
    f = np.geomspace(f_low, f_high, 2000)
    return float(np.sqrt(np.trapezoid(density_v_rthz(params, f) ** 2, f))) * 1e6


def highpass_baseline(levels, step_s, highpass_hz):
    """The baseline that the stage's first-order high-pass subtracts from a piecewise-constant
    envelope (one level a step, held step_s each), at the end of each step: b' = (x - b) / tau with
    tau = 1 / (2 pi f_h), from b = 0. The output is x - b, so an OOK packet's off level moves by -b."""
    if not highpass_hz > 0 or not step_s > 0:
        raise ParamError("the high-pass and the step must be positive")
    decay = np.exp(-2 * np.pi * highpass_hz * step_s)
    baseline, result = 0.0, []
    for level in levels:
        baseline = level + (baseline - level) * decay
        result.append(baseline)
    return np.array(result)
