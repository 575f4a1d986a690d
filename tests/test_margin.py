"""Short tests of the loop-gain phase-margin measurement (benches/margin.py).

Known answers come from synthetic loop gains written in the exact `wrdata NAME tre tim` format
(`f re f im`), and from one file that ngspice 45 itself wrote (tests/cases/two_pole_ngspice.txt:
an .ac run of T = 1000 / ((1 + jf/1 kHz) (1 + jf/500 kHz)) built from R, C and a unity buffer).
"""

import math
import os
import subprocess
import sys

import numpy as np
import pytest
from scipy.optimize import brentq

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
SCRIPT = os.path.join(ROOT, "benches", "margin.py")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import margin  # noqa: E402

A = 1000.0


def freqs(per_decade=20, lo=1.0, hi=1e9):
    n = int(round(per_decade * math.log10(hi / lo))) + 1
    return np.logspace(math.log10(lo), math.log10(hi), n)


def poles(f, a, *ps):
    t = np.full(len(f), a, dtype=complex)
    for p in ps:
        t = t / (1 + 1j * f / p)
    return t


def write(path, f, t):
    """As ngspice's wrdata writes two real vectors of an .ac plot: f re f im."""
    with open(path, "w") as handle:
        for fk, tk in zip(f, t):
            handle.write(f" {fk:.8e}  {tk.real:.8e}  {fk:.8e}  {tk.imag:.8e} \n")
    return path


def exact(a, *ps):
    """Crossover and phase margin of a / prod(1 + jf/p), with |T| = 1 solved numerically."""
    def log_mag(f):
        return math.log(a) - 0.5 * sum(math.log1p((f / p) ** 2) for p in ps)
    fc = brentq(log_mag, min(ps) * 1e-3, max(ps) * 1e6, xtol=1e-6, rtol=1e-14)
    return fc, 180.0 - sum(math.degrees(math.atan(fc / p)) for p in ps)


def run(args, signoff_dir=None):
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    if signoff_dir is not None:
        env["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, SCRIPT, *map(str, args)], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def figures(stdout):
    out = {}
    for line in stdout.splitlines():
        if " = " in line and not line.startswith("note"):
            name, value = line.split(" = ")
            out[name.strip()] = float(value)
    return out


def test_one_pole_is_ninety_degrees(tmp_path):
    f = freqs()
    r = margin.margin(f, poles(f, A, 1e3))
    fc, pm = exact(A, 1e3)
    assert abs(pm - 90.0) < 0.1
    assert abs(r["pm_deg"] - pm) < 0.5
    assert abs(r["fc_hz"] / fc - 1) < 0.02
    assert abs(r["t0"] - A) / A < 1e-3


@pytest.mark.parametrize("p2, target", [(0.72e6, 45.0), (1.5e6, 60.0)])
def test_two_poles_match_the_exact_margin(tmp_path, p2, target):
    fc, pm = exact(A, 1e3, p2)
    assert abs(pm - target) < 1.0                       # the cases are the ones meant
    f = freqs()
    _, r = margin.measure([write(tmp_path / "two.txt", f, poles(f, A, 1e3, p2))])[0]
    assert abs(r["pm_deg"] - pm) < 0.5
    assert abs(r["fc_hz"] / fc - 1) < 0.02
    # a factor of 2 in the second pole moves the margin by far more than the tolerance
    _, off = exact(A, 1e3, 2 * p2)
    assert abs(off - pm) > 5


def test_file_written_by_ngspice(tmp_path):
    fc, pm = exact(A, 1e3, 500e3)
    r = margin.margin(*margin.read_loop(os.path.join(HERE, "cases", "two_pole_ngspice.txt")))
    assert abs(r["pm_deg"] - pm) < 0.5
    assert abs(r["fc_hz"] / fc - 1) < 0.02
    assert abs(r["t0"] - A) / A < 1e-3


def test_three_poles_give_a_negative_margin_not_wrapped():
    # the phase passes -180 deg at 1.73 p while |T| is still 125: unstable, PM about -72.8 deg
    f = freqs(per_decade=40)
    fc, pm = exact(A, 1e4, 1e4, 1e4)
    assert pm < -60
    r = margin.margin(f, poles(f, A, 1e4, 1e4, 1e4))
    assert abs(r["pm_deg"] - pm) < 0.5
    assert abs(r["fc_hz"] / fc - 1) < 0.02


def test_worst_of_two_in_both_orders_from_the_command_line(tmp_path):
    f = freqs()
    write(tmp_path / "loop_a.txt", f, poles(f, A, 1e3, 1.5e6))   # about 60 deg
    write(tmp_path / "loop-b.txt", f, poles(f, A, 1e3, 0.72e6))  # about 45 deg
    _, pm_a = exact(A, 1e3, 1.5e6)
    _, pm_b = exact(A, 1e3, 0.72e6)
    seen = []
    for order in (["loop_a.txt", "loop-b.txt"], ["loop-b.txt", "loop_a.txt"]):
        done = run(order, signoff_dir=tmp_path)
        assert done.returncode == 0, done.stderr
        fig = figures(done.stdout)
        assert done.stdout.strip().splitlines()[-1].startswith("pm_deg = ")
        assert abs(fig["pm_loop_a_deg"] - pm_a) < 0.5
        assert abs(fig["pm_loop_b_deg"] - pm_b) < 0.5
        assert fig["pm_deg"] == min(fig["pm_loop_a_deg"], fig["pm_loop_b_deg"]) == fig["pm_loop_b_deg"]
        assert abs(fig["t0_loop_a"] - A) / A < 1e-3
        assert fig["fc_loop_b_hz"] > 0
        seen.append(fig["pm_deg"])
    assert seen[0] == seen[1]


def test_absolute_path_needs_no_signoff_dir(tmp_path):
    f = freqs()
    path = write(tmp_path / "abs.txt", f, poles(f, A, 1e3))
    done = run([path])
    assert done.returncode == 0, done.stderr
    assert abs(figures(done.stdout)["pm_deg"] - 90) < 0.5


def test_relative_path_without_signoff_dir_fails(tmp_path):
    f = freqs()
    write(tmp_path / "rel.txt", f, poles(f, A, 1e3))
    done = run(["rel.txt"])
    assert done.returncode != 0 and "SIGNOFF_DIR" in done.stderr
    assert "pm_deg" not in done.stdout


def test_second_rise_above_one_reports_the_worst_crossing(tmp_path):
    # log10|T| piecewise linear in log10 f through (0,3) (3.2,-0.2) (3.6,0.3) (4,-1) (9,-6):
    # falls through 1 at 10^3 Hz and at 10^(3.6 + 0.3/3.25) Hz; phase -30 deg a decade of f.
    x = np.round(np.arange(0, 9.0001, 0.01), 10)
    log_mag = np.interp(x, [0, 3.2, 3.6, 4, 9], [3, -0.2, 0.3, -1, -6])
    t = 10 ** log_mag * np.exp(1j * np.radians(-30 * x))
    x2 = 3.6 + 0.3 / 3.25
    path = write(tmp_path / "twice.txt", 10 ** x, t)
    r = margin.margin(*margin.read_loop(path))
    assert len(r["crossings"]) == 2
    assert abs(r["crossings"][0][1] - 90) < 0.01
    assert abs(r["pm_deg"] - (180 - 30 * x2)) < 0.01
    assert abs(r["fc_hz"] / 10 ** x2 - 1) < 1e-3
    done = run([path])
    assert done.returncode == 0, done.stderr
    assert "note: twice" in done.stdout
    assert abs(figures(done.stdout)["pm_deg"] - (180 - 30 * x2)) < 0.01


def test_rising_above_one_at_the_end_fails():
    x = np.arange(0, 6.0001, 0.05)
    log_mag = np.interp(x, [0, 3.2, 6], [3, -0.2, 0.5])
    with pytest.raises(margin.MarginError, match="misses a crossing"):
        margin.margin(10 ** x, 10 ** log_mag * np.exp(-1j * np.radians(10 * x)))


def test_swapped_sign_fails(tmp_path):
    f = freqs()
    path = write(tmp_path / "neg.txt", f, -poles(f, A, 1e3, 1.5e6))
    with pytest.raises(margin.MarginError, match="negative"):
        margin.margin(*margin.read_loop(path))
    assert run([path]).returncode != 0


def bad_files(tmp_path):
    f = freqs(per_decade=5)
    t = poles(f, A, 1e3, 1.5e6)
    good = write(tmp_path / "good.txt", f, t)
    lines = open(good).read().splitlines()
    cases = {}

    def case(name, text):
        cases[name] = tmp_path / f"{name}.txt"
        cases[name].write_text(text)

    case("empty", "")
    case("blank", "\n\n")
    case("garbled", "\n".join(lines[:5] + [" 1.0e+05  oops  1.0e+05  2.0 "] + lines[6:]) + "\n")
    case("three_columns", "\n".join(" ".join(ln.split()[:3]) for ln in lines) + "\n")
    case("too_few", "\n".join(lines[:9]) + "\n")
    case("low_gain", "".join(f" {fk:.8e}  {0.5 * tk.real:.8e}  {fk:.8e}  {0.5 * tk.imag:.8e}\n"
                             for fk, tk in zip(f, t / A)))
    case("never_below", "".join(f" {fk:.8e}  {A:.8e}  {fk:.8e}  {0.0:.8e}\n" for fk in f))
    case("mismatched_f", "\n".join(lines[:4] + [lines[4].split()[0] + " " + lines[4].split()[1] + " "
                                                + f"{float(lines[4].split()[2]) * 1.001:.8e} " + lines[4].split()[3]]
                                   + lines[5:]) + "\n")
    case("not_increasing", "\n".join(lines[:4] + [lines[5], lines[4]] + lines[6:]) + "\n")
    case("nan", "\n".join(lines[:4] + [" ".join(lines[4].split()[:3] + ["nan"])] + lines[5:]) + "\n")
    return cases


@pytest.mark.parametrize("name", ["empty", "blank", "garbled", "three_columns", "too_few", "low_gain",
                                  "never_below", "mismatched_f", "not_increasing", "nan"])
def test_bad_file_fails(tmp_path, name):
    path = bad_files(tmp_path)[name]
    with pytest.raises(margin.MarginError):
        margin.margin(*margin.read_loop(path))
    done = run([path.name], signoff_dir=tmp_path)
    assert done.returncode != 0
    assert "pm_deg" not in done.stdout


def test_missing_file_fails_alone_and_beside_a_good_one(tmp_path):
    f = freqs()
    write(tmp_path / "good.txt", f, poles(f, A, 1e3))
    with pytest.raises(margin.MarginError):
        margin.read_loop(str(tmp_path / "absent.txt"))
    for args in (["absent.txt"], ["good.txt", "absent.txt"], []):
        done = run(args, signoff_dir=tmp_path)
        assert done.returncode != 0
        assert "pm_deg" not in done.stdout


def test_stem_of_a_file_name():
    assert margin.stem("/x/y/loop-run.v2.txt") == "loop_run_v2"
    assert margin.stem("cm_start.txt") == "cm_start"
