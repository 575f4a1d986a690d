import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from model import datasheet  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "datasheet")


def test_values_by_row_and_place():
    values = datasheet.read_values(os.path.join(CASES, "good"))
    assert values["bandwidth"]["ss_1v62_0c"] == (108.2, "kHz", "extracted")
    assert len(values["residual_offset_mismatch"]) == 2


def test_results_table_gives_each_corner_and_the_sample_range():
    values = datasheet.read_values(os.path.join(CASES, "good"))
    table = datasheet.results_table(values, datasheet.read_limits())
    line = next(l for l in table.splitlines() if l.startswith("| Upper -3 dB"))
    assert "| 120.0 | 108.2 | 132.8 | extracted |" in line
    line = next(l for l in table.splitlines() if l.startswith("| the same, ten mismatch"))
    assert "-0.051 to 0.004" in line


def test_cell_range_in_both_orders():
    a = datasheet.cell([(0.004, "mV", "x"), (-0.051, "mV", "x")], 3)
    b = datasheet.cell([(-0.051, "mV", "x"), (0.004, "mV", "x")], 3)
    assert a == b == "-0.051 to 0.004"
    assert datasheet.cell([(16.0, "chips", "x"), (16.0, "chips", "x")], 0) == "16"


def test_garbled_and_missing_values_fail():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(os.path.join(CASES, "garbled"))
    with pytest.raises(datasheet.CollectError):
        datasheet.read_values(os.path.join(CASES, "nothing_here"))


def test_missing_run_folder_fails():
    with pytest.raises(datasheet.CollectError):
        datasheet.figures(os.path.join(CASES, "good", "spec", "cal", "tt"), ["code"])


def test_spread_text():
    assert datasheet.spread([1.0, 3.0], 1, "mV") == "1.0 to 3.0 mV (mean 2.0, sigma 1.4)"


def test_corner_range_over_samples_in_both_orders(tmp_path):
    for run, value in (("tt_sample_1", 1.2), ("tt_sample_2", 0.9), ("ss_1v62_0c_sample_1", 5.0)):
        folder = tmp_path / "spec" / "tau" / run
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"tau_ms = {value}\n")
    assert datasheet.corner_range(str(tmp_path), "tau", "tau_ms", "tt") == (0.9, 1.2)
    with pytest.raises(datasheet.CollectError):
        datasheet.corner_range(str(tmp_path), "tau", "tau_ms", "ff_1v98_70c")
    with pytest.raises(datasheet.CollectError):
        datasheet.corner_range(str(tmp_path), "tau", "f_hp_hz", "tt")


def test_figures_read_the_post_log_too(tmp_path):
    (tmp_path / "run.log").write_text("code = 31\n")
    (tmp_path / "post.log").write_text("ook_chips_right = 16\nook_shift_mv = -0.12\n")
    assert datasheet.figures(str(tmp_path), ["code", "ook_shift_mv"]) == {"code": 31.0, "ook_shift_mv": -0.12}
    (tmp_path / "post.log").write_text("code = 30\n")
    with pytest.raises(datasheet.DatasheetError, match="2 values"):
        datasheet.figures(str(tmp_path), ["code"])
    with pytest.raises(datasheet.DatasheetError, match="no ook_shift_mv"):
        datasheet.figures(str(tmp_path), ["ook_shift_mv"])
