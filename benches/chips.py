"""Chip checker of the pattern bench: how many of the pattern's 16 chips OUT slices right.

A chip is right when OUT holds the chip's level over the chip's middle half: every sample there above
0.7 VDD for a 1 chip, below 0.3 VDD for a 0 chip. The samples must cover each window with no gap
above 1 us, or the check cannot judge and fails.

Run by signoff after the pattern deck (post): reads $SIGNOFF_DIR/pattern_out.txt (ngspice wrdata:
time, V(OUT)) and $SIGNOFF_VDD, prints `chips_right = N`.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import manchester  # noqa: E402
import wrdata  # noqa: E402

MAX_GAP_S = 1e-6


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


def judge(rows, vdd, expected=None, start_us=manchester.START_US, chip_us=manchester.CHIP_US):
    """A list of True/False, one a chip, in order."""
    if not vdd > 0:
        raise ValueError(f"vdd must be positive, not {vdd!r}")
    expected = manchester.chips() if expected is None else expected
    verdicts = []
    for level, (lo, hi) in zip(expected, chip_windows(start_us, chip_us, len(expected))):
        inside = [(t, v) for t, v in rows if lo <= t <= hi]
        before = [t for t, _ in rows if t <= lo]
        after = [t for t, _ in rows if t >= hi]
        if not before or not after or not inside:
            raise ValueError(f"the samples do not cover the chip window {lo * 1e6:.1f} to {hi * 1e6:.1f} us")
        times = [max(before)] + [t for t, _ in inside] + [min(after)]
        if max(b - a for a, b in zip(times, times[1:])) > MAX_GAP_S:
            raise ValueError(f"a gap of over {MAX_GAP_S * 1e6:g} us in the chip window {lo * 1e6:.1f} us")
        if level:
            verdicts.append(all(v > 0.7 * vdd for _, v in inside))
        else:
            verdicts.append(all(v < 0.3 * vdd for _, v in inside))
    return verdicts


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ["SIGNOFF_DIR"]
    vdd = float(argv[2]) if len(argv) > 2 else float(os.environ["SIGNOFF_VDD"])
    verdicts = judge(read_wrdata(os.path.join(folder, "pattern_out.txt")), vdd)
    wrong = [k for k, ok in enumerate(verdicts) if not ok]
    print(f"chips wrong (index from 0): {wrong if wrong else 'none'}")
    print(f"chips_right = {sum(verdicts)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
