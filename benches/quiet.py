"""The quiet bench (design review R24, R38): OUT's edges with no carrier, on the chain's own noise,
at THR = 0, 1 and the OOK setting, against the model's toggle rate.

Run by signoff as a command bench. ngspice's devices are silent in transient, so the chain's
input-referred noise is injected as a seeded waveform at the detector's source:

    model_ac_noise.cir   .ac and .noise of the chain in RUN (the model bench's deck): the density
                         that the waveform is drawn from, and the chain's response for the model
    quiet_chain.cir      the chain with the logic: calibration, slow ramps at THR = 0 and 1 (the
                         input-referred thresholds), then the noise for one window at THR = 0, 1 or
                         the OOK setting, OUT's edges counted over the window's last TCOUNTS; one
                         run a window, the three side by side
    model_cmp.cir        the comparator's hysteresis, its first stage's pole at the trip point and
                         its delay (the model bench's deck), beside the chain run

The waveform is Gaussian with the one-sided density e_n(f)^2 of .noise from 1 / (record) up to its
Nyquist frequency, sampled every DT and joined by straight lines, which shape it by sinc^4(f DT).
The model's rate takes the same spectrum through the fitted chain H(f) and the comparator's first
stage, the transistors' thresholds and the comparator's hysteresis and delay (model/crossings.py).
Any failure exits non-zero with no figure.
"""

import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path[:] = [ROOT] + [p for p in sys.path if os.path.abspath(p or os.curdir) != HERE]
from model import chain, crossings  # noqa: E402
from model.params import ParamError  # noqa: E402

sys.path.append(HERE)
import edges  # noqa: E402
import trim  # noqa: E402
import wrdata  # noqa: E402

THR_OOK = 14
THR_BITS = 4
SEED_BASE = 1000

# the timeline of benches/quiet_chain.cir (seconds, volts)
TFIRST = 150e-6
THOLD = 10e-6
TRAMP = 100e-6
VSPAN = 0.4e-3
TWIN = 2 * THOLD + 2 * TRAMP
TNOISE = TFIRST + 2 * TWIN + 20e-6
# Each window settles for TSETTLE after the noise starts, then counts. Counts over 1 ms at THR = 0
# and 1 scattered by up to 1.8 times between two windows at levels of equal size (ss: 24 and 44), so
# those two count over 2 ms; the OOK window counts over 1 ms. Each window is a run of its own from
# power-up (the same deck to TNOISE), so the three run side by side.
TSETTLE = 50e-6
TCOUNTS = (2.0e-3, 2.0e-3, 1.0e-3)
WINDOW_ENDS = tuple(TNOISE + TSETTLE + c for c in TCOUNTS)
# One noise record for the three windows, each window playing its own slice of it from TNOISE.
RECORD_STARTS = tuple(sum(TSETTLE + c for c in TCOUNTS[:k]) for k in range(3))
RECORD = sum(TSETTLE + c for c in TCOUNTS)
# The waveform's step: the transistors' count depends on the noise above 1 MHz, which the model's
# poles call negligible (doc/failures/quiet-noise-step.md), so the step stays at 0.2 us.
DT = 0.2e-6
WINDOW_THR = (0, 1, THR_OOK)
WINDOW_NAMES = ("thr0", "thr1", "ook")


class BenchError(RuntimeError):
    """The bench could not measure: never a figure."""


# NOISE SOURCE

def density_at(freq_hz, noise_freq_hz, noise_v_rthz):
    """e_n(f), log-log between the .noise points, flat beyond them."""
    f0 = np.log(np.asarray(noise_freq_hz, dtype=float))
    e0 = np.log(np.asarray(noise_v_rthz, dtype=float))
    return np.exp(np.interp(np.log(np.asarray(freq_hz, dtype=float)), f0, e0))


def noise_samples(noise_freq_hz, noise_v_rthz, dt, count, seed):
    """`count` samples every dt of Gaussian noise whose one-sided density is e_n(f)^2 at each
    frequency k / (count dt), 1 <= k < count / 2 (nothing at DC or Nyquist). Each bin gets a
    complex Gaussian weight with E|X_k|^2 = count^2 S(f_k) df / 2, which irfft turns into a cosine of
    power 2 E|X_k|^2 / count^2 = S(f_k) df."""
    if count < 16 or not dt > 0:
        raise BenchError(f"a noise record needs dt > 0 and at least 16 samples, not {count} at {dt!r}")
    freq = np.fft.rfftfreq(count, dt)
    df = freq[1]
    psd = np.zeros_like(freq)
    psd[1:] = density_at(freq[1:], noise_freq_hz, noise_v_rthz) ** 2
    if count % 2 == 0:
        psd[-1] = 0.0
    rng = np.random.default_rng(seed)
    weight = rng.normal(size=freq.size) + 1j * rng.normal(size=freq.size)
    spectrum = count / 2 * np.sqrt(psd * df) * weight
    return np.fft.irfft(spectrum, count), freq[1], freq[-1]


def write_noise(path, start, dt, samples):
    """filesource's file: zero from 0 to one step before `start`, then the samples."""
    with open(path, "w") as handle:
        handle.write(f"0 0\n{start - dt:.9e} 0\n")
        for k, value in enumerate(samples):
            handle.write(f"{start + k * dt:.9e} {value:.6e}\n")


def injected_psd(freq_hz, noise_freq_hz, noise_v_rthz, dt):
    """The waveform's density as the deck plays it: e_n(f)^2 sinc^4(f dt) (straight lines between
    samples)."""
    return density_at(freq_hz, noise_freq_hz, noise_v_rthz) ** 2 * np.sinc(np.asarray(freq_hz) * dt) ** 4


# DECKS

def thr_sources(window):
    """THR's four pins as PWL sources: 0, then 1 in the second ramp window, then the window's
    setting from the end of the ramps."""
    changes = [(TFIRST + TWIN, 1), (TFIRST + 2 * TWIN, WINDOW_THR[window])]
    lines = []
    for bit in reversed(range(THR_BITS)):
        points = ["0 0"]
        level = 0
        for at, value in changes:
            new = (value >> bit) & 1
            if new != level:
                points += [f"{at - 10e-9:.9g} {{{level}*vdd}}", f"{at:.9g} {{{new}*vdd}}"]
                level = new
        lines.append(f"vthr{bit} thr{bit} 0 pwl({' '.join(points)})")
    return "\n".join(lines)


def window_files(window):
    """The noise file that window's run plays and the file that it writes."""
    name = WINDOW_NAMES[window]
    return f"quiet_noise_{name}.txt", f"quiet_chain_{name}.txt"


def timeline(window):
    noise_file, data_file = window_files(window)
    return {"@TFIRST@": f"{TFIRST:.9g}", "@THOLD@": f"{THOLD:.9g}", "@TRAMP@": f"{TRAMP:.9g}",
            "@VSPAN@": f"{VSPAN:.9g}", "@TNOISE@": f"{TNOISE:.9g}",
            "@THROOK@": str(THR_OOK), "@TSTOP@": f"{WINDOW_ENDS[window]:.9g}", "@DT@": f"{DT:.9g}",
            "@THR@": thr_sources(window), "@NOISEFILE@": noise_file, "@DATAFILE@": data_file}


def deck_text(name, header, netlist, schematics=(), window=None):
    text = trim.fill(os.path.join(HERE, f"{name}.cir"), header, netlist, schematics)
    if name == "quiet_chain":
        for key, value in timeline(window).items():
            text = text.replace(key, value)
    for number, line in enumerate(text.splitlines(), 1):
        if "@" in line and not line.lstrip().startswith("*"):
            raise BenchError(f"{name}.cir:{number}: a placeholder was left unfilled: {line.strip()!r}")
    return text


def run_deck(folder, name):
    deck = os.path.join(folder, f"{name}.sp")
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        code = subprocess.call(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if code != 0:
        raise BenchError(f"ngspice exited with {code} on {name}.sp (see {name}.log)")
    text = open(os.path.join(folder, f"{name}.log")).read()
    trim.check_log(text, f"{name}.log")
    return trim.parse_figures(text, f"{name}.log")


# MEASUREMENTS

def read_ac(path):
    return wrdata.ac_response(path, BenchError)


def read_noise(path):
    return wrdata.noise_density(path, BenchError)


def chain_edges(rows, vdd, window):
    """From one window's run (time and value of vpat, out, done): the input-referred thresholds at
    THR = 0 and 1 (mV, the mean of the input at OUT's rising and falling edges on the ramps) and
    OUT's edges in the window's counting time (TCOUNTS)."""
    name = window_files(window)[1]
    data = np.array(rows, dtype=float)
    if data.ndim != 2 or data.shape[1] != 6:
        raise BenchError(f"{name} needs 6 columns: time and value of vpat, out, done")
    t = data[:, 0]
    if not (np.allclose(t, data[:, 2]) and np.allclose(t, data[:, 4])):
        raise BenchError(f"{name}: the time columns disagree")
    end = WINDOW_ENDS[window]
    if np.any(np.diff(t) < 0) or t[-1] < end * (1 - 1e-6):
        raise BenchError(f"{name}: time goes backwards or stops before the window's end")
    vin, out, done = data[:, 1], data[:, 3], data[:, 5]
    half = vdd / 2
    if np.interp(TFIRST - 5e-6, t, done) < half:
        raise BenchError(f"{name}: DONE had not risen before the first ramp: no calibration")
    thresholds = []
    for k in range(2):
        start = TFIRST + k * TWIN
        ramp_down = start + 2 * THOLD + TRAMP
        for at, level in ((start + THOLD, -VSPAN), (start + THOLD + TRAMP, VSPAN), (ramp_down + TRAMP, -VSPAN)):
            if abs(np.interp(at, t, vin) - level) > 0.01 * VSPAN:
                raise BenchError(f"{name}: the input at {at * 1e6:.1f} us is not {level * 1e3:g} mV: the "
                                 "deck's timeline differs from the bench's")
        mean, up, down = edges.window_threshold(t, vin, out, half, (start + THOLD, ramp_down),
                                                (ramp_down, start + TWIN - 1e-6), BenchError)
        thresholds.append({"mv": mean * 1e3, "up_mv": up * 1e3, "down_mv": down * 1e3})
    count = edges.count_edges(t, out, half, end - TCOUNTS[window], end, BenchError)
    return thresholds, count


def model_edges(poles_hz, highpass_hz, cmp_pole_hz, noise_freq, density, hyst_in_mv, delay_us, thresholds_mv,
                f_low, f_high):
    """The model's edges in each window's counting time at its threshold (mV at the input), for the injected spectrum
    shaped by the chain's fitted response and the comparator's first stage (model/chain.py,
    decision_psd); also sigma (mV) and the zero up-crossing rate."""
    f = np.geomspace(f_low, f_high, 4000)
    shape = np.abs(chain.response(1.0, poles_hz, f, highpass_hz)) ** 2 / (1 + (f / cmp_pole_hz) ** 2)
    shaped = injected_psd(f, noise_freq, density, DT) * shape
    sigma_mv = float(np.sqrt(np.trapezoid(shaped, f))) * 1e3
    zero_rate = crossings.upcrossing_rate(f, shaped)
    counts = [crossings.toggle_rate(zero_rate, sigma_mv, r, hyst_in_mv, delay_us * 1e-6) * span
              for r, span in zip(thresholds_mv, TCOUNTS)]
    return counts, sigma_mv, zero_rate


def ratios(measured, predicted):
    """measured / predicted for each window whose prediction is at least one edge."""
    result = []
    for m, p in zip(measured, predicted):
        if not p >= 1:
            raise BenchError(f"the model predicts {p:.3g} edges: no agreement can be judged there")
        result.append(m / p)
    return result


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        seed = os.environ.get("SIGNOFF_SEED", "")
    except (KeyError, ValueError) as error:
        print(f"quiet.py: error: {error} (run by signoff as a command bench)", file=sys.stderr)
        return 2
    try:
        for path in (header, netlist):
            if not os.path.isfile(path):
                raise BenchError(f"{path} does not exist")
        schematics = trim.undrawn_leaves(open(netlist).read())
        for name in ("model_ac_noise", "model_cmp"):
            with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
                handle.write(deck_text(name, header, netlist, schematics))
        run_deck(folder, "model_ac_noise")
        noise_freq, density = read_noise(os.path.join(folder, "model_noise.txt"))
        count = int(round(RECORD / DT)) + 2
        samples, f_low, f_high = noise_samples(noise_freq, density, DT, count,
                                               SEED_BASE + (int(seed) if seed else 0))
        runs = []
        for window, name in enumerate(WINDOW_NAMES):
            first = int(round(RECORD_STARTS[window] / DT))
            last = first + int(round((TSETTLE + TCOUNTS[window]) / DT)) + 2
            write_noise(os.path.join(folder, window_files(window)[0]), TNOISE, DT, samples[first:last])
            runs.append(f"quiet_chain_{name}")
            with open(os.path.join(folder, f"{runs[-1]}.sp"), "w") as handle:
                handle.write(deck_text("quiet_chain", header, netlist, schematics, window))
        with ThreadPoolExecutor(max_workers=1 + len(runs)) as pool:
            cmp_run = pool.submit(run_deck, folder, "model_cmp")
            chain_runs = [pool.submit(run_deck, folder, name) for name in runs]
            cmp_figures = cmp_run.result()
            for run in chain_runs:
                run.result()
        counts = []
        for window in range(len(WINDOW_NAMES)):
            path = os.path.join(folder, window_files(window)[1])
            window_thresholds, window_count = chain_edges(wrdata.read_columns(path, 6, BenchError), vdd, window)
            if window == 0:
                thresholds = window_thresholds
            counts.append(window_count)
        freq_ac, h = read_ac(os.path.join(folder, "model_ac.txt"))
        step = thresholds[1]["mv"] - thresholds[0]["mv"]
        levels = [thresholds[0]["mv"] + thr * step for thr in WINDOW_THR]
        for name in ("hyst_mv", "cmp_pole_khz", "delay_up_us", "delay_dn_us"):
            if name not in cmp_figures:
                raise BenchError(f"model_cmp.log: figure {name} missing")
        gain, poles, highpass = chain.fit_chain(freq_ac, h)
        hyst_in_mv = cmp_figures["hyst_mv"] / gain
        delay_us = max(cmp_figures["delay_up_us"], cmp_figures["delay_dn_us"])
        if not cmp_figures["cmp_pole_khz"] > 0:
            raise BenchError(f"model_cmp.log: comparator pole {cmp_figures['cmp_pole_khz']:g} kHz")
        predicted, sigma_mv, zero_rate = model_edges(poles, highpass, cmp_figures["cmp_pole_khz"] * 1e3, noise_freq,
                                                     density, hyst_in_mv, delay_us, levels, f_low, f_high)
        agreement = ratios(counts[:2], predicted[:2])
    except (BenchError, ParamError, trim.TrimError, ValueError, OSError) as error:
        print(f"quiet.py: error: {error}", file=sys.stderr)
        return 1
    result = {}
    for name, measured, model in zip(WINDOW_NAMES, counts, predicted):
        result[f"edges_{name}"] = measured
        result[f"model_edges_{name}"] = model
    result["ratio_thr0"], result["ratio_thr1"] = agreement
    result.update({
        "thr0_mv": thresholds[0]["mv"], "thr1_mv": thresholds[1]["mv"], "thr_step_mv": step,
        "thr_ook_mv": levels[2], "sigma_uv": sigma_mv * 1e3, "zero_rate_hz": zero_rate, "gain": gain,
        "hyst_in_uv": hyst_in_mv * 1e3, "delay_us": delay_us,
        "cmp_pole_khz": cmp_figures["cmp_pole_khz"], "window_ms": TCOUNTS[0] * 1e3, "window_ook_ms": TCOUNTS[2] * 1e3,
    })
    for name, value in result.items():
        if not math.isfinite(value):
            print(f"quiet.py: error: {name} is {value}", file=sys.stderr)
            return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
