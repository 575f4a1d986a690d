"""Short tests of the drift table (benches/drift_table.py)."""

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))
import drift_table  # noqa: E402
from mismatch_corners import CollectError  # noqa: E402

LOG = """Circuit: drift
gain = 19.7
drift_20ms_mv = {d20}
drift_mv = {d1}
drift_change_mv = 1e-06
residual_mv = -0.015
time_us = 119.5
code = 31
"""


def write(folder, d20="0.0003", d1="0.0008"):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(LOG.format(d20=d20, d1=d1))


def make(tmp_path, sample_drifts):
    nominal = tmp_path / "nominal"
    write(nominal / "spec" / "drift" / "tt")
    write(nominal / "spec" / "drift" / "ff_1v98_70c", d1="-0.0021")
    samples = tmp_path / "samples"
    for n, d1 in enumerate(sample_drifts, 1):
        write(samples / "spec" / "drift" / f"tt_sample_{n}", d1=d1)
    return nominal, samples


def test_worst_drift_either_sign(tmp_path):
    nominal, samples = make(tmp_path, ["0.001"] * 4 + ["-0.0300"] + ["0.002"] * 5)
    rows = drift_table.nominal_runs(nominal) + drift_table.sample_runs(samples)
    text, failing = drift_table.document(rows)
    assert not failing
    assert "the largest drift at 1 s is 0.0300 mV" in text
    assert "| ff_1v98_70c | 0.0003 | -0.0021 |" in text


def test_a_run_without_figures_is_listed_failed(tmp_path):
    nominal, samples = make(tmp_path, ["0.001"] * 10)
    (samples / "spec" / "drift" / "tt_sample_3" / "run.log").write_text("Circuit: drift\nError: timestep too small\n")
    text, failing = drift_table.document(drift_table.nominal_runs(nominal) + drift_table.sample_runs(samples))
    assert failing
    assert "1 runs failed: tt sample 3." in text


def test_a_missing_corner_fails(tmp_path):
    nominal, _ = make(tmp_path, ["0.001"] * 10)
    os.remove(nominal / "spec" / "drift" / "ff_1v98_70c" / "run.log")
    with pytest.raises(CollectError, match="no such file"):
        drift_table.nominal_runs(nominal)


def test_a_garbled_figure_fails(tmp_path):
    nominal, _ = make(tmp_path, ["0.001"] * 10)
    (nominal / "spec" / "drift" / "tt" / "run.log").write_text(LOG.format(d20="0.1", d1="abc"))
    with pytest.raises(CollectError, match="not a number"):
        drift_table.nominal_runs(nominal)


def test_main_exit_status_and_output(tmp_path):
    out = tmp_path / "drift.md"
    assert drift_table.main(["drift_table.py", str(out)]) == 2
    assert drift_table.main(["drift_table.py", str(out), str(tmp_path / "none"), str(tmp_path / "none")]) == 2
    assert not out.exists()
    nominal, samples = make(tmp_path, ["0.001"] * 10)
    assert drift_table.main(["drift_table.py", str(out), str(nominal), str(samples)]) == 0
    assert "Every run converged" in out.read_text()
    (samples / "spec" / "drift" / "tt_sample_2" / "run.log").write_text("Error: timestep too small\n")
    assert drift_table.main(["drift_table.py", str(out), str(nominal), str(samples)]) == 1
    assert "failed: Error: timestep too small" in out.read_text()
