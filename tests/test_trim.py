"""Tests of benches/trim.py, the trim bench's figures (known answers, worst picks, bad input)."""
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import trim  # noqa: E402

LSB = 1.4e-3  # volts at the comparator input: 0.07 mV at the chain input after a gain of 20


def linear(lsb=LSB, offset=0.0):
    # the DAC's zero lies between codes 31 and 32
    return [offset + (k - 31.5) * lsb for k in range(64)]


def test_linear_known_answer():
    f = trim.compute(linear(), [0.01] * 64, 20.0, 0.0)
    assert f["step_mv"] == pytest.approx(0.07, rel=1e-9)
    assert f["step_min_mv"] == pytest.approx(0.07, rel=1e-9)
    assert f["range_lo_mv"] == pytest.approx(-31.5 * 0.07, rel=1e-9)
    assert f["range_hi_mv"] == pytest.approx(31.5 * 0.07, rel=1e-9)
    assert f["untrimmed_mv"] == pytest.approx(0.0, abs=1e-12)
    assert f["cover_mv"] == pytest.approx(31.5 * 0.07, rel=1e-9)
    assert f["cm32_mv"] == pytest.approx(10.0)


def test_gain_divides_and_a_factor_of_two_shows():
    f = trim.compute(linear(), [0.0] * 64, 10.0, 0.0)
    assert f["step_mv"] == pytest.approx(0.14, rel=1e-9)


def test_offset_sign_and_cover():
    # the stage's output sits 10 mV above the zero: 0.5 mV at the input, the high end nearer
    f = trim.compute(linear(), [0.0] * 64, 20.0, 10e-3)
    assert f["untrimmed_mv"] == pytest.approx(0.5, rel=1e-9)
    assert f["cover_mv"] == pytest.approx(31.5 * 0.07 - 0.5, rel=1e-9)
    g = trim.compute(linear(), [0.0] * 64, 20.0, -10e-3)
    assert g["untrimmed_mv"] == pytest.approx(-0.5, rel=1e-9)
    assert g["cover_mv"] == pytest.approx(31.5 * 0.07 - 0.5, rel=1e-9)


def test_offset_beyond_range_gives_negative_cover():
    f = trim.compute(linear(), [0.0] * 64, 20.0, 50e-3)
    assert f["cover_mv"] < 0


@pytest.mark.parametrize("first,second", [(5, 40), (40, 5)])
def test_worst_step_in_both_orders(first, second):
    trips = linear()
    steps = [LSB] * 63
    steps[first] = 1.5 * LSB
    steps[second] = 1.2 * LSB
    trips = [trips[0]]
    for s in steps:
        trips.append(trips[-1] + s)
    f = trim.compute(trips, [0.0] * 64, 20.0, 0.0)
    assert f["step_mv"] == pytest.approx(0.105, rel=1e-9)
    g = trim.compute(list(trips), [0.0] * 64, 20.0, 0.0)
    assert g["step_mv"] == f["step_mv"]


def test_nonmonotonic_step_is_reported_not_hidden():
    trips = linear()
    trips[20], trips[21] = trips[21], trips[20]
    f = trim.compute(trips, [0.0] * 64, 20.0, 0.0)
    assert f["step_min_mv"] < 0


@pytest.mark.parametrize("gain", [0.0, -19.7, float("nan")])
def test_gain_not_positive_fails(gain):
    with pytest.raises(trim.TrimError):
        trim.compute(linear(), [0.0] * 64, gain, 0.0)


def test_wrong_count_fails():
    with pytest.raises(trim.TrimError):
        trim.compute(linear()[:63], [0.0] * 63, 20.0, 0.0)


def cmp_text(skip=None):
    lines = []
    for k, t in enumerate(linear()):
        if k == skip:
            continue
        lines.append(f"fig trip_{k} = {t:.9e}")
        lines.append(f"fig cm_{k} = 0.011")
    lines.append("fig cmp_ua = 2.3")
    return "\n".join(lines)


def test_parse_and_from_figures():
    cmp = trim.parse_figures(cmp_text())
    chain = trim.parse_figures("noise\nfig vd0 = 0.002\nfig gain = 19.7\n")
    f = trim.from_figures(cmp, chain)
    assert f["gain"] == pytest.approx(19.7)
    assert f["cmp_ua"] == pytest.approx(2.3)
    assert f["vd0_mv"] == pytest.approx(2.0)


def test_missing_trip_fails():
    cmp = trim.parse_figures(cmp_text(skip=17))
    chain = trim.parse_figures("fig vd0 = 0\nfig gain = 20\n")
    with pytest.raises(trim.TrimError, match="trip_17"):
        trim.from_figures(cmp, chain)


def test_missing_gain_fails():
    cmp = trim.parse_figures(cmp_text())
    with pytest.raises(trim.TrimError, match="gain"):
        trim.from_figures(cmp, trim.parse_figures("fig vd0 = 0\n"))


@pytest.mark.parametrize("text", ["fig gain = abc", "fig gain = nan", "fig gain 19.7",
                                  "fig gain = 1\nfig gain = 2"])
def test_garbled_figures_fail(text):
    with pytest.raises(trim.TrimError):
        trim.parse_figures(text)


@pytest.mark.parametrize("line", ["Error: measure  trip  when(WHEN) : out of interval",
                                  "doAnalyses: TRAN:  Timestep too small; simulation(s) aborted"])
def test_ngspice_errors_fail(line):
    with pytest.raises(trim.TrimError):
        trim.check_log("ok\n" + line + "\n")


def test_warnings_pass():
    trim.check_log("Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n")


def test_command_without_environment_fails(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    script = os.path.join(os.path.dirname(__file__), "..", "benches", "trim.py")
    result = subprocess.run([sys.executable, script], env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_command_with_missing_header_fails(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "none.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "none.spice"))
    script = os.path.join(os.path.dirname(__file__), "..", "benches", "trim.py")
    result = subprocess.run([sys.executable, script], env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout
