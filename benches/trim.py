"""The trim bench (architecture section 6; design review, finding R15): trim steps by .dc on the
comparator and DAC, the gain and the untrimmed offset from one chain transient.

Run by signoff as a command bench: it fills the two deck templates benches/trim_cmp.cir and
benches/trim_chain.cir with the corner's $SIGNOFF_HEADER and the cells' $SIGNOFF_NETLIST and runs both
in ngspice in $SIGNOFF_DIR.  The first (one slow transient in two passes, see the deck) gives the
comparator's differential first-stage current d1 at each input vd, and the DAC's differential
current d2 at each code, both with TP and TN held at VREF, each the mean of the two passes;
the comparator trips where d1(vd) + d2(code) = 0, so each code's trip is d1's inverse at -d2(code).
The second gives the chain's output offset vd0 after START and RELEASE with the input shorted, then
its gain from the detector's source (a 1 mV step in RUN).  Figures, referred to the chain input
(divided by the gain):

    step_mv       the largest of the 63 steps between neighbouring codes' trips
    cover_mv      how far the trim range reaches beyond the untrimmed offset, at its nearer end
                  (negative: the search cannot reach the offset)

and as information step_min_mv, step_mid_mv (codes 31 to 32), untrimmed_mv (vd0 against the trip
midway between codes 31 and 32, the DAC's zero), range_lo_mv, range_hi_mv (codes 0 and 63 against
that zero), gain, vd0_mv (at the comparator's input), dac_cm0_na, dac_cm31_na, dac_cm32_na,
dac_cm63_na (the DAC's net common-mode current at those codes, finding R1) and dac_ua.

Sign (architecture section 1): OUT = 1 when V(OUTP) - V(OUTN) is above the trip; a higher code raises
the trip.  With the input shorted the stage gives vd0; the search keeps the codes whose trip lies
below vd0, so it can cancel the offset when trip(0) < vd0 < trip(63).

Any failure (a missing template or environment variable, ngspice's exit status, an ngspice error
line, a missing or garbled figure, a gain that is not positive) exits non-zero with no figure.
"""

import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wrdata  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CODES = 64
FIG = re.compile(r"^fig ([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
LEAVES = ("bias", "ota", "cap_network", "comparator", "replica_bias", "trim_dac")
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


class TrimError(RuntimeError):
    """The bench could not measure: never a figure."""


def parse_figures(text, source="log"):
    """The 'fig NAME = VALUE' lines of a deck's output, as a dict of floats."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("fig "):
            continue
        match = FIG.match(line)
        if not match:
            raise TrimError(f"{source}:{number}: garbled figure line {line.strip()!r}")
        name, value = match.groups()
        try:
            number_value = float(value)
        except ValueError:
            raise TrimError(f"{source}:{number}: {name} is not a number: {value!r}") from None
        if not math.isfinite(number_value):
            raise TrimError(f"{source}:{number}: {name} is {value}")
        if name in figures:
            raise TrimError(f"{source}:{number}: {name} printed twice")
        figures[name] = number_value
    return figures


def check_log(text, source="log"):
    """ngspice reports its errors on lines that start with 'Error' (or carry 'error:'): any voids the run."""
    for number, line in enumerate(text.splitlines(), 1):
        low = line.strip().lower()
        if low.startswith("error") or " error:" in low or "simulation(s) aborted" in low:
            raise TrimError(f"{source}:{number}: ngspice reported: {line.strip()}")


def read_pairs(path, columns=2):
    """Rows of an ngspice wrdata file with the given number of columns, as tuples of floats;
    anything else fails."""
    return wrdata.read_columns(path, columns, TrimError)


def trips_from_currents(vd, d1, d2):
    """Each code's trip: the vd where d1(vd) = -d2(code), by linear interpolation on d1, which must
    rise strictly with vd; a code whose current lies outside d1's range fails."""
    if len(vd) != len(d1) or len(vd) < 3:
        raise TrimError("d1 needs at least 3 points, one per vd")
    if any(b <= a for a, b in zip(vd, vd[1:])):
        raise TrimError("vd does not rise through the sweep")
    if any(b <= a for a, b in zip(d1, d1[1:])):
        raise TrimError("d1 does not rise strictly with vd: the first stage is not monotonic there")
    trips = []
    for code, target in enumerate(-x for x in d2):
        if not d1[0] <= target <= d1[-1]:
            raise TrimError(f"code {code}: the DAC's current {-target:.4g} A lies outside the first "
                            f"stage's range {d1[0]:.4g} to {d1[-1]:.4g} A over the sweep")
        j = max(i for i in range(len(d1) - 1) if d1[i] <= target)
        j = min(j, len(d1) - 2)
        frac = (target - d1[j]) / (d1[j + 1] - d1[j])
        trips.append(vd[j] + frac * (vd[j + 1] - vd[j]))
    return trips


def compute(trips, gain, vd0):
    """Figures from the 64 trips (volts at the comparator input), the chain's gain (V/V, from the
    source) and its offset vd0 (volts at the comparator input)."""
    if len(trips) != CODES:
        raise TrimError(f"expected {CODES} trips, got {len(trips)}")
    if not gain > 0:
        raise TrimError(f"the chain's gain is {gain!r}: it must be positive (architecture section 1)")
    steps = [b - a for a, b in zip(trips, trips[1:])]
    mv = 1e3 / gain
    zero = (trips[31] + trips[32]) / 2
    return {
        "step_mv": max(steps) * mv,
        "step_min_mv": min(steps) * mv,
        "step_mid_mv": steps[31] * mv,
        "untrimmed_mv": (vd0 - zero) * mv,
        "range_lo_mv": (trips[0] - zero) * mv,
        "range_hi_mv": (trips[-1] - zero) * mv,
        "cover_mv": min(vd0 - trips[0], trips[-1] - vd0) * mv,
        "gain": gain,
        "vd0_mv": vd0 * 1e3,
    }


# the timeline of benches/trim_cmp.cir (seconds)
PASS1 = (5e-6, 395e-6)
PASS2 = (400e-6, 790e-6)
CODE_STEP = 6e-6
SAMPLE_AT = 5.8e-6  # into each code's 6 us
EDGE = 0.5e-6


def currents_from_tran(rows):
    """(vd grid, d1, d2 per code, c2 per code) from the rows of trim_cmp.txt: time vd time d1
    time d2 time c2.  d1 is the mean of pass 1 (vd rising) and pass 2 (vd falling, interpolated
    onto pass 1's vd); d2 and c2 are each code's mean over the two passes, read at 5.8 us into the
    code's 6 us."""
    import numpy as np

    data = np.array(rows, dtype=float)
    if data.ndim != 2 or data.shape[1] != 8:
        raise TrimError("trim_cmp.txt needs 8 columns: time vd time d1 time d2 time c2")
    t = data[:, 0]
    if not (np.allclose(t, data[:, 2]) and np.allclose(t, data[:, 4]) and np.allclose(t, data[:, 6])):
        raise TrimError("trim_cmp.txt: the time columns disagree")
    if np.any(np.diff(t) < 0):
        raise TrimError("trim_cmp.txt: time goes backwards")
    if t[0] > 0 or t[-1] < PASS2[1] * (1 - 1e-6):
        raise TrimError(f"trim_cmp.txt covers {t[0]:.3g} to {t[-1]:.3g} s, not the two passes")
    vd, d1, d2, c2 = data[:, 1], data[:, 3], data[:, 5], data[:, 7]
    # d1 from each pass's ramp, 0.5 us clear of its ends (where TP and TN swap over)
    one = (t >= PASS1[0] + EDGE) & (t <= PASS1[1] - EDGE)
    two = (t >= PASS2[0] + EDGE) & (t <= PASS2[1] - EDGE)
    if one.sum() < 100 or two.sum() < 100:
        raise TrimError("trim_cmp.txt: too few points in a pass")
    v1, i1 = vd[one], d1[one]
    v2, i2 = vd[two][::-1], d1[two][::-1]
    if np.any(np.diff(v1) < 0) or np.any(np.diff(v2) < 0):
        raise TrimError("trim_cmp.txt: vd does not ramp monotonically in a pass")
    keep = np.concatenate(([True], np.diff(v1) > 0))
    v1, i1 = v1[keep], i1[keep]
    keep = np.concatenate(([True], np.diff(v2) > 0))
    v2, i2 = v2[keep], i2[keep]
    lo, hi = max(v1[0], v2[0]), min(v1[-1], v2[-1])
    inside = (v1 >= lo) & (v1 <= hi)
    grid = v1[inside]
    mean_d1 = (i1[inside] + np.interp(grid, v2, i2)) / 2
    d2_codes, c2_codes = [], []
    for code in range(CODES):
        ta = PASS1[0] + code * CODE_STEP + SAMPLE_AT
        tb = PASS2[0] + code * CODE_STEP + SAMPLE_AT
        d2_codes.append((np.interp(ta, t, d2) + np.interp(tb, t, d2)) / 2)
        c2_codes.append((np.interp(ta, t, c2) + np.interp(tb, t, c2)) / 2)
    return list(grid), list(mean_d1), d2_codes, c2_codes


def from_outputs(folder, cmp_figures, chain_figures):
    """compute() on what the two decks wrote and printed; anything missing fails."""
    rows = read_pairs(os.path.join(folder, "trim_cmp.txt"), 8)
    vd, d1, d2, c2 = currents_from_tran(rows)
    trips = trips_from_currents(vd, d1, d2)
    try:
        gain = chain_figures["gain"]
        vd0 = chain_figures["vd0"]
        extra = {"dac_ua": cmp_figures["dac_ua"]}
    except KeyError as missing:
        raise TrimError(f"figure {missing.args[0]} missing from the deck's output") from None
    figures = compute(trips, gain, vd0)
    for code in (0, 31, 32, 63):
        figures[f"dac_cm{code}_na"] = c2[code] * 1e9
    figures.update(extra)
    return figures


def undrawn_leaves(netlist_text):
    """The leaf blocks that the cells' netlist does not define, in LEAVES order."""
    defined = {name.lower() for name in SUBCKT.findall(netlist_text)}
    return [leaf for leaf in LEAVES if leaf not in defined]


def fill(template, header, netlist, schematics=()):
    """The deck from its template: the corner's header, the cells' netlist and, after it, the
    schematics of the leaves that the netlist lacks (a configuration that lists only drawn cells)."""
    leaves = "".join(f"\n.include {ROOT}/analog/{leaf}.sp" for leaf in schematics)
    lines = []
    for line in open(template).read().splitlines():
        if line.startswith(".include") and "@NETLIST@" in line:
            line = line.replace("@NETLIST@", netlist) + leaves
        for key, value in (("@HEADER@", header), ("@NETLIST@", netlist), ("@ROOT@", ROOT)):
            line = line.replace(key, value)
        lines.append(line)
    text = "\n".join(lines) + "\n"
    if "@" in "".join(line for line in text.splitlines() if line.startswith(".include")):
        raise TrimError(f"{template}: a placeholder was left unfilled")
    return text


def run_decks(folder, header, netlist):
    schematics = undrawn_leaves(open(netlist).read())
    if schematics:
        print(f"note: leaves not in the cells' netlist, simulated as schematics: {', '.join(schematics)}",
              file=sys.stderr)
    procs = []
    for name in ("trim_cmp", "trim_chain"):
        deck = os.path.join(folder, f"{name}.sp")
        with open(deck, "w") as handle:
            handle.write(fill(os.path.join(HERE, f"{name}.cir"), header, netlist, schematics))
        log = open(os.path.join(folder, f"{name}.log"), "w")
        procs.append((name, subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log,
                                             stderr=subprocess.STDOUT), log))
    outputs = {}
    for name, proc, log in procs:
        outputs[name] = finished(folder, name, proc, log)
    return outputs["trim_cmp"], outputs["trim_chain"]


def finished(folder, name, proc, log=None):
    """The figures of an ngspice run started on NAME.sp, once it ends cleanly."""
    code = proc.wait()
    if log is not None:
        log.close()
    text = open(os.path.join(folder, f"{name}.log")).read()
    if code != 0:
        raise TrimError(f"ngspice exited with {code} on {name}.sp (see {name}.log)")
    check_log(text, f"{name}.log")
    return parse_figures(text, f"{name}.log")


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def command_env(script):
    """(folder, header, netlist) from signoff's environment; None, with the reason on stderr, when
    the script was not started by signoff."""
    try:
        return os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"{script}: error: {missing.args[0]} is not set (run by signoff as a command bench)",
              file=sys.stderr)
        return None


def main():
    env = command_env("trim.py")
    if env is None:
        return 2
    folder, header, netlist = env
    try:
        for path in (header, netlist):
            if not os.path.isfile(path):
                raise TrimError(f"{path} does not exist")
        figures = from_outputs(folder, *run_decks(folder, header, netlist))
    except (TrimError, OSError) as error:
        print(f"trim.py: error: {error}", file=sys.stderr)
        return 1
    return print_figures(figures)


if __name__ == "__main__":
    sys.exit(main())
