"""Short tests of the mismatch-corner collector (benches/mismatch_corners.py).

The run folders are built from excerpts of real logs in tests/cases/mismatch_corners/ (a cal run.log
and a pattern run.log and post.log at tt, with the warnings and the operating-point listing left
out), with each sample's figures written in.
"""

import os
import re
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases", "mismatch_corners")
SCRIPT = os.path.join(ROOT, "benches", "mismatch_corners.py")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import mismatch_corners as mc  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def set_figure(text, name, value):
    out, count = re.subn(rf"(?m)^{name} = .*$", f"{name} = {value}", text)
    assert count == 1
    return out


def make_case(root, figures, corner="ff_1v98_70c"):
    """A signoff sim --out folder with one cal and one pattern run a sample; figures[n] is
    (residual_mv, code, chips_right) or (residual_mv, code, chips_right, ook_chips_right,
    ook_shift_mv), each written as given (a string is written verbatim)."""
    for n, values in figures.items():
        residual, code, chips = values[:3]
        ook, shift = values[3:] if len(values) == 5 else (16, f"{0.001 * n:.4f}")
        cal = root / "spec" / "cal" / f"{corner}_sample_{n}"
        pattern = root / "spec" / "pattern" / f"{corner}_sample_{n}"
        cal.mkdir(parents=True)
        pattern.mkdir(parents=True)
        text = set_figure(set_figure(case("cal_run.log"), "residual_mv", residual), "code", code)
        (cal / "run.log").write_text(text)
        (pattern / "run.log").write_text(case("pattern_run.log"))
        post = set_figure(case("pattern_post.log"), "chips_right", chips)
        post = set_figure(set_figure(post, "ook_chips_right", ook), "ook_shift_mv", shift)
        (pattern / "post.log").write_text(post)
    return root


def good(n):
    return (f"{-0.01 * n:.3f}", 30 + n, 16)


def run(tmp_path, *cases):
    out = tmp_path / "table.md"
    args = [sys.executable, SCRIPT, str(out)]
    for label, folder, options in cases:
        args += [label, str(folder), options]
    result = subprocess.run(args, capture_output=True, text=True)
    return result, out


def test_limits_come_from_the_locked_file():
    assert mc.limits() == (-0.3, 0.3, 16.0)


def test_ook_limits_come_from_the_configuration():
    assert mc.ook_limits() == (16.0, -0.5, 0.5)


def test_known_answer_all_pass(tmp_path):
    folder = make_case(tmp_path / "a", {n: good(n) for n in range(1, 11)})
    result, out = run(tmp_path, ("ff_1v98_70c", folder, "--corner ff_1v98_70c"))
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert "All 10 samples calibrate and slice 16 of 16 chips in both parts." in text
    assert "| 3 | -0.030 | 33 | 16 | 16 | 0.003 | pass |" in text
    assert "| 10 | -0.100 | 40 | 16 | 16 | 0.010 | pass |" in text
    assert "Options: `--corner ff_1v98_70c`" in text


def test_real_figures_read_from_the_excerpts(tmp_path):
    root = tmp_path / "r"
    for n in range(1, 11):
        for bench, files in (("cal", ["run.log"]), ("pattern", ["run.log", "post.log"])):
            d = root / "spec" / bench / f"tt_sample_{n}"
            d.mkdir(parents=True)
            for f in files:
                (d / f).write_text(case(f"{bench}_{f}"))
    rows = mc.collect_case(str(root), mc.limits())
    assert [r["residual_mv"] for r in rows] == [-0.036742] * 10
    assert [r["code"] for r in rows] == [31.0] * 10
    assert [r["chips_right"] for r in rows] == [16.0] * 10
    assert [r["ook_chips_right"] for r in rows] == [16.0] * 10
    assert [r["ook_shift_mv"] for r in rows] == [0.0053] * 10
    assert all(not r["problems"] for r in rows)


def test_failing_samples_are_listed_in_both_cases(tmp_path):
    a = {n: good(n) for n in range(1, 11)}
    a[4] = ("0.310", 12, 16)      # just above +0.3 mV
    b = {n: good(n) for n in range(1, 11)}
    b[2] = ("-0.301", 0, 16)      # just below -0.3 mV (a swapped min and max would pass it)
    b[7] = ("-0.290", 25, 15)     # one chip wrong
    result, out = run(tmp_path, ("ss_1v62_0c", make_case(tmp_path / "a", a, "ss_1v62_0c"), "--corner ss_1v62_0c"),
                      ("ff 1.62 V 70 C", make_case(tmp_path / "b", b), "--corner ff_1v98_70c --at vdd=1.62"))
    assert result.returncode == 1
    text = out.read_text()
    assert "3 of 20 samples fail: ss_1v62_0c sample 4, ff 1.62 V 70 C sample 2, ff 1.62 V 70 C sample 7." in text
    assert "| 4 | 0.310 | 12 | 16 | 16 | 0.004 | residual outside -0.3 to 0.3 mV |" in text
    assert "| 2 | -0.301 | 0 | 16 | 16 | 0.002 | residual outside -0.3 to 0.3 mV |" in text
    assert "| 7 | -0.290 | 25 | 15 | 16 | 0.007 | 15 of 16 chips |" in text
    assert "| 1 | -0.010 | 31 | 16 | 16 | 0.001 | pass |" in text


def test_ook_misses_are_listed(tmp_path):
    figures = {n: good(n) for n in range(1, 11)}
    figures[3] = ("-0.030", 33, 16, 8, "0.0050")     # every off chip reads 1
    figures[5] = ("-0.050", 35, 16, 16, "-0.5010")   # just beyond -0.5 mV
    figures[6] = ("-0.060", 36, 16, 16, "0.5010")    # just beyond +0.5 mV (a swapped min and max would pass one)
    figures[8] = ("-0.080", 38, 16, 16, "-0.4990")   # inside
    result, out = run(tmp_path, ("tt", make_case(tmp_path / "a", figures, "tt"), "--corner tt"))
    assert result.returncode == 1
    text = out.read_text()
    assert "3 of 10 samples fail: tt sample 3, tt sample 5, tt sample 6." in text
    assert "| 3 | -0.030 | 33 | 16 | 8 | 0.005 | 8 of 16 OOK chips |" in text
    assert "| 5 | -0.050 | 35 | 16 | 16 | -0.501 | OOK shift outside -0.5 to 0.5 mV |" in text
    assert "| 6 | -0.060 | 36 | 16 | 16 | 0.501 | OOK shift outside -0.5 to 0.5 mV |" in text
    assert "| 8 | -0.080 | 38 | 16 | 16 | -0.499 | pass |" in text


def test_a_post_log_without_the_ook_figures_fails_the_sample(tmp_path):
    folder = make_case(tmp_path / "a", {n: good(n) for n in range(1, 11)})
    post = folder / "spec" / "pattern" / "ff_1v98_70c_sample_2" / "post.log"
    post.write_text("chips wrong (index from 0): none\nchips_right = 16\n")
    result, out = run(tmp_path, ("ff", folder, "--corner ff_1v98_70c"))
    assert result.returncode == 1
    assert "| 2 | -0.020 | 32 | 16 | no value | no value | pattern: no ook_chips_right or ook_shift_mv |" in out.read_text()


def test_a_failed_measure_is_no_value_and_fails(tmp_path):
    figures = {n: good(n) for n in range(1, 11)}
    figures[5] = ("", 31, 16)     # ngspice prints the name with nothing after it
    result, out = run(tmp_path, ("tt", make_case(tmp_path / "a", figures, "tt"), "--corner tt"))
    assert result.returncode == 1
    assert "| 5 | no value | 31 | 16 | 16 | 0.005 | cal: no residual_mv or code |" in out.read_text()


def test_an_ngspice_error_fails_the_sample(tmp_path):
    folder = make_case(tmp_path / "a", {n: good(n) for n in range(1, 11)})
    log = folder / "spec" / "pattern" / "ff_1v98_70c_sample_9" / "run.log"
    log.write_text(log.read_text() + "Error: measure  t_done  when(WHEN) : out of interval\n")
    result, out = run(tmp_path, ("ff", folder, "--corner ff_1v98_70c"))
    assert result.returncode == 1
    assert ("| 9 | -0.090 | 39 | 16 | 16 | 0.009 | pattern: ngspice error (Error: measure  t_done  when(WHEN) : "
            "out of interval) |") in out.read_text()


def test_missing_post_log_fails_the_sample(tmp_path):
    folder = make_case(tmp_path / "a", {n: good(n) for n in range(1, 11)})
    os.remove(folder / "spec" / "pattern" / "ff_1v98_70c_sample_1" / "post.log")
    result, out = run(tmp_path, ("ff", folder, "--corner ff_1v98_70c"))
    assert result.returncode == 1
    assert ("| 1 | -0.010 | 31 | no value | no value | no value | pattern: no chips_right; pattern: no "
            "ook_chips_right or ook_shift_mv |") in out.read_text()


@pytest.mark.parametrize("damage", ["no_run_log", "garbled_value", "two_values", "no_sample", "not_text"])
def test_missing_or_garbled_input_is_an_error(tmp_path, damage):
    folder = make_case(tmp_path / "a", {n: good(n) for n in range(1, 11)})
    cal = folder / "spec" / "cal" / "ff_1v98_70c_sample_3"
    if damage == "no_run_log":
        os.remove(cal / "run.log")
    elif damage == "garbled_value":
        (cal / "run.log").write_text(set_figure((cal / "run.log").read_text(), "residual_mv", "-0.03x"))
    elif damage == "two_values":
        (cal / "run.log").write_text((cal / "run.log").read_text() + "residual_mv = 0.5\n")
    elif damage == "no_sample":
        for f in os.listdir(cal):
            os.remove(cal / f)
        os.rmdir(cal)
    elif damage == "not_text":
        (cal / "run.log").write_bytes(b"\xff\xfe\x00residual_mv = 0.1\n")
    result, out = run(tmp_path, ("ff", folder, "--corner ff_1v98_70c"))
    assert result.returncode == 2
    assert "error" in result.stderr
    assert not out.exists()


def test_missing_folder_and_bad_arguments(tmp_path):
    result, out = run(tmp_path, ("ff", tmp_path / "nothing", "--corner ff_1v98_70c"))
    assert result.returncode == 2 and not out.exists()
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "t.md"), "ff"], capture_output=True, text=True)
    assert result.returncode == 2


def test_sample_folders_pick_one_corner(tmp_path):
    make_case(tmp_path, {n: (-0.01, 30, 16) for n in range(1, 11)}, corner="tt")
    make_case(tmp_path, {n: (-0.02, 31, 16) for n in range(1, 11)}, corner="ss_1v62_0c")
    with pytest.raises(mc.CollectError, match="two runs of sample 1"):
        mc.sample_folders(str(tmp_path), "cal")
    for corner in ("tt", "ss_1v62_0c"):
        runs = mc.sample_folders(str(tmp_path), "cal", corner=corner)
        assert sorted(runs) == list(range(1, 11))
        assert all(os.path.basename(path) == f"{corner}_sample_{n}" for n, path in runs.items())
    with pytest.raises(mc.CollectError, match="no run of sample"):
        mc.sample_folders(str(tmp_path), "cal", corner="ff_1v98_70c")
