"""Table of `make crossings`: each block's shortest bench at the crossings, with signoff's own verdict
on every row that the bench feeds, and the envelope case (design review R10) with ten samples.

    python3 benches/crossings.py OUTPUT.md CROSSINGS_FOLDER ENVELOPE_FOLDER

CROSSINGS_FOLDER holds one `signoff sim ... BENCH --corner C --out CROSSINGS_FOLDER/BENCH/C` run a
bench and corner; the rows, values and verdicts are those signoff wrote in its spec/table.md. A
bench that no row reads is listed with the figures named in INFORMATION from its run.log.
ENVELOPE_FOLDER holds `signoff sim signoff/slicer.toml cal cal_envelope --corner tt --samples 10`:
each sample's residual with and without the envelope, and their difference against the
architecture's 0.1 mV.

A missing run, table or log, a table without signoff's header, or a figure that is not a number is
an error: no table is written (exit 2). Exit 1 when a row is not met or a sample's shift exceeds
0.1 mV (the table lists it), else 0.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from mismatch_corners import (CollectError, figure, first_error, read_text, sample_folders,  # noqa: E402
                              write_table)

HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
ENVELOPE_SHIFT_MV = 0.1
CORNERS = ["ss_1v62_70c", "ff_1v62_70c", "ff_1v98_0c", "tt_rc_high", "tt_rc_low"]
INFORMATION = {"cal": ["residual_mv", "code", "time_us"]}


def read_table(path):
    """The rows of signoff's spec/table.md as dicts keyed by HEADER."""
    lines = [line.strip() for line in read_text(path).splitlines() if line.strip()]
    if not lines:
        raise CollectError(f"{path}: empty")
    cells = [c.strip() for c in lines[0].strip("|").split("|")]
    if cells != HEADER:
        raise CollectError(f"{path}: not signoff's table (header {cells})")
    rows = []
    for line in lines[2:]:
        cells = [c.strip() for c in line.strip("|").split("|")]
        if len(cells) != len(HEADER):
            raise CollectError(f"{path}: garbled row {line!r}")
        rows.append(dict(zip(HEADER, cells)))
    return rows


def collect_run(folder, bench, corner):
    """(rows, information, problem) of one run folder."""
    table = os.path.join(folder, "spec", "table.md")
    rows = read_table(table) if os.path.isfile(table) else []
    base = os.path.join(folder, "spec", bench)
    runs = sorted(entry for entry in (os.listdir(base) if os.path.isdir(base) else [])
                  if entry == corner or entry.startswith(f"{corner}_sample_"))
    if not runs:
        raise CollectError(f"{base}/{corner}: no such run (did the {bench} run at {corner} happen?)")
    information, error = {}, None
    for entry in runs:
        run = os.path.join(base, entry)
        log_name = "command.log" if os.path.isfile(os.path.join(run, "command.log")) else "run.log"
        text = read_text(os.path.join(run, log_name))
        if entry == corner:
            for name in INFORMATION.get(bench, []):
                information[name] = figure(text, name, os.path.join(run, log_name))
        error = error or first_error(text)
    return rows, information, error


def collect(root, corners=CORNERS):
    """[(bench, corner, rows, information, error)] for every bench folder under root."""
    if not os.path.isdir(root):
        raise CollectError(f"{root}: no such folder")
    benches = sorted(d for d in os.listdir(root) if os.path.isdir(os.path.join(root, d)))
    if not benches:
        raise CollectError(f"{root}: no bench runs")
    out = []
    for bench in benches:
        for corner in corners:
            folder = os.path.join(root, bench, corner)
            if not os.path.isdir(folder):
                raise CollectError(f"{folder}: no run of {bench} at {corner}")
            out.append((bench, corner, *collect_run(folder, bench, corner)))
    return out


def collect_envelope(folder, samples=10):
    """[(sample, residual without, residual with, shift)] from the envelope runs."""
    plain = sample_folders(folder, "cal", samples)
    enveloped = sample_folders(folder, "cal_envelope", samples)
    out = []
    for n in range(1, samples + 1):
        values = []
        for runs in (plain, enveloped):
            path = os.path.join(runs[n], "run.log")
            value = figure(read_text(path), "residual_mv", path)
            values.append(value)
        shift = None if None in values else values[1] - values[0]
        out.append((n, values[0], values[1], shift))
    return out


def number(value, digits=3):
    return "no value" if value is None else f"{value:.{digits}f}"


def document(runs, envelope):
    misses = [(b, c, r["Row"]) for b, c, rows, _, _ in runs for r in rows if not r["Status"].startswith("met")]
    errors = [(b, c) for b, c, _, _, e in runs if e]
    far = [n for n, _, _, s in envelope if s is None or abs(s) > ENVELOPE_SHIFT_MV]
    lines = [
        "# Crossings",
        "",
        "Generated by benches/crossings.py from the runs of `make crossings`; do not edit. Each block's",
        "shortest bench, once at each crossing that the specification's ranges allow beyond the three",
        "corners of the locked files, on the netlists of the configurations, the drawn core extracted and",
        "the other blocks as schematics (`signoff sim CONFIG BENCH --corner C --samples 0`, with the",
        "crossing corners of benches/crossings/corners.toml). The",
        "values and verdicts are signoff's own (its spec/table.md for each run); cmp_switch runs its",
        "row's ten samples at each crossing, and its value is the worst of them.",
        "",
        "| Corner | Process | Supply | Temperature | Resistors and capacitors |",
        "|---|---|---|---|---|",
        "| ss_1v62_70c | ss | 1.62 V | 70 C | high |",
        "| ff_1v62_70c | ff | 1.62 V | 70 C | low |",
        "| ff_1v98_0c | ff | 1.98 V | 0 C | low |",
        "| tt_rc_high | tt | 1.8 V | 27 C | high |",
        "| tt_rc_low | tt | 1.8 V | 27 C | low |",
        "",
    ]
    if misses or errors:
        lines.append(f"{len(misses)} row verdicts are not met and {len(errors)} runs reported an ngspice error:")
        lines += [f"- {b} at {c}: {row}" for b, c, row in misses]
        lines += [f"- {b} at {c}: ngspice error" for b, c in errors]
    else:
        lines.append(f"Every row of the {len(runs)} runs is met.")
    lines += ["", "| Bench | Corner | Row | Value | Limit | Status |", "|---|---|---|---|---|---|"]
    for bench, corner, rows, information, error in runs:
        for r in rows:
            lines.append(f"| {bench} | {corner} | {r['Row']} | {r['Worst']} {r['Unit']} | {r['Limit']} | {r['Status']} |")
        if information:
            text = ", ".join(f"{k} {number(v, 0 if k == 'code' else 3)}" for k, v in information.items())
            lines.append(f"| {bench} | {corner} | information | {text} | | |")
        if error:
            lines.append(f"| {bench} | {corner} | ngspice | {error} | | failed |")
    lines += [
        "",
        "## Envelope present during calibration, ten samples (design review R10)",
        "",
        "`signoff sim signoff/slicer.toml cal cal_envelope --corner tt --samples 10`: the",
        "residual with a +-20 mV envelope through the calibration against the residual without it, in",
        f"each sample. The architecture holds the difference to {ENVELOPE_SHIFT_MV:g} mV.",
        "",
    ]
    unmeasured = [n for n, _, _, s in envelope if s is None]
    moved = [n for n in far if n not in unmeasured]
    if unmeasured:
        lines.append(f"{len(unmeasured)} of {len(envelope)} samples give no residual (a run found no edge of OUT "
                     "on its ramps, or failed): " + ", ".join(map(str, unmeasured)) + ".")
    if moved:
        lines.append(f"{len(moved)} of {len(envelope)} samples move by more than {ENVELOPE_SHIFT_MV:g} mV: "
                     + ", ".join(map(str, moved)) + ".")
    if not far:
        worst = max(abs(s) for _, _, _, s in envelope)
        lines.append(f"Every sample moves by at most {worst:.3f} mV.")
    lines += ["", "| Sample | residual_mv without | residual_mv with | shift_mv |", "|---|---|---|---|"]
    for n, plain, enveloped, shift in envelope:
        lines.append(f"| {n} | {number(plain)} | {number(enveloped)} | {number(shift)} |")
    return "\n".join(lines) + "\n", bool(misses or errors or far)


def main(argv):
    return write_table(argv, "OUTPUT.md CROSSINGS_FOLDER ENVELOPE_FOLDER",
                       lambda f: document(collect(f[0]), collect_envelope(f[1])),
                       ("misses listed", "every row met"))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
