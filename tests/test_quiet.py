"""Short tests of the quiet bench's measurements (benches/quiet.py)."""

import importlib.util
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("quiet_bench", os.path.join(ROOT, "benches", "quiet.py"))
quiet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(quiet)
from model import crossings  # noqa: E402

VDD = 1.8
STEP = 0.2e-6


def timeline_rows(window=0, thresholds_mv=(-0.03, 0.04), lag_mv=0.02, edges_in=10):
    """One window's run as the deck writes it: DONE high from 140 us, the two ramp windows with OUT
    switching at threshold +- lag, then OUT toggling edges_in times in the window's counting time."""
    end = quiet.WINDOW_ENDS[window]
    t = np.arange(0.0, end + STEP / 2, STEP)
    vin = np.zeros_like(t)
    out = np.zeros_like(t)
    for k, thr in enumerate(thresholds_mv):
        start = quiet.TFIRST + k * quiet.TWIN
        up0, up1 = start + quiet.THOLD, start + quiet.THOLD + quiet.TRAMP
        down0, down1 = up1 + quiet.THOLD, up1 + quiet.THOLD + quiet.TRAMP
        inside = (t >= start) & (t < start + quiet.TWIN)
        ramp = np.interp(t, [start, up0, up1, down0, down1, start + quiet.TWIN],
                         [-quiet.VSPAN, -quiet.VSPAN, quiet.VSPAN, quiet.VSPAN, -quiet.VSPAN, -quiet.VSPAN])
        vin[inside] = ramp[inside]
        rise = up0 + (thr + lag_mv) * 1e-3 / (2 * quiet.VSPAN) * quiet.TRAMP + quiet.TRAMP / 2
        fall = down0 + (quiet.VSPAN - (thr - lag_mv) * 1e-3) / (2 * quiet.VSPAN) * quiet.TRAMP
        out[(t >= rise) & (t < fall)] = VDD
    # the ramp between the windows and after the second
    gap = (t >= quiet.TFIRST + 2 * quiet.TWIN) & (t < quiet.TNOISE)
    vin[gap] = -quiet.VSPAN
    for j in range(edges_in):
        at = end - quiet.TCOUNTS[window] + (j + 0.5) * quiet.TCOUNTS[window] / max(edges_in, 1)
        out[t >= at] = VDD - out[np.searchsorted(t, at) - 1]
    done = np.where(t >= 140e-6, VDD, 0.0)
    return [(a, b, a, c, a, d) for a, b, c, d in zip(t, vin, out, done)]


# NOISE SOURCE

def test_noise_samples_carry_the_density():
    freq, density = [1e2, 1e7], [50e-9, 50e-9]
    samples, f_low, f_high = quiet.noise_samples(freq, density, STEP, 20000, seed=7)
    # flat 50 nV/rtHz from 1/(N dt) to 1/(2 dt): sigma = 50e-9 sqrt(2.5 MHz) = 79 uV
    assert np.std(samples) == pytest.approx(50e-9 * math.sqrt(f_high - f_low), rel=0.03)
    again, _, _ = quiet.noise_samples(freq, density, STEP, 20000, seed=7)
    assert np.array_equal(samples, again)
    other, _, _ = quiet.noise_samples(freq, density, STEP, 20000, seed=8)
    assert not np.array_equal(samples, other)


def test_noise_samples_refuse_a_short_record():
    with pytest.raises(quiet.BenchError):
        quiet.noise_samples([1e2, 1e7], [1e-9, 1e-9], STEP, 8, seed=1)
    with pytest.raises(quiet.BenchError):
        quiet.noise_samples([1e2, 1e7], [1e-9, 1e-9], 0.0, 100, seed=1)


def test_density_interpolates_log_log():
    assert quiet.density_at([1e3], [1e2, 1e4], [100e-9, 10e-9])[0] == pytest.approx(31.623e-9, rel=1e-4)
    assert quiet.density_at([1e6], [1e2, 1e4], [100e-9, 10e-9])[0] == pytest.approx(10e-9)


def test_injected_psd_takes_sinc4():
    psd = quiet.injected_psd([1.0 / (2 * STEP)], [1e2, 1e7], [1e-9, 1e-9], STEP)[0]
    assert psd == pytest.approx(1e-18 * (2 / math.pi) ** 4, rel=1e-9)


def thr_at(lines, at):
    """THR from the four PWL sources at time `at` (vdd = 1)."""
    value = 0
    for line in lines:
        bit = int(line.split()[0][len("vthr"):])
        words = line[line.index("pwl(") + 4:line.rindex(")")].replace("{", "").replace("*vdd}", "").split()
        times, levels = [float(w) for w in words[0::2]], [float(w) for w in words[1::2]]
        value |= int(round(np.interp(at, times, levels))) << bit
    return value


def test_thr_sources_follow_the_timeline():
    for window, setting in enumerate(quiet.WINDOW_THR):
        lines = quiet.thr_sources(window).splitlines()
        assert [line.split()[0] for line in lines] == ["vthr3", "vthr2", "vthr1", "vthr0"]
        expect = [(quiet.TFIRST + quiet.TWIN / 2, 0), (quiet.TFIRST + 1.5 * quiet.TWIN, 1),
                  (quiet.TNOISE, setting), (quiet.WINDOW_ENDS[window] - 1e-6, setting)]
        assert [thr_at(lines, at) for at, _ in expect] == [value for _, value in expect]


def test_windows_play_the_record_in_slices():
    # the three windows' slices of the noise record join end to end and fill it
    ends = [start + quiet.TSETTLE + count for start, count in zip(quiet.RECORD_STARTS, quiet.TCOUNTS)]
    assert quiet.RECORD_STARTS[0] == 0
    assert list(quiet.RECORD_STARTS[1:]) == pytest.approx(ends[:-1])
    assert ends[-1] == pytest.approx(quiet.RECORD)
    assert [end - quiet.TNOISE for end in quiet.WINDOW_ENDS] == pytest.approx(
        [quiet.TSETTLE + count for count in quiet.TCOUNTS])


# MEASUREMENTS

def test_chain_edges_known_answer():
    thresholds, count = quiet.chain_edges(timeline_rows(), VDD, 0)
    assert thresholds[0]["mv"] == pytest.approx(-0.03, abs=0.003)
    assert thresholds[1]["mv"] == pytest.approx(0.04, abs=0.003)
    assert thresholds[1]["up_mv"] > thresholds[1]["down_mv"]
    assert count == 10
    assert quiet.chain_edges(timeline_rows(window=1, edges_in=4), VDD, 1)[1] == 4
    assert quiet.chain_edges(timeline_rows(window=2, edges_in=0), VDD, 2)[1] == 0


def test_chain_edges_both_orders_of_thresholds():
    thresholds, _ = quiet.chain_edges(timeline_rows(thresholds_mv=(0.05, -0.02)), VDD, 0)
    assert thresholds[0]["mv"] == pytest.approx(0.05, abs=0.003)
    assert thresholds[1]["mv"] == pytest.approx(-0.02, abs=0.003)


def test_chain_edges_without_done_fails():
    rows = [(a, b, c, d, e, 0.0) for a, b, c, d, e, _ in timeline_rows()]
    with pytest.raises(quiet.BenchError):
        quiet.chain_edges(rows, VDD, 0)


def test_chain_edges_short_or_garbled_fails():
    rows = timeline_rows()
    with pytest.raises(quiet.BenchError):
        quiet.chain_edges(rows[: len(rows) // 2], VDD, 0)
    with pytest.raises(quiet.BenchError):
        quiet.chain_edges([r[:5] for r in rows], VDD, 0)
    # the OOK window's run is shorter than the THR = 0 window's
    with pytest.raises(quiet.BenchError):
        quiet.chain_edges(timeline_rows(window=2), VDD, 0)


def test_model_edges_known_answer():
    # one pole at 100 kHz from the comparator on a flat density, no chain poles worth the name
    counts, sigma_mv, zero = quiet.model_edges([1e12], 1e-3, 100e3, [1e0, 1e8], [20e-9, 20e-9], 0.0, 0.0,
                                               [0.0, 0.02], 10.0, 2.5e6)
    f = np.geomspace(10.0, 2.5e6, 4000)
    psd = (20e-9) ** 2 * np.sinc(f * quiet.DT) ** 4 / (1 + (f / 100e3) ** 2)
    assert sigma_mv == pytest.approx(np.sqrt(np.trapezoid(psd, f)) * 1e3, rel=1e-3)
    assert zero == pytest.approx(crossings.upcrossing_rate(f, psd), rel=1e-3)
    assert counts[0] == pytest.approx(2 * zero * quiet.TCOUNTS[0], rel=1e-3)
    assert counts[1] < counts[0]


def test_ratios_both_ways_and_no_prediction_fails():
    assert quiet.ratios([50, 100], [100, 50]) == [0.5, 2.0]
    with pytest.raises(quiet.BenchError):
        quiet.ratios([3], [0.2])


def test_bench_without_signoff_environment_fails():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "quiet.py")], env=env,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "command bench" in done.stderr
