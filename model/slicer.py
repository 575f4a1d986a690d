"""The slicer at one corner: thresholds, one comparator decision, its noise."""

import numpy as np


def thresholds_mv(params, offset_mv=0.0):
    """Input-referred threshold at each trim code: OUT = 1 above it.

    thr(c) = (trip(c) - vd0) / A + offset, where offset is an extra input-referred offset (a
    mismatch draw in the logic bench, 0 for the fitted corner)."""
    trip = np.asarray(params.trip_mv, dtype=float)
    return (trip - params.vd0_mv) / params.gain + offset_mv


def untrimmed_mv(params):
    """Offset against the DAC's zero, midway between codes 31 and 32."""
    zero = (params.trip_mv[31] + params.trip_mv[32]) / 2
    return (params.vd0_mv - zero) / params.gain


def hysteresis_in_mv(params):
    return params.hyst_mv / params.gain


class Comparator:
    """OUT from the input and the code, with Gaussian input noise and hysteresis.

    OUT rises above thr(c) + h/2 and falls below thr(c) - h/2 (h input-referred)."""

    def __init__(self, params, offset_mv=0.0, noise_mv=0.0, rng=None, out=0):
        self.thr = thresholds_mv(params, offset_mv)
        self.half_hyst = hysteresis_in_mv(params) / 2
        self.noise_mv = noise_mv
        self.rng = rng if rng is not None else np.random.default_rng(0)
        self.out = out

    def decide(self, vin_mv, code):
        v = vin_mv + (self.rng.normal(0.0, self.noise_mv) if self.noise_mv > 0 else 0.0)
        if self.out and v < self.thr[code] - self.half_hyst:
            self.out = 0
        elif not self.out and v > self.thr[code] + self.half_hyst:
            self.out = 1
        return self.out


def shifted_residual_mv(params, residual_mv, vdd, temp, vdd0=1.8, temp0=27.0):
    """Residual after calibration at (vdd0, temp0), once the supply and temperature have moved:

    r(V, T) = r0 + s_V (V - V0) / 100 mV + s_T (T - T0) / 10 C."""
    return (residual_mv + params.shift_mv_per_100mv * (vdd - vdd0) / 0.1
            + params.shift_mv_per_10c * (temp - temp0) / 10)
