"""Tests of the model (model/) and of the model bench's measurements (benches/model.py)."""
import importlib.util
import json
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import ber, chain, crossings, spread, threshold  # noqa: E402
from model.params import ParamError, load  # noqa: E402
from model.search import sar, threshold_word  # noqa: E402
from model.slicer import Comparator, thresholds_mv  # noqa: E402

KNOWN = os.path.join(ROOT, "tests", "cases", "model", "known.json")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import edges  # noqa: E402

spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model.py"))
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def known_data():
    with open(KNOWN) as handle:
        return json.load(handle)


def write(tmp_path, data, name="p.json"):
    path = tmp_path / name
    path.write_text(json.dumps(data) if not isinstance(data, str) else data)
    return str(path)


# PARAMETER FILE

def test_known_file_loads():
    params = load(KNOWN)
    assert params.gain == 20.0 and len(params.trip_mv) == 64


def test_missing_file_fails(tmp_path):
    with pytest.raises(ParamError):
        load(str(tmp_path / "absent.json"))


def test_bad_json_fails(tmp_path):
    with pytest.raises(ParamError):
        load(write(tmp_path, '{"corner": "tt", "gain": 20,'))


@pytest.mark.parametrize("key", ["gain", "poles_hz", "highpass_hz", "vd0_mv", "trip_mv", "hyst_mv", "delay_us",
                                 "noise_freq_hz", "noise_v_rthz", "corner", "run"])
def test_missing_key_fails(tmp_path, key):
    data = known_data()
    del data[key]
    with pytest.raises(ParamError):
        load(write(tmp_path, data))


def test_nan_fails(tmp_path):
    text = json.dumps(known_data()).replace('"vd0_mv": 4.0', '"vd0_mv": NaN')
    assert "NaN" in text
    with pytest.raises(ParamError):
        load(write(tmp_path, text))


def test_trips_not_rising_fail(tmp_path):
    data = known_data()
    data["trip_mv"][40], data["trip_mv"][41] = data["trip_mv"][41], data["trip_mv"][40]
    with pytest.raises(ParamError):
        load(write(tmp_path, data))


def test_trips_short_fail(tmp_path):
    data = known_data()
    data["trip_mv"] = data["trip_mv"][:63]
    with pytest.raises(ParamError):
        load(write(tmp_path, data))


# SEARCH AND THRESHOLDS

def test_search_known_case_gives_34():
    params = load(KNOWN)
    comparator = Comparator(params)
    assert sar(lambda code: comparator.decide(0.0, code)) == 34


def test_threshold_word_adds_thr():
    assert threshold_word(31, 14) == (45, False)
    assert threshold_word(20, 0) == (20, False)
    assert threshold_word(0, 15) == (15, False)


def test_threshold_word_saturates_above_the_top_code():
    assert threshold_word(48, 15) == (63, False)
    assert threshold_word(49, 15) == (63, True)
    assert threshold_word(63, 1) == (63, True)


def test_threshold_word_seven_bits_shift_one():
    # a half-weight seventh bit: THR keeps its step as two codes
    assert threshold_word(64, 14, bits=7, shift=1) == (92, False)
    assert threshold_word(99, 14, bits=7, shift=1) == (127, False)
    assert threshold_word(100, 14, bits=7, shift=1) == (127, True)


@pytest.mark.parametrize("code, thr", [(-1, 0), (64, 0), (0, 16), (0, -1)])
def test_threshold_word_out_of_range_fails(code, thr):
    with pytest.raises(ValueError):
        threshold_word(code, thr)


def test_thresholds_known_values():
    thr = thresholds_mv(load(KNOWN))
    # (trip - vd0) / A: code 34 at (3.5 - 4) / 20, code 35 at (4.9 - 4) / 20
    assert thr[34] == pytest.approx(-0.025, abs=1e-12)
    assert thr[35] == pytest.approx(0.045, abs=1e-12)


# BIT ERROR RATE

def test_ber_known_gaussian_case():
    # levels at +-3 sigma about a centred threshold: Q(3)
    assert ber.ber(6.0, 1.0) == pytest.approx(1.3499e-3, rel=1e-4)
    assert ber.q(3.0) == pytest.approx(1.3499e-3, rel=1e-4)


def test_ber_residual_and_hysteresis():
    # r = 0.5: Q(0.5) for ones, Q(1.5) for zeros
    assert ber.ber(2.0, 1.0, residual_mv=0.5) == pytest.approx((0.308538 + 0.0668072) / 2, rel=1e-5)
    assert ber.ber(2.0, 1.0, residual_mv=-0.5) == pytest.approx((0.308538 + 0.0668072) / 2, rel=1e-5)
    # h = 2 brings each level one sigma nearer its edge: Q(2), not Q(4)
    assert ber.ber(6.0, 1.0, hyst_mv=2.0) == pytest.approx(0.0227501, rel=1e-5)


def test_ber_in_logs_below_the_smallest_double():
    # Q(40) is about 3.7e-350
    assert ber.log_ber(80.0, 1.0) / math.log(10) == pytest.approx(-349.44, abs=0.01)


def test_ber_over_spread_is_the_mean():
    value = ber.ber_over_spread(6.0, 1.0, [0.0, 1.0])
    expected = (ber.ber(6.0, 1.0, 0.0) + ber.ber(6.0, 1.0, 1.0)) / 2
    assert value == pytest.approx(expected, rel=1e-9)


def test_ber_needs_sigma_and_results():
    with pytest.raises(ValueError):
        ber.ber(1.0, 0.0)
    with pytest.raises(ValueError):
        ber.ber_over_spread(1.0, 1.0, [])


# LEVEL CROSSINGS

def test_rice_ideal_lowpass_white_noise():
    bandwidth = 1e5
    f = np.linspace(0.0, bandwidth, 200001)
    psd = np.full(f.shape, 4e-16)
    assert crossings.upcrossing_rate(f, psd) == pytest.approx(bandwidth / math.sqrt(3), rel=1e-6)
    sigma = math.sqrt(4e-16 * bandwidth)
    assert crossings.upcrossing_rate(f, psd, 2 * sigma) == pytest.approx(
        bandwidth / math.sqrt(3) * math.exp(-2), rel=1e-6)


def test_rice_rejects_bad_spectra():
    with pytest.raises(ValueError):
        crossings.upcrossing_rate([1.0, 1.0], [1.0, 1.0])
    with pytest.raises(ValueError):
        crossings.upcrossing_rate([1.0, 2.0], [0.0, 0.0])


def test_toggle_rate_known_values():
    # the farther level at |r| + h/2 = 1.5 sigma, either sign of r
    expected = 2 * 1000.0 * math.exp(-1.125)
    assert crossings.toggle_rate(1000.0, 1.0, 1.0, 1.0) == pytest.approx(expected, rel=1e-12)
    assert crossings.toggle_rate(1000.0, 1.0, -1.0, 1.0) == pytest.approx(expected, rel=1e-12)
    # a dead time of 10 ms after each edge: 2000 / (1 + 2000 x 0.01) edges a second, never above 100
    assert crossings.toggle_rate(1000.0, 1.0, 0.0, 0.0, delay=0.01) == pytest.approx(2000 / 21, rel=1e-12)
    assert crossings.toggle_rate(1e9, 1.0, 0.0, 0.0, delay=0.01) == pytest.approx(100.0, rel=1e-6)


# CHAIN RESPONSE AND NOISE

@pytest.mark.parametrize("poles", [[120e3, 2e6, 6e6], [90e3, 3e6, 3.5e6]])
def test_pole_fit_synthetic(poles):
    f = np.geomspace(10.0, 1e8, 141)
    h = chain.response(19.7, poles, f)
    gain, fitted = chain.fit_poles(f, h)
    assert gain == pytest.approx(19.7, rel=1e-6)
    assert fitted[0] == pytest.approx(poles[0], rel=1e-4)
    assert chain.f3db_hz(f, np.abs(chain.response(gain, fitted, f))) == pytest.approx(
        chain.f3db_hz(f, np.abs(h)), rel=1e-4)


def test_pole_fit_two_poles_exact():
    f = np.geomspace(100.0, 1e7, 101)
    gain, fitted = chain.fit_poles(f, chain.response(10.0, [50e3, 1e6], f), count=2, floor=0.01)
    assert gain == pytest.approx(10.0, rel=1e-6)
    assert fitted == pytest.approx([50e3, 1e6], rel=1e-4)


def test_pole_fit_refuses_inverted_chain_and_misfit():
    f = np.geomspace(100.0, 1e7, 101)
    with pytest.raises(ParamError):
        chain.fit_poles(f, -chain.response(19.7, [120e3, 2e6], f))
    # a resonance that real poles cannot follow
    s = 1j * f / 200e3
    with pytest.raises(ParamError):
        chain.fit_poles(f, 19.7 / (1 + 0.1 * s + s * s), count=2)


@pytest.mark.parametrize("highpass", [36.0, 300.0])
def test_chain_fit_with_highpass(highpass):
    f = np.geomspace(10.0, 1e8, 141)
    h = chain.response(19.7, [120e3, 2e6, 6e6], f, highpass)
    gain, poles, fitted = chain.fit_chain(f, h)
    assert gain == pytest.approx(19.7, rel=1e-6)
    assert poles[0] == pytest.approx(120e3, rel=1e-4)
    assert fitted == pytest.approx(highpass, rel=1e-4)


def test_chain_fit_refuses_inverted_chain():
    f = np.geomspace(10.0, 1e8, 141)
    with pytest.raises(ParamError):
        chain.fit_chain(f, -chain.response(19.7, [120e3, 2e6, 6e6], f, 100.0))


def test_highpass_response_known_values():
    # at f_h: |H| = A / sqrt(2), phase +45 deg; a decade below, about A / 10
    h = chain.response(20.0, [], [100.0, 10.0], 100.0)
    assert abs(h[0]) == pytest.approx(20.0 / math.sqrt(2), rel=1e-12)
    assert np.degrees(np.angle(h[0])) == pytest.approx(45.0, rel=1e-12)
    assert abs(h[1]) == pytest.approx(20.0 / math.sqrt(101), rel=1e-12)


def test_noise_sigma_one_pole():
    params = load(KNOWN)
    params.poles_hz = [1e5]
    params.highpass_hz = 1e-6
    params.noise_freq_hz = [100.0, 1e8]
    params.noise_v_rthz = [6e-8, 6e-8]
    # e^2 p [atan(f / p)] from 100 Hz to 100 MHz
    expected = 6e-8 * math.sqrt(1e5 * (math.atan(1e3) - math.atan(1e-3))) * 1e3
    assert chain.noise_sigma_mv(params) == pytest.approx(expected, rel=1e-4)
    assert chain.band_noise_uv(params) == pytest.approx(6e-8 * math.sqrt(1e5 - 100) * 1e6, rel=1e-4)


# CALIBRATION SPREAD

def test_spread_without_noise_is_the_code():
    params = load(KNOWN)
    codes, residuals = spread.calibration_spread(params, 1e-9, trials=50)
    assert set(codes.tolist()) == {34}
    assert residuals == pytest.approx([-0.025] * 50)


def test_spread_with_noise_is_seeded_and_centred():
    params = load(KNOWN)
    first = spread.calibration_spread(params, 0.05, trials=2000, seed=3)[1]
    again = spread.calibration_spread(params, 0.05, trials=2000, seed=3)[1]
    assert np.array_equal(first, again)
    stats = spread.summary(first)
    assert len(set(first.tolist())) > 1
    assert -0.07 < stats["mean_mv"] < 0.07
    assert 0.01 < stats["sigma_mv"] < 0.2


@pytest.mark.parametrize("values,worst", [([0.1, -0.4, 0.2], -0.4), ([-0.1, 0.4, -0.2], 0.4)])
def test_spread_summary_worst_both_orders(values, worst):
    stats = spread.summary(values)
    assert stats["worst_mv"] == worst
    assert stats["share_over"] == pytest.approx(1 / 3)


# BENCH MEASUREMENTS

GAIN = 20.0
REST_V = 3e-3


def chain_rows(thresholds_v, codes, vdd=1.8, hyst=0.2e-3, lag=0.1e-3, step=1e-7, drift_v_per_s=0.0):
    """A synthetic model_chain.txt: the bench's timeline, OUT switching at thr + lag + h/2 on the way
    up and thr - lag - h/2 on the way down at the stage's input (vin less a baseline drifting from
    TFIRST), the trim bits at the given codes, and vd = GAIN (vin - baseline) + REST_V."""
    t = np.arange(0.0, bench.TFIRST + 3 * bench.TWINDOW + step / 2, step)
    baseline = np.clip(t - bench.TFIRST, 0.0, None) * drift_v_per_s
    vin = np.zeros_like(t)
    out = np.zeros_like(t)
    bits = np.zeros((len(t), 6))
    for k, (thr, code) in enumerate(zip(thresholds_v, codes)):
        start = bench.TFIRST + k * bench.TWINDOW
        up = start + bench.THOLD
        top = up + bench.TRAMP
        down = top + bench.THOLD
        end = down + bench.TRAMP
        inside = (t >= start) & (t < start + bench.TWINDOW)
        ramp = np.interp(t, [start, up, top, down, end], [-bench.VSPAN, -bench.VSPAN, bench.VSPAN,
                                                          bench.VSPAN, -bench.VSPAN])
        vin[inside] = ramp[inside]
        seen = ramp - baseline
        rising = inside & (t >= up) & (t < top) & (seen > thr + lag + hyst / 2)
        falling = inside & (t >= down) & (t < end) & (seen < thr - lag - hyst / 2)
        rise = t[rising][0]
        fall = t[falling][0]
        out[inside & (t >= rise) & (t < fall)] = vdd
        for bit in range(6):
            bits[inside, 5 - bit] = vdd * ((code >> bit) & 1)
    vin[t < bench.TFIRST - 2e-6] = 0.0
    done = np.where(t > 140e-6, vdd, 0.0)
    vd = GAIN * (vin - baseline) + REST_V
    columns = [vin, out, done] + [bits[:, c] for c in range(6)] + [vd]
    return [sum(([t[i], col[i]] for col in columns), []) for i in range(len(t))]


@pytest.fixture(scope="module")
def rows():
    return chain_rows([-0.03e-3, -2.1e-3, 2.2e-3], [31, 0, 63])


def test_chain_thresholds_known_answer(rows):
    windows = bench.chain_thresholds(rows, 1.8, GAIN)
    assert [w["code"] for w in windows] == [31, 0, 63]
    # OUT jumps between samples 2 uV of input apart
    assert [w["mv"] for w in windows] == pytest.approx([-0.03, -2.1, 2.2], abs=2e-3)
    # up and down apart by the hysteresis plus twice the lag, up above down
    assert windows[1]["up_mv"] - windows[1]["down_mv"] == pytest.approx(0.4, abs=5e-3)


def test_chain_thresholds_from_the_stage_output_under_a_drifting_baseline():
    # a baseline falling 1 mV/ms at the stage's input moves the input at the edges by tenths of a mV,
    # but not the stage output at them
    windows = bench.chain_thresholds(chain_rows([-0.03e-3, -2.1e-3, 2.2e-3], [31, 0, 63],
                                                drift_v_per_s=-1.0), 1.8, GAIN)
    assert [w["mv"] for w in windows] == pytest.approx([-0.03, -2.1, 2.2], abs=2e-3)
    still = bench.chain_thresholds(chain_rows([-0.03e-3, -2.1e-3, 2.2e-3], [31, 0, 63]), 1.8, GAIN)
    assert windows[0]["in_up_mv"] < still[0]["in_up_mv"] - 0.1


def test_chain_thresholds_wrong_code_fails():
    with pytest.raises(bench.BenchError):
        bench.chain_thresholds(chain_rows([0.0, -2.1e-3, 2.2e-3], [31, 1, 63]), 1.8, GAIN)


def test_chain_thresholds_without_done_fails(rows):
    broken = [list(r) for r in rows]
    for r in broken:
        r[5] = 0.0
    with pytest.raises(bench.BenchError):
        bench.chain_thresholds(broken, 1.8, GAIN)


def test_chain_thresholds_short_or_garbled_fails(rows):
    with pytest.raises(bench.BenchError):
        bench.chain_thresholds(rows[: len(rows) // 2], 1.8, GAIN)
    with pytest.raises(bench.BenchError):
        bench.chain_thresholds([r[:18] for r in rows], 1.8, GAIN)
    with pytest.raises(bench.BenchError):
        bench.chain_thresholds(rows, 1.8, 0.0)


def test_window_threshold_swapped_edge_fails():
    t = np.linspace(0.0, 2.0, 2001)
    vin = np.where(t < 1, t, 2 - t)
    out = np.where(t < 1, (t > 0.6) * 1.8, (t < 1.5) * 1.8)
    mean, up, down = bench.window_threshold(t, vin, out, 0.9, (0.0, 1.0), (1.0, 2.0))
    assert up == pytest.approx(0.6, abs=2e-3) and down == pytest.approx(0.5, abs=2e-3)
    assert mean == pytest.approx(0.55, abs=2e-3)
    falling_first = 1.8 - out
    with pytest.raises(bench.BenchError):
        bench.window_threshold(t, vin, falling_first, 0.9, (0.0, 1.0), (1.0, 2.0))
    chatter = out.copy()
    chatter[(t > 0.8) & (t < 0.81)] = 0.0
    with pytest.raises(bench.BenchError):
        bench.window_threshold(t, vin, chatter, 0.9, (0.0, 1.0), (1.0, 2.0))


def test_crossings_interpolate_both_edges():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    rises, falls = edges.crossings_of(t, np.array([0.0, 1.0, 1.0, 0.0]), 0.25)
    assert rises == pytest.approx([0.25]) and falls == pytest.approx([2.75])


def test_compare_picks_the_worst_in_both_orders():
    params = load(KNOWN)
    thr = thresholds_mv(params)
    for errors in ([0.01, -0.05, 0.02], [0.05, 0.01, -0.02]):
        windows = [{"code": c, "mv": thr[c] + e} for c, e in zip((34, 0, 63), errors)]
        assert bench.compare(params, windows)["offset_error_mv"] == pytest.approx(0.05, abs=1e-12)


def test_read_ac_and_noise_fail_on_garbled_files(tmp_path):
    good = tmp_path / "ac.txt"
    good.write_text("1e3 19.7 1e3 -0.1\n1e4 19.6 1e4 -1.0\n")
    f, h = bench.read_ac(str(good))
    assert h[1] == pytest.approx(19.6 - 1.0j)
    bad = tmp_path / "bad.txt"
    bad.write_text("1e3 19.7 2e3 -0.1\n")
    with pytest.raises(bench.BenchError):
        bench.read_ac(str(bad))
    with pytest.raises(bench.BenchError):
        bench.read_ac(str(tmp_path / "absent.txt"))
    noise = tmp_path / "noise.txt"
    noise.write_text("1e3 nan\n")
    with pytest.raises(bench.BenchError):
        bench.read_noise(str(noise))
    noise.write_text("1e3 0\n")
    with pytest.raises(bench.BenchError):
        bench.read_noise(str(noise))


def test_deck_placeholders_filled(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* h\n")
    text = bench.deck_text("model_chain", str(header), str(tmp_path / "cells.spice"))
    assert "@" not in "".join(line for line in text.splitlines() if not line.startswith("*"))
    assert f".param tramp={bench.TRAMP:.6g}" in text


def test_bench_without_signoff_environment_fails():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "model.py")], env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0 and result.stdout == ""


def test_shifted_residual_follows_both_shifts():
    import dataclasses

    from model.slicer import shifted_residual_mv

    base = load(os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "model", "known.json"))
    moved = dataclasses.replace(base, shift_mv_per_100mv=0.05, shift_mv_per_10c=-0.01)
    assert shifted_residual_mv(moved, -0.03, 1.98, 27.0) == pytest.approx(-0.03 + 0.09)
    assert shifted_residual_mv(moved, -0.03, 1.8, 70.0) == pytest.approx(-0.03 - 0.043)
    assert shifted_residual_mv(moved, -0.03, 1.62, 0.0) == pytest.approx(-0.03 - 0.09 + 0.027)


# OOK ENVELOPE AND THE STAGE'S HIGH-PASS

def test_ook_ber_known_values():
    # level midway: both chips err at Q(V / 2 sigma) = Q(3)
    assert math.exp(ber.log_ber_ook(2.0, 1 / 3, 1.0)) == pytest.approx(0.0013499, rel=1e-4)
    # level at the off chip: every off chip is a coin toss
    assert math.exp(ber.log_ber_ook(2.0, 0.1, 0.0)) == pytest.approx(0.25, rel=1e-6)
    # hysteresis widens both margins by h/2
    assert math.exp(ber.log_ber_ook(2.0, 1 / 3, 1.0, 2 / 3)) == pytest.approx(3.167e-5, rel=1e-3)


def test_ook_ber_level_both_ways():
    low, high = ber.log_ber_ook(2.0, 0.2, 0.7), ber.log_ber_ook(2.0, 0.2, 1.3)
    assert low == pytest.approx(high, rel=1e-12)
    assert ber.log_ber_ook(2.0, 0.2, 0.7) > ber.log_ber_ook(2.0, 0.2, 1.0)


def test_highpass_baseline_one_tau():
    tau = 1e-3
    steps = chain.highpass_baseline([2.0] * 1000, tau / 1000, 1 / (2 * math.pi * tau))
    assert steps[-1] == pytest.approx(2.0 * (1 - math.exp(-1)), rel=1e-9)
    balanced = chain.highpass_baseline([2.0, 0.0] * 500, tau / 1000, 1 / (2 * math.pi * tau))
    assert 0.5 < balanced[-1] < 0.65
    with pytest.raises(ParamError):
        chain.highpass_baseline([1.0], 1e-6, 0.0)


# THRESHOLD PINS

def test_levels_follow_thr_and_hold_at_the_top():
    params = load(KNOWN)
    levels = threshold.levels_mv(params, 34)
    # thr(c) = (-44.1 + 1.4 c - 4) / 20: 0.07 mV a step from -0.025 mV at code 34
    assert levels[0] == pytest.approx(-0.025, abs=1e-9)
    assert levels[14] == pytest.approx(-0.025 + 14 * 0.07, abs=1e-9)
    top = threshold.levels_mv(params, 60)
    assert top[3] == pytest.approx(2.005, abs=1e-9)
    assert top[15] == pytest.approx(2.005, abs=1e-9)
    with pytest.raises(ValueError):
        threshold.levels_mv(params, 64)


def test_toggle_rate_falls_with_thr():
    params = load(KNOWN)
    rates = threshold.toggle_rates_hz(params, threshold.levels_mv(params, 34))
    assert np.all(np.diff(rates[:8]) < 0)
    f = chain.grid_hz(params)
    psd = chain.decision_psd(params, f)
    sigma = float(np.sqrt(np.trapezoid(psd, f))) * 1e3
    zero = crossings.upcrossing_rate(f, psd)
    # the level below zero counts as far as the same level above it
    assert threshold.toggle_rates_hz(params, [-0.3])[0] == pytest.approx(
        crossings.toggle_rate(zero, sigma, 0.3, 0.04, 2e-6), rel=1e-12)


def test_ook_ber_against_thr_known_value():
    params = load(KNOWN)
    sigma = chain.noise_sigma_mv(params)
    log10 = threshold.log10_ook_ber(params, [1.9], 2.0)[0]
    # near the on level only on chips err, at Q((2 - 1.9 + h/2) / sigma) / 2 with h = 0.04 mV
    expect = math.log10(0.25 * math.erfc((0.1 + 0.02) / sigma / math.sqrt(2)))
    assert log10 == pytest.approx(expect, abs=1e-6)
    assert threshold.log10_ook_ber(params, [0.1], 2.0)[0] == pytest.approx(expect, abs=1e-6)


def test_packet_shift_one_chip_and_sign():
    tau = 1e-3
    shift = threshold.packet_shift_mv([2.0], tau, 1 / (2 * math.pi * tau))
    assert shift == pytest.approx(2.0 * (1 - math.exp(-1)), rel=1e-9)
    assert threshold.packet_shift_mv([-2.0], tau, 1 / (2 * math.pi * tau)) == pytest.approx(-shift)


def test_decision_noise_takes_the_comparator_pole():
    params = load(KNOWN)
    f = np.array([1e3, 100e3, 1e6])
    ratio = chain.decision_psd(params, f) / chain.shaped_psd(params, f)
    # f_c = 100 kHz: 1 / (1 + (f / f_c)^2)
    assert ratio == pytest.approx([1 / 1.0001, 0.5, 1 / 101], rel=1e-9)
