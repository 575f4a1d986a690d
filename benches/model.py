"""The model bench: fits the Python model (model/) to its own block runs at one corner, writes the
parameter file, and compares the model's input-referred thresholds with the transistors'.

Run by signoff as a command bench. It fills five deck templates with the corner's $SIGNOFF_HEADER
and the cells' $SIGNOFF_NETLIST and runs them in ngspice in $SIGNOFF_DIR, three at a time:

    trim_cmp.cir, trim_chain.cir   the trim bench's decks: the comparator's trip at each code (at its
                                   input, TP and TN held at VREF) and vd0, the chain's output offset
                                   with the input shorted after START and RELEASE (benches/trim.py)
    model_ac_noise.cir             .ac and .noise of the chain in RUN from the detector's source
    model_cmp.cir                  the comparator's hysteresis and its delay at 1 LSB of overdrive
    model_chain.cir                the whole chain with the logic: calibration, then slow ramps at
                                   the calibrated code and at codes 0 and 63 (TRIM_OVR, TRIM_IN)

The model's threshold at code c is thr(c) = (trip(c) - vd0) / A at the chain's input; the
transistors' is the mean of the input at OUT's rising and falling edges on the ramps (up and down
cancel the hysteresis and, to first order, the lag). The stage's high-pass leaves no threshold at
DC: on the slow ramps its pseudo-resistors, which conduct exponentially beyond a few tens of mV at
the output, move the baseline by a few tenths of a mV. So the transistors' threshold is taken at the
stage's output, (vd at the edges - vd at zero input before the ramps) / A, the threshold for signals
fast against tau, which is what the model's thr(c) is. offset_error_mv is the worst |model -
transistors| of the three, at the code on which the logic settled in the transistor run and at
codes 0 and 63 (design review, finding R20). ber_1mv is the model's bit error rate at a 1 mV step,
averaged over the calibration spread with noisy decisions. Any failure exits non-zero with no figure.
"""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
# This file's name shadows the model package on the script's own path entry.
sys.path[:] = [ROOT] + [p for p in sys.path if os.path.abspath(p or os.curdir) != HERE]
from model import ber as model_ber  # noqa: E402
from model import chain, crossings, spread, threshold  # noqa: E402
from model.params import ParamError, Params, load, save  # noqa: E402
from model.search import sar  # noqa: E402
from model.slicer import Comparator, hysteresis_in_mv, thresholds_mv, untrimmed_mv  # noqa: E402

sys.path.append(HERE)
import edges  # noqa: E402
import manchester  # noqa: E402
import trim  # noqa: E402
import wrdata  # noqa: E402

PARALLEL = 3
DECKS = ("model_chain", "trim_cmp", "trim_chain", "model_cmp", "model_ac_noise")
GENERATOR = "benches/model.py (the model bench; make model-params copies its tt file here)"
TRIALS = 10000
SPREAD_SEED = 1
STEP_MV = 1.0
THR_OOK = 14       # the OOK setting: about 1 mV above the calibrated zero
OOK_ON_MV = 2.0

# the timeline of benches/model_chain.cir (seconds, volts)
TFIRST = 150e-6
THOLD = 10e-6
TRAMP = 400e-6
VSPAN = 4e-3
TWINDOW = 2 * THOLD + 2 * TRAMP
WINDOW_CODES = (None, 0, 63)  # the calibrated code, then TRIM_OVR with TRIM_IN 0 and 63
WINDOW_NAMES = ("cal", "code0", "code63")
REST_BEFORE = 3e-6   # vd at zero input, this long before the first window
EXTRACTED = re.compile(r"^\* (\S+), extracted by ", re.MULTILINE)  # signoff's cell headers


class BenchError(RuntimeError):
    """The bench could not measure: never a figure."""


def window_threshold(t, vin, out, half, up, down):
    return edges.window_threshold(t, vin, out, half, up, down, BenchError)


# DECKS

def timeline():
    return {"@TFIRST@": f"{TFIRST:.6g}", "@THOLD@": f"{THOLD:.6g}", "@TRAMP@": f"{TRAMP:.6g}",
            "@VSPAN@": f"{VSPAN:.6g}", "@TSTOP@": f"{TFIRST + 3 * TWINDOW:.6g}"}


def deck_text(name, header, netlist, schematics=()):
    text = trim.fill(os.path.join(HERE, f"{name}.cir"), header, netlist, schematics)
    for key, value in timeline().items():
        text = text.replace(key, value)
    for number, line in enumerate(text.splitlines(), 1):
        if "@" in line and not line.lstrip().startswith("*"):
            raise BenchError(f"{name}.cir:{number}: a placeholder was left unfilled: {line.strip()!r}")
    return text


def run_one(folder, name):
    deck = os.path.join(folder, f"{name}.sp")
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        code = subprocess.call(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    return name, code


def run_decks(folder, header, netlist):
    """Every deck, at most PARALLEL at once (the chain deck, the longest, first); the figures each
    printed on its 'fig' lines."""
    schematics = trim.undrawn_leaves(open(netlist).read())
    if schematics:
        print(f"note: leaves not in the cells' netlist, simulated as schematics: {', '.join(schematics)}",
              file=sys.stderr)
    for name in DECKS:
        with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
            handle.write(deck_text(name, header, netlist, schematics))
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        results = list(pool.map(lambda name: run_one(folder, name), DECKS))
    figures = {}
    for name, code in results:
        if code != 0:
            raise BenchError(f"ngspice exited with {code} on {name}.sp (see {name}.log)")
        text = open(os.path.join(folder, f"{name}.log")).read()
        trim.check_log(text, f"{name}.log")
        figures[name] = trim.parse_figures(text, f"{name}.log")
    return figures


# MEASUREMENTS

def figure(figures, deck, name):
    try:
        return figures[deck][name]
    except KeyError:
        raise BenchError(f"{deck}.log: figure {name} missing") from None


def read_ac(path):
    return wrdata.ac_response(path, BenchError)


def read_noise(path):
    return wrdata.noise_density(path, BenchError)


def code_in(t, bits, half, start, end):
    """The trim word (bits t5 .. t0, columns) held over [start, end]; a bit that is not at a rail
    or that changes there fails."""
    inside = (t >= start) & (t <= end)
    code = 0
    for column in range(bits.shape[1]):
        level = bits[inside, column]
        high = np.all(level > 1.8 * half)
        if not (high or np.all(level < 0.2 * half)):
            raise BenchError(f"trim bit {5 - column} is not held at a rail from {start * 1e6:.1f} to "
                             f"{end * 1e6:.1f} us")
        code = 2 * code + int(high)
    return code


def chain_thresholds(rows, vdd, gain):
    """From model_chain.txt (time and value of vpat, out, done, t5 .. t0, vd): for each window, its
    code and the input-referred threshold (mV): the stage's differential output vd at OUT's rising
    and falling edges, less vd at zero input before the first window, over the gain. The input at
    the edges is kept as information (in_up_mv, in_down_mv)."""
    data = np.array(rows, dtype=float)
    if data.ndim != 2 or data.shape[1] != 20:
        raise BenchError("model_chain.txt needs 20 columns: time and value of vpat, out, done, t5 .. t0, vd")
    if not gain > 0:
        raise BenchError(f"the chain's gain {gain!r} is not positive")
    t = data[:, 0]
    if not all(np.allclose(t, data[:, k]) for k in range(2, 20, 2)):
        raise BenchError("model_chain.txt: the time columns disagree")
    if np.any(np.diff(t) < 0) or t[-1] < (TFIRST + 3 * TWINDOW) * (1 - 1e-6):
        raise BenchError("model_chain.txt: time goes backwards or stops before the last window")
    vin, out, done, bits, vd = data[:, 1], data[:, 3], data[:, 5], data[:, 7:19:2], data[:, 19]
    half = vdd / 2
    if np.interp(TFIRST - 5e-6, t, done) < half:
        raise BenchError("DONE had not risen before the first window: no calibration")
    if abs(np.interp(TFIRST - REST_BEFORE, t, vin)) > 1e-9:
        raise BenchError("the input is not zero before the first window: the deck's timeline differs")
    rest = float(np.interp(TFIRST - REST_BEFORE, t, vd))
    windows = []
    for k, expected in enumerate(WINDOW_CODES):
        start = TFIRST + k * TWINDOW
        ramp_up = start + THOLD
        ramp_down = start + 2 * THOLD + TRAMP
        for at, level in ((ramp_up, -VSPAN), (ramp_up + TRAMP, VSPAN), (ramp_down + TRAMP, -VSPAN)):
            if abs(np.interp(at, t, vin) - level) > 0.01 * VSPAN:
                raise BenchError(f"the input at {at * 1e6:.1f} us is not {level * 1e3:g} mV: the deck's "
                                 "timeline differs from the bench's")
        end = start + TWINDOW - 1e-6  # the next window's code is set at its start
        code = code_in(t, bits, half, start + 1e-6, end)
        if expected is not None and code != expected:
            raise BenchError(f"window {k}: the DAC holds code {code}, not {expected} (TRIM_OVR, TRIM_IN)")
        mean, up, down = window_threshold(t, vd, out, half, (ramp_up, ramp_down), (ramp_down, end))
        _, in_up, in_down = window_threshold(t, vin, out, half, (ramp_up, ramp_down), (ramp_down, end))
        windows.append({"code": code, "mv": (mean - rest) / gain * 1e3, "up_mv": (up - rest) / gain * 1e3,
                        "down_mv": (down - rest) / gain * 1e3, "in_up_mv": in_up * 1e3,
                        "in_down_mv": in_down * 1e3})
    return windows


def fit(figures, folder, corner, run):
    """The model's parameters from the decks' outputs."""
    vd, d1, d2, _ = trim.currents_from_tran(trim.read_pairs(os.path.join(folder, "trim_cmp.txt"), 8))
    trips = trim.trips_from_currents(vd, d1, d2)
    freq, h = read_ac(os.path.join(folder, "model_ac.txt"))
    gain, poles, highpass = chain.fit_chain(freq, h)
    noise_freq, density = read_noise(os.path.join(folder, "model_noise.txt"))
    hyst = figure(figures, "model_cmp", "hyst_mv")
    if hyst < 0:
        raise BenchError(f"model_cmp.log: negative hysteresis {hyst:g} mV")
    delay = max(figure(figures, "model_cmp", "delay_up_us"), figure(figures, "model_cmp", "delay_dn_us"))
    cmp_pole = figure(figures, "model_cmp", "cmp_pole_khz") * 1e3
    if not cmp_pole > 0:
        raise BenchError(f"model_cmp.log: comparator pole {cmp_pole:g} Hz")
    return Params(corner=corner, run=run, gain=gain, poles_hz=poles, highpass_hz=highpass,
                  vd0_mv=figure(figures, "trim_chain", "vd0") * 1e3,
                  trip_mv=[v * 1e3 for v in trips], hyst_mv=hyst, delay_us=delay, cmp_pole_hz=cmp_pole,
                  noise_freq_hz=list(noise_freq), noise_v_rthz=list(density))


# MODEL AGAINST TRANSISTORS

def compare(params, windows):
    """offset_error_mv and the thresholds both ways, each model threshold at the code that the
    transistor run held in that window."""
    model_mv = thresholds_mv(params)
    result = {"offset_error_mv": 0.0}
    for name, window in zip(WINDOW_NAMES, windows):
        model = float(model_mv[window["code"]])
        result[f"thr_{name}_model_mv"] = model
        result[f"thr_{name}_transistor_mv"] = window["mv"]
        result["offset_error_mv"] = max(result["offset_error_mv"], abs(model - window["mv"]))
    return result


def model_figures(params):
    """The model's own figures: calibrated code, noise, spread, BER at 1 mV, toggle rate."""
    comparator = Comparator(params)
    code = sar(lambda c: comparator.decide(0.0, c))
    residual = float(thresholds_mv(params)[code])
    hyst_in = hysteresis_in_mv(params)
    sigma = chain.noise_sigma_mv(params)
    codes, residuals = spread.calibration_spread(params, sigma, TRIALS, SPREAD_SEED)
    stats = spread.summary(residuals)
    f = chain.grid_hz(params)
    decision = chain.decision_psd(params, f)
    zero_rate = crossings.upcrossing_rate(f, decision)
    sigma_decision = float(np.sqrt(np.trapezoid(decision, f))) * 1e3
    return {
        "code_model": code,
        "residual_model_mv": residual,
        "ber_1mv": model_ber.ber_over_spread(STEP_MV, sigma, residuals, hyst_in),
        "log10_ber_1mv": model_ber.log_ber_over_spread(STEP_MV, sigma, residuals, hyst_in) / math.log(10),
        "noise_rms_uv": sigma * 1e3,
        "noise_band_uv": chain.band_noise_uv(params),
        "spread_mean_mv": stats["mean_mv"],
        "spread_sigma_mv": stats["sigma_mv"],
        "spread_worst_mv": stats["worst_mv"],
        "spread_share_over": stats["share_over"],
        "spread_codes": int(len(set(codes.tolist()))),
        "zero_rate_hz": zero_rate,
        "toggle_rice_hz": crossings.toggle_rate(zero_rate, sigma_decision, residual, hyst_in),
        "toggle_rate_hz": crossings.toggle_rate(zero_rate, sigma_decision, residual, hyst_in,
                                                params.delay_us * 1e-6),
        **threshold_figures(params, code),
    }


def threshold_figures(params, code):
    """THR in the model: the level, false toggles and OOK bit error rate at THR = 1 and at the OOK
    setting, and the baseline that the high-pass takes from the OOK packet by its end."""
    levels = threshold.levels_mv(params, code)
    rates = threshold.toggle_rates_hz(params, levels)
    log10_ber = threshold.log10_ook_ber(params, levels, OOK_ON_MV)
    packet = [OOK_ON_MV if chip else 0.0 for chip in manchester.chips()]
    return {
        "thr_step_model_mv": float(levels[1] - levels[0]),
        "toggle_thr1_hz": float(rates[1]),
        "ook_level_model_mv": float(levels[THR_OOK]),
        "toggle_ook_hz": float(rates[THR_OOK]),
        "log10_ber_ook": float(log10_ber[THR_OOK]),
        "log10_ber_ook_thr0": float(log10_ber[0]),
        "ook_shift_model_mv": threshold.packet_shift_mv(packet, manchester.CHIP_US * 1e-6, params.highpass_hz),
    }


def information(params, windows):
    info = {
        "code_transistor": windows[0]["code"],
        "gain": params.gain,
        **{f"pole{k + 1}_khz": p / 1e3 for k, p in enumerate(params.poles_hz)},
        "highpass_hz": params.highpass_hz,
        "tau_ms": 1e3 / (2 * math.pi * params.highpass_hz),
        "untrimmed_mv": untrimmed_mv(params),
        "vd0_mv": params.vd0_mv,
        "hyst_cmp_mv": params.hyst_mv,
        "hyst_in_mv": hysteresis_in_mv(params),
        "delay_us": params.delay_us,
        "cmp_pole_khz": params.cmp_pole_hz / 1e3,
    }
    for name, window in zip(WINDOW_NAMES, windows):
        info[f"thr_{name}_up_mv"] = window["up_mv"]
        info[f"thr_{name}_down_mv"] = window["down_mv"]
        info[f"thr_{name}_in_up_mv"] = window["in_up_mv"]
        info[f"thr_{name}_in_down_mv"] = window["in_down_mv"]
    return info


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        seed = os.environ.get("SIGNOFF_SEED", "")
    except (KeyError, ValueError) as error:
        print(f"model.py: error: {error} (run by signoff as a command bench)", file=sys.stderr)
        return 2
    try:
        for path in (header, netlist):
            if not os.path.isfile(path):
                raise BenchError(f"{path} does not exist")
        figures = run_decks(folder, header, netlist)
        extracted = EXTRACTED.findall(open(netlist).read())
        sample = f" (mismatch seed {seed})" if seed else ""
        run = (f"signoff sim signoff/slicer.toml model --corner {corner}{sample}; cells extracted: "
               f"{', '.join(extracted) or 'none'}, the others schematics")
        # written under a temporary name, renamed only when every figure is in
        draft = os.path.join(folder, "model_params.json.draft")
        save(fit(figures, folder, corner, run), draft, GENERATOR)
        params = load(draft)
        windows = chain_thresholds(wrdata.read_columns(os.path.join(folder, "model_chain.txt"), 20,
                                                       BenchError), vdd, params.gain)
        result = compare(params, windows)
        result.update(model_figures(params))
    except (BenchError, ParamError, trim.TrimError, ValueError, OSError) as error:
        print(f"model.py: error: {error}", file=sys.stderr)
        return 1
    result.update(information(params, windows))
    for name, value in result.items():
        if not math.isfinite(value):
            print(f"model.py: error: {name} is {value}", file=sys.stderr)
            return 1
    os.replace(draft, os.path.join(folder, "model_params.json"))
    print(f"offset_error_mv = {result.pop('offset_error_mv'):.6g}")
    print(f"ber_1mv = {result.pop('ber_1mv'):.6g}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
