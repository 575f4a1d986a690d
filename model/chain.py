"""The chain's response and noise: real poles fitted to its .ac, the .noise density shaped by them."""

import numpy as np
from scipy.optimize import least_squares

from model.params import ParamError


def response(gain, poles_hz, freq_hz):
    """H(f) = A / prod_i (1 + j f / p_i)."""
    f = np.asarray(freq_hz, dtype=float)
    h = np.full(f.shape, complex(gain))
    for pole in poles_hz:
        h = h / (1 + 1j * f / pole)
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


def fit_poles(freq_hz, h, count=3, f_low=100.0, floor=0.2, tolerance=0.05):
    """Gain A and real poles p_i that fit H(f) = A / prod (1 + j f / p_i) to complex data.

    The fit minimises the complex log error (log magnitude and phase in radians) over the points
    from f_low up to where |H| first falls below floor times its value at f_low. A fit whose worst
    log-magnitude error there exceeds tolerance fails. Below f_low lies the stage's high-pass (its
    pseudo-resistors, a few Hz), which the model leaves out."""
    f = np.asarray(freq_hz, dtype=float)
    h = np.asarray(h, dtype=complex)
    if f.shape != h.shape or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ParamError("pole fit: frequencies must be positive and rise, one a point")
    f, h = f[f >= f_low], h[f >= f_low]
    if len(f) < 2 * count + 2:
        raise ParamError(f"pole fit: too few points above {f_low:g} Hz")
    if abs(np.angle(h[0])) > np.pi / 4:
        raise ParamError(f"pole fit: the phase at {f[0]:g} Hz is {np.degrees(np.angle(h[0])):.1f} deg, not near 0")
    magnitude = np.abs(h)
    keep = magnitude >= floor * magnitude[0]
    keep &= np.cumprod(keep).astype(bool)
    f, h, magnitude = f[keep], h[keep], magnitude[keep]
    phase = np.unwrap(np.angle(h))
    first = f3db_hz(f, magnitude)
    start = np.log([magnitude[0]] + [first * 10.0 ** k for k in range(count)])

    def error(x):
        model = response(np.exp(x[0]), np.exp(x[1:]), f)
        return np.concatenate((np.log(np.abs(model)) - np.log(magnitude),
                               np.unwrap(np.angle(model)) - phase))

    result = least_squares(error, start, method="lm", xtol=1e-12, ftol=1e-12)
    worst = float(np.max(np.abs(error(result.x)[:len(f)])))
    if not result.success or worst > tolerance:
        raise ParamError(f"pole fit: worst log-magnitude error {worst:.3g} (limit {tolerance})")
    return float(np.exp(result.x[0])), sorted(float(p) for p in np.exp(result.x[1:]))


def density_v_rthz(params, freq_hz):
    """Input-referred density e_n(f), interpolated log-log between the .noise points (flat beyond
    them)."""
    f0 = np.log(np.asarray(params.noise_freq_hz))
    e0 = np.log(np.asarray(params.noise_v_rthz))
    return np.exp(np.interp(np.log(np.asarray(freq_hz, dtype=float)), f0, e0))


def shaped_psd(params, freq_hz):
    """Input-referred noise at the slicing point: S(f) = e_n(f)^2 |H(f) / A|^2 (V^2/Hz)."""
    shape = np.abs(response(1.0, params.poles_hz, freq_hz)) ** 2
    return density_v_rthz(params, freq_hz) ** 2 * shape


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
