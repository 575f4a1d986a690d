"""Margin of the cal bench's common-mode steps (design review R31), referred to the input.

Run by signoff after the cal deck (post): reads $SIGNOFF_DIR/cm_step.txt (ngspice wrdata with one
scale: time, V(OUTP) - V(OUTN) of the stage, the input V(vpat), the common-mode step V(vcmove) and
V(OUT)) and $SIGNOFF_VDD, and prints cm_margin_mv and cm_out_edges.

The threshold at the stage's output is the mean of its output at OUT's first rising edge on the up
ramp and its first falling edge on the down ramp, the edges that give the deck's residual_mv. The
stage's gain comes from its settled levels at +1 mV and -1 mV before the steps. A step window runs
from where the common mode leaves zero to TAIL_S after it returns; in it the margin is
sign(input) x (V(OUTP) - V(OUTN) - threshold) / gain, positive on the right side. cm_margin_mv is
the smallest margin over every window, cm_out_edges the count of OUT's edges inside the windows.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wrdata  # noqa: E402

# CAL DECK TIMELINE
LEVEL_PLUS_S = (175e-6, 180e-6)      # settled at +1 mV
LEVEL_MINUS_S = (190e-6, 195e-6)     # settled at -1 mV
RAMP_UP_S = (195e-6, 245e-6)
RAMP_DOWN_S = (250e-6, 300e-6)

# STEP WINDOWS
STEP_ON_V = 0.5e-3                   # |common-mode step| above this: a step is in progress
TAIL_S = 9e-6                        # watched after the common mode returns
MIN_INPUT_V = 0.5e-3
INPUT_DRIFT = 0.02                   # the input may move by this share of its level inside a window
MAX_GAP_S = 1e-6


class CmStepError(ValueError):
    """The record is missing, garbled, or does not hold what the measurement needs."""


def read_record(path):
    """Arrays (t, vd, vin, vcm, out) from the deck's wrdata file, checked."""
    rows = wrdata.read_columns(path, 5, CmStepError, "'time vd vin vcm out' (5 columns)")
    if len(rows) < 10:
        raise CmStepError(f"{path}: {len(rows)} rows, too few")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise CmStepError(f"{path}: time goes backwards")
    return tuple(data[:, k] for k in range(5))


def span(t, lo, hi):
    """Times of the samples strictly inside (lo, hi), with lo and hi added; the record must cover it
    with no gap above MAX_GAP_S."""
    if t[0] > lo or t[-1] < hi:
        raise CmStepError(f"the record ({t[0] * 1e6:.1f} to {t[-1] * 1e6:.1f} us) does not cover "
                          f"{lo * 1e6:.1f} to {hi * 1e6:.1f} us")
    grid = np.concatenate(([lo], t[(t > lo) & (t < hi)], [hi]))
    gap = np.diff(grid).max()
    if gap > MAX_GAP_S:
        raise CmStepError(f"a gap of {gap * 1e6:.2f} us between samples in {lo * 1e6:.1f} to {hi * 1e6:.1f} us")
    return grid


def average(t, y, lo, hi):
    grid = span(t, lo, hi)
    v = np.interp(grid, t, y)
    return float(np.sum((v[1:] + v[:-1]) / 2 * np.diff(grid)) / (hi - lo))


def crossings(t, y, level, lo, hi, rising):
    """Interpolated times where y crosses level upward (rising) or downward inside [lo, hi]."""
    grid = span(t, lo, hi)
    v = np.interp(grid, t, y) - level
    if rising:
        k = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        k = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    return [float(grid[i] + (grid[i + 1] - grid[i]) * v[i] / (v[i] - v[i + 1])) for i in k]


def level(t, vin, lo, hi, sign):
    """The input's level over [lo, hi]: one sign, at least MIN_INPUT_V, steady within INPUT_DRIFT."""
    grid = span(t, lo, hi)
    v = np.interp(grid, t, vin)
    mean = float(v.mean())
    where = f"{lo * 1e6:.1f} to {hi * 1e6:.1f} us"
    if sign is not None and np.sign(mean) != sign:
        raise CmStepError(f"the input is {mean * 1e3:+.3f} mV in {where}, not of sign {sign:+d}")
    if abs(mean) < MIN_INPUT_V:
        raise CmStepError(f"the input is {mean * 1e3:+.3f} mV in {where}, smaller than "
                          f"{MIN_INPUT_V * 1e3:g} mV")
    if v.max() - v.min() > INPUT_DRIFT * abs(mean):
        raise CmStepError(f"the input moves from {v.min() * 1e3:+.3f} to {v.max() * 1e3:+.3f} mV in {where}")
    return mean


def threshold(t, vd, out, vdd):
    """The stage output at OUT's ramp edges: (threshold, at the rising edge, at the falling edge)."""
    up = crossings(t, out, vdd / 2, *RAMP_UP_S, rising=True)
    down = crossings(t, out, vdd / 2, *RAMP_DOWN_S, rising=False)
    if not up:
        raise CmStepError("OUT does not rise on the up ramp")
    if not down:
        raise CmStepError("OUT does not fall on the down ramp")
    at_up = float(np.interp(up[0], t, vd))
    at_down = float(np.interp(down[0], t, vd))
    return (at_up + at_down) / 2, at_up, at_down


def gain(t, vd, vin):
    plus = level(t, vin, *LEVEL_PLUS_S, sign=1)
    minus = level(t, vin, *LEVEL_MINUS_S, sign=-1)
    g = (average(t, vd, *LEVEL_PLUS_S) - average(t, vd, *LEVEL_MINUS_S)) / (plus - minus)
    if not g > 0:
        raise CmStepError(f"the stage's gain from its settled levels is {g:.4g}, not positive")
    return g


def windows(t, vcm):
    """[(start, end, step sign)] of the common-mode steps."""
    on = np.abs(vcm) > STEP_ON_V
    edges = np.diff(on.astype(int))
    starts = list(np.nonzero(edges == 1)[0] + 1)
    ends = list(np.nonzero(edges == -1)[0] + 1)
    if on[0]:
        raise CmStepError("the common mode is already stepped at the record's start")
    if len(ends) < len(starts):
        raise CmStepError(f"the common mode has not returned by the record's end ({t[-1] * 1e6:.1f} us)")
    result = []
    for k, (i, j) in enumerate(zip(starts, ends)):
        start = float(t[i - 1])
        end = float(t[j]) + TAIL_S
        if k + 1 < len(starts):
            end = min(end, float(t[starts[k + 1] - 1]))
        if end > t[-1]:
            raise CmStepError(f"the record ends at {t[-1] * 1e6:.1f} us, inside the step window that "
                              f"runs to {end * 1e6:.1f} us")
        peak = vcm[i:j][np.argmax(np.abs(vcm[i:j]))]
        result.append((start, end, int(np.sign(peak))))
    if not result:
        raise CmStepError("the record holds no common-mode step")
    return result


def measure(record, vdd):
    """{'margin_mv', 'edges', 'threshold_v', 'gain', 'windows': [{...}]} of one record."""
    if not vdd > 0:
        raise CmStepError(f"vdd must be positive, not {vdd!r}")
    t, vd, vin, vcm, out = record
    trip, at_up, at_down = threshold(t, vd, out, vdd)
    g = gain(t, vd, vin)
    found = []
    for start, end, step in windows(t, vcm):
        sign = int(np.sign(level(t, vin, start, end, None)))
        grid = span(t, start, end)
        margin = sign * (np.interp(grid, t, vd) - trip) / g
        k = int(np.argmin(margin))
        edges = (len(crossings(t, out, vdd / 2, start, end, rising=True))
                 + len(crossings(t, out, vdd / 2, start, end, rising=False)))
        found.append({"start": start, "end": end, "step": step, "input": sign,
                      "margin_mv": float(margin[k]) * 1e3, "at": float(grid[k]), "edges": edges})
    cases = {(w["input"], w["step"]) for w in found}
    missing = {(1, 1), (1, -1), (-1, 1), (-1, -1)} - cases
    if missing:
        named = ", ".join(f"input {i:+d} mV with step {s:+d}" for i, s in sorted(missing))
        raise CmStepError(f"the steps do not cover every case: none at {named}")
    return {"margin_mv": min(w["margin_mv"] for w in found), "edges": sum(w["edges"] for w in found),
            "threshold_v": trip, "at_up_v": at_up, "at_down_v": at_down, "gain": g, "windows": found}


def main(argv):
    try:
        folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
        vdd = argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_VDD")
        if not folder or vdd is None:
            raise CmStepError("give the run folder and VDD, or set SIGNOFF_DIR and SIGNOFF_VDD")
        result = measure(read_record(os.path.join(folder, "cm_step.txt")), float(vdd))
    except (CmStepError, ValueError) as exc:
        print(f"cm_step.py: error: {exc}", file=sys.stderr)
        return 1
    for w in result["windows"]:
        print(f"step {w['step']:+d} at input {w['input']:+d}, {w['start'] * 1e6:.1f} to {w['end'] * 1e6:.1f} us: "
              f"margin {w['margin_mv']:.4f} mV at {w['at'] * 1e6:.2f} us, {w['edges']} OUT edges")
    print(f"cm_threshold_mv = {result['threshold_v'] * 1e3:.4f}")
    print(f"cm_gain = {result['gain']:.4f}")
    print(f"cm_margin_mv = {result['margin_mv']:.4f}")
    print(f"cm_out_edges = {result['edges']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
