"""Short tests of the relaxed bench's figures (benches/relaxed.py) and its table (benches/relaxed_table.py)."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import relaxed  # noqa: E402
import relaxed_table  # noqa: E402
from mismatch_corners import CollectError  # noqa: E402

CAL = {"code": 35.0, "residual_mv": -0.07, "cm_start_mv": 68.0, "cm_done_mv": 32.0, "release_us": 69.5,
       "done_us": 139.5}
RUN = {"cm_run_mv": 30.0, "vd_run_mv": -0.2, "residual_mv": 0.15}


def test_shift_and_gap_known_answer():
    figures = relaxed.figures(CAL, RUN)
    assert figures["code"] == 35
    assert figures["residual_relaxed_mv"] == pytest.approx(0.15)
    assert figures["relax_shift_mv"] == pytest.approx(0.22)
    assert figures["cm_gap_mv"] == pytest.approx(38.0)


def test_signs_follow_the_states():
    figures = relaxed.figures(dict(CAL, residual_mv=0.15, cm_start_mv=30.0), dict(RUN, residual_mv=-0.07, cm_run_mv=68.0))
    assert figures["relax_shift_mv"] == pytest.approx(-0.22)
    assert figures["cm_gap_mv"] == pytest.approx(-38.0)


def test_missing_figure_or_bad_code_fails():
    for name in ("cm_start_mv", "residual_mv", "code"):
        broken = dict(CAL)
        del broken[name]
        with pytest.raises(relaxed.RelaxedError):
            relaxed.figures(broken, RUN)
    with pytest.raises(relaxed.RelaxedError):
        relaxed.figures(CAL, {"residual_mv": 0.1})
    for code in (64.0, -1.0, 31.5):
        with pytest.raises(relaxed.RelaxedError):
            relaxed.figures(dict(CAL, code=code), RUN)


def test_unsettled_operating_point_fails():
    relaxed.settled({"op_dx_mv": 0.34})
    for bad in ({"op_dx_mv": 5.0}, {"op_dx_mv": float("nan")}, {}):
        with pytest.raises(relaxed.RelaxedError):
            relaxed.settled(bad)


def test_run_deck_holds_the_code():
    text = relaxed.run_text(37.0)
    assert ".param k0=1 k1=0 k2=1 k3=0 k4=0 k5=1" in text
    assert "@SET@" not in text


LOG = """code = {code}
residual_mv = -0.06
residual_relaxed_mv = {relaxed}
relax_shift_mv = 0.03
cm_start_mv = 12.0
cm_done_mv = 9.5
cm_run_mv = 9.4
cm_gap_mv = {gap}
"""


def write(folder, samples, changes=None):
    for n in range(1, samples + 1):
        run = folder / "spec" / "relaxed" / f"tt_sample_{n}"
        run.mkdir(parents=True)
        values = {"code": 31, "relaxed": "-0.03", "gap": "2.6"}
        values.update((changes or {}).get(n, {}))
        text = LOG.format(**values) if values.get("text") is None else values["text"]
        (run / "command.log").write_text(text)


def test_table_picks_the_worst_of_either_sign(tmp_path):
    write(tmp_path / "a", 3, {2: {"relaxed": "-0.210"}, 3: {"gap": "-7.5"}})
    write(tmp_path / "b", 3, {1: {"relaxed": "0.120", "gap": "6.0"}})
    text, failing = relaxed_table.build(["3", "tt", str(tmp_path / "a"), "ss_1v62_0c", str(tmp_path / "b")])
    assert not failing
    assert "the relaxed residual is at most 0.210 mV and the common-mode gap at most 7.50 mV" in text


def test_table_lists_a_failing_and_a_broken_sample(tmp_path):
    write(tmp_path / "a", 3, {1: {"relaxed": "0.359", "gap": "61.0"},
                              3: {"text": "relaxed.py: error: the RUN operating point did not converge\n"}})
    text, failing = relaxed_table.build(["3", "tt", str(tmp_path / "a")])
    assert failing
    assert "2 of 3 samples fail: tt sample 1, tt sample 3." in text
    assert "fail: relaxed residual outside its limits; common-mode gap outside its limits" in text
    assert "fail: the RUN operating point did not converge" in text


def test_table_fails_on_missing_or_garbled_runs(tmp_path):
    write(tmp_path / "a", 2)
    with pytest.raises(CollectError, match="no run of sample 3"):
        relaxed_table.build(["3", "tt", str(tmp_path / "a")])
    write(tmp_path / "b", 2, {2: {"gap": "many"}})
    with pytest.raises(CollectError, match="not a number"):
        relaxed_table.build(["2", "tt", str(tmp_path / "b")])
    with pytest.raises(CollectError):
        relaxed_table.build(["2", "tt"])
    os.remove(tmp_path / "a" / "spec" / "relaxed" / "tt_sample_1" / "command.log")
    with pytest.raises(CollectError):
        relaxed_table.build(["2", "tt", str(tmp_path / "a")])


def test_gap_limits_come_from_the_start_cm_row(tmp_path):
    assert relaxed_table.gap_limits() == (-10.0, 10.0)
    other = tmp_path / "slicer.toml"
    other.write_text('[[spec]]\nname = "start_cm"\nfigure = "cal.code"\nmin = -1\nmax = 1\n')
    with pytest.raises(CollectError):
        relaxed_table.gap_limits(str(other))
