"""Short tests of the crossings collector (benches/crossings.py).

tests/cases/crossings/table.md is a spec/table.md that signoff wrote for one cmp_cm_loop run; the
cal logs come from tests/cases/mismatch_corners/.
"""

import os
import re
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import crossings  # noqa: E402
from mismatch_corners import CollectError  # noqa: E402


def text(*parts):
    with open(os.path.join(HERE, "cases", *parts)) as handle:
        return handle.read()


def cal_log(residual):
    out, count = re.subn(r"(?m)^residual_mv = .*$", f"residual_mv = {residual}", text("mismatch_corners", "cal_run.log"))
    assert count == 1
    return out


def make_runs(root, table=None, corners=crossings.CORNERS, bench="cmp_cm_loop"):
    for corner in corners:
        run = root / bench / corner / "spec" / bench / corner
        run.mkdir(parents=True)
        (run / "run.log").write_text(cal_log("-0.01"))
        (root / bench / corner / "spec" / "table.md").write_text(table or text("crossings", "table.md"))
    return root


def make_envelope(root, shifts):
    for n, shift in enumerate(shifts, 1):
        for bench, value in (("cal", -0.05), ("cal_envelope", -0.05 + shift)):
            run = root / "spec" / bench / f"tt_sample_{n}"
            run.mkdir(parents=True)
            (run / "run.log").write_text(cal_log(f"{value:.4f}"))
    return root


def test_signoff_verdicts_are_copied(tmp_path):
    runs = crossings.collect(make_runs(tmp_path / "runs"))
    assert len(runs) == 5
    bench, corner, rows, information, error = runs[0]
    assert (bench, corner, error) == ("cmp_cm_loop", "ss_1v62_70c", None)
    assert rows[0]["Worst"] == "93.085" and rows[0]["Status"] == "met on the schematic"
    doc, failing = crossings.document(runs, crossings.collect_envelope(make_envelope(tmp_path / "env", [0.01] * 10)))
    assert not failing
    assert "Every row of the 5 runs is met." in doc


def test_a_row_not_met_is_listed(tmp_path):
    table = text("crossings", "table.md").replace("met on the schematic", "missed on the schematic")
    runs = crossings.collect(make_runs(tmp_path / "runs", table))
    doc, failing = crossings.document(runs, crossings.collect_envelope(make_envelope(tmp_path / "env", [0.0] * 10)))
    assert failing
    assert "5 row verdicts are not met" in doc


def test_envelope_shift_known_answer_and_sign(tmp_path):
    shifts = [0.02, -0.15, 0.0, 0.05, 0.12, 0.0, 0.0, 0.0, 0.0, 0.0]
    envelope = crossings.collect_envelope(make_envelope(tmp_path, shifts))
    assert [round(s, 4) for _, _, _, s in envelope] == shifts
    doc, failing = crossings.document([], envelope)
    assert failing
    assert "2 of 10 samples move by more than 0.1 mV: 2, 5." in doc


def test_envelope_sample_without_residual_is_listed(tmp_path):
    root = make_envelope(tmp_path, [0.0] * 10)
    (root / "spec" / "cal_envelope" / "tt_sample_3" / "run.log").write_text(cal_log(""))
    envelope = crossings.collect_envelope(root)
    assert envelope[2][2] is None and envelope[2][3] is None
    doc, failing = crossings.document([], envelope)
    assert failing
    assert "1 of 10 samples give no residual" in doc and ": 3." in doc
    assert "move by more than" not in doc


def test_cal_information_is_read(tmp_path):
    runs = crossings.collect(make_runs(tmp_path / "runs", bench="cal"))
    assert runs[0][3]["residual_mv"] == pytest.approx(-0.01)


def test_a_missing_corner_fails(tmp_path):
    make_runs(tmp_path, corners=crossings.CORNERS[:4])
    with pytest.raises(CollectError, match="no run of cmp_cm_loop at tt_rc_low"):
        crossings.collect(tmp_path)


def test_a_garbled_table_fails(tmp_path):
    make_runs(tmp_path, table="| Row | Value |\n|---|---|\n| x | 1 |\n")
    with pytest.raises(CollectError, match="not signoff's table"):
        crossings.collect(tmp_path)


def test_a_missing_envelope_sample_fails(tmp_path):
    root = make_envelope(tmp_path, [0.0] * 9)
    with pytest.raises(CollectError, match="no run of sample 10"):
        crossings.collect_envelope(root)


def test_sample_runs_stand_for_the_nominal_one(tmp_path):
    for n in (1, 2):
        for corner in crossings.CORNERS:
            run = tmp_path / "cmp_switch" / corner / "spec" / "cmp_switch" / f"{corner}_sample_{n}"
            run.mkdir(parents=True)
            (run / "run.log").write_text("hyst_mv = 0.04\n" if n == 1 else "Error: no such vector\n")
            (tmp_path / "cmp_switch" / corner / "spec" / "table.md").write_text(text("crossings", "table.md"))
    runs = crossings.collect(tmp_path)
    assert all(error == "Error: no such vector" for _, _, _, _, error in runs)
