import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import cal_shift  # noqa: E402

NOMINAL = {"residual_mv": -0.03, "residual_lo_mv": -0.10, "residual_hi_mv": 0.08,
           "vdd_lo": 1.62, "vdd_hi": 1.98, "code": 31}


def test_shift_per_100mv_and_per_10c():
    figures = cal_shift.shifts(NOMINAL, {"residual_mv": -0.05}, {"residual_mv": 0.09})
    assert figures["shift_mv_per_100mv"] == pytest.approx(0.05)
    assert figures["shift_mv_per_10c"] == pytest.approx(0.02)
    assert figures["code"] == 31


def test_shift_signs_follow_the_order():
    swapped = dict(NOMINAL, residual_lo_mv=0.08, residual_hi_mv=-0.10)
    figures = cal_shift.shifts(swapped, {"residual_mv": 0.09}, {"residual_mv": -0.05})
    assert figures["shift_mv_per_100mv"] == pytest.approx(-0.05)
    assert figures["shift_mv_per_10c"] == pytest.approx(-0.02)


def test_worst_shift_keeps_its_sign_in_both_orders():
    one = cal_shift.shifts(NOMINAL, {"residual_mv": -0.03}, {"residual_mv": 0.20})
    two = cal_shift.shifts(NOMINAL, {"residual_mv": 0.20}, {"residual_mv": -0.03})
    assert one["worst_shift_mv"] == pytest.approx(0.23)
    assert two["worst_shift_mv"] == pytest.approx(0.23)
    low = cal_shift.shifts(dict(NOMINAL, residual_lo_mv=-0.40), {"residual_mv": 0.0}, {"residual_mv": 0.0})
    assert low["worst_shift_mv"] == pytest.approx(-0.37)


def test_missing_figure_fails():
    broken = dict(NOMINAL)
    del broken["residual_hi_mv"]
    with pytest.raises(cal_shift.ShiftError):
        cal_shift.shifts(broken, {"residual_mv": 0.0}, {"residual_mv": 0.0})
    with pytest.raises(cal_shift.ShiftError):
        cal_shift.shifts(NOMINAL, {}, {"residual_mv": 0.0})


def test_supply_that_did_not_move_fails():
    with pytest.raises(cal_shift.ShiftError):
        cal_shift.shifts(dict(NOMINAL, vdd_hi=1.62), {"residual_mv": 0.0}, {"residual_mv": 0.0})


def test_held_code_bits_msb_to_lsb():
    assert cal_shift.bits(37) == {"k0": 1, "k1": 0, "k2": 1, "k3": 0, "k4": 0, "k5": 1}
    with pytest.raises(cal_shift.ShiftError):
        cal_shift.bits(64)


def test_deck_text_fills_every_placeholder():
    held = cal_shift.deck_text(70, hold=37)
    assert ".temp 70" in held and "hold=1" in held and "k5=1" in held and "moving=0" in held
    free = cal_shift.deck_text()
    assert "moving=1" in free and "575u" in free
    for text in (held, free):
        for key in ("@TEMP@", "@SET@", "@TSTOP@", "@SUPPLY@"):
            assert key not in text
