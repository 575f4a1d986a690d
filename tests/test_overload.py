"""Short tests of the overload bench's source and judge (benches/overload.py)."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import manchester  # noqa: E402
import overload  # noqa: E402

VDD = 1.8
ROOT = os.path.join(os.path.dirname(__file__), "..")


def waveform(levels, run_ms, delay_us=2.0, step_us=0.5, vdd=VDD):
    """OUT after the burst following the given chip levels with a delay, 0 before, every step_us."""
    rows, t = [], 0.0
    end = overload.BURST_END_US + run_ms * 1e3 + 1.0
    while t <= end:
        k = int((t - delay_us - overload.BURST_END_US) // manchester.CHIP_US)
        level = levels[k] if 0 <= k < len(levels) else 0
        rows.append((t * 1e-6, vdd * level))
        t += step_us
    return rows


def recovering_at(chip, run_ms):
    """The right levels after the burst, with every chip before `chip` inverted."""
    levels = overload.expected(int(run_ms * 1e3 / manchester.CHIP_US))
    return [1 - level if k < chip else level for k, level in enumerate(levels)]


def write_run(folder, rows, run_ms):
    (folder / "overload_out.txt").write_text("".join(f"{t:.10e} {v:.6e}\n" for t, v in rows))
    (folder / "overload_run.txt").write_text(f"run_ms = {run_ms:g}\n")


def test_burst_and_pattern_timing():
    assert overload.BURST_START_US == 160 and overload.BURST_END_US == 480
    assert overload.expected(18) == manchester.chips() + manchester.chips()[:2]
    assert overload.repeats() * 16 * manchester.CHIP_US >= overload.SOURCE_MS * 1e3


def test_committed_source_is_the_generator_output():
    with open(os.path.join(ROOT, "benches", "overload_src.inc")) as handle:
        assert handle.read() == overload.source() + "\n"


def test_source_levels():
    text = overload.source()
    assert "eburst vpat repeat burstunit 0 {burst}" in text
    unit = manchester.pwl(start_us=overload.BURST_START_US, level_mv=1e3)
    assert max(v for _, v in unit) == 1.0 and min(v for _, v in unit) == -1.0
    assert unit[-1] == pytest.approx((481e-6, 0.0))


def test_known_recovery_chip():
    rows = waveform(recovering_at(37, 2.0), 2.0)
    verdict = overload.verdicts(rows, VDD, 2.0)
    assert len(verdict) == 100
    assert overload.recovery(verdict, 2.0) == (pytest.approx(0.74), True)


def test_right_from_the_start_is_zero():
    rows = waveform(overload.expected(100), 2.0)
    assert overload.recovery(overload.verdicts(rows, VDD, 2.0), 2.0) == (0.0, True)


def test_a_late_wrong_chip_moves_the_recovery():
    levels = recovering_at(10, 2.0)
    levels[60] ^= 1
    verdict = overload.verdicts(waveform(levels, 2.0), VDD, 2.0)
    assert overload.recovery(verdict, 2.0) == (pytest.approx(1.22), True)


def test_never_recovers():
    rows = waveform([1] * 100, 2.0)
    verdict = overload.verdicts(rows, VDD, 2.0)
    assert overload.recovery(verdict, 2.0) == (2.0, False)
    assert sum(verdict[-16:]) == 8


def test_fifteen_right_chips_at_the_end_are_not_a_recovery():
    verdict = [False] * 85 + [True] * 15
    assert overload.recovery(verdict, 2.0) == (2.0, False)
    assert overload.recovery([False] * 84 + [True] * 16, 2.0) == (pytest.approx(1.68), True)


def test_main_prints_the_figures(tmp_path, capsys):
    write_run(tmp_path, waveform(recovering_at(25, 1.0), 1.0), 1.0)
    assert overload.main(["overload.py", str(tmp_path), str(VDD)]) == 0
    out = capsys.readouterr().out
    assert "recovery_ms = 0.500" in out and "chips_right = 16" in out


def test_an_unrecovered_run_has_no_figure_and_fails(tmp_path, capsys):
    write_run(tmp_path, waveform([1] * 50, 1.0), 1.0)
    assert overload.main(["overload.py", str(tmp_path), str(VDD)]) == 1
    out = capsys.readouterr().out
    assert "unrecovered: 8 of the last 16" in out
    assert "recovery_ms" not in out and "chips_right" not in out
    write_run(tmp_path, waveform(recovering_at(49, 1.0), 1.0), 1.0)
    assert overload.main(["overload.py", str(tmp_path), str(VDD)]) == 1
    assert "recovery_ms" not in capsys.readouterr().out


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        overload.read_run_ms(tmp_path / "absent.txt")
    bad = tmp_path / "run.txt"
    for text in ("", "run_ms = oops\n", "run_ms = 1\nrun_ms = 2\n", "length = 1\n", "run_ms = 99\n", "run_ms = -1\n"):
        bad.write_text(text)
        with pytest.raises(ValueError):
            overload.read_run_ms(bad)
    write_run(tmp_path, waveform(overload.expected(50), 1.0), 1.0)
    (tmp_path / "overload_out.txt").write_text("0 1.8\n1e-6 oops\n")
    with pytest.raises(ValueError):
        overload.main(["overload.py", str(tmp_path), str(VDD)])
    os.remove(tmp_path / "overload_out.txt")
    with pytest.raises(ValueError, match="no such file"):
        overload.main(["overload.py", str(tmp_path), str(VDD)])


def test_short_or_sparse_record_fails():
    rows = waveform(overload.expected(100), 2.0)
    with pytest.raises(ValueError, match="before the run's end"):
        overload.verdicts(rows[: len(rows) // 2], VDD, 2.0)
    with pytest.raises(ValueError, match="gap"):
        overload.verdicts(waveform(overload.expected(100), 2.0, step_us=3.0), VDD, 2.0)
