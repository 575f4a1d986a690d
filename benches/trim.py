"""The trim bench (architecture section 6; design review, finding R15): trim steps by .dc on the
comparator and DAC, the gain and the untrimmed offset from one chain transient.

Run by signoff as a command bench: it fills the two deck templates benches/trim_cmp.cir (the
comparator's trip at each of the 64 codes) and benches/trim_chain.cir (the chain's output offset
vd0 after START and RELEASE with the input shorted, then its gain from the detector's source, a
1 mV step in RUN) with the corner's $SIGNOFF_HEADER and the cells' $SIGNOFF_NETLIST, runs both in ngspice
in $SIGNOFF_DIR, and prints, referred to the chain input (divided by the gain):

    step_mv       the largest of the 63 steps between neighbouring codes' trips
    cover_mv      how far the trim range reaches beyond the untrimmed offset, at its nearer end
                  (negative: the search cannot reach the offset)

and as information step_min_mv, step_mid_mv (codes 31 to 32), untrimmed_mv (vd0 against the trip
midway between codes 31 and 32, the DAC's zero), range_lo_mv, range_hi_mv (codes 0 and 63 against
that zero), gain, vd0_mv (at the comparator's input), cm0_mv, cm31_mv, cm32_mv, cm63_mv (the first
stage's output CM against VREF at the trip of those codes, finding R1) and cmp_ua.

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

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CODES = 64
FIG = re.compile(r"^fig ([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")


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


def compute(trips, cms, gain, vd0):
    """Figures from the 64 trips (volts at the comparator input), the first stage's CM at each
    (volts against VREF), the chain's gain (V/V, from the source) and its offset vd0 (volts at the
    comparator input)."""
    if len(trips) != CODES or len(cms) != CODES:
        raise TrimError(f"expected {CODES} trips and CMs, got {len(trips)} and {len(cms)}")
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
        "cm0_mv": cms[0] * 1e3,
        "cm31_mv": cms[31] * 1e3,
        "cm32_mv": cms[32] * 1e3,
        "cm63_mv": cms[63] * 1e3,
    }


def from_figures(cmp_figures, chain_figures):
    """compute() on the parsed outputs of the two decks; a missing figure fails."""
    try:
        trips = [cmp_figures[f"trip_{k}"] for k in range(CODES)]
        cms = [cmp_figures[f"cm_{k}"] for k in range(CODES)]
        gain = chain_figures["gain"]
        vd0 = chain_figures["vd0"]
    except KeyError as missing:
        raise TrimError(f"figure {missing.args[0]} missing from the deck's output") from None
    figures = compute(trips, cms, gain, vd0)
    if "cmp_ua" in cmp_figures:
        figures["cmp_ua"] = cmp_figures["cmp_ua"]
    return figures


def fill(template, header, netlist):
    text = open(template).read()
    for key, value in (("@HEADER@", header), ("@NETLIST@", netlist), ("@ROOT@", ROOT)):
        text = text.replace(key, value)
    if "@" in "".join(line for line in text.splitlines() if line.startswith(".include")):
        raise TrimError(f"{template}: a placeholder was left unfilled")
    return text


def run_decks(folder, header, netlist):
    procs = []
    for name in ("trim_cmp", "trim_chain"):
        deck = os.path.join(folder, f"{name}.sp")
        with open(deck, "w") as handle:
            handle.write(fill(os.path.join(HERE, f"{name}.cir"), header, netlist))
        log = open(os.path.join(folder, f"{name}.log"), "w")
        procs.append((name, subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log,
                                             stderr=subprocess.STDOUT), log))
    outputs = {}
    for name, proc, log in procs:
        code = proc.wait()
        log.close()
        text = open(os.path.join(folder, f"{name}.log")).read()
        if code != 0:
            raise TrimError(f"ngspice exited with {code} on {name}.sp (see {name}.log)")
        check_log(text, f"{name}.log")
        outputs[name] = parse_figures(text, f"{name}.log")
    return outputs["trim_cmp"], outputs["trim_chain"]


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"trim.py: error: {missing.args[0]} is not set (run by signoff as a command bench)",
              file=sys.stderr)
        return 2
    try:
        for path in (header, netlist):
            if not os.path.isfile(path):
                raise TrimError(f"{path} does not exist")
        figures = from_figures(*run_decks(folder, header, netlist))
    except (TrimError, OSError) as error:
        print(f"trim.py: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
