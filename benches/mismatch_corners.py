"""Table of the mismatch-corner runs of `make mismatch-corners`: every sample's residual offset, code,
chips right, and the OOK packet's chips right and baseline shift, at each case, written as a Markdown
document.

    python3 benches/mismatch_corners.py OUTPUT.md LABEL FOLDER OPTIONS [LABEL FOLDER OPTIONS ...]

Each case is one `signoff sim signoff/slicer.toml cal pattern ... --samples 10 --out FOLDER` run;
OPTIONS are its corner options as the Makefile gave them, printed beside the case. The figures come
from each sample's files in FOLDER/spec/BENCH/*_sample_N/: cal's run.log (residual_mv, code) and
pattern's post.log (chips_right, ook_chips_right and ook_shift_mv, printed by benches/chips.py). The
limits are read from the locked limits file (rows residual_offset and pattern) and from the
configuration (rows pattern_ook and pattern_ook_shift).

A sample whose run has an ngspice error or lacks a figure is listed as failed with the reason. A
missing folder, sample or run.log, a figure that is not a number or is printed twice with two
values, is an error: no table is written. Exit status 0 when every sample meets both limits, 1 when
one does not (the table lists it), 2 on an error.
"""

import math
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "slicer.limits.toml")
CONFIG = os.path.join(ROOT, "signoff", "slicer.toml")
SAMPLES = 10
ERROR_LINE = re.compile(r"^\s*Error\b")


class CollectError(ValueError):
    """A run folder or log is missing or garbled: the table cannot be written."""


def limits(path=LIMITS):
    """(residual min, residual max, chips min) from the locked rows residual_offset and pattern."""
    try:
        with open(path, "rb") as handle:
            specs = {s["name"]: s for s in tomllib.load(handle)["spec"]}
        residual, pattern = specs["residual_offset"], specs["pattern"]
        if residual["figure"] != "cal.residual_mv" or pattern["figure"] != "pattern.chips_right":
            raise CollectError(f"{path}: rows residual_offset and pattern read other figures")
        return float(residual["min"]), float(residual["max"]), float(pattern["min"])
    except (OSError, KeyError, tomllib.TOMLDecodeError) as exc:
        raise CollectError(f"{path}: cannot read the limits ({exc})") from None


def ook_limits(path=CONFIG):
    """(OOK chips min, shift min, shift max) from the rows pattern_ook and pattern_ook_shift."""
    try:
        with open(path, "rb") as handle:
            specs = {s["name"]: s for s in tomllib.load(handle).get("spec", [])}
        ook, shift = specs["pattern_ook"], specs["pattern_ook_shift"]
        if ook["figure"] != "pattern.ook_chips_right" or shift["figure"] != "pattern.ook_shift_mv":
            raise CollectError(f"{path}: rows pattern_ook and pattern_ook_shift read other figures")
        return float(ook["min"]), float(shift["min"]), float(shift["max"])
    except (OSError, KeyError, tomllib.TOMLDecodeError) as exc:
        raise CollectError(f"{path}: cannot read the OOK limits ({exc})") from None


def read_text(path):
    if not os.path.isfile(path):
        raise CollectError(f"{path}: no such file")
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except UnicodeDecodeError:
        raise CollectError(f"{path}: not text") from None


def figure(text, name, path):
    """The number printed as `name = value` in text, or None if it is absent or printed empty (what
    ngspice gives for a vector that a failed measure left undefined)."""
    values = set()
    for line in text.splitlines():
        match = re.match(rf"^\s*{re.escape(name)}\s*=(.*)$", line)
        if not match:
            continue
        word = match.group(1).strip()
        if not word:
            continue
        try:
            value = float(word)
        except ValueError:
            raise CollectError(f"{path}: {name} is not a number: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise CollectError(f"{path}: {name} is not finite: {line.strip()!r}")
        values.add(value)
    if len(values) > 1:
        raise CollectError(f"{path}: {name} printed with {len(values)} values")
    return values.pop() if values else None


def first_error(text):
    for line in text.splitlines():
        if ERROR_LINE.match(line):
            return line.strip()
    return None


def sample_folders(folder, bench, samples=SAMPLES, corner=None):
    """{n: path} of the bench's sample runs 1..samples in a signoff sim --out folder; with a
    corner, only that corner's (a sign-off run holds the samples of several corners)."""
    base = os.path.join(folder, "spec", bench)
    if not os.path.isdir(base):
        raise CollectError(f"{base}: no such folder (did the {bench} run happen?)")
    found = {}
    pattern = rf"^{re.escape(corner)}_sample_(\d+)$" if corner else r"_sample_(\d+)$"
    for entry in sorted(os.listdir(base)):
        match = re.search(pattern, entry)
        if not match:
            continue
        n = int(match.group(1))
        if n in found:
            raise CollectError(f"{base}: two runs of sample {n}")
        found[n] = os.path.join(base, entry)
    missing = [n for n in range(1, samples + 1) if n not in found]
    if missing:
        raise CollectError(f"{base}: no run of sample {', '.join(map(str, missing))}")
    extra = sorted(n for n in found if n > samples)
    if extra:
        raise CollectError(f"{base}: more samples than {samples} ({extra})")
    return found


def collect_case(folder, bounds, samples=SAMPLES, ook_bounds=None):
    """One row a sample: {'sample', 'residual_mv', 'code', 'chips_right', 'ook_chips_right',
    'ook_shift_mv', 'problems'}."""
    low, high, chips_min = bounds
    ook_min, shift_low, shift_high = ook_limits() if ook_bounds is None else ook_bounds
    cal = sample_folders(folder, "cal", samples)
    pattern = sample_folders(folder, "pattern", samples)
    rows = []
    for n in range(1, samples + 1):
        problems = []
        cal_log = os.path.join(cal[n], "run.log")
        text = read_text(cal_log)
        residual = figure(text, "residual_mv", cal_log)
        code = figure(text, "code", cal_log)
        error = first_error(text)
        if error:
            problems.append(f"cal: ngspice error ({error})")
        if residual is None or code is None:
            problems.append("cal: no residual_mv or code")
        elif not low <= residual <= high:
            problems.append(f"residual outside {low:g} to {high:g} mV")

        run_log = os.path.join(pattern[n], "run.log")
        error = first_error(read_text(run_log))
        if error:
            problems.append(f"pattern: ngspice error ({error})")
        post_log = os.path.join(pattern[n], "post.log")
        post = read_text(post_log) if os.path.isfile(post_log) else ""
        chips = figure(post, "chips_right", post_log)
        ook = figure(post, "ook_chips_right", post_log)
        shift = figure(post, "ook_shift_mv", post_log)
        if chips is None:
            problems.append("pattern: no chips_right")
        elif chips < chips_min:
            problems.append(f"{chips:g} of 16 chips")
        if ook is None or shift is None:
            problems.append("pattern: no ook_chips_right or ook_shift_mv")
        else:
            if ook < ook_min:
                problems.append(f"{ook:g} of 16 OOK chips")
            if not shift_low <= shift <= shift_high:
                problems.append(f"OOK shift outside {shift_low:g} to {shift_high:g} mV")
        rows.append({"sample": n, "residual_mv": residual, "code": code, "chips_right": chips,
                     "ook_chips_right": ook, "ook_shift_mv": shift, "problems": problems})
    return rows


def number(value, digits):
    return "no value" if value is None else f"{value:.{digits}f}"


def document(cases, bounds, ook_bounds=None):
    """Markdown text for [(label, options, rows)]."""
    low, high, chips_min = bounds
    ook_min, shift_low, shift_high = ook_limits() if ook_bounds is None else ook_bounds
    failed = [(label, r["sample"]) for label, _, rows in cases for r in rows if r["problems"]]
    total = sum(len(rows) for _, _, rows in cases)
    lines = [
        "# Calibration and pattern under mismatch at the fast and slow corners",
        "",
        "Generated by benches/mismatch_corners.py from the runs of `make mismatch-corners`; do not edit.",
        "The drawn core extracted, the other blocks as schematics; ten fixed-seed mismatch samples",
        "per case. Each case runs",
        "`signoff sim signoff/slicer.toml cal pattern OPTIONS --samples 10 -j 2`. A sample passes when",
        f"its residual offset is within {low:g} to {high:g} mV, the pattern slices {chips_min:g} of 16 chips,",
        f"and the OOK packet after it (THR = 14 set in RUN) slices {ook_min:g} of 16 with its baseline",
        f"shift within {shift_low:g} to {shift_high:g} mV.",
        "",
    ]
    if failed:
        lines.append(f"{len(failed)} of {total} samples fail: "
                     + ", ".join(f"{label} sample {n}" for label, n in failed) + ".")
    else:
        lines.append(f"All {total} samples calibrate and slice 16 of 16 chips in both parts.")
    for label, options, rows in cases:
        lines += ["", f"## {label}", "", f"Options: `{options}`", "",
                  "| Sample | residual_mv | code | chips_right | ook_chips_right | ook_shift_mv | Result |",
                  "|---|---|---|---|---|---|---|"]
        for r in rows:
            result = "; ".join(r["problems"]) if r["problems"] else "pass"
            lines.append(f"| {r['sample']} | {number(r['residual_mv'], 3)} | {number(r['code'], 0)} | "
                         f"{number(r['chips_right'], 0)} | {number(r['ook_chips_right'], 0)} | "
                         f"{number(r['ook_shift_mv'], 3)} | {result} |")
    return "\n".join(lines) + "\n"


def write_table(argv, usage, build, summaries):
    """The main of a table script: argv is [script, OUTPUT.md, folder, ...] with as many folders as
    usage names; build(folders) gives (text, failing). Exit 2 on a usage or collect error (no table),
    1 when the table lists a failure, else 0. summaries: (when failing, when not)."""
    script = os.path.basename(argv[0])
    if len(argv) != len(usage.split()) + 1:
        print(f"usage: {script} {usage}", file=sys.stderr)
        return 2
    try:
        text, failing = build(argv[2:])
    except CollectError as exc:
        print(f"{script}: error: {exc}", file=sys.stderr)
        return 2
    with open(argv[1], "w") as handle:
        handle.write(text)
    print(f"{argv[1]}: {summaries[0] if failing else summaries[1]}")
    return 1 if failing else 0


def main(argv):
    if len(argv) < 5 or (len(argv) - 2) % 3:
        print("usage: mismatch_corners.py OUTPUT.md LABEL FOLDER OPTIONS [LABEL FOLDER OPTIONS ...]",
              file=sys.stderr)
        return 2
    output, args = argv[1], argv[2:]
    try:
        bounds, ook_bounds = limits(), ook_limits()
        cases = [(args[k], args[k + 2], collect_case(args[k + 1], bounds, ook_bounds=ook_bounds))
                 for k in range(0, len(args), 3)]
    except CollectError as exc:
        print(f"mismatch_corners.py: error: {exc}", file=sys.stderr)
        return 2
    text = document(cases, bounds, ook_bounds)
    with open(output, "w") as handle:
        handle.write(text)
    failing = [(label, r) for label, _, rows in cases for r in rows if r["problems"]]
    for label, r in failing:
        print(f"{label} sample {r['sample']}: {'; '.join(r['problems'])}")
    print(f"{output}: {sum(len(rows) for _, _, rows in cases) - len(failing)} of "
          f"{sum(len(rows) for _, _, rows in cases)} samples pass")
    return 1 if failing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
