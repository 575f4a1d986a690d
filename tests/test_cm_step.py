"""Short tests of the common-mode step margin (benches/cm_step.py).

The made records follow the cal deck's timeline: a stage of gain 20 whose threshold sits at +2 mV at
its output (+0.1 mV at the input), an ideal comparator with 0.2 mV of hysteresis there, and dips of
known depth added to the stage output during the holds of chosen steps.
"""

import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
SCRIPT = os.path.join(ROOT, "benches", "cm_step.py")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import cm_step  # noqa: E402

VDD = 1.8
GAIN = 20.0
TRIP = 2e-3
HYST = 0.2e-3
US = 1e-6

INPUT = [(0, 0), (150, 0), (151, -1e-3), (165, -1e-3), (166, 1e-3), (180, 1e-3), (181, -1e-3),
         (195, -1e-3), (245, 1e-3), (250, 1e-3), (300, -1e-3), (423, -1e-3), (424, 1e-3)]
STEPS = [(0, 0), (303, 0), (304, -0.05), (353, -0.05), (354, 0), (363, 0), (364, 0.05), (413, 0.05),
         (414, 0), (433, 0), (434, -0.05), (483, -0.05), (484, 0), (493, 0), (494, 0.05), (543, 0.05),
         (544, 0)]
HOLDS = [(304, 353), (364, 413), (434, 483), (494, 543)]   # input -1, -1, +1, +1 mV; step -, +, -, +


def pwl(points, t):
    return np.interp(t, [p[0] * US for p in points], [p[1] for p in points])


def record(dips=None, end_us=553.0, step_us=0.1, steps=STEPS):
    """(t, vd, vin, vcm, out) with dips[k] volts added to vd over hold k (sign: toward the trip)."""
    t = np.arange(0, end_us + step_us / 2, step_us) * US
    vin = pwl(INPUT, t)
    vcm = pwl(steps, t)
    vd = GAIN * vin
    for k, depth in (dips or {}).items():
        lo, hi = HOLDS[k]
        inside = (t > lo * US) & (t < hi * US)
        vd = vd - np.sign(vin) * depth * inside
    out = np.zeros_like(t)
    state = 0
    for i, v in enumerate(vd):
        if state == 0 and v > TRIP + HYST / 2:
            state = 1
        elif state == 1 and v < TRIP - HYST / 2:
            state = 0
        out[i] = VDD * state
    return t, vd, vin, vcm, out


def write(path, rec):
    with open(path, "w") as handle:
        for row in zip(*rec):
            handle.write(" ".join(f"{x:.9e}" for x in row) + "\n")


def test_known_margin_without_dips():
    r = cm_step.measure(record(), VDD)
    assert r["gain"] == pytest.approx(GAIN, rel=1e-3)
    assert r["threshold_v"] == pytest.approx(TRIP, abs=2e-5)
    # +1 mV input: (20 - 2) / 20 = 0.9 mV from the threshold; -1 mV input: 1.1 mV
    assert r["margin_mv"] == pytest.approx(0.9, abs=2e-3)
    assert r["edges"] == 0
    assert [(w["input"], w["step"]) for w in r["windows"]] == [(-1, -1), (-1, 1), (1, -1), (1, 1)]


def test_known_dip_at_plus_input():
    # a 10 mV dip at the stage output during hold 2 (+1 mV, step -50 mV): (20 - 10 - 2) / 20 = 0.4 mV
    r = cm_step.measure(record({2: 10e-3}), VDD)
    assert r["margin_mv"] == pytest.approx(0.4, abs=2e-3)
    worst = min(r["windows"], key=lambda w: w["margin_mv"])
    assert (worst["input"], worst["step"]) == (1, -1)
    assert 434 * US < worst["at"] < 483 * US


def test_known_dip_at_minus_input():
    # a 16 mV dip toward the threshold during hold 1 (-1 mV, step +50 mV): (20 - 16 + 2) / 20 = 0.3 mV
    r = cm_step.measure(record({1: 16e-3}), VDD)
    assert r["margin_mv"] == pytest.approx(0.3, abs=2e-3)
    worst = min(r["windows"], key=lambda w: w["margin_mv"])
    assert (worst["input"], worst["step"]) == (-1, 1)


def test_dip_across_the_threshold_is_negative_with_edges():
    r = cm_step.measure(record({3: 25e-3}), VDD)
    assert r["margin_mv"] == pytest.approx((20 - 25 - 2) / 20, abs=2e-3)
    assert r["edges"] == 2


def test_unequal_windows_in_both_orders():
    a = cm_step.measure(record({0: 6e-3, 3: 12e-3}), VDD)
    b = cm_step.measure(record({0: 12e-3, 3: 6e-3}), VDD)
    # hold 3 (+1 mV): (20 - 12 - 2) / 20 = 0.3; hold 0 (-1 mV): (20 - 12 + 2) / 20 = 0.5
    assert a["margin_mv"] == pytest.approx(0.3, abs=2e-3)
    assert b["margin_mv"] == pytest.approx(0.5, abs=2e-3)
    assert min(a["windows"], key=lambda w: w["margin_mv"])["step"] == 1
    assert min(b["windows"], key=lambda w: w["margin_mv"])["input"] == -1


def test_windows_end_after_the_return():
    w = cm_step.windows(*record()[0:4:3])
    assert [round(s / US, 1) for s, _, _ in w] == [303.0, 363.0, 433.0, 493.0]
    assert [round(e / US, 1) for _, e, _ in w] == [363.0, 423.0, 493.0, 553.0]


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(cm_step.CmStepError, match="no such file"):
        cm_step.read_record(tmp_path / "absent.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text("0 0 0 0 0\n1e-9 nan 0 0 0\n")
    with pytest.raises(cm_step.CmStepError):
        cm_step.read_record(bad)
    four = tmp_path / "four.txt"
    four.write_text("0 0 0 0\n1 0 0 0\n")
    with pytest.raises(cm_step.CmStepError):
        cm_step.read_record(four)


def test_record_that_ends_inside_a_window_fails():
    with pytest.raises(cm_step.CmStepError, match="ends"):
        cm_step.measure(record(end_us=548.0), VDD)


def test_missing_step_polarity_fails():
    only_down = [(t, min(v, 0.0)) for t, v in STEPS]
    with pytest.raises(cm_step.CmStepError, match="every case"):
        cm_step.measure(record(steps=only_down), VDD)
    with pytest.raises(cm_step.CmStepError, match="no common-mode step"):
        cm_step.measure(record(steps=[(0, 0), (600, 0)]), VDD)


def test_input_change_inside_a_window_fails():
    late = [(t + 20 if t > 400 else t, v) for t, v in STEPS]
    with pytest.raises(cm_step.CmStepError, match="input moves"):
        cm_step.measure(record(steps=late, end_us=573.0), VDD)


def test_no_ramp_edge_fails():
    t, vd, vin, vcm, out = record()
    with pytest.raises(cm_step.CmStepError, match="does not rise"):
        cm_step.measure((t, vd, vin, vcm, np.zeros_like(out)), VDD)


def test_sparse_record_fails():
    with pytest.raises(cm_step.CmStepError, match="gap"):
        cm_step.measure(record(step_us=2.0), VDD)


def test_script_prints_the_figures(tmp_path):
    write(tmp_path / "cm_step.txt", record({2: 10e-3}))
    done = subprocess.run([sys.executable, SCRIPT, str(tmp_path), str(VDD)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "cm_margin_mv = 0.40" in done.stdout
    assert "cm_out_edges = 0" in done.stdout
    (tmp_path / "cm_step.txt").unlink()
    done = subprocess.run([sys.executable, SCRIPT, str(tmp_path), str(VDD)], capture_output=True, text=True)
    assert done.returncode != 0 and "cm_margin_mv" not in done.stdout
