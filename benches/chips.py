"""Chip checker of the pattern bench: how many of the pattern's 16 chips OUT slices right, in the
specification's pattern and in the OOK packet after it, and the OOK packet's baseline shift.

A chip is right when OUT holds the chip's level over the chip's middle half: every sample there above
0.7 VDD for a 1 chip, below 0.3 VDD for a 0 chip. The samples must cover each window with no gap
above 1 us, or the check cannot judge and fails.

The baseline shift is the stage's output over the packet's last off chip (middle half) less its
output over the BASELINE_US before the packet, both at 0 mV in, divided by the stage's gain in the
same run: the mean over the packet's on chips less the mean over its off chips, per OOK_ON_MV. It is
referred to the input in mV; a high-pass in the stage makes it negative.

Run by signoff after the pattern deck (post): reads $SIGNOFF_DIR/pattern_out.txt (ngspice wrdata:
time, V(OUT)), $SIGNOFF_DIR/pattern_stage.txt (time, the stage's differential output) and
$SIGNOFF_VDD, prints `chips_right`, `ook_chips_right`, `ook_gain` and `ook_shift_mv`.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import manchester  # noqa: E402
import wrdata  # noqa: E402

MAX_GAP_S = 1e-6
MIN_GAIN = 1.0


def read_wrdata(path):
    """Rows of (time, value) from an ngspice wrdata file of one vector; anything else is an error."""
    rows = wrdata.read_columns(path, 2, ValueError, "'time value'")
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two samples")
    if any(b[0] < a[0] for a, b in zip(rows, rows[1:])):
        raise ValueError(f"{path}: time goes backwards")
    return rows


def chip_windows(start_us=manchester.START_US, chip_us=manchester.CHIP_US, count=None):
    count = len(manchester.chips()) if count is None else count
    return [((start_us + (k + 0.25) * chip_us) * 1e-6, (start_us + (k + 0.75) * chip_us) * 1e-6) for k in range(count)]


def covered(rows, lo, hi):
    """The samples inside lo to hi, with the last one before and the first one after; a window the
    record does not cover, or covers with a gap over MAX_GAP_S, is an error."""
    inside = [(t, v) for t, v in rows if lo <= t <= hi]
    before = [(t, v) for t, v in rows if t <= lo]
    after = [(t, v) for t, v in rows if t >= hi]
    if not before or not after or not inside:
        raise ValueError(f"the samples do not cover the window {lo * 1e6:.1f} to {hi * 1e6:.1f} us")
    span = [before[-1]] + inside + [after[0]]
    if max(b[0] - a[0] for a, b in zip(span, span[1:])) > MAX_GAP_S:
        raise ValueError(f"a gap of over {MAX_GAP_S * 1e6:g} us in the window {lo * 1e6:.1f} us")
    return inside, span


def judge(rows, vdd, expected=None, start_us=manchester.START_US, chip_us=manchester.CHIP_US):
    """A list of True/False, one a chip, in order."""
    if not vdd > 0:
        raise ValueError(f"vdd must be positive, not {vdd!r}")
    expected = manchester.chips() if expected is None else expected
    verdicts = []
    for level, (lo, hi) in zip(expected, chip_windows(start_us, chip_us, len(expected))):
        inside, _ = covered(rows, lo, hi)
        if level:
            verdicts.append(all(v > 0.7 * vdd for _, v in inside))
        else:
            verdicts.append(all(v < 0.3 * vdd for _, v in inside))
    return verdicts


def mean_over(rows, lo, hi):
    """Time-weighted mean of a record from lo to hi (linear between samples)."""
    _, span = covered(rows, lo, hi)

    def at(t, a, b):
        return a[1] + (b[1] - a[1]) * (t - a[0]) / (b[0] - a[0]) if b[0] > a[0] else a[1]

    area = 0.0
    for a, b in zip(span, span[1:]):
        t0, t1 = max(a[0], lo), min(b[0], hi)
        if t1 > t0:
            area += (at(t0, a, b) + at(t1, a, b)) / 2 * (t1 - t0)
    return area / (hi - lo)


def ook_shift(stage, expected=None, start_us=manchester.OOK_START_US, chip_us=manchester.CHIP_US,
              on_mv=manchester.OOK_ON_MV, baseline_us=manchester.BASELINE_US):
    """(shift_mv, gain): the stage's baseline at the packet's last off chip less that before the
    packet, referred to the input, and the gain that refers it."""
    expected = manchester.chips() if expected is None else expected
    if not any(expected) or all(expected):
        raise ValueError("the packet needs on and off chips to give the gain")
    if not on_mv > 0:
        raise ValueError(f"the on level must be positive, not {on_mv!r}")
    means = [mean_over(stage, lo, hi) for lo, hi in chip_windows(start_us, chip_us, len(expected))]
    on = [m for m, level in zip(means, expected) if level]
    off = [m for m, level in zip(means, expected) if not level]
    gain = (sum(on) / len(on) - sum(off) / len(off)) / (on_mv * 1e-3)
    if not gain >= MIN_GAIN:
        raise ValueError(f"the stage's gain over the packet is {gain:g} V/V, below {MIN_GAIN:g}: the "
                         "stage does not amplify and no shift can be referred")
    last_off = max(k for k, level in enumerate(expected) if not level)
    before = mean_over(stage, (start_us - baseline_us) * 1e-6, start_us * 1e-6)
    return (means[last_off] - before) / gain * 1e3, gain


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ["SIGNOFF_DIR"]
    vdd = float(argv[2]) if len(argv) > 2 else float(os.environ["SIGNOFF_VDD"])
    out = read_wrdata(os.path.join(folder, "pattern_out.txt"))
    stage = read_wrdata(os.path.join(folder, "pattern_stage.txt"))
    verdicts = judge(out, vdd)
    ook = judge(out, vdd, start_us=manchester.OOK_START_US)
    shift_mv, gain = ook_shift(stage)
    for name, found in (("chips", verdicts), ("OOK chips", ook)):
        wrong = [k for k, ok in enumerate(found) if not ok]
        print(f"{name} wrong (index from 0): {wrong if wrong else 'none'}")
    print(f"chips_right = {sum(verdicts)}")
    print(f"ook_chips_right = {sum(ook)}")
    print(f"ook_gain = {gain:.3f}")
    print(f"ook_shift_mv = {shift_mv:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
