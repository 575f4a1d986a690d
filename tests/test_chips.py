"""Short tests of the pattern bench's chip checker (benches/chips.py)."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import chips  # noqa: E402
import manchester  # noqa: E402

VDD = 1.8


def waveform(levels, delay_us=2.0, step_us=0.2, vdd=VDD):
    """OUT following the given chip levels with a delay, sampled every step_us."""
    end = manchester.START_US + len(levels) * manchester.CHIP_US + 5
    rows, t = [], 0.0
    while t <= end:
        k = int((t - delay_us - manchester.START_US) // manchester.CHIP_US)
        level = levels[k] if 0 <= k < len(levels) else 0
        rows.append((t * 1e-6, vdd * level))
        t += step_us
    return rows


def test_manchester_is_balanced_and_sixteen_chips():
    c = manchester.chips()
    assert len(c) == 16 and sum(c) == 8
    assert manchester.chips((1, 0)) == [0, 1, 1, 0]


def test_right_pattern_is_sixteen():
    assert sum(chips.judge(waveform(manchester.chips()), VDD)) == 16


def test_one_flipped_chip_is_fifteen():
    levels = manchester.chips()
    levels[5] ^= 1
    verdicts = chips.judge(waveform(levels), VDD)
    assert sum(verdicts) == 15 and verdicts[5] is False


def test_inverted_output_is_zero():
    assert sum(chips.judge(waveform([1 - x for x in manchester.chips()]), VDD)) == 0


def test_late_output_fails_the_middle_half():
    # 6 us late enters the window that starts 5 us into each chip: every changing chip is wrong.
    verdicts = chips.judge(waveform(manchester.chips(), delay_us=6.0), VDD)
    assert sum(verdicts) < 16
    assert sum(chips.judge(waveform(manchester.chips(), delay_us=4.0), VDD)) == 16


def test_half_swing_is_not_a_level():
    rows = [(t, v * 0.5) for t, v in waveform(manchester.chips())]
    assert sum(chips.judge(rows, VDD)) == 8   # the zeros still pass, the ones at 0.5 VDD do not


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        chips.read_wrdata(tmp_path / "absent.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1.8\n1e-6 oops\n")
    with pytest.raises(ValueError):
        chips.read_wrdata(bad)
    three = tmp_path / "three.txt"
    three.write_text("0 1 2\n1 1 2\n")
    with pytest.raises(ValueError):
        chips.read_wrdata(three)


def test_short_or_sparse_record_fails():
    rows = waveform(manchester.chips())
    with pytest.raises(ValueError):
        chips.judge(rows[: len(rows) // 2], VDD)
    with pytest.raises(ValueError):
        chips.judge(waveform(manchester.chips(), step_us=3.0), VDD)


def test_main_reads_the_run_folder(tmp_path, capsys):
    (tmp_path / "pattern_out.txt").write_text("\n".join(f"{t:.6e} {v:.4f}" for t, v in waveform(manchester.chips())))
    assert chips.main(["chips.py", str(tmp_path), "1.8"]) == 0
    assert "chips_right = 16" in capsys.readouterr().out


def test_shared_reader_rejects_nan_and_empty(tmp_path):
    nan = tmp_path / "nan.txt"
    nan.write_text("0 1.8\n1e-6 nan\n")
    with pytest.raises(ValueError, match="NaN"):
        chips.read_wrdata(nan)
    empty = tmp_path / "empty.txt"
    empty.write_text("\n")
    with pytest.raises(ValueError, match="empty"):
        chips.read_wrdata(empty)
