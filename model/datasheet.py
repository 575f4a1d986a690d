"""Writes doc/datasheet.md from a sign-off run, the runs made for the datasheet and the model.

    python3 model/datasheet.py OUTPUT.md SIGNOFF_FOLDER RDET_FOLDER CAL_SHIFT_FOLDER

SIGNOFF_FOLDER is build/signoff/slicer after `signoff run signoff/slicer.toml` (spec/values.csv and
each run's log), RDET_FOLDER a `signoff sim signoff/slicer.toml ac --at rdet=150k,600k` run at the
three corners, CAL_SHIFT_FOLDER the runs of `make cal-shift`. A missing folder, log or figure fails
(exit 2, no datasheet).
"""

import csv
import dataclasses
import os
import statistics
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
# The model package first: benches/ holds a model.py of its own.
sys.path.insert(0, ROOT)
from model import params as model_params  # noqa: E402
from model import slicer  # noqa: E402

sys.path.append(os.path.join(ROOT, "benches"))
import cal_shift_table  # noqa: E402
from mismatch_corners import CollectError, figure, read_text, sample_folders, write_table  # noqa: E402

CORNERS = ["tt", "ss_1v62_0c", "ff_1v98_70c"]
SAMPLES = 10
RUN = "`signoff run signoff/slicer.toml` (make signoff, as .ci/run runs it)"


class DatasheetError(CollectError):
    """An input the datasheet needs is missing or garbled."""


# INPUTS

def read_values(folder):
    """{row: {where: (value, unit, netlist)}} from the sign-off run's spec/values.csv."""
    path = os.path.join(folder, "spec", "values.csv")
    text = read_text(path)
    rows = {}
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}: unexpected columns {reader.fieldnames}")
    for line in reader:
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise DatasheetError(f"{path}: {line['row']} at {line['where']}: {line['value']!r} is not a number") from None
        rows.setdefault(line["row"], {})[line["where"]] = (value, line["unit"], line["netlist"])
    if not rows:
        raise DatasheetError(f"{path}: no rows")
    return rows


def log_of(run):
    for name in ("run.log", "command.log"):
        path = os.path.join(run, name)
        if os.path.isfile(path):
            return path
    raise DatasheetError(f"{run}: no run.log or command.log")


def figures(run, names):
    """The named figures of one run's log and of its post script's post.log, if it has one; each
    must be there."""
    paths = [log_of(run)]
    if os.path.isfile(os.path.join(run, "post.log")):
        paths.append(os.path.join(run, "post.log"))
    out = {}
    for name in names:
        values = [v for v in (figure(read_text(p), name, p) for p in paths) if v is not None]
        if not values:
            raise DatasheetError(f"{' and '.join(paths)}: no {name}")
        if len(set(values)) > 1:
            raise DatasheetError(f"{' and '.join(paths)}: {name} printed with {len(set(values))} values")
        out[name] = values[0]
    return out


def corner_figures(folder, bench, names, corners=CORNERS):
    return {c: figures(os.path.join(folder, "spec", bench, c), names) for c in corners}


def sample_figures(folder, bench, names):
    """The ten samples at tt: the specification's mismatch rows (a sign-off run may hold other
    corners' samples of the same bench)."""
    runs = sample_folders(folder, bench, SAMPLES, corner="tt")
    return [figures(runs[n], names) for n in range(1, SAMPLES + 1)]


def rdet_figures(folder):
    """{(corner, kohm): f3db_khz} of the runs at 150 and 600 kOhm."""
    out = {}
    for corner in CORNERS:
        for kohm in (150, 600):
            run = os.path.join(folder, "spec", "ac", f"{corner}_rdet_{kohm}k")
            if not os.path.isdir(run):
                raise DatasheetError(f"{run}: no such folder (did the rdet run happen?)")
            out[(corner, kohm)] = figures(run, ["f3db_khz"])["f3db_khz"]
    return out


def model_run(folder, corner="tt"):
    run = os.path.join(folder, "spec", "model", corner)
    path = os.path.join(run, "model_params.json")
    try:
        return model_params.load(path), run
    except model_params.ParamError as error:
        raise DatasheetError(str(error)) from None


# FORMATTING

def num(value, digits):
    text = f"{value:.{digits}f}"
    return text[1:] if text.startswith("-") and float(text) == 0 else text


def spread(values, digits, unit):
    return (f"{num(min(values), digits)} to {num(max(values), digits)} {unit} (mean {num(statistics.mean(values), digits)}, "
            f"sigma {num(statistics.stdev(values), digits)})")


DRAWN = ("comparator", "replica_bias", "trim_dac")


def core_extracted(cells):
    """True when every drawn cell in a run's cells.spice carries extracted capacitors."""
    text = read_text(cells)
    for name in DRAWN:
        start = text.lower().find(f".subckt {name} ")
        if start < 0:
            return False
        body = text[start:text.lower().index(".ends", start)]
        if not any(line[:1] in "Cc" for line in body.splitlines()[1:]):
            return False
    return True


def netlist_of(signoff, bench, recorded):
    """What a row's figures were simulated on: signoff's values.csv calls a run with any schematic
    block 'schematic', so the run's own cells.spice tells whether the drawn core was extracted."""
    if bench == "logic":
        return "RTL"
    if bench == "flow":
        return "stock flow"
    base = os.path.join(signoff, "spec", bench)
    runs = sorted(os.listdir(base)) if os.path.isdir(base) else []
    if not runs:
        raise DatasheetError(f"{base}: no runs")
    core = "extracted core" if core_extracted(os.path.join(base, runs[0], "cells.spice")) else "schematic"
    if bench == "model":
        return f"model against {core}"
    return core if set(recorded) == {"schematic"} else " and ".join(sorted(set(recorded)))


# SECTIONS

ROWS = [
    # row, figure label, digits
    ("residual_offset", "Residual offset after calibration, input-referred", 3),
    ("residual_offset_mismatch", "the same, ten mismatch samples at tt", 3),
    ("pattern", "Pattern at a 2 mV step after calibration (chips right of 16)", 0),
    ("bandwidth", "Upper -3 dB frequency from the detector's source (300 kOhm)", 1),
    ("noise", "Integrated input-referred noise, 100 Hz to 100 kHz", 1),
    ("supply_current", "Supply current, clock stopped", 2),
    ("cal_time", "Calibration from EN", 1),
    ("pm_ota", "Phase margin, OTA", 1),
    ("pm_cm", "Phase margin, OTA common-mode loop", 1),
    ("pm_replica", "Phase margin, replica-bias loop", 1),
    ("startup", "Self-biased loops settled after the supply ramp", 1),
    ("trim_step", "Trim step, largest of 63, input-referred", 3),
    ("trim_cover", "Trim range beyond the untrimmed offset, ten samples", 2),
    ("model_agreement", "Model against transistors, worst of three thresholds", 3),
    ("model_ber_stretch", "Bit error rate at a 1 mV step (model)", None),
    ("logic_bench", "Logic: cocotb and Icarus failures", 0),
    ("logic_slack", "Logic: worst slack, slow and fast, 5 % derate", 3),
    ("logic_routed", "Logic: routing and DRC violations", 0),
]


def limit_text(limits, row):
    bounds = limits[row]
    unit = bounds.get("unit", "")
    if "min" in bounds and "max" in bounds:
        return f"{num(bounds['min'], 1)} to {num(bounds['max'], 1)} {unit}".strip()
    if "min" in bounds:
        return f">= {bounds['min']:g} {unit}".strip()
    return f"<= {bounds['max']:g} {unit}".strip()


def read_limits(name="slicer.limits.toml"):
    import tomllib
    with open(os.path.join(ROOT, "signoff", name), "rb") as handle:
        data = tomllib.load(handle)
    return {spec["name"]: spec for spec in data["spec"]}


def own_rows():
    """The project's own rows (signoff/slicer.toml, unlocked): (row, label, digits)."""
    return [(name, spec["about"], OWN_DIGITS.get(spec.get("unit", ""), 2))
            for name, spec in read_limits("slicer.toml").items()]


OWN_DIGITS = {"mV": 3, "ms": 2, "chips": 0, "": 2}


def cell(entries, digits):
    values = [e[0] for e in entries]
    if digits is None:
        return f"{max(values):.2g}"
    low, high = num(min(values), digits), num(max(values), digits)
    return low if low == high else f"{low} to {high}"


def results_table(values, limits, signoff=None, rows=ROWS):
    lines = ["| Figure | Limit | tt | ss | ff | Netlist |", "|---|---|---|---|---|---|"]
    for row, label, digits in rows:
        if row not in values:
            lines.append(f"| {label} | {limit_text(limits, row)} | not measured in this run | | | |")
            continue
        by_corner = {c: [] for c in CORNERS}
        for where, entry in values[row].items():
            corner = where.split()[0]
            if corner not in by_corner:
                raise DatasheetError(f"values.csv: {row} at unknown place {where!r}")
            by_corner[corner].append(entry)
        netlists = [e[2] for entries in by_corner.values() for e in entries]
        if signoff is None:
            netlist = " and ".join(sorted(set(netlists)))
        else:
            netlist = netlist_of(signoff, limits[row]["figure"].split(".")[0], netlists)
        if row == "model_ber_stretch":
            netlist = "model"
        cells = [cell(by_corner[c], digits) if by_corner[c] else "" for c in CORNERS]
        lines.append(f"| {label} | {limit_text(limits, row)} | {' | '.join(cells)} | {netlist} |")
    return "\n".join(lines)


def document(signoff, rdet, shift):
    values = read_values(signoff)
    limits = read_limits()
    cal = corner_figures(signoff, "cal", ["code", "hyst_mv", "upstep_us", "time_us"])
    trim = corner_figures(signoff, "trim", ["step_mv", "range_lo_mv", "range_hi_mv", "gain"])
    trim_samples = sample_figures(signoff, "trim", ["untrimmed_mv", "cover_mv", "step_mv"])
    cal_samples = sample_figures(signoff, "cal", ["residual_mv", "code"])
    ac = corner_figures(signoff, "ac", ["f3db_khz", "gain"])
    noise = corner_figures(signoff, "noise", ["vn_in_uv", "vn_with_source_uv"])
    idle = figures(os.path.join(signoff, "spec", "idle", "tt"), ["idd_ua"])
    f3 = rdet_figures(rdet)
    shift_rows = [cal_shift_table.read_run(path) for _, path in
                  sorted(sample_folders(shift, "cal_shift", SAMPLES).items())]
    failed = [error for _, error in shift_rows if error]
    if failed:
        raise DatasheetError(f"{shift}: a cal_shift run has no figures ({failed[0]})")
    shifts = [v for v, _ in shift_rows]
    params, model_folder = model_run(signoff)
    model = figures(model_folder, ["offset_error_mv", "ber_1mv", "toggle_rate_hz", "spread_sigma_mv",
                                   "spread_worst_mv", "spread_share_over", "noise_rms_uv", "delay_us"])
    agreement = corner_figures(signoff, "model", [
        "offset_error_mv", "code_model", "code_transistor", "thr_cal_model_mv", "thr_cal_transistor_mv",
        "thr_code0_model_mv", "thr_code0_transistor_mv", "thr_code63_model_mv", "thr_code63_transistor_mv"])

    untrimmed = [s["untrimmed_mv"] for s in trim_samples]
    residual = [s["residual_mv"] for s in cal_samples]
    per_100mv = [s["shift_mv_per_100mv"] for s in shifts]
    per_10c = [s["shift_mv_per_10c"] for s in shifts]
    moved = [s[name] for s in shifts for name in
             ("residual_1v62_mv", "residual_1v98_mv", "residual_0c_mv", "residual_70c_mv")]
    worst_move = max((s["worst_shift_mv"] for s in shifts), key=abs)
    hyst_in = slicer.hysteresis_in_mv(params)

    out = []
    out.append(TEXT_INTRO)
    out.append(TEXT_PINS)
    out.append(TEXT_CONDITIONS)
    out.append("## Results\n")
    out.append(f"Every figure comes from {RUN}, at the three corners of the specification (ss is "
               "ss_1v62_0c, ff is ff_1v98_70c). The Netlist column gives what that run simulated: "
               "**extracted core** where the comparator, replica bias and trim DAC were extracted from "
               "their layout (capacitance only) and the bias, OTA and capacitor network were "
               "schematics, **model** for the Python model, **RTL** for the logic's benches and "
               "**stock flow** for the routed logic. A range is the spread over mismatch samples.\n")
    out.append(results_table(values, limits, signoff) + "\n")
    out.append("The project's own rows for the slicer in the field (unlocked, from the same run):\n")
    out.append(results_table(values, read_limits("slicer.toml"), signoff, own_rows()) + "\n")
    out.append("## Offset\n")
    out.append("The untrimmed offset is what the calibration must cancel, and the residual is what it "
               "leaves. Both are referred to the input, from the same ten mismatch samples at tt.\n")
    out.append("| Offset | Ten samples at tt | Bench |\n|---|---|---|")
    out.append(f"| Untrimmed | {spread(untrimmed, 3, 'mV')} | trim (untrimmed_mv) |")
    out.append(f"| Residual after calibration | {spread(residual, 3, 'mV')} | cal (residual_mv) |")
    out.append(f"| Trim range | {num(trim['tt']['range_lo_mv'], 2)} to +{num(trim['tt']['range_hi_mv'], 2)} mV about the DAC's zero (tt) | trim |")
    out.append(f"| Calibrated code | {int(min(s['code'] for s in cal_samples))} to {int(max(s['code'] for s in cal_samples))} (31 at each corner) | cal |\n")
    out.append("The search keeps the largest code whose threshold lies below zero input, so the residual "
               "lies within one trim step below zero. The comparator's hysteresis at the calibrated code "
               f"is about {num(hyst_in * 1e3, 0)} uV referred to the input (model, tt).\n")
    out.append("### Offset after calibration over supply and temperature\n")
    out.append("The calibration stores the offset at the supply and temperature where it runs. In ten "
               "samples at tt (`make cal-shift`, extracted core, doc/cal_shift.md) the calibration ran "
               "at 1.8 V and 27 C; VDD then moved to 1.62 V and to 1.98 V with the code kept, and two "
               "more runs held the code through TRIM_OVR at 0 C and 70 C.\n")
    out.append("| Figure | Ten samples at tt |\n|---|---|")
    out.append(f"| Residual after the move (1.62 V, 1.98 V, 0 C, 70 C) | {num(min(moved), 3)} to {num(max(moved), 3)} mV |")
    out.append(f"| Shift per 100 mV of supply | {num(min(per_100mv), 4)} to {num(max(per_100mv), 4)} mV |")
    out.append(f"| Shift per 10 C | {num(min(per_10c), 4)} to {num(max(per_10c), 4)} mV |")
    out.append(f"| Largest move from the calibrated residual | {num(worst_move, 3)} mV |\n")
    worst = max(shifts, key=lambda v: abs(v["worst_shift_mv"]))
    moved_params = dataclasses.replace(params, shift_mv_per_100mv=worst["shift_mv_per_100mv"],
                                       shift_mv_per_10c=worst["shift_mv_per_10c"])
    out.append("The model carries both shifts as r(V, T) = r0 + s_V (V - 1.8 V)/100 mV + s_T (T - 27 C)/10 C. "
               "With the shifts of the sample that moves most "
               f"(s_V {num(worst['shift_mv_per_100mv'], 4)} mV, s_T {num(worst['shift_mv_per_10c'], 4)} mV, "
               f"r0 {num(worst['residual_mv'], 3)} mV) it gives at the corners of the range:\n")
    out.append("| Supply | 0 C | 70 C |\n|---|---|---|")
    for vdd in (1.62, 1.98):
        row = [num(slicer.shifted_residual_mv(moved_params, worst["residual_mv"], vdd, t), 3) for t in (0.0, 70.0)]
        out.append(f"| {vdd:.2f} V | {row[0]} mV | {row[1]} mV |")
    out.append("")
    out.append("The search stores the offset at the supply it runs at, so EN must rise only after VDD "
               "has settled within 1.62 to 1.98 V (design review R17).\n")
    out.append("## Model against transistors\n")
    out.append("The model (model/, numpy and scipy) is fitted at each corner to its own block runs: the "
               "comparator's and DAC's currents for the trip at each code, the chain's offset and gain "
               "from one transient, the chain's .ac and .noise, and a short comparator deck for its "
               "hysteresis and delay. It is compared with the whole chain on transistors, which "
               "calibrates with the logic and is then ramped at its calibrated code and with the code "
               "forced to 0 and to 63 through TRIM_OVR. Each threshold is referred to the input, and "
               "the model is evaluated at the code that the transistors' logic settled on (model "
               "bench, row model_agreement).\n")
    out.append("| Corner | Code (model, transistors) | At the calibrated code (mV) | Code 0 (mV) | Code 63 (mV) | Worst difference |")
    out.append("|---|---|---|---|---|---|")
    for c in CORNERS:
        a = agreement[c]
        pair = lambda key: f"{num(a[key + '_model_mv'], 3)} / {num(a[key + '_transistor_mv'], 3)}"  # noqa: E731
        out.append(f"| {c} | {int(a['code_model'])}, {int(a['code_transistor'])} | {pair('thr_cal')} | "
                   f"{pair('thr_code0')} | {pair('thr_code63')} | {num(a['offset_error_mv'], 3)} mV |")
    out.append("")
    out.append("Each cell gives model / transistors.\n")
    out.append("## Bandwidth against the detector's source resistance\n")
    out.append("The row is measured at 300 kOhm, the detector's output resistance. The other two are "
               "information from `signoff sim signoff/slicer.toml ac --corner tt,ss_1v62_0c,ff_1v98_70c "
               "--at rdet=150k,600k` (make datasheet). The detector's 1 pF stays at each pin.\n")
    out.append("| Source resistance | tt | ss | ff |\n|---|---|---|---|")
    out.append("| 150 kOhm | " + " | ".join(f"{num(f3[(c, 150)], 1)} kHz" for c in CORNERS) + " |")
    out.append("| 300 kOhm (row) | " + " | ".join(f"{num(ac[c]['f3db_khz'], 1)} kHz" for c in CORNERS) + " |")
    out.append("| 600 kOhm | " + " | ".join(f"{num(f3[(c, 600)], 1)} kHz" for c in CORNERS) + " |\n")
    out.append("At 600 kOhm the detector's own pole sets the bandwidth below 100 kHz, whatever the stage "
               "does. The chain's gain from the source is " +
               ", ".join(f"{num(ac[c]['gain'], 2)}" for c in CORNERS) + " (tt, ss, ff).\n")
    out.append("## Noise and bit errors\n")
    out.append("| Figure | tt | ss | ff | Source |\n|---|---|---|---|---|")
    out.append("| Input-referred noise, 100 Hz to 100 kHz | " +
               " | ".join(f"{num(noise[c]['vn_in_uv'], 1)} uV" for c in CORNERS) + " | .noise in RUN |")
    out.append("| The same with the detector's 300 kOhm noisy | " +
               " | ".join(f"{num(noise[c]['vn_with_source_uv'], 1)} uV" for c in CORNERS) + " | .noise in RUN |")
    out.append(f"| Bit error rate at a 1 mV step | {model['ber_1mv']:.2g} | | | model |")
    out.append(f"| OUT toggles on noise with no carrier | {model['toggle_rate_hz']:.2g} per second | | | model |")
    out.append(f"| Residual after a noisy calibration, sigma | {num(model['spread_sigma_mv'], 3)} mV | | | model |")
    out.append(f"| the same, worst of the trials | {num(model['spread_worst_mv'], 3)} mV | | | model |\n")
    out.append("The bit error rate takes the chain's noise (the .noise density shaped by the fitted poles), "
               "the residual offset and the hysteresis, and is averaged over the spread of noisy "
               "calibrations. The spread comes from 10,000 seeded searches on the model's comparator "
               f"whose decisions carry the chain's noise; {model['spread_share_over'] * 100:.2g} % of them "
               "leave the residual beyond 0.3 mV. The toggle rate is Rice's level-crossing rate of that "
               f"noise about the threshold and its hysteresis ({num(hyst_in * 1e3, 1)} uV referred to the "
               f"input, against {num(model['noise_rms_uv'], 1)} uV rms of noise shaped by the chain's poles), capped at "
               "one edge per comparator delay "
               f"({num(model['delay_us'], 1)} us); it is an upper bound, and it is what an integrator "
               "sees as false wake-ups before any pattern check.\n")
    out.append("ngspice's devices are silent in transient, so the noise of the clocked calibration is not "
               "simulated: the model takes the RUN state's noise from .noise for its decisions. With no "
               "carrier present OUT toggles on noise (see the curves below); the stage ahead must remove "
               "the envelope's mean, and a wake-up decision should not rest on a single toggle.\n")
    out.append(threshold_section(signoff))
    out.append(field_section(signoff))
    out.append("## Supply current and calibration timing\n")
    out.append(f"The supply current with the clock stopped is {num(idle['idd_ua'], 2)} uA at tt and 1.8 V, "
               "the 200 nA reference included, the worst of the calibrated zero and +-0.1 mV at the "
               "input (idle bench). Calibration takes "
               f"{num(cal['tt']['time_us'], 1)} us from EN at 1 MHz at every corner:\n")
    out.append(TEXT_TIMING)
    out.append(TEXT_CURVES)
    out.append(read_text(os.path.join(ROOT, "doc", "design_notes.md")))
    return "\n".join(out).rstrip() + "\n"


def corner_range(folder, bench, name, corner):
    """(smallest, largest) of one figure over every run of a bench at a corner (its samples)."""
    base = os.path.join(folder, "spec", bench)
    runs = [r for r in sorted(os.listdir(base)) if r == corner or r.startswith(corner + "_sample_")] \
        if os.path.isdir(base) else []
    if not runs:
        raise DatasheetError(f"{base}: no runs at {corner}")
    values = [figures(os.path.join(base, r), [name])[name] for r in runs]
    return min(values), max(values)


def threshold_section(signoff):
    quiet = corner_figures(signoff, "quiet", ["thr0_mv", "thr1_mv", "thr_step_mv", "thr_ook_mv", "edges_thr0",
                                              "edges_thr1", "edges_ook", "model_edges_thr0", "model_edges_thr1",
                                              "model_edges_ook", "sigma_uv", "cmp_pole_khz", "window_ms",
                                              "window_ook_ms"])
    ook = corner_figures(signoff, "pattern", ["ook_chips_right", "ook_shift_mv"])
    _, model_folder = model_run(signoff)
    model = figures(model_folder, ["toggle_rate_hz", "toggle_thr1_hz", "toggle_ook_hz", "ook_level_model_mv",
                                   "log10_ber_ook", "log10_ber_ook_thr0", "ook_shift_model_mv"])
    out = ["## Threshold pins and an OOK envelope\n",
           "After the search the logic adds THR[3:0] trim codes to the calibrated code and holds the sum "
           "at code 63 (THR_SAT high). One THR step is one trim step, "
           + ", ".join(f"{num(quiet[c]['thr_step_mv'], 3)} mV" for c in CORNERS)
           + " at the input (tt, ss, ff; quiet bench, from the thresholds at THR = 0 and 1). THR is "
           "sampled on the free CLK and applied when two successive samples agree, on the third CLK "
           "rise, without a new search; so CLK must run for a THR change to be seen. THR = 0 is the "
           "specification's slicer, where every row of the specification is measured.\n",
           "An envelope detector gives a unipolar envelope: 0 with the carrier off and V with it on. "
           f"For V = 2 mV, THR = {THR_OOK} puts the decision level near 1 mV above the calibrated zero, "
           "the OOK setting. With THR = 0 every off chip would sit on the decision level and read as "
           "noise makes it.\n",
           "| Figure | tt | ss | ff | Source |", "|---|---|---|---|---|"]
    windows = {quiet[c]["window_ms"] for c in CORNERS}, {quiet[c]["window_ook_ms"] for c in CORNERS}
    if len(windows[0]) != 1 or len(windows[1]) != 1:
        raise DatasheetError(f"quiet: the corners count over different windows: {windows}")
    window, window_ook = (num(w.pop(), 0) for w in windows)
    row = lambda label, key, digits, source: out.append(  # noqa: E731
        f"| {label} | " + " | ".join(num(quiet[c][key], digits) for c in CORNERS) + f" | {source} |")
    row("Decision level at THR = 0 (mV)", "thr0_mv", 3, "quiet, slow ramps")
    row("Decision level at THR = 1 (mV)", "thr1_mv", 3, "quiet, slow ramps")
    row(f"Decision level at THR = {THR_OOK} (mV)", "thr_ook_mv", 3, "quiet, from the two above")
    row(f"OUT edges in {window} ms, no carrier, THR = 0", "edges_thr0", 0, "quiet, transistors")
    row("the model's count", "model_edges_thr0", 0, "quiet, model")
    row(f"OUT edges in {window} ms, no carrier, THR = 1", "edges_thr1", 0, "quiet, transistors")
    row("the model's count", "model_edges_thr1", 0, "quiet, model")
    row(f"OUT edges in {window_ook} ms, no carrier, THR = {THR_OOK}", "edges_ook", 0, "quiet, transistors")
    row("Noise at the comparator's first stage (uV rms)", "sigma_uv", 1, "quiet, model")
    out.append("| OOK pattern, chips right of 16 | " + " | ".join(num(ook[c]["ook_chips_right"], 0) for c in CORNERS)
               + " | pattern, transistors |")
    out.append("| Baseline shift at the OOK packet's end (mV) | " + " | ".join(num(ook[c]["ook_shift_mv"], 3) for c in CORNERS)
               + " | pattern, transistors |\n")
    out.append("The quiet bench injects the chain's own input-referred noise (its RUN .noise, as a seeded "
               "waveform, since ngspice's devices are silent in transient) and counts OUT's edges over "
               f"{window} ms at THR = 0 and 1 and {window_ook} ms at THR = {THR_OOK}. The model counts Rice's level crossings of the same spectrum through the "
               "fitted chain and the comparator's first stage (its second stage is a limiter), at the "
               "transistors' decision levels. At tt the model gives "
               f"{model['toggle_rate_hz']:.2g}, {model['toggle_thr1_hz']:.2g} and {model['toggle_ook_hz']:.2g} "
               f"edges a second at THR = 0, 1 and {THR_OOK}, and an OOK bit error rate of "
               f"1e{model['log10_ber_ook']:.0f} at the OOK setting against 1e{model['log10_ber_ook_thr0']:.1f} "
               f"at THR = 0 (level {num(model['ook_level_model_mv'], 3)} mV). The stage's high-pass moves "
               f"the packet's baseline toward its mean, {num(model['ook_shift_model_mv'], 3)} mV by the "
               "16th chip in the model.\n")
    out.append("![False toggles and OOK bit errors against THR](model_thr.png)\n")
    out.append("OUT's edges with no carrier and the OOK bit error rate against THR (model at tt).\n")
    return "\n".join(out)


def field_section(signoff):
    overload = corner_figures(signoff, "overload", ["recovery_ms"])
    tau = {c: corner_range(signoff, "tau", "tau_ms", c) for c in CORNERS}
    cm = corner_figures(signoff, "cal", ["cm_margin_mv"])
    out = ["## Overload and common-mode steps\n",
           "A nearby transmitter drives the stage into its rails. The feedback's DC path across each Cf "
           "brings the output back to its calibrated state with the time constant tau, which also sets "
           "the stage's high-pass. After a +-200 mV Manchester burst the +-1 mV pattern follows at once, "
           "and every chip is right again from the recovery time (overload bench). A common-mode step "
           "of the detector of +-50 mV in RUN leaves the +-1 mV input at least the margin below from the "
           "threshold, referred to the input (cal bench).\n",
           "| Figure | tt | ss | ff | Bench |", "|---|---|---|---|---|",
           "| Recovery after a +-200 mV burst (ms) | " + " | ".join(num(overload[c]["recovery_ms"], 2) for c in CORNERS)
           + " | overload |",
           "| tau of the feedback's DC path, ten samples (ms) | "
           + " | ".join(f"{num(tau[c][0], 2)} to {num(tau[c][1], 2)}" for c in CORNERS) + " | tau |",
           "| Common-mode step margin (mV) | " + " | ".join(num(cm[c]["cm_margin_mv"], 3) for c in CORNERS)
           + " | cal |\n",
           "The ten mismatch samples of each row are in the table of the project's own rows above.\n"]
    return "\n".join(out)


THR_OOK = 14

TEXT_INTRO = """# gwaro-slicer datasheet

Generated by model/datasheet.py (`make datasheet`) from a sign-off run and the model; do not edit.

gwaro-slicer is the baseband slicer of an always-on wake-up receiver on SKY130. It amplifies the
envelope detector's differential output 20 times with a capacitive-feedback stage and slices it with
a fully differential inverter-based comparator, whose threshold a replica-bias loop holds at VREF. At
every power-up a 6-bit successive-approximation search on a current trim DAC cancels the offset of
the whole chain with the input shorted; then the logic stops its own clock and only the analog chain
draws current. It works from 1.62 to 1.98 V over 0 to 70 C within 12 uA, and needs no factory trim.
"""

TEXT_PINS = """## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | one supply for the analog chain and the logic |
| INP, INN | input | detector's common mode | chain input, from the envelope detector |
| VREF | input | VDD/2 | comparator threshold and CMFB target (gates only) |
| IBIAS | input | 200 nA into the pin | reference current |
| CLK | input | 1 MHz | calibration clock, gated off inside the IP after DONE; also samples THR, so it must run for a THR change to be seen |
| RST_N | input | logic | power-on reset, asserted at once, released through a 2-flop synchroniser |
| EN | input | logic | low holds the chain in START with DONE low and the clock stopped; rising starts a calibration |
| OUT | output | logic | 1 when V(INP) - V(INN) is above the calibrated threshold |
| DONE | output | logic | calibration finished, trim word held |
| THR[3:0] | input | logic | decision level in trim steps above the calibrated zero (0: the specification's slicer); sampled on CLK |
| THR_SAT | output | logic | the calibrated code plus THR is held at code 63 |
| TRIM_OVR, TRIM_IN[5:0] | input | logic | test mode: the trim word from the pins |
"""

TEXT_CONDITIONS = """## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | 0 to 70 C |
| Source | envelope detector, 300 kOhm with 1 pF at each pin, up to 50 kHz |
| Input pattern | Manchester at 25 kb/s, a 2 mV differential step about the calibrated zero |
| VREF | VDD/2 |
| IBIAS | 200 nA |
| CLK | 1 MHz |

EN must rise only after VDD is within 1.62 to 1.98 V and settled. The search stores the offset at the
supply it runs at, so a calibration during a slow supply ramp (EN tied to VDD through an RC) leaves a
residual that moves once VDD settles (design review R17). The IP decides the sign of its differential
input against the calibrated zero plus THR steps; for an OOK envelope THR sets the level between the
off and on levels.
"""

TEXT_TIMING = """| Phase | Cycles | cal_short | cal_reset | ota_hold |
|---|---|---|---|---|
| START | 48 | 1 | 1 | 1 |
| RELEASE | 8 | 1 | 0 | 1, then 0 after 2 cycles |
| SEARCH | 6 bits x 10 | 1 | 0 | 0 |
| tail | 2 | 1 | 0 | 0 |
| RUN (DONE = 1, clock stopped) | | 0 | 0 | 0 |

The count starts 2 cycles after RST_N and EN are both high (the reset synchroniser).
"""

TEXT_CURVES = """## Curves

![OUT on the pattern at tt](pattern_tt.png)

OUT against the input envelope at tt after calibration (pattern bench, extracted core), each chip's
window shaded where OUT holds the right level.

![Gain against frequency](model_gain.png)

Gain from the detector's source against frequency (model at tt, poles fitted to the chain's .ac).

![Noise against frequency](model_noise.png)

Input-referred noise density against frequency (model at tt, from the chain's .noise).

![Trip against trim code](model_trim.png)

Input-referred threshold against the trim code (model at tt, from the comparator's and DAC's
currents).

![Bit error rate against step](model_ber.png)

Bit error rate against the differential step (model at tt, with the chain's noise, the residual
offset and the hysteresis).

![Calibration spread](model_spread.png)

Residual offset after calibration when noise corrupts the search's decisions (model at tt, seeded
trials).

![The drawn core](layout_core.png)

The core as drawn: the comparator at the lower left, the replica bias above it and the trim DAC to
the right.
"""


def main(argv):
    return write_table(argv, "OUTPUT.md SIGNOFF_FOLDER RDET_FOLDER CAL_SHIFT_FOLDER",
                       lambda folders: (document(*folders), False), ("", "written"))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
