"""Phase margin of a loop from its loop gain (return ratio) T(f), as an .ac bench writes it.

Run by signoff after a loop-gain deck (post): `python3 benches/margin.py FILE [FILE ...]`, each FILE
relative to $SIGNOFF_DIR (an absolute path is taken as it is). Each file is ngspice's
`wrdata NAME tre tim` of one loop: four columns a line, `f Re(T) f Im(T)`.

Convention: at the lowest frequency T is a large positive real number (|T| > 1, phase near 0 deg).
The phase is unwrapped continuously from there; the phase margin is PM = 180 + arg(T) in degrees
where |T| falls through 1, found between two samples by interpolating log|T| and the unwrapped phase
in log f. Should |T| rise above 1 again and fall once more, every downward crossing counts and the
worst one is reported. A negative PM is printed as it is, never wrapped.

Prints, a file: `pm_<stem>_deg`, `fc_<stem>_hz` (at the worst crossing), `t0_<stem>` (|T| at the
lowest frequency); then `pm_deg`, the smallest PM over all files. Any problem with a file is an error.
"""

import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wrdata  # noqa: E402

MIN_ROWS = 10
F_REL_TOL = 1e-9
LOW_PHASE_MAX_DEG = 45.0     # farther from 0 at the lowest frequency: the bench's loop gain is negative
MAX_STEP_DEG = 90.0          # a larger phase step between samples cannot be unwrapped with confidence


class MarginError(ValueError):
    """A loop-gain file is missing, garbled or not a loop gain that this measurement can judge."""


def read_loop(path):
    """(f, T) arrays from a `wrdata NAME tre tim` file, checked."""
    rows = []
    for number, (f1, re_t, f2, im_t) in enumerate(
            wrdata.read_columns(path, 4, MarginError, "'f re f im' (4 columns)"), 1):
        if abs(f1 - f2) > F_REL_TOL * max(abs(f1), abs(f2)):
            raise MarginError(f"{path}: row {number}: the two frequency columns differ ({f1!r}, {f2!r})")
        rows.append((f1, complex(re_t, im_t)))
    if len(rows) < MIN_ROWS:
        raise MarginError(f"{path}: {len(rows)} rows, fewer than {MIN_ROWS}")
    f = np.array([r[0] for r in rows])
    t = np.array([r[1] for r in rows])
    if not f[0] > 0:
        raise MarginError(f"{path}: frequencies must be positive (first is {f[0]!r})")
    if not np.all(np.diff(f) > 0):
        k = int(np.argmin(np.diff(f) > 0))
        raise MarginError(f"{path}: frequency does not increase at {f[k]:g} -> {f[k + 1]:g} Hz")
    if np.any(t == 0):
        raise MarginError(f"{path}: T is exactly 0 at {f[np.argmax(t == 0)]:g} Hz")
    return f, t


def margin(f, t, name="loop"):
    """{'pm_deg', 'fc_hz', 't0', 'crossings': [(fc_hz, pm_deg), ...]} of one loop gain."""
    f = np.asarray(f, dtype=float)
    t = np.asarray(t, dtype=complex)
    mag = np.abs(t)
    if not mag[0] > 1:
        raise MarginError(f"{name}: |T| = {mag[0]:.4g} <= 1 at the lowest frequency {f[0]:g} Hz: no loop gain to judge")
    phase0 = math.degrees(math.atan2(t[0].imag, t[0].real))
    if abs(phase0) > LOW_PHASE_MAX_DEG:
        raise MarginError(f"{name}: phase {phase0:.1f} deg at the lowest frequency, farther than "
                          f"{LOW_PHASE_MAX_DEG:g} deg from 0: the loop gain is negative (a swapped sign in the bench?)")
    above = mag > 1
    downs = [k for k in range(len(f) - 1) if above[k] and not above[k + 1]]
    if not downs:
        raise MarginError(f"{name}: |T| never falls below 1 up to {f[-1]:g} Hz (|T| = {mag[-1]:.4g} there)")
    if above[-1]:
        raise MarginError(f"{name}: |T| rises above 1 again and is {mag[-1]:.4g} at the highest frequency "
                          f"{f[-1]:g} Hz: the sweep misses a crossing")
    last = downs[-1] + 1
    phase = np.degrees(np.unwrap(np.angle(t[: last + 1])))
    steps = np.abs(np.diff(phase))
    if steps.size and steps.max() > MAX_STEP_DEG:
        k = int(np.argmax(steps))
        raise MarginError(f"{name}: the phase moves {steps[k]:.0f} deg between {f[k]:g} and {f[k + 1]:g} Hz: "
                          f"too few points to unwrap it")
    logf, logm = np.log(f), np.log(mag)
    crossings = []
    for k in downs:
        frac = logm[k] / (logm[k] - logm[k + 1])
        fc = math.exp(logf[k] + frac * (logf[k + 1] - logf[k]))
        pm = 180.0 + phase[k] + frac * (phase[k + 1] - phase[k])
        crossings.append((fc, pm))
    fc, pm = min(crossings, key=lambda c: c[1])
    return {"pm_deg": pm, "fc_hz": fc, "t0": float(mag[0]), "crossings": crossings}


def stem(path):
    base = os.path.splitext(os.path.basename(path))[0]
    return re.sub(r"[^0-9A-Za-z]", "_", base)


def resolve(arg, environ=None):
    environ = os.environ if environ is None else environ
    if os.path.isabs(arg):
        return arg
    folder = environ.get("SIGNOFF_DIR")
    if not folder:
        raise MarginError(f"{arg}: a relative path needs SIGNOFF_DIR, which is not set")
    return os.path.join(folder, arg)


def measure(paths):
    """[(stem, result)] for the files, in order; raises MarginError on any bad file."""
    if not paths:
        raise MarginError("no loop-gain file given")
    results, seen = [], set()
    for path in paths:
        name = stem(path)
        if name in seen:
            raise MarginError(f"{path}: a second file with the stem {name!r}: its figures would collide")
        seen.add(name)
        results.append((name, margin(*read_loop(path), name=path)))
    return results


def main(argv):
    try:
        results = measure([resolve(a) for a in argv[1:]])
    except MarginError as exc:
        print(f"margin.py: error: {exc}", file=sys.stderr)
        return 1
    for name, r in results:
        if len(r["crossings"]) > 1:
            where = ", ".join(f"{fc:.4g} Hz ({pm:.2f} deg)" for fc, pm in r["crossings"])
            print(f"note: {name}: |T| falls through 1 {len(r['crossings'])} times, at {where}; the worst is reported")
        print(f"pm_{name}_deg = {r['pm_deg']:.3f}")
        print(f"fc_{name}_hz = {r['fc_hz']:.6g}")
        print(f"t0_{name} = {r['t0']:.6g}")
    print(f"pm_deg = {min(r['pm_deg'] for _, r in results):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
