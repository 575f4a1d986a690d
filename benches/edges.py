"""Edges of a logic-level waveform (OUT) and the input at them, shared by the model and quiet
benches."""

import numpy as np


def crossings_of(t, y, level):
    """Times where y crosses the level, rising and falling, by linear interpolation."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    above = y > level
    change = np.nonzero(above[1:] != above[:-1])[0]
    rises, falls = [], []
    for k in change:
        at = t[k] + (level - y[k]) / (y[k + 1] - y[k]) * (t[k + 1] - t[k])
        (rises if above[k + 1] else falls).append(at)
    return rises, falls


def count_edges(t, y, level, start, end, error=ValueError):
    """OUT's edges (rising plus falling) inside [start, end]; samples must cover the window with no
    gap over a tenth of it."""
    t = np.asarray(t, dtype=float)
    inside = (t >= start) & (t <= end)
    if inside.sum() < 10:
        raise error(f"too few points between {start:.6g} and {end:.6g} s")
    times = np.concatenate(([start], t[inside], [end]))
    slack = (end - start) * 1e-9  # a window's end computed in float may pass the run's last point
    if t[0] > start + slack or t[-1] < end - slack or np.max(np.diff(times)) > (end - start) / 10:
        raise error(f"the samples do not cover {start:.6g} to {end:.6g} s")
    rises, falls = crossings_of(t[inside], np.asarray(y, dtype=float)[inside], level)
    return len(rises) + len(falls)


def window_threshold(t, vin, out, half, up, down, error=ValueError):
    """The input at OUT's one rising edge in up = (t0, t1) and its one falling edge in down, and
    their mean: anything but one clean edge each way fails."""
    t = np.asarray(t, dtype=float)
    vin = np.asarray(vin, dtype=float)
    out = np.asarray(out, dtype=float)
    result = []
    for (start, end), rising in ((up, True), (down, False)):
        inside = (t >= start) & (t <= end)
        if inside.sum() < 10:
            raise error(f"too few points between {start:.6g} and {end:.6g} s")
        rises, falls = crossings_of(t[inside], out[inside], half)
        edges, wrong = (rises, falls) if rising else (falls, rises)
        name = "rising" if rising else "falling"
        if len(edges) != 1 or wrong:
            raise error(f"OUT between {start * 1e6:.1f} and {end * 1e6:.1f} us: {len(rises)} rising "
                        f"and {len(falls)} falling edges, not one {name}")
        result.append(float(np.interp(edges[0], t, vin)))
    up_v, down_v = result
    return (up_v + down_v) / 2, up_v, down_v
