"""The datasheet's model curves from one parameter file: python3 -m model.plots PARAMS FOLDER."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from model import ber, chain, spread, threshold  # noqa: E402
from model.params import ParamError, load  # noqa: E402
from model.search import sar  # noqa: E402
from model.slicer import Comparator, hysteresis_in_mv, thresholds_mv  # noqa: E402

SIZE = (6, 4)
DPI = 100
STEPS_MV = np.linspace(0.5, 3.0, 26)
OOK_ON_MV = 2.0


def figure(title):
    fig, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    axis.set_title(title, fontsize=10)
    axis.grid(True, which="both", alpha=0.3)
    return fig, axis


def save(fig, folder, name):
    fig.tight_layout()
    path = os.path.join(folder, name)
    fig.savefig(path)
    plt.close(fig)
    return path


def draw(params, folder):
    """Writes the six PNGs; returns their paths."""
    label = f"model, {params.corner}"
    paths = []
    f = np.geomspace(100.0, params.noise_freq_hz[-1], 400)

    # GAIN
    fig, axis = figure(f"Gain from the detector's source ({label})")
    f_gain = np.geomspace(params.highpass_hz / 10, params.noise_freq_hz[-1], 400)
    axis.semilogx(f_gain, 20 * np.log10(np.abs(chain.response(params.gain, params.poles_hz, f_gain,
                                                               params.highpass_hz))))
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    paths.append(save(fig, folder, "model_gain.png"))

    # NOISE
    fig, axis = figure(f"Input-referred noise density ({label})")
    axis.loglog(f, chain.density_v_rthz(params, f) * 1e9, label="at the input")
    axis.loglog(f, np.sqrt(chain.shaped_psd(params, f)) * 1e9, label="shaped by the chain's poles")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("nV/rtHz")
    axis.legend(fontsize=8)
    paths.append(save(fig, folder, "model_noise.png"))

    # TRIM
    fig, axis = figure(f"Threshold against trim code ({label})")
    axis.plot(np.arange(len(params.trip_mv)), thresholds_mv(params), ".-")
    axis.set_xlabel("trim code")
    axis.set_ylabel("threshold at the input (mV)")
    paths.append(save(fig, folder, "model_trim.png"))

    # SPREAD AND BER
    sigma = chain.noise_sigma_mv(params)
    _, residuals = spread.calibration_spread(params, sigma)
    fig, axis = figure(f"Residual offset, {len(residuals)} noisy calibrations ({label})")
    axis.hist(residuals * 1e3, bins=np.arange(residuals.min() * 1e3 - 5, residuals.max() * 1e3 + 10, 5))
    axis.set_xlabel("residual offset (uV)")
    axis.set_ylabel("calibrations")
    paths.append(save(fig, folder, "model_spread.png"))

    fig, axis = figure(f"Bit error rate against step, noise {sigma * 1e3:.1f} uV rms ({label})")
    log10 = ber.log_ber_over_spread(STEPS_MV, sigma, residuals, hysteresis_in_mv(params)) / np.log(10)
    axis.plot(STEPS_MV, log10)
    axis.set_xlabel("differential step (mV)")
    axis.set_ylabel("log10 BER")
    paths.append(save(fig, folder, "model_ber.png"))

    # THRESHOLD PINS
    comparator = Comparator(params)
    code = sar(lambda c: comparator.decide(0.0, c))
    levels = threshold.levels_mv(params, code)
    rates = threshold.toggle_rates_hz(params, levels)
    fig, axis = figure(f"No carrier and OOK at {OOK_ON_MV:g} mV against THR ({label})")
    shown = rates > 1e-3
    axis.semilogy(threshold.THR_VALUES[shown], rates[shown], "o-", label="OUT edges a second, no carrier")
    axis.semilogy(threshold.THR_VALUES, 10 ** np.maximum(threshold.log10_ook_ber(params, levels, OOK_ON_MV), -30),
                  "s-", label="OOK bit error rate (floor 1e-30)")
    axis.set_xlabel("THR")
    axis.legend(fontsize=8)
    paths.append(save(fig, folder, "model_thr.png"))
    return paths


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m model.plots PARAMS FOLDER", file=sys.stderr)
        return 2
    try:
        params = load(argv[1])
    except ParamError as error:
        print(f"model.plots: error: {error}", file=sys.stderr)
        return 1
    os.makedirs(argv[2], exist_ok=True)
    for path in draw(params, argv[2]):
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
