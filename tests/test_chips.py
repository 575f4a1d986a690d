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


def test_envelope_keeps_the_pattern_and_adds_the_ook_packet():
    points = manchester.envelope()
    first = manchester.pwl()
    assert points[: len(first)] == first
    ook = [(t, v) for t, v in points if t >= manchester.OOK_START_US * 1e-6]
    assert {v for _, v in ook} == {0.0, manchester.OOK_ON_MV * 1e-3}
    assert points[-1] == (manchester.ook_end_us() * 1e-6 - manchester.CHIP_US * 1e-6 + manchester.EDGE_US * 1e-6, 0.0)


def test_thr_steps_give_the_ook_setting():
    steps = manchester.thr_steps(14)
    assert [steps[bit][-1][1] for bit in range(4)] == [0, 1, 1, 1]
    assert all(points[1] == (manchester.THR_US * 1e-6, 0) for points in steps.values())
    with pytest.raises(ValueError):
        manchester.thr_steps(16)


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


def both_parts(levels=None, ook_levels=None, step_us=0.2, vdd=VDD):
    """OUT through the specification's pattern and the OOK packet after it."""
    levels = manchester.chips() if levels is None else levels
    ook_levels = manchester.chips() if ook_levels is None else ook_levels
    end = manchester.ook_end_us() + 5
    rows, t = [], 0.0
    while t <= end:
        k = int((t - 2.0 - manchester.START_US) // manchester.CHIP_US)
        j = int((t - 2.0 - manchester.OOK_START_US) // manchester.CHIP_US)
        level = levels[k] if 0 <= k < len(levels) else ook_levels[j] if 0 <= j < len(ook_levels) else 0
        rows.append((t * 1e-6, vdd * level))
        t += step_us
    return rows


def stage_output(gain=20.0, drift_mv=0.0, offset_v=0.1, step_us=0.2):
    """The stage's differential output over the OOK packet: gain times the envelope, plus a baseline
    that moves linearly by drift_mv (input-referred) from the packet's start to its end."""
    chips_ = manchester.chips()
    start, end = manchester.OOK_START_US, manchester.ook_end_us()
    rows, t = [], start - 20.0
    while t <= end + 5:
        k = int((t - start) // manchester.CHIP_US)
        on = chips_[k] if 0 <= k < len(chips_) else 0
        moved = min(max((t - start) / (end - start), 0.0), 1.0) * drift_mv
        rows.append((t * 1e-6, offset_v + gain * (on * manchester.OOK_ON_MV + moved) * 1e-3))
        t += step_us
    return rows


def write_run(folder, out_rows, stage_rows):
    (folder / "pattern_out.txt").write_text("\n".join(f"{t:.6e} {v:.4f}" for t, v in out_rows))
    (folder / "pattern_stage.txt").write_text("\n".join(f"{t:.7e} {v:.6e}" for t, v in stage_rows))


def test_main_reads_the_run_folder(tmp_path, capsys):
    write_run(tmp_path, both_parts(), stage_output(drift_mv=-0.25))
    assert chips.main(["chips.py", str(tmp_path), "1.8"]) == 0
    out = capsys.readouterr().out
    assert "chips_right = 16" in out and "ook_chips_right = 16" in out
    assert "ook_gain = 20.000" in out


def test_main_counts_the_two_parts_apart(tmp_path, capsys):
    # every OOK off chip reads 1, as at the calibrated zero: 8 of 16, the pattern still 16
    write_run(tmp_path, both_parts(ook_levels=[1] * 16), stage_output())
    chips.main(["chips.py", str(tmp_path), "1.8"])
    out = capsys.readouterr().out
    assert "chips_right = 16" in out and "ook_chips_right = 8" in out


def test_main_without_the_stage_record_fails(tmp_path):
    (tmp_path / "pattern_out.txt").write_text("\n".join(f"{t:.6e} {v:.4f}" for t, v in both_parts()))
    with pytest.raises(ValueError, match="no such file"):
        chips.main(["chips.py", str(tmp_path), "1.8"])


def test_ook_record_that_stops_at_the_pattern_fails():
    rows = [(t, v) for t, v in both_parts() if t < manchester.OOK_START_US * 1e-6]
    with pytest.raises(ValueError, match="do not cover"):
        chips.judge(rows, VDD, start_us=manchester.OOK_START_US)


def test_ook_shift_known_answer():
    # drift over the whole packet; the last off chip's middle sits 310 of 320 us in
    shift, gain = chips.ook_shift(stage_output(gain=20.0, drift_mv=-0.4))
    assert gain == pytest.approx(20.0, rel=0.01)
    assert shift == pytest.approx(-0.4 * 310 / 320, rel=0.01)


def test_ook_shift_sign_and_gain_scale():
    up, _ = chips.ook_shift(stage_output(drift_mv=0.3))
    down, _ = chips.ook_shift(stage_output(drift_mv=-0.3))
    assert up > 0.25 and down < -0.25 and up == pytest.approx(-down, rel=1e-6)
    # the same input-referred drift at half the gain gives the same shift
    half, gain = chips.ook_shift(stage_output(gain=10.0, drift_mv=-0.3))
    assert gain == pytest.approx(10.0, rel=0.01) and half == pytest.approx(down, rel=0.01)


def test_ook_shift_flat_baseline_is_zero():
    shift, _ = chips.ook_shift(stage_output(offset_v=-0.2))
    assert abs(shift) < 1e-6


def test_ook_shift_without_gain_fails():
    dead = [(t, 0.05) for t, _ in stage_output()]
    with pytest.raises(ValueError, match="gain"):
        chips.ook_shift(dead)
    inverted = [(t, -v) for t, v in stage_output()]
    with pytest.raises(ValueError, match="gain"):
        chips.ook_shift(inverted)


def test_ook_shift_short_record_fails():
    rows = [(t, v) for t, v in stage_output() if t < (manchester.ook_end_us() - 10) * 1e-6]
    with pytest.raises(ValueError, match="do not cover"):
        chips.ook_shift(rows)


def test_mean_over_is_time_weighted():
    rows = [(0.0, 0.0), (1e-6, 0.0), (1.1e-6, 1.0), (2e-6, 1.0)]
    assert chips.mean_over(rows, 0.0, 2e-6) == pytest.approx((0.05 + 0.9) / 2, rel=1e-9)


def test_shared_reader_rejects_nan_and_empty(tmp_path):
    nan = tmp_path / "nan.txt"
    nan.write_text("0 1.8\n1e-6 nan\n")
    with pytest.raises(ValueError, match="NaN"):
        chips.read_wrdata(nan)
    empty = tmp_path / "empty.txt"
    empty.write_text("\n")
    with pytest.raises(ValueError, match="empty"):
        chips.read_wrdata(empty)
